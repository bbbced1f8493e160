"""Block timing beside the Liberty"""

from pathlib import Path

import pytest

from elementcml.characterise import block_timing, schematic
from elementcml.characterise.block_timing import Summary, Table, TimingPath
from elementcml.characterise.schematic import CharacterisationError

CASES = Path(__file__).parent / "cases" / "block_timing"
LIBERTY = (CASES / "small.lib").read_text()
RUN = (CASES / "run.txt").read_text()

# the case's one path of three stages, from A_P to Y_P rising
PATH = (("A_P", "rise", "Y_P"),)
STAGES = 3

# Y_P cell_rise of the case: rows are slews 0.1 and 0.3 ns, columns loads 0.002 and 0.006 pF
CELL_RISE = Table((0.1, 0.3), (0.002, 0.006), ((0.05, 0.09), (0.07, 0.13)))


def library():
    return block_timing.read_library(LIBERTY, "small", block_timing.CELL)


def analyse(text=RUN):
    return block_timing.analyse(block_timing.split_sections(text), library(), PATH, STAGES)


def path_text(text=RUN):
    return block_timing.section(block_timing.split_sections(text), "path A_P rise Y_P")


# table lookup

@pytest.mark.parametrize("slew, load, value", [(0.1, 0.002, 0.05), (0.1, 0.006, 0.09), (0.3, 0.002, 0.07),
                                               (0.3, 0.006, 0.13)])
def test_lookup_at_table_point(slew, load, value):
    found = CELL_RISE.lookup(slew, load)
    print(f"({slew} ns, {load} pF): {found} ns")
    assert found == value


def test_lookup_between_points():
    # the middle is the mean of the four corners, (0.05 + 0.09 + 0.07 + 0.13) / 4
    assert CELL_RISE.lookup(0.2, 0.004) == pytest.approx(0.085)
    # a quarter along the slews at the first load, 0.75 * 0.05 + 0.25 * 0.07
    assert CELL_RISE.lookup(0.15, 0.002) == pytest.approx(0.055)
    # a quarter along both, 0.5625 * 0.05 + 0.1875 * (0.07 + 0.09) + 0.0625 * 0.13
    assert CELL_RISE.lookup(0.15, 0.003) == pytest.approx(0.06625)


def test_lookup_beyond_edges():
    # slew 0.4 is 1.5 segments along, so -0.5 * 0.09 + 1.5 * 0.13
    assert CELL_RISE.lookup(0.4, 0.006) == pytest.approx(0.150)
    # load 0.001 is a quarter segment below, so 1.25 * 0.05 - 0.25 * 0.09
    assert CELL_RISE.lookup(0.1, 0.001) == pytest.approx(0.040)
    # both beyond, 0.25 * 0.05 - 0.75 * (0.07 + 0.09) + 2.25 * 0.13
    assert CELL_RISE.lookup(0.4, 0.008) == pytest.approx(0.185)
    assert not CELL_RISE.inside(0.4, 0.006)
    assert CELL_RISE.inside(0.3, 0.006)


def test_lookup_needs_a_rising_index():
    with pytest.raises(CharacterisationError, match="index"):
        Table((0.3, 0.1), (0.002, 0.006), ((0.05, 0.09), (0.07, 0.13))).lookup(0.2, 0.004)


def test_rise_and_fall_tables_kept_apart():
    arcs = library().arcs
    rise = arcs["Y_P"].delay["rise"].lookup(0.2, 0.004)
    fall = arcs["Y_P"].delay["fall"].lookup(0.2, 0.004)
    print(f"Y_P rise {rise} ns, fall {fall} ns")
    assert rise == pytest.approx(0.085)
    assert fall == pytest.approx(0.075)
    assert arcs["Y_N"].related == "A_N"
    assert arcs["Y_N"].delay["fall"].lookup(0.1, 0.002) == pytest.approx(0.055)


# worst of the paths

def summary(name, arrival):
    return Summary(name, TimingPath("A", "Y", (), arrival, 2.0, 2.0 - arrival, 1e-4), ())


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_latest_in_either_order(order):
    arrivals = {"rise": 1.1682, "fall": 1.1539}
    summaries = [summary(name, arrivals[name]) for name in order]
    picked = block_timing.latest(summaries)
    print(f"{' then '.join(order)}: picked {picked.name}")
    assert picked.name == "rise"


# report parsing

def test_case_parses():
    path = block_timing.parse_path(path_text())
    stages = block_timing.chain_stages(path, count=STAGES)
    print(f"{len(stages)} stages, arrival {path.arrival} ns, slack {path.slack} ns")
    assert [stage.instance for stage in stages] == ["u_s0", "u_s1", "u_s2"]
    assert [stage.output.net for stage in stages] == ["s1_p", "s2_p", "Y_P"]
    assert [stage.input.slew for stage in stages] == [0.1, 0.2, 0.3]
    assert path.arrival == 0.26 and path.slack == 1.74


