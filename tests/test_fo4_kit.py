"""FO4 bench against the kit's buffer"""

import numpy
import pytest

from elementcml.characterise import fo4_kit, schematic
from elementcml.characterise.fo4_kit import CML, KIT
from elementcml.characterise.schematic import CharacterisationError

VDD = 1.2
DRIVER = 100e-12
RAMP = 40e-12
STEP = 1e-12


def edge_points(crossings, start_level):
    """PWL points of a unit signal that starts at START_LEVEL and flips at each (time, direction)."""
    points = [(0.0, start_level)]
    for time, direction in crossings:
        points += [(time - RAMP / 2, -direction), (time + RAMP / 2, direction)]
    return points


def waveform_text(cell, rise=80e-12, fall=60e-12, outputs=None):
    """A waveform as the bench writes it, with the cell under test's input crossing DRIVER after each
    stimulus edge and its output RISE or FALL later. OUTPUTS replaces the output crossing times."""
    inputs = [(time + DRIVER, direction) for time, direction in fo4_kit.EDGES]
    outputs = outputs or [(time + (rise if direction > 0 else fall), direction) for time, direction in inputs]
    time = numpy.arange(0.0, fo4_kit.STOP + STEP / 2, STEP)
    source = numpy.interp(time, *zip(*edge_points(inputs, -1)))
    target = numpy.interp(time, *zip(*edge_points(outputs, -1)))
    if cell.differential:
        columns = {
            "v(mid_p)": VDD - 0.2 + 0.2 * source,
            "v(mid_n)": VDD - 0.2 - 0.2 * source,
            "v(out_p)": VDD - 0.2 + 0.2 * target,
            "v(out_n)": VDD - 0.2 - 0.2 * target,
            "v(vbn)": numpy.full_like(time, 0.5118),
            "v(vbp)": numpy.full_like(time, 0.4022),
        }
    else:
        columns = {"v(mid)": VDD * (0.5 + 0.5 * source), "v(out)": VDD * (0.5 + 0.5 * target)}
    columns.update({"time": time, "v(vdd)": numpy.full_like(time, VDD)})
    rows = [" ".join(f"{value:.10e}" for value in row) for row in zip(*(columns[name] for name in cell.columns))]
    return "\n".join([" ".join(cell.columns), *rows]) + "\n"


def measure(text, cell):
    return fo4_kit.measure(fo4_kit.pattern.read_waveform(text, cell.columns), cell, VDD)


# edges

@pytest.mark.parametrize("cell", [CML, KIT], ids=lambda cell: cell.name)
@pytest.mark.parametrize("rise, fall", [(90e-12, 60e-12), (60e-12, 90e-12)])
def test_rise_and_fall_kept_apart(cell, rise, fall):
    measurement = measure(waveform_text(cell, rise, fall), cell)
    print(f"{cell.name}: rise {1e12 * measurement.rise.delay:.2f} ps, fall {1e12 * measurement.fall.delay:.2f} ps")
    assert measurement.rise.delay == pytest.approx(rise, abs=0.01e-12)
    assert measurement.fall.delay == pytest.approx(fall, abs=0.01e-12)
    assert measurement.mean == pytest.approx((rise + fall) / 2, abs=0.01e-12)
    # a linear ramp passes 20 to 80 % in 60 % of its time
    assert measurement.rise.transition == pytest.approx(0.6 * RAMP, abs=0.01e-12)
    assert measurement.fall.transition == pytest.approx(0.6 * RAMP, abs=0.01e-12)


@pytest.mark.parametrize("cell", [CML, KIT], ids=lambda cell: cell.name)
def test_crossing_just_inside_window(cell):
    end = fo4_kit.windows()[0][1]
    inputs = [(time + DRIVER, direction) for time, direction in fo4_kit.EDGES]
    outputs = [(end - 1e-12, 1), (inputs[1][0] + 200e-12, -1)]
    measurement = measure(waveform_text(cell, outputs=outputs), cell)
    assert measurement.rise.delay == pytest.approx(end - 1e-12 - inputs[0][0], abs=0.01e-12)


