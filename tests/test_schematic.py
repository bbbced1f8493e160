"""CML_BUF_X1 schematic runner"""

import os
import stat

import pytest

from elementcml.characterise import schematic
from elementcml.characterise.schematic import CharacterisationError, Levels

STATED = Levels(zero_below_vdd=0.30, one_below_vdd=0.05)

OUTPUT = """\
Circuit: cml_buf_x1 schematic levels and swing with ideal cml_bias

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

No. of Data Rows : 1
vdd = 1.200000e+00
vbn = 5.117547e-01
vbp = 4.269273e-01
vreplica = 7.998516e-01
yp_a1 = 1.197712e+00
yn_a1 = 8.295231e-01
yp_a0 = 8.295231e-01
yn_a0 = 1.197712e+00
itail_ua = 2.496849e+01
idd_ua = 2.496848e+01
vsw_mv = 8.397749e+02
Note: Simulation executed from .control section
"""


def figures_with(**levels):
    figures = schematic.parse_figures(OUTPUT)
    figures.update(levels)
    return figures


# eq. 1

def test_eq1_by_hand():
    by_hand = 2 * 25e-6 * 16e3
    assert by_hand == pytest.approx(0.800)
    assert schematic.eq1_swing(25e-6, 16e3) == pytest.approx(0.800)
    assert schematic.eq1_swing() == pytest.approx(by_hand)


# level judge

@pytest.mark.parametrize("vdd", [1.20, 1.08])
def test_zero_just_past_limit(vdd):
    assert schematic.judge_level(vdd - 0.299, 0, vdd, STATED) < 0
    assert schematic.judge_level(vdd - 0.301, 0, vdd, STATED) > 0


@pytest.mark.parametrize("vdd", [1.20, 1.08])
def test_one_just_past_limit(vdd):
    assert schematic.judge_level(vdd - 0.051, 1, vdd, STATED) < 0
    assert schematic.judge_level(vdd - 0.049, 1, vdd, STATED) > 0


def test_stated_levels_from_limits():
    assert schematic.read_levels(schematic.LIMITS.read_text()) == STATED


@pytest.mark.parametrize("first, second", [(0.85, 0.88), (0.88, 0.85)])
def test_worst_zero_either_order(first, second):
    worst = schematic.worst_levels(figures_with(yn_a1=first, yp_a0=second))
    assert worst[0][1] == 0.88
    assert worst[0][0] == ("yn_a1" if first == 0.88 else "yp_a0")


@pytest.mark.parametrize("first, second", [(1.17, 1.19), (1.19, 1.17)])
def test_worst_one_either_order(first, second):
    worst = schematic.worst_levels(figures_with(yp_a1=first, yn_a0=second))
    assert worst[1][1] == 1.17
    assert worst[1][0] == ("yp_a1" if first == 1.17 else "yn_a0")


@pytest.mark.parametrize("first, second", [(0.899, 0.901), (0.901, 0.899)])
def test_one_bad_zero_fails_in_either_output(first, second):
    checks = schematic.judge_levels(figures_with(yn_a1=first, yp_a0=second), 1.20, STATED)
    failed = [check.output for check in checks if not check.passed]
    assert failed == (["Y_P"] if second > first else ["Y_N"])


@pytest.mark.parametrize("first, second", [(1.149, 1.151), (1.151, 1.149)])
def test_one_bad_one_fails_in_either_output(first, second):
    checks = schematic.judge_levels(figures_with(yp_a1=first, yn_a0=second), 1.20, STATED)
    failed = [check.output for check in checks if not check.passed]
    assert failed == (["Y_P"] if first < second else ["Y_N"])


# output parsing

def test_good_output_parses():
    figures = schematic.parse_figures(OUTPUT)
    assert set(figures) == set(schematic.FIGURES)
    assert figures["vsw_mv"] == pytest.approx(839.7749)
    assert schematic.parse_temperature(OUTPUT) == 25.0