def test_garbled_report_fails():
    garbled = path_text().replace("     1    0.0020    0.3000    0.0600    0.1301 ^ u_s1/Y_P (CML_BUF_X1)",
                                  "     1    0.0020    0.3000    #####    0.1301 ^ u_s1/Y_P (CML_BUF_X1)")
    assert garbled != path_text()
    with pytest.raises(CharacterisationError, match="unparsed"):
        block_timing.parse_path(garbled)


def test_report_without_arrival_fails():
    lines = path_text().splitlines()
    cut = "\n".join(lines[:next(n for n, line in enumerate(lines) if "data arrival time" in line)])
    with pytest.raises(CharacterisationError, match="arrival"):
        block_timing.parse_path(cut)


def test_no_path_fails():
    with pytest.raises(CharacterisationError, match="no path"):
        block_timing.parse_path("No paths found.\n")


def test_missing_stage_fails():
    lines = path_text().splitlines()
    start = next(n for n, line in enumerate(lines) if "u_s1/A_P" in line)
    # drop u_s1 and its output net, and rejoin the times so that only the stage count is wrong
    kept = lines[:start] + lines[start + 3:]
    text = "\n".join(kept).replace("0.3000    0.0001    0.1302 ^ u_s2/A_P", "0.3000    0.0602    0.1302 ^ u_s2/A_P")
    path = block_timing.parse_path(text)
    with pytest.raises(CharacterisationError, match="2 stages of CML_BUF_X1, not 3"):
        block_timing.chain_stages(path, count=STAGES)


def test_stage_without_output_fails():
    lines = [line for line in path_text().splitlines() if "u_s1/Y_P" not in line and "s2_p (net)" not in line]
    text = "\n".join(lines).replace("0.3000    0.0001    0.1302 ^ u_s2/A_P", "0.3000    0.0601    0.1302 ^ u_s2/A_P")
    with pytest.raises(CharacterisationError, match="u_s1 has no output line"):
        block_timing.chain_stages(block_timing.parse_path(text), count=STAGES)


def test_ten_stages_required():
    path = block_timing.parse_path(path_text())
    with pytest.raises(CharacterisationError, match="not 10"):
        block_timing.chain_stages(path)


def test_delays_that_miss_the_arrival_fail():
    text = path_text().replace("0.0600    0.1301 ^ u_s1/Y_P", "0.0900    0.1301 ^ u_s1/Y_P")
    with pytest.raises(CharacterisationError, match="add up"):
        block_timing.parse_path(text)


@pytest.mark.parametrize("text", ["Error: cannot read file /missing.lib.",
                                  "Warning 168: block_timing.tcl line 1, unknown field nets.",
                                  "[ERROR STA-0001] no such port"])
def test_sta_error_text_fails(text):
    with pytest.raises(CharacterisationError, match="OpenSTA reported"):
        block_timing.check_output(f"read_liberty\n{text}\n", "sta.log")


def test_unannotated_driver_fails():
    text = RUN.replace("Found 0 unannotated drivers.", "Found 2 unannotated drivers.")
    with pytest.raises(CharacterisationError, match="2 drivers unannotated"):
        analyse(text)


def test_missing_section_fails():
    text = RUN.replace("@@ nets", "@@ other")
    with pytest.raises(CharacterisationError, match="no section 'nets'"):
        analyse(text)


def test_load_that_disagrees_with_the_path_fails():
    # s2_p with 0.5 fF more wire than the path's load
    text = RUN.replace(" Wire capacitance: 0.000500\n Total capacitance: 0.002000",
                       " Wire capacitance: 0.001000\n Total capacitance: 0.002500")
    assert text != RUN
    with pytest.raises(CharacterisationError, match="load of the path"):
        analyse(text)


# hand sum on the small Liberty

def test_hand_sum_on_small_liberty():
    version, summaries, worst, cmos = analyse()
    (result,) = summaries
    for row in result.rows:
        print(f"{row.stage.instance}: slew {row.calculation.input_slew} ns, load {row.net.total} pF, "
              f"OpenSTA {row.calculation.delay} ns, Liberty {row.liberty} ns, carried {row.carried} ns")

    # cell_rise at (0.1, 0.004), (0.2, 0.002) and (0.3, 0.006)
    assert [row.liberty for row in result.rows] == pytest.approx([0.070, 0.060, 0.130])
    assert result.hand == pytest.approx(0.260)
    assert result.gates == pytest.approx(0.2593)
    assert result.wires == pytest.approx(0.0007)

    # slews carried from rise_transition: 0.1, then 0.15 at (0.1, 0.004), then 0.1125 at (0.15, 0.002)
    assert [row.carried_slew for row in result.rows] == pytest.approx([0.1, 0.15, 0.1125])
    assert [row.carried for row in result.rows] == pytest.approx([0.070, 0.055, 0.0925])
    assert result.carried == pytest.approx(0.2175)

    # the case's Ceff values give its delays from the table within 0.01 ps
    assert result.ceff_error < 1e-5
    assert version == "3.1.0"
    assert worst.slack == cmos.slack == 1.74


