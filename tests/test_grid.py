"""Grid generator tests"""

import klayout.db as kdb
import pytest

import elementcml  # registers the KLayout library
from elementcml import grid, tech
from elementcml.primitives.group import GroupError
from elementcml.primitives.mos import MosError
from elementcml.primitives.resistor import ResistorError

SMALL = """
[mos.least]
type = "nmos"
w = 0.15
l = 0.13
fingers = 1

[mos.wide]
type = "pmos"
w = 2.0
l = 0.3
fingers = 2
dummies = 1
"""


def table(tmp_path, text):
    path = tmp_path / "grid.toml"
    path.write_text(text)
    return path


def test_committed_table_reads():
    read = grid.read_table(grid.TABLE)
    print(f"{sum(len(points) for points in read.values())} points in {', '.join(read)}")
    assert "mos" in read and "resistor" in read


@pytest.mark.parametrize("text, says", [
    ("[mos.least\ntype = 'nmos'", "grid.toml"),
    ("", "holds no points"),
    ("[nokit.least]\ntype = 'nmos'", "no PCell 'nokit'"),
    ("[mos.least]\ntype = 'nmos'\nw = 0.15\nl = 0.13\nfingers = 1\ncolour = 'red'", "unknown parameters"),
    ("[mos.least]\ntype = 'nmos'\nw = 0.15\nl = 0.13", "lacks ['fingers']"),
    ("[mos.Least]\ntype = 'nmos'\nw = 0.15\nl = 0.13\nfingers = 1", "is not lower case"),
])
def test_garbled_table_fails(tmp_path, text, says):
    with pytest.raises(grid.GridError, match=says.replace("[", r"\[").replace("]", r"\]")):
        grid.read_table(table(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(grid.GridError, match="no parameter table"):
        grid.read_table(tmp_path / "none.toml")


@pytest.mark.parametrize("point, says", [
    ("w = 0.14\nfingers = 1", "below the least device"),
    ("w = 0.15\nfingers = 0", "fingers must be at least 1"),
])
def test_point_past_a_limit_fails_before_drawing(tmp_path, point, says):
    text = f"[mos.bad]\ntype = 'nmos'\nl = 0.13\n{point}\n"
    with pytest.raises(MosError, match=says):
        grid.read_table(table(tmp_path, text))


@pytest.mark.parametrize("text, error, says", [
    ("[pair.bad]\ntype = 'nmos'\nw = 1.0\nl = 0.13\nfingers = 2\npattern = 'zigzag'", GroupError, "pattern"),
    ("[pair.bad]\ntype = 'nmos'\nw = 'wide'\nl = 0.13\nfingers = 2\npattern = 'side'", GroupError, "not a number"),
    ("[pair.bad]\ntype = 'nmos'\nw = 1.0\nl = 0.13\nfingers = 3\npattern = 'abba'", GroupError, "odd"),
    ("[mirror.bad]\ntype = 'nmos'\nw = 0.96\nl = 2.0\nfingers = 1\nratio = 1.5", GroupError, "ratio"),
    ("[tail.bad]\ntype = 'nmos'\nunits = 0", GroupError, "units"),
    ("[tail.bad]\ntype = 'pmos'\nunits = 2", grid.GridError, "needs its own tie"),
    ("[tail.bad]\ntype = 'nmos'\nunits = 2\nsource_bar = false", grid.GridError, "to join its sources"),
    ("[pair.bad]\ntype = 'nmos'\nw = 1.0\nl = 0.13\nfingers = 2\npattern = 'side'\nsource_bar = false",
     grid.GridError, "to join its sources"),
    ("[pair.bad]\ntype = 'nmos'\nw = 1.0\nl = 0.13\nfingers = 2\npattern = 'abba'\ngate_join = 'metal1'",
     GroupError, "gate_join"),
    ("[tail.bad]\ntype = 'nmos'\nunits = 2\ngate_join = 'metal2'", GroupError, "gate_join"),
    ("[resistor.bad]\ntype = 'rhigh'\nw = 0.5\nl = 0.45", ResistorError, "below"),
    ("[resistor.bad]\ntype = 'rppd'\nw = 0.45\nl = 2.0", ResistorError, "below"),
])
def test_group_and_resistor_points_past_a_limit_fail(tmp_path, text, error, says):
    with pytest.raises(error, match=says):
        grid.read_table(table(tmp_path, text))


def test_cdl_from_the_table(tmp_path):
    points = grid.read_table(table(tmp_path, SMALL))["mos"]
    cdl = grid.write_cdl("mos", points, "grid.toml").splitlines()
    print("\n".join(cdl))
    assert cdl[0].startswith("* GRID_MOS: written by make grid from grid.toml")
    assert cdl[1] == ".SUBCKT GRID_MOS VSS VDD least_S least_D least_G wide_S wide_D wide_G"
    assert "Mleast least_D least_G least_S VSS sg13_lv_nmos m=1 w=0.150u l=0.130u ng=1" in cdl
    assert "Mwide wide_D wide_G wide_S VDD sg13_lv_pmos m=1 w=2.000u l=0.300u ng=2" in cdl
    assert cdl[-1] == ".ENDS"


def test_cdl_without_wells_has_no_vdd():
    points = {"r": {"type": "rhigh", "w": 0.5, "l": 1.0}}
    assert grid.write_cdl("resistor", points).splitlines()[1] == ".SUBCKT GRID_RESISTOR VSS r_1 r_2"


def labels(cell):
    layout = cell.layout()
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 25:
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    found.add(shape.text.string)
    return found


def test_every_port_labelled(tmp_path):
    points = grid.read_table(table(tmp_path, SMALL))["mos"]
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell = grid.draw_grid(layout, "mos", points)
    cell.flatten(True)
    ports = {port for port, _ in grid.ports("mos", points)}
    print(f"labels {sorted(labels(cell))}")
    assert labels(cell) == ports


JOINED = """
[pair.metal1]
type = "nmos"
w = 1.0
l = 0.13
fingers = 2
pattern = "side"
gate_join = "metal1"

[pair.poly_tied]
type = "pmos"
w = 1.0
l = 0.13
fingers = 2
pattern = "side"
gate_join = "poly"
source_bar = false
tap = true

[tail.poly]
type = "nmos"
units = 2
gate_join = "poly"
"""


@pytest.mark.parametrize("pcell", ["pair", "tail"])
def test_joined_gates_pinned_on_metal1(tmp_path, pcell):
    points = grid.read_table(table(tmp_path, JOINED))[pcell]
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell = grid.draw_grid(layout, pcell, points)
    cell.flatten(True)
    ports = {port for port, _ in grid.ports(pcell, points)} - {"VSS", "VDD"}
    print(f"labels {sorted(labels(cell))}")
    assert labels(cell) - {"VSS", "VDD"} == ports

    # every gate label on a Metal1 pin, every other signal on Metal2
    texts = {}
    for name in ("Metal1", "Metal2"):
        number, _ = tech.LAYERS[name]
        pins = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[f"{name}.pin"])))
        for shape in cell.shapes(layout.layer(number, 25)).each():
            if shape.is_text():
                at = kdb.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1)
                assert pins.interacting(kdb.Region(at)).count() == 1, f"{shape.text.string} is not on a pin"
                texts[shape.text.string] = name
    for port in ports:
        terminal = port.split("_")[-1]
        assert texts[port] == ("Metal1" if terminal.startswith("G") else "Metal2"), f"{port} on {texts[port]}"