def test_missing_figure_raises():
    text = OUTPUT.replace("vsw_mv = 8.397749e+02\n", "")
    with pytest.raises(CharacterisationError, match="vsw_mv"):
        schematic.parse_figures(text)


@pytest.mark.parametrize("value", ["8.39x749e+02", "nan", "inf", "-"])
def test_garbled_number_raises(value):
    text = OUTPUT.replace("8.397749e+02", value)
    with pytest.raises(CharacterisationError, match="vsw_mv"):
        schematic.parse_figures(text)


@pytest.mark.parametrize("line", [
    "Error: no such vector one_yp",
    "ERROR: fatal error in ngspice, exit(1)",
    "doAnalyses: TRAN:  Timestep too small",
    "op simulation(s) aborted",
    "could not find a valid modelname",
])
def test_error_line_raises(line):
    with pytest.raises(CharacterisationError):
        schematic.check_output(OUTPUT + line + "\n")
    schematic.check_output(OUTPUT)


def test_wrong_corner_raises():
    corners = schematic.read_corners(schematic.LIMITS.read_text())
    figures = schematic.parse_figures(OUTPUT)
    schematic.check_run(figures, 25.0, corners["tt"])
    with pytest.raises(CharacterisationError, match="VDD"):
        schematic.check_run(figures, 125.0, corners["ss"])
    with pytest.raises(CharacterisationError, match="ran at 125"):
        schematic.check_run(figures, 125.0, corners["tt"])
    with pytest.raises(CharacterisationError, match="replica"):
        schematic.check_run(dict(figures, vreplica=0.79), 25.0, corners["tt"])


# netlists

def test_cdl_instances_become_subcircuit_calls():
    text = schematic.cdl_to_ngspice(schematic.CDL.read_text())
    devices = [line for line in text.splitlines() if line[:1] in "MX"]
    assert devices and all(line.startswith("XM") for line in devices)


def test_replica_copies_cell_devices():
    deck = schematic.DECK.read_text()
    cdl = schematic.CDL.read_text()
    schematic.check_replica(deck, cdl)
    with pytest.raises(CharacterisationError, match="Xdiode"):
        schematic.check_replica(deck.replace("Xdiode vbn vbn 0 0 sg13_lv_nmos m=1 w=3.84u l=2.00u",
                                             "Xdiode vbn vbn 0 0 sg13_lv_nmos m=1 w=3.84u l=1.00u"), cdl)


# runs that cannot complete

def fake_ngspice(tmp_path, monkeypatch, output, code):
    """An ngspice on PATH that prints output and exits with code."""
    folder = tmp_path / "bin"
    folder.mkdir()
    printed = tmp_path / "output.txt"
    printed.write_text(output)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat {printed}\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def tt_corner():
    return schematic.read_corners(schematic.LIMITS.read_text())["tt"]


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharacterisationError, match="not on PATH"):
        schematic.run_corner(tt_corner(), tmp_path / "runs")


def test_nonzero_exit_raises(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, OUTPUT, 1)
    with pytest.raises(CharacterisationError, match="exited with 1"):
        schematic.run_corner(tt_corner(), tmp_path / "runs")


def test_aborted_run_raises(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, OUTPUT.split("yp_a1")[0] + "op simulation(s) aborted\n", 0)
    with pytest.raises(CharacterisationError, match="aborted"):
        schematic.run_corner(tt_corner(), tmp_path / "runs")


# real ngspice run at tt

def test_tt_levels_and_swing(tmp_path):
    corner = tt_corner()
    result = schematic.run_corner(corner, tmp_path)
    print(f"tt: {result.figures}")

    checks = schematic.judge_levels(result.figures, corner.vdd, STATED, "tt")
    assert len(checks) == 4
    assert all(check.passed for check in checks), checks

    low, high = schematic.read_swing_window(schematic.LIMITS.read_text())
    assert (low, high) == (720.0, 880.0)
    assert low <= result.figures["vsw_mv"] <= high
