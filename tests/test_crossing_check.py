"""Crossing check of the Liberty against a second simulation"""

import re
import tomllib
from pathlib import Path

import pytest

from elementcml.characterise import crossing_check
from elementcml.characterise.schematic import CharacterisationError

CASES = Path(__file__).parent / "cases" / "crossing_check"
LIBERTY = (CASES / "elementcml_tt.lib").read_text()
LOG = (CASES / "run.log").read_text()
CONFIG = crossing_check.REPOSITORY / "signoff" / "elementcml.toml"
VDD = 1.2
TEMPERATURE = 25

# committed Liberty of each corner with its VDD and temperature
COMMITTED = {"tt": (1.2, 25), "ss": (1.08, 125)}

# errors of the hand-made case in %
CASE_ERRORS = {
    "delay_rise": 0.5,
    "delay_fall": -0.5,
    "slew_rise": 0.4,
    "slew_fall": -0.25,
    "yn_delay_rise": -0.5,
    "yn_delay_fall": 0.5,
    "yn_slew_rise": -0.25,
    "yn_slew_fall": 0.4,
}


def figures(lines):
    found = {}
    for line in lines:
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def run(folder, log=LOG, liberty=LIBERTY, vdd=VDD, temperature=TEMPERATURE):
    (folder / "run.log").write_text(log)
    (folder / "elementcml_tt.lib").write_text(liberty)
    return figures(crossing_check.check(folder, folder / "elementcml_tt.lib", vdd, temperature))


def rows():
    """Limits of the signoff rows on the post's figures."""
    config = tomllib.loads(CONFIG.read_text())
    return {
        row["figure"].removeprefix("crossing."): row
        for row in config.get("spec", [])
        if row["figure"].startswith("crossing.")
    }


def failing_rows(found):
    return sorted(
        name for name, row in rows().items()
        if not row["min"] <= found[name] <= row["max"]
    )


def with_figure(log, name, value):
    pattern = rf"(?m)^{name} = .*$"
    assert re.search(pattern, log)
    return re.sub(pattern, f"{name} = {value}", log)


def swap(text, first, second):
    return text.replace(first, "@").replace(second, first).replace("@", second)


def transposed(text):
    """TEXT with the values of every table transposed and the indices kept."""
    def rewrite(match):
        rows = [row.split(",") for row in re.findall(r'"([^"]*)"', match[1])]
        columns = ['"' + ", ".join(word.strip() for word in column) + '"' for column in zip(*rows)]
        return "values (" + ", \\\n".join(columns) + ");"
    return re.sub(r"values \((.*?)\);", rewrite, text, flags=re.DOTALL)


def without_group(text, kind, occurrence=0):
    """TEXT less the OCCURRENCE-th table group KIND."""
    starts = [match.start() for match in re.finditer(rf"(?m)^ *{kind} \(", text)]
    start = starts[occurrence]
    end = text.index("}", start) + 1
    return text[:start] + text[end:]


# normal operation

def test_case_errors(tmp_path):
    print("hand-made case against its own run.log")
    found = run(tmp_path)
    for name, error in CASE_ERRORS.items():
        assert found[f"{name}_error_pct"] == pytest.approx(error, abs=1e-3)
    assert found["liberty_delay_rise_ps"] == pytest.approx(100.5)
    assert failing_rows(found) == []


def test_rows_hold_every_error(tmp_path):
    print("every printed error has a row from -1 to +1 % on CML_BUF_X1")
    printed = {name for name in run(tmp_path) if name.endswith("_error_pct")}
    assert set(rows()) == printed
    for row in rows().values():
        assert (row["min"], row["max"], row["cell"]) == (-1, 1, "CML_BUF_X1")


def test_deck_drives_the_grid_point():
    print("benches/crossing_check.sp at 0.02 ns and 6 fF")
    text = crossing_check.DECK.read_text()
    crossing_check.check_deck(text)
    for old, new in (("load=6f", "load=5f"), ("input_slew=20p", "input_slew=100p")):
        assert old in text
        with pytest.raises(CharacterisationError, match="not 0.02 ns into 0.006 pF"):
            crossing_check.check_deck(text.replace(old, new))


# limits