def test_pair_source_on_the_bulk_leaves_no_source_port(tmp_path):
    points = grid.read_table(table(tmp_path, JOINED))["pair"]
    cdl = grid.write_cdl("pair", points).splitlines()
    print("\n".join(cdl))
    assert cdl[1] == ".SUBCKT GRID_PAIR VSS VDD metal1_S metal1_DA metal1_DB metal1_GA metal1_GB " \
                     "poly_tied_DA poly_tied_DB poly_tied_GA poly_tied_GB"
    assert "Mpoly_tied_a poly_tied_DA poly_tied_GA VDD VDD sg13_lv_pmos m=1 w=1.000u l=0.130u ng=2" in cdl


# tail bench
def test_tail_deck_needs_x1_and_diode():
    with pytest.raises(grid.GridError, match="named diode"):
        grid.tail_deck({"x1": {"type": "nmos", "units": 4}})


def test_tail_deck_needs_equal_units():
    with pytest.raises(grid.GridError, match="same units"):
        grid.tail_deck({"x1": {"type": "nmos", "units": 4}, "diode": {"type": "nmos", "units": 2}})


def test_mirror_deck_expects_the_inverse_ratio_with_the_diode_on_b():
    deck = grid.mirror_deck({"m": {"type": "nmos", "w": 0.96, "l": 2.0, "fingers": 2, "ratio": 2, "diode": "b"}})
    print(deck)
    # 10 uA per um of the diode's 1.92 um, and half of it expected out of a
    assert "Im vdd m_g 19.2000u" in deck
    assert "1*i(Vm)/(0.5*19.2000e-6) - 1" in deck


