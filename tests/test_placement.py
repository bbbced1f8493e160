"""Placement report of a routed block"""

from pathlib import Path

import pytest

from elementcml import placement
from elementcml.placement import PlacementError

CASES = Path(__file__).parent / "cases" / "placement"
LEF = [CASES / "cells.lef"]


def report(name):
    print(f"placement report of {name}")
    return placement.report(CASES / name, LEF, "test")


def test_stacked_pair_mirrored_about_x_passes():
    text = report("stacked.def")
    print(text)
    assert "stacked on a shared VSS rail, 1 pairs, 1 with one mirrored about x" in text
    assert "u1 N under u2 FS" in text
    assert "cells 2 CML and 1 kit" in text
    assert "fill 1 CML_TAPFILL" in text
    assert "k1 N" not in text.split("kit cells beside")[0]
    assert "f1 N | k1 (KITCELL) N" in text


def test_stacked_pair_in_one_orientation_fails():
    with pytest.raises(PlacementError, match="mirrored about x"):
        report("unflipped.def")


def test_cells_that_meet_at_a_corner_are_not_stacked():
    with pytest.raises(PlacementError, match="mirrored about x"):
        report("corner.def")


@pytest.mark.parametrize("name", ["beside.def", "beside_reversed.def"])
def test_side_by_side_mirror_about_y_is_counted_in_either_order(name):
    macros = placement.read_macros(LEF)
    _, placed, _ = placement.read_def((CASES / name).read_text(), macros)
    beside, stacked = placement.neighbours(placed)
    print(f"{name}: {len(beside)} beside, {len(stacked)} stacked")
    assert len(beside) == 1 and not stacked
    assert placement.flipped(*beside[0], 1) and not placement.flipped(*beside[0], 0)


def test_bias_route_lengths_by_hand():
    macros = placement.read_macros(LEF)
    _, _, routes = placement.read_def((CASES / "stacked.def").read_text(), macros)
    pins, length, vias = routes["VBN"]
    print(f"VBN: {pins} pins, {length}, {vias} vias")
    assert pins == 2
    assert length == pytest.approx({"Metal3": 0.42 + 1.44, "Metal4": 7.14})
    assert vias == 1
    assert routes["VBP"] == (2, {}, 0)


@pytest.mark.parametrize("name, message", [
    ("miscounted.def", "COMPONENTS says 3"),
    ("unknown.def", "no LEF MACRO NOCELL"),
    ("unplaced.def", "unplaced"),
    ("no_components.def", "no COMPONENTS"),
    ("no_vbpt.def", "no net VBPT"),
])
def test_garbled_def_fails(name, message):
    with pytest.raises(PlacementError, match=message):
        report(name)


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    code = placement.main(["--def", str(tmp_path / "none.def"), "--lef", str(LEF[0]), "--out", str(tmp_path / "r")])
    assert code == 1
    assert "FAIL: no file" in capsys.readouterr().err


def test_command_writes_the_report(tmp_path):
    out = tmp_path / "placement.rpt"
    assert placement.main(["--def", str(CASES / "stacked.def"), "--lef", str(LEF[0]), "--out", str(out)]) == 0
    assert out.read_text().startswith("Placement of stacked.def")


def test_fill_is_a_macro_with_supply_pins_only():
    macros = placement.read_macros(LEF)
    print({name: macro.signal for name, macro in macros.items()})
    assert not macros["CML_TAPFILL"].signal
    assert macros["ROWCELL"].signal and macros["KITCELL"].signal
