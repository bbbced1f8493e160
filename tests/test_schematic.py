"""CML_BUF_X1 schematic runner"""


import pytest

from elementcml.characterise import fixture, schematic
from elementcml.characterise.schematic import CharacterisationError, Levels

STATED = Levels(zero_below_vdd=0.30, one_below_vdd=0.05)

OUTPUT = """\
Circuit: cml_buf_x1 schematic levels and swing with ideal cml_bias

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

No. of Data Rows : 1
vdd = 1.200000e+00
vbn = 5.117546e-01
vbp = 4.022418e-01
vreplica = 8.058913e-01
vreference = 8.060625e-01
yp_a1 = 1.190899e+00
yn_a1 = 8.255684e-01
yp_a0 = 8.255684e-01
yn_a0 = 1.190899e+00
itail_ua = 2.464743e+01
idd_ua = 2.464741e+01
vsw_mv = 7.971644e+02
load_r_kohm = 1.601000e+01
load_rinc_kohm = 2.402000e+01
load_ratio = 1.500312e+00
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
    assert figures["vsw_mv"] == pytest.approx(797.1644)
    assert schematic.parse_temperature(OUTPUT) == 25.0


def test_missing_figure_raises():
    text = OUTPUT.replace("vsw_mv = 7.971644e+02\n", "")
    with pytest.raises(CharacterisationError, match="vsw_mv"):
        schematic.parse_figures(text)


@pytest.mark.parametrize("value", ["7.97x644e+02", "nan", "inf", "-"])
def test_garbled_number_raises(value):
    text = OUTPUT.replace("7.971644e+02", value)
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
        schematic.check_run(dict(figures, vreplica=0.8085), 25.0, corners["tt"])


def test_check_run_needs_no_load_figures():
    # the threshold case shares check_run and prints no load figures
    corners = schematic.read_corners(schematic.LIMITS.read_text())
    figures = {name: value for name, value in schematic.parse_figures(OUTPUT).items() if not name.startswith("load_")}
    schematic.check_run(figures, 25.0, corners["tt"])


def test_run_command_fails_with_one_line(capsys):
    def failing():
        raise CharacterisationError("no ngspice output")

    assert schematic.run_command(failing) == 1
    assert capsys.readouterr().err == "FAIL: no ngspice output\n"
    assert schematic.run_command(lambda value: value, 0) == 0


@pytest.mark.parametrize("name", ["load_r_kohm", "load_rinc_kohm"])
@pytest.mark.parametrize("value", [0.0, -24.02])
def test_load_resistance_not_positive_raises(name, value):
    corners = schematic.read_corners(schematic.LIMITS.read_text())
    figures = dict(schematic.parse_figures(OUTPUT), **{name: value})
    schematic.check_run(figures, 25.0, corners["tt"])
    with pytest.raises(CharacterisationError, match=name):
        schematic.check_load(figures, corners["tt"])


# netlists

def test_cdl_instances_become_subcircuit_calls():
    cdl = schematic.CDL.read_text()
    text = schematic.cdl_to_ngspice(cdl)
    transistors = [line for line in cdl.splitlines() if line[:1] == "M"]
    resistors = [line for line in cdl.splitlines() if " rhigh " in line]
    assert transistors and resistors
    assert [line for line in text.splitlines() if line[:1] == "M"] == []
    assert all("X" + line in text for line in transistors)
    assert all(line in text.splitlines() for line in resistors)


def test_replica_copies_cell_devices():
    fixture = schematic.FIXTURE.read_text()
    cdl = schematic.CDL.read_text()
    schematic.check_replica(fixture, cdl)
    with pytest.raises(CharacterisationError, match="Xdiode"):
        schematic.check_replica(fixture.replace("Xdiode VBN VBN VSS VSS sg13_lv_nmos m=1 w=3.84u l=2.00u",
                                                "Xdiode VBN VBN VSS VSS sg13_lv_nmos m=1 w=3.84u l=1.00u"), cdl)


@pytest.mark.parametrize("old, new", [
    ("rout rmid VDD rhigh w=0.50u l=3.95u", "rout rmid VDD rhigh w=0.50u l=3.90u"),
    ("rmid VDD VDD rhigh w=0.50u l=3.95u", "rmid VDD VDD rhigh w=0.50u l=4.00u"),
    ("rout rmid VDD rhigh", "rout rmid VDD rppd"),
    ("rout VBP VDD VDD sg13_lv_pmos m=1 w=0.80u", "rout VBP VDD VDD sg13_lv_pmos m=1 w=0.40u"),
    ("Xreplica_resistor2", "Xreplica_resistor"),
    ("Xreference_tail", "Xreference_sink"),
])
def test_replica_load_and_reference_checked(old, new):
    fixture = schematic.FIXTURE.read_text()
    assert old in fixture
    with pytest.raises(CharacterisationError):
        schematic.check_replica(fixture.replace(old, new), schematic.CDL.read_text())


def test_decks_use_the_fixture_on_its_own_supply():
    for deck in (schematic.DECK, schematic.REPOSITORY / "benches" / "case_threshold.sp"):
        text = deck.read_text()
        assert ".include fixture.sp" in text
        assert "\n".join(fixture.supply_lines("supply")) in text
        assert "sg13_lv" not in text and "Bloop" not in text


# runs that cannot complete

def tt_corner():
    return schematic.read_corners(schematic.LIMITS.read_text())["tt"]


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharacterisationError, match="not on PATH"):
        schematic.run_corner(tt_corner(), tmp_path / "runs")


def test_nonzero_exit_raises(tmp_path, fake_ngspice):
    fake_ngspice(OUTPUT, 1)
    with pytest.raises(CharacterisationError, match="exited with 1"):
        schematic.run_corner(tt_corner(), tmp_path / "runs")


def test_aborted_run_raises(tmp_path, fake_ngspice):
    fake_ngspice(OUTPUT.split("yp_a1")[0] + "op simulation(s) aborted\n", 0)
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