# probes and the command

def test_probe_liberty_moves_slew_thresholds():
    moved = block_timing.read_library(block_timing.probe_liberty(LIBERTY), "probe").thresholds
    print(f"probe thresholds: {moved}")
    assert moved["slew_lower_threshold_pct_rise"] == moved["slew_lower_threshold_pct_fall"] == 10
    assert moved["slew_upper_threshold_pct_rise"] == moved["slew_upper_threshold_pct_fall"] == 90
    assert moved["input_threshold_pct_rise"] == 50
    assert block_timing.span(moved, "rise") == pytest.approx(80)
    with pytest.raises(CharacterisationError, match="slew_lower"):
        block_timing.probe_liberty(LIBERTY.replace("slew_lower_threshold_pct_fall : 20;", ""))


@pytest.fixture
def block(tmp_path, monkeypatch):
    """Placeholder block files and a kit Liberty under a PDK_ROOT of the test's own."""
    folder = tmp_path / "block"
    folder.mkdir()
    for name in (block_timing.NETLIST, block_timing.CONSTRAINTS, block_timing.PARASITICS):
        (folder / name).write_text("create_clock -name vclk -period 2.0\n")
    kit = tmp_path / "pdk" / block_timing.KIT_LIBERTY
    kit.parent.mkdir(parents=True)
    kit.write_text(LIBERTY)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return folder


def run_main(tmp_path, block, capsys):
    report = tmp_path / "report.rst"
    status = schematic.run_command(block_timing.main, block, tmp_path / "runs", report)
    error = capsys.readouterr().err
    print(f"exit {status}: {error.strip()}")
    return status, error, report


def test_missing_block_file_fails(tmp_path, block, capsys):
    (block / block_timing.PARASITICS).unlink()
    status, error, report = run_main(tmp_path, block, capsys)
    assert status == 1 and "FAIL" in error and "6_final.spef is missing" in error
    assert not report.exists()


def test_sta_error_fails_the_command(tmp_path, block, fake_sta, capsys):
    fake_sta("Error: cannot read file 6_final.v.\n", 1)
    status, error, report = run_main(tmp_path, block, capsys)
    assert status == 1 and "FAIL" in error and "cannot read file" in error
    assert not report.exists()


def test_garbled_output_fails_the_command(tmp_path, block, fake_sta, capsys):
    fake_sta("@@ version\n3.1.0\n@@ annotation\nFound 0 unannotated drivers.\n"
             "Found 0 partially unannotated drivers.\n@@ reference\nsomething else\n", 0)
    status, error, report = run_main(tmp_path, block, capsys)
    assert status == 1 and "FAIL" in error
    assert not report.exists()


def test_script_reads_every_file():
    script = block_timing.render_script(Path("/kit.lib"), Path("/project.lib"), Path("/block"))
    print(script)
    for line in ("read_liberty {/kit.lib}", "read_liberty {/project.lib}", "read_verilog {/block/6_final.v}",
                 "link_design cml_block", "read_sdc {/block/6_final.sdc}", "read_spef {/block/6_final.spef}",
                 "report_parasitic_annotation"):
        assert line in script.splitlines()
    for start, edge, end in block_timing.PATHS:
        assert f"-from [get_ports {start}] -{edge}_to [get_ports {end}] -fields {{slew cap input_pins net fanout}} " \
               "-digits 4" in script


# limits that report_check_types lists
LIMITS = """max slew

Pin                                      Limit      Slew     Slack
------------------------------------------------------------------
u_b0/A_P                                0.4000    0.4130   -0.0130 (VIOLATED)

max capacitance

Pin                                      Limit       Cap     Slack
------------------------------------------------------------------
u_a3/Y_P                                0.0240    0.0251   -0.0011 (VIOLATED)
"""


def test_limits_read_each_violation():
    found = block_timing.parse_limits(LIMITS)
    print(found)
    assert found == [("max slew", "u_b0/A_P", 0.4, 0.413, -0.013), ("max capacitance", "u_a3/Y_P", 0.024, 0.0251, -0.0011)]


def test_no_violation_is_an_empty_list():
    assert block_timing.parse_limits("\n") == []


@pytest.mark.parametrize("text, message", [
    (LIMITS.replace("(VIOLATED)", "(MET)", 1), "meets its limit"),
    (LIMITS.replace("-0.0130 (VIOLATED)", "0.0130 (VIOLATED)"), "meets its limit"),
    (LIMITS.replace("0.4130", "0.41x0"), "not read"),
    (LIMITS.replace("max slew\n", ""), "not read"),
])
def test_garbled_limits_fail(text, message):
    with pytest.raises(CharacterisationError, match=message):
        block_timing.parse_limits(text)