@pytest.mark.parametrize("cell", [CML, KIT], ids=lambda cell: cell.name)
def test_crossing_just_outside_window(cell):
    end = fo4_kit.windows()[0][1]
    inputs = [(time + DRIVER, direction) for time, direction in fo4_kit.EDGES]
    outputs = [(end + 1e-12, 1), (inputs[1][0] + 200e-12, -1)]
    with pytest.raises(CharacterisationError, match="no crossing in the window"):
        measure(waveform_text(cell, outputs=outputs), cell)


def test_output_before_input_fails():
    inputs = [(time + DRIVER, direction) for time, direction in fo4_kit.EDGES]
    outputs = [(inputs[0][0] - 10e-12, 1), (inputs[1][0] + 60e-12, -1)]
    with pytest.raises(CharacterisationError, match="before its input"):
        measure(waveform_text(KIT, outputs=outputs), KIT)


def test_stuck_output_fails():
    lines = waveform_text(KIT).splitlines()
    stuck = [lines[0]] + [" ".join(line.split()[:3] + ["0.0"]) for line in lines[1:]]
    with pytest.raises(CharacterisationError, match="no crossing in the window"):
        measure("\n".join(stuck) + "\n", KIT)


def test_drifting_bias_fails():
    lines = waveform_text(CML).splitlines()
    middle = len(lines) // 2
    fields = lines[middle].split()
    fields[CML.columns.index("v(vbn)")] = "0.52"
    lines[middle] = " ".join(fields)
    with pytest.raises(CharacterisationError, match="bias is not ideal"):
        measure("\n".join(lines) + "\n", CML)


def test_wrong_supply_fails():
    text = waveform_text(KIT)
    with pytest.raises(CharacterisationError, match="VDD is"):
        fo4_kit.measure(fo4_kit.pattern.read_waveform(text, KIT.columns), KIT, 1.08)


# runs that cannot be measured

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="missing: run `signoff extract signoff/elementcml.toml sg13g2_buf_1`"):
        fo4_kit.read_netlist(KIT, tmp_path / "sg13g2_buf_1.spice")


def test_netlist_of_another_cell_fails(tmp_path):
    path = tmp_path / "CML_BUF_X1.spice"
    path.write_text(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
    with pytest.raises(CharacterisationError, match="no subcircuit CML_BUF_X1"):
        fo4_kit.read_netlist(CML, path)


@pytest.mark.parametrize("damage", ["nan", "letters", "short", "header", "truncated"])
def test_garbled_waveform_fails(tmp_path, damage):
    lines = waveform_text(KIT).splitlines()
    middle = len(lines) // 2
    if damage == "nan":
        lines[middle] = lines[middle].rsplit(" ", 1)[0] + " nan"
    elif damage == "letters":
        lines[middle] = lines[middle].rsplit(" ", 1)[0] + " 1.2e-0x"
    elif damage == "short":
        lines[middle] = lines[middle].rsplit(" ", 1)[0]
    elif damage == "header":
        lines[0] = "time v(vdd) v(out) v(mid)"
    else:
        lines = lines[:middle]
    (tmp_path / fo4_kit.DATA).write_text("\n".join(lines) + "\n")
    with pytest.raises(CharacterisationError):
        fo4_kit.read_run(tmp_path, KIT, VDD)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="wrote no"):
        fo4_kit.read_run(tmp_path, CML, VDD)


@pytest.mark.parametrize("output, code, message", [
    ("Error: unknown subckt: xdut", 0, "ngspice reported"),
    ("Doing analysis at TEMP = 25.000000", 1, "exited with 1"),
])
def test_ngspice_failure_fails(tmp_path, fake_ngspice, output, code, message):
    fake_ngspice(output, code)
    corner = schematic.read_corners(schematic.LIMITS.read_text())["tt"]
    case = fo4_kit.Case(KIT, corner)
    with pytest.raises(CharacterisationError, match=message):
        fo4_kit.run_case(case, ".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n", tmp_path / "runs")


# deck