@pytest.mark.parametrize("grid, value, error, passes, figure", [
    ("0.1005,", "0.10099", 0.99, True, "delay_rise"),
    ("0.1005,", "0.10101", 1.01, False, "delay_rise"),
    ("0.1005,", "0.09901", -0.99, True, "delay_rise"),
    ("0.1005,", "0.09899", -1.01, False, "delay_rise"),
    ("0.1596,", "0.161584", 0.99, True, "slew_fall"),
    ("0.1596,", "0.161616", 1.01, False, "slew_fall"),
    ("0.1596,", "0.158416", -0.99, True, "slew_fall"),
    ("0.1596,", "0.158384", -1.01, False, "slew_fall"),
])
def test_error_at_the_limit(tmp_path, grid, value, error, passes, figure):
    print(f"Y_P {figure} {value} ns in place of {grid.rstrip(',')} ns")
    found = run(tmp_path, liberty=LIBERTY.replace(grid, f"{value},", 1))
    assert found[f"{figure}_error_pct"] == pytest.approx(error, abs=1e-3)
    assert failing_rows(found) == ([] if passes else [f"{figure}_error_pct"])


@pytest.mark.parametrize("simulated_swapped", [False, True])
@pytest.mark.parametrize("liberty_swapped", [False, True])
def test_swapped_edges(tmp_path, simulated_swapped, liberty_swapped):
    print(f"rise and fall swapped in the run {simulated_swapped}, in the Liberty {liberty_swapped}")
    log, liberty = LOG, LIBERTY
    if simulated_swapped:
        log = with_figure(log, "delay_rise_ps", "8.0000000e+01")
        log = with_figure(log, "delay_fall_ps", "1.0000000e+02")
        log = with_figure(log, "slew_rise_ps", "1.6000000e+02")
        log = with_figure(log, "slew_fall_ps", "2.0000000e+02")
    if liberty_swapped:
        liberty = swap(swap(liberty, "0.1005,", "0.0796,"), "0.2008,", "0.1596,")
    failing = failing_rows(run(tmp_path, log, liberty))
    if simulated_swapped == liberty_swapped:
        assert failing == []
    else:
        assert failing == sorted(f"{name}_error_pct" for name in CASE_ERRORS)


def test_y_n_edges_not_swapped(tmp_path):
    print("Y_N tables copied from Y_P without swapping rise and fall")
    start = LIBERTY.index("pin (Y_N)")
    y_n = swap(swap(LIBERTY[start:], "0.1005,", "0.0796,"), "0.2008,", "0.1596,")
    failing = failing_rows(run(tmp_path, liberty=LIBERTY[:start] + y_n))
    assert failing == sorted(f"{name}_error_pct" for name in CASE_ERRORS if name.startswith("yn_"))


# committed Liberty

def committed_run(folder, corner, change):
    """Committed Liberty after CHANGE against a run that matches the Liberty as committed."""
    vdd, temperature = COMMITTED[corner]
    committed = (crossing_check.REPOSITORY / crossing_check.LIBERTY.format(corner=corner)).read_text()
    values = crossing_check.liberty_values(committed, vdd, temperature)
    log = LOG
    for name in ("delay_rise", "delay_fall", "slew_rise", "slew_fall"):
        log = with_figure(log, f"{name}_ps", f"{values[name]:.6e}")
    return values, run(folder, log, change(committed), vdd, temperature)


@pytest.mark.parametrize("corner", list(COMMITTED))
def test_committed_liberty_meets_its_own_run(tmp_path, corner):
    print(f"rise and fall of Y_P in lib/elementcml_{corner}.lib at the grid point")
    values, found = committed_run(tmp_path, corner, lambda text: text)
    assert failing_rows(found) == []
    for kind in ("delay", "slew"):
        gap = 100.0 * (values[f"{kind}_rise"] - values[f"{kind}_fall"]) / values[f"{kind}_fall"]
        print(f"{kind} rise {values[kind + '_rise']:.3f} ps, fall {values[kind + '_fall']:.3f} ps, {gap:+.2f} %")


# A miss kept in on purpose. A swapped edge is caught only in a cell whose
# edges differ by more than the bound.
@pytest.mark.xfail(strict=False, reason=(
    "the mirrored CML_BUF_X1 has rise and fall within 0.002 % of each other at the grid point, "
    "so a swapped edge changes no figure beyond the 1 % bound"
))
@pytest.mark.parametrize("corner", list(COMMITTED))
@pytest.mark.parametrize("kind, first, second", [
    ("delay", "cell_rise (", "cell_fall ("),
    ("slew", "rise_transition (", "fall_transition ("),
])
def test_committed_liberty_swapped_edges(tmp_path, corner, kind, first, second):
    print(f"lib/elementcml_{corner}.lib with {first.rstrip(' (')} and {second.rstrip(' (')} swapped")
    _, found = committed_run(tmp_path, corner, lambda text: swap(text, first, second))
    failing = failing_rows(found)
    print(f"rows out of bounds: {', '.join(failing)}")
    assert failing == sorted(f"{name}_error_pct" for name in CASE_ERRORS if kind in name)


