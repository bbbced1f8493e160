"""CML_BIAS corner report tests"""

import pytest

from elementcml.characterise import bias_corners
from elementcml.characterise.schematic import CharacterisationError

FIGURES = {"vbp_v": 0.522, "replica_error_mv": 2.12, "low_margin_mv": 325.0, "high_margin_mv": 491.0,
           "trim_current_ua": 9.82, "vbn_v": 0.512, "vbpt_v": 0.330, "current_ua": 82.9}


def test_corners_hold_the_four_that_come_before_layout():
    found = {(c.models, c.resistors, c.vdd, c.temperature) for c, _ in bias_corners.CORNERS}
    for corner in (("mos_tt", "res_typ", 1.2, 25), ("mos_ss", "res_wcs", 1.08, 125),
                   ("mos_ss", "res_wcs", 1.08, 25), ("mos_ss", "res_wcs", 1.08, -40)):
        assert corner in found


def test_header_sets_models_temperature_and_supply():
    corner, _ = bias_corners.CORNERS[3]
    text = bias_corners.library.corner_include(corner)
    print(text)
    assert ".lib cornerMOSlv.lib mos_ss" in text and ".lib cornerRES.lib res_wcs" in text
    assert ".temp -40" in text and ".param vdd=1.08" in text


def test_report_lists_every_corner():
    text = bias_corners.render_report([(corner, FIGURES) for corner in bias_corners.CORNERS])
    for corner, why in bias_corners.CORNERS:
        assert corner.name in text and why in text
    assert "+2.12" in text


def test_garbled_ngspice_output_fails(fake_ngspice, monkeypatch, tmp_path):
    monkeypatch.setattr(bias_corners, "RUNS", tmp_path)
    fake_ngspice("replica_error_mv = 2.1\nvbp_v = half\n", 0)
    netlist = bias_corners.schematic.cdl_to_ngspice(bias_corners.CDL.read_text())
    with pytest.raises(CharacterisationError):
        bias_corners.run_corner(bias_corners.CORNERS[0][0], netlist)


# CML_BIAS devices that copy a CML_BUF_X1 device
COPIES = {"MN1": "MN3", "MN2": "MN1", "MN3": "MN3", "XR2": "XR1", "XR3": "XR2", "MP1": "MP1", "MN4": "MN1",
          "MN5": "MN3", "MN11": "MN3"}
BUFFER_CDL = bias_corners.REPOSITORY / "cells" / "CML_BUF_X1.cdl"


def test_replica_copies_the_buffer():
    bias_corners.schematic.check_replica(bias_corners.CDL.read_text(), BUFFER_CDL.read_text(), COPIES)


@pytest.mark.parametrize("old, new", [
    ("MP1 ROUT VBP VDD VDD sg13_lv_pmos m=1 w=0.80u", "MP1 ROUT VBP VDD VDD sg13_lv_pmos m=1 w=0.40u"),
    ("MN3 RTAIL VBN VSS VSS sg13_lv_nmos m=1 w=3.84u l=2.00u ng=4", "MN3 RTAIL VBN VSS VSS sg13_lv_nmos m=1 w=2.88u l=2.00u ng=3"),
    ("XR2 ROUT RMID VDD rhigh w=0.50u l=3.95u", "XR2 ROUT RMID VDD rhigh w=0.50u l=3.90u"),
])
def test_replica_that_differs_from_the_buffer_fails(old, new):
    text = bias_corners.CDL.read_text()
    assert old in text
    with pytest.raises(CharacterisationError, match="does not match"):
        bias_corners.schematic.check_replica(text.replace(old, new), BUFFER_CDL.read_text(), COPIES)