@pytest.mark.parametrize("cell", [CML, KIT], ids=lambda cell: cell.name)
def test_deck_is_driver_cell_and_fanout(cell):
    deck = fo4_kit.render_deck(cell, fo4_kit.pattern.input_levels())
    instances = {}
    for line in deck.splitlines():
        fields = line.split()
        if line.startswith("X") and fields[-1] == cell.name:
            # input and output net of each instance, without the pair's suffix
            source, target = (fields[1], fields[3]) if cell.differential else (fields[2], fields[1])
            instances[fields[0]] = (source.removesuffix("_p"), target.removesuffix("_p"))
    assert len(instances) == 1 + (fo4_kit.FANOUT - 1) + 1 + fo4_kit.FANOUT
    assert instances["Xdriver"] == ("in", "mid") and instances["Xdut"] == ("mid", "out")
    assert sum(source == "mid" for source, _ in instances.values()) == fo4_kit.FANOUT
    assert sum(source == "out" for source, _ in instances.values()) == fo4_kit.FANOUT
    assert ("BIAS_FIXTURE" in deck) == cell.differential


# Liberty and hand check

LIBERTY = """\
library (small) {
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (sg13g2_buf_1) {
    pin (X) {
      timing () {
        related_pin : "A";
        cell_rise (delay) {
          index_1 ("0.01, 0.03");
          index_2 ("0.001, 0.003");
          values ( \\
            "0.010, 0.030", \\
            "0.020, 0.040" \\
          );
        }
        cell_fall (delay) {
          index_1 ("0.01, 0.03");
          index_2 ("0.001, 0.003");
          values ("0.005, 0.015", "0.010, 0.020");
        }
      }
    }
    pin (A) {
      capacitance : 0.002;
    }
  }
}
"""


def test_liberty_table_read_and_interpolated():
    liberty = fo4_kit.read_liberty(LIBERTY, "small")
    assert liberty.input_capacitance == pytest.approx(2e-15)
    assert liberty.rise.lookup(10e-12, 1e-15)[0] == pytest.approx(10e-12)
    assert liberty.rise.lookup(30e-12, 3e-15)[0] == pytest.approx(40e-12)
    assert liberty.rise.lookup(20e-12, 2e-15) == pytest.approx((25e-12, 0, 0))
    assert liberty.fall.lookup(20e-12, 2e-15)[0] == pytest.approx(12.5e-12)
    with pytest.raises(CharacterisationError, match="outside the Liberty grid"):
        liberty.rise.lookup(40e-12, 2e-15)


def test_kit_liberty_at_each_corner():
    corners = schematic.read_corners(schematic.LIMITS.read_text())
    typical = fo4_kit.kit_liberty(corners["tt"])
    assert typical.rise.values[0][0] == pytest.approx(49.7009e-12)
    assert typical.input_capacitance == pytest.approx(2.26339e-15)
    slow = fo4_kit.kit_liberty(corners["ss"])
    assert slow.voltage == 1.08 and slow.temperature == 125


def test_node_capacitance_counts_the_pair_twice():
    netlist = "\n".join([
        "X1 Y_P A_N tail VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u",
        "Cw0 Y_P Y_N 1e-15",
        "Cw1 VDD Y_P 2e-15",
        "Cw2 A_N VSS 3e-15",
    ])
    constants = {"cox_nmos": 0.01, "cjorbot_nmos": 0.001, "cjorsti_nmos": 1e-11}
    output = fo4_kit.node_capacitance(netlist, "Y_P", "Y_N", constants)
    assert output["wiring"] == pytest.approx(4e-15)
    assert output["junction"] == pytest.approx(0.001 * 0.1e-12 + 1e-11 * 1e-6)
    load = fo4_kit.node_capacitance(netlist, "A_N", "A_P", constants)
    assert load["wiring"] == pytest.approx(3e-15)
    assert load["gate"] == pytest.approx(0.01 * 0.5e-6 * 0.13e-6)


@pytest.mark.parametrize("old, new", [
    ('related_pin : "A";', 'related_pin : "B";'),
    ("cell_fall (delay) {", "cell_fell (delay) {"),
    ("nom_voltage : 1.2;", ""),
    ("  }\n}\n", "  }\n"),
])
def test_unreadable_liberty_fails(old, new):
    assert old in LIBERTY
    with pytest.raises(CharacterisationError, match="small|not related"):
        fo4_kit.read_liberty(LIBERTY.replace(old, new, 1), "small")