@pytest.mark.parametrize("corner", list(COMMITTED))
def test_committed_liberty_transposed(tmp_path, corner):
    print(f"lib/elementcml_{corner}.lib with every table transposed")
    _, found = committed_run(tmp_path, corner, transposed)
    for name in CASE_ERRORS:
        print(f"{name} {found[name + '_error_pct']:+.1f} %")
    assert failing_rows(found) == sorted(f"{name}_error_pct" for name in CASE_ERRORS)


# simulation figures that cannot be judged

@pytest.mark.parametrize("name", crossing_check.FIGURES)
def test_missing_figure(tmp_path, name):
    print(f"run.log without {name}")
    log = re.sub(rf"(?m)^{name} = .*\n", "", LOG)
    with pytest.raises(CharacterisationError, match=f"holds no {name}"):
        run(tmp_path, log=log)


@pytest.mark.parametrize("value", ["nan", "inf", "-nan", "1.06.27e+02", "", "1.0e+02 ps", "failed"])
def test_garbled_figure(tmp_path, value):
    print(f"run.log with delay_rise_ps = {value!r}")
    with pytest.raises(CharacterisationError, match="delay_rise_ps"):
        run(tmp_path, log=with_figure(LOG, "delay_rise_ps", value))


def test_figure_printed_twice(tmp_path):
    print("run.log with delay_fall_ps twice")
    with pytest.raises(CharacterisationError, match="printed twice"):
        run(tmp_path, log=LOG + "delay_fall_ps = 8.1000000e+01\n")


def test_no_log(tmp_path):
    print("no run.log")
    (tmp_path / "elementcml_tt.lib").write_text(LIBERTY)
    with pytest.raises(CharacterisationError, match="no run.log"):
        crossing_check.check(tmp_path, tmp_path / "elementcml_tt.lib", VDD, TEMPERATURE)


@pytest.mark.parametrize("name, value, message", [
    ("input_slew_ps", "2.0200000e+01", "input slew"),
    ("delay_fall_ps", "-8.0000000e+01", "did not switch"),
    ("swing_rise_mv", "0.0000000e+00", "did not switch"),
    ("fall_drift_uv", "9.0000000e+02", "still moved"),
])
def test_run_out_of_shape(tmp_path, name, value, message):
    print(f"run.log with {name} = {value}")
    with pytest.raises(CharacterisationError, match=message):
        run(tmp_path, log=with_figure(LOG, name, value))


# Liberty that cannot be judged

def test_no_liberty(tmp_path):
    print("no Liberty file")
    (tmp_path / "run.log").write_text(LOG)
    with pytest.raises(CharacterisationError, match="no Liberty"):
        crossing_check.check(tmp_path, tmp_path / "elementcml_tt.lib", VDD, TEMPERATURE)


@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_missing_table(tmp_path, kind):
    print(f"Y_P without {kind}")
    with pytest.raises(CharacterisationError, match=f"has no {kind}"):
        run(tmp_path, liberty=without_group(LIBERTY, kind))


def test_missing_y_n_table(tmp_path):
    print("Y_N without cell_rise")
    with pytest.raises(CharacterisationError, match="has no cell_rise"):
        run(tmp_path, liberty=without_group(LIBERTY, "cell_rise", occurrence=1))


@pytest.mark.parametrize("old, new, message", [
    ('index_1 ("0.02, 0.1, 0.4")', 'index_1 ("0.025, 0.1, 0.4")', "0.02 ns is not a point"),
    ('index_2 ("0.001, 0.006, 0.024")', 'index_2 ("0.001, 0.005, 0.024")', "0.006 pF is not a point"),
    ('capacitive_load_unit (1,pf)', 'capacitive_load_unit (1,ff)', "0.006 pF is not a point"),
])
def test_grid_point_absent(tmp_path, old, new, message):
    print(f"Liberty with {new}")
    with pytest.raises(CharacterisationError, match=message):
        run(tmp_path, liberty=LIBERTY.replace(old, new))