def test_source_on_the_bulk_leaves_no_source_port():
    terminals, devices = grid.KINDS["tail"].netlist("t", {"type": "nmos", "units": 2, "dummies": 0, "tap": True,
                                                           "source_bar": False})
    assert terminals == ["D", "G"]
    assert devices == ["Mt t_D t_G VSS VSS sg13_lv_nmos m=1 w=1.920u l=2.000u ng=2"]


# mirror ratio
@pytest.mark.parametrize("ratio, fingers, expected", [(2, 1, 2), (1.5, 2, 3), (1.5, 1, None), (0.2, 2, None)])
def test_mirror_fingers(ratio, fingers, expected):
    assert grid.mirror_fingers({"ratio": ratio, "fingers": fingers}) == expected


# post of the mirror and resistor benches
def log(*lines):
    return "\n".join(["Circuit: bench", *lines, ""])


@pytest.mark.parametrize("first, second", [("-1.5", "0.7"), ("0.7", "-1.5")])
def test_worst_is_the_largest_magnitude_in_either_order(first, second):
    text = log("mirror_points = 2", f"a_ratio_error_pct = {first}", f"b_ratio_error_pct = {second}")
    value, name = grid.worst(text, "ratio_error_pct", "mirror_points")
    assert value == 1.5
    assert name == ("a_ratio_error_pct" if first == "-1.5" else "b_ratio_error_pct")


@pytest.mark.parametrize("text, says", [
    (log("a_ratio_error_pct = 0.1"), "missing from ngspice output: mirror_points"),
    (log("mirror_points = 1", "a_ratio_error_pct = 0.1", "a_ratio_error_pct = 0.2"), "printed twice"),
    (log("mirror_points = 2", "a_ratio_error_pct = 0.1"), "printed 1 values"),
    (log("mirror_points = 1", "a_ratio_error_pct = 0.1x"), "is not a number"),
    (log("mirror_points = 1", "a_ratio_error_pct = nan"), "is not finite"),
    (log("mirror_points = 0"), "printed 0 values"),
])
def test_worst_fails_on_a_garbled_run(text, says):
    with pytest.raises(grid.GridError, match=says):
        grid.worst(text, "ratio_error_pct", "mirror_points")


def test_post_without_a_log_fails(tmp_path):
    with pytest.raises(grid.GridError, match="no run.log"):
        grid.post("ratio_error_pct", tmp_path)


def test_post_prints_the_figure(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log("resistor_points = 1", "r_resistance_error_pct = -2.01"))
    grid.post("resistance_error_pct", tmp_path)
    assert "resistance_error_pct = 2.0100" in capsys.readouterr().out