def load_first(text):
    """TEXT with a template that has the load as variable_1."""
    swapped = text.replace(
        "variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
        '    index_1 ("0.02, 0.1, 0.4");\n    index_2 ("0.001, 0.006, 0.024");',
        "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;\n"
        '    index_1 ("0.001, 0.006, 0.024");\n    index_2 ("0.02, 0.1, 0.4");',
    )
    assert swapped != text
    return swapped


def test_axes_in_the_other_order(tmp_path):
    print("template with the load as variable_1 and the values transposed")
    found = run(tmp_path, liberty=load_first(transposed(LIBERTY)))
    for name, error in CASE_ERRORS.items():
        assert found[f"{name}_error_pct"] == pytest.approx(error, abs=1e-3)


@pytest.mark.parametrize("fault", ["values transposed", "the load as variable_1"])
def test_transposed_table(tmp_path, fault):
    print(f"hand-made case with {fault}")
    liberty = transposed(LIBERTY) if fault == "values transposed" else load_first(LIBERTY)
    assert failing_rows(run(tmp_path, liberty=liberty)) == sorted(f"{name}_error_pct" for name in CASE_ERRORS)


@pytest.mark.parametrize("old, new, message", [
    ("cell_fall (delay_3x3) {", "cell_fall (delay_3x3 {", "line"),
    ('values ("0.050, 0.0796, 0.110", \\', 'values ("0.050, 0.0796, 0.110" \\', "line 51: ',' expected"),
    ('"0.060, 0.090, 0.120", \\', '"0.060, 0.090 0.120", \\', "not a list of numbers with commas"),
    ('"0.060, 0.090, 0.120", \\', '"0.060, 0.090", \\', "rows of 3, 2, 3 values"),
    ('"0.060, 0.090, 0.120", \\', '"0.060, 0.090, x", \\', "not a number"),
    ("  }\n}\n", "  }\n", "ends early"),
    ("time_unit : \"1ns\";", "time_unit : \"1 fortnight\";", "time_unit"),
])
def test_unreadable_liberty(tmp_path, old, new, message):
    print(f"Liberty with {new!r}")
    assert old in LIBERTY
    with pytest.raises(CharacterisationError, match=message):
        run(tmp_path, liberty=LIBERTY.replace(old, new, 1))


@pytest.mark.parametrize("old, new, message", [
    ("nom_voltage : 1.2;", "nom_voltage : 1.08;", "nom_voltage"),
    ("nom_temperature : 25;", "", "no nom_temperature"),
    ("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 10;", "slew_lower"),
    ("slew_derate_from_library : 1;", "slew_derate_from_library : 0.6;", "slew_derate"),
    ('related_pin : "A_P";', 'related_pin : "A_N";', "timing groups related to A_P"),
])
def test_other_library(tmp_path, old, new, message):
    print(f"Liberty with {new!r}")
    with pytest.raises(CharacterisationError, match=message):
        run(tmp_path, liberty=LIBERTY.replace(old, new, 1))


# command

def signoff_environment(monkeypatch, folder, pattern):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setattr(crossing_check, "LIBERTY", str(pattern))


def test_post(tmp_path, monkeypatch, capsys):
    print("post on the hand-made case")
    (tmp_path / "run.log").write_text(LOG)
    signoff_environment(monkeypatch, tmp_path, CASES / "elementcml_{corner}.lib")
    assert crossing_check.main(["post"]) == 0
    out = capsys.readouterr().out
    assert "delay_rise_error_pct = 0.500" in out
    assert "yn_slew_fall_error_pct = 0.400" in out


@pytest.mark.parametrize("broken", ["liberty", "log", "environment"])
def test_post_fails_without_figures(tmp_path, monkeypatch, capsys, broken):
    print(f"post with a broken {broken}")
    (tmp_path / "run.log").write_text(with_figure(LOG, "slew_fall_ps", "nan") if broken == "log" else LOG)
    pattern = tmp_path / "elementcml_{corner}.lib" if broken == "liberty" else CASES / "elementcml_{corner}.lib"
    signoff_environment(monkeypatch, tmp_path, pattern)
    if broken == "environment":
        monkeypatch.delenv("SIGNOFF_CORNER")
    assert crossing_check.main(["post"]) == 1
    captured = capsys.readouterr()
    assert "FAIL: " in captured.err
    assert "=" not in captured.out
