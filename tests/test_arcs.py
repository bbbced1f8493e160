"""Characteriser measurement and runs"""

import math

import numpy
import pytest

from elementcml.characterise import arcs, library, schematic
from elementcml.characterise.schematic import CharacterisationError

VDD = 1.2
SWING = 0.36
POINT = arcs.Point(100e-12, 6e-15)
LEVELS = schematic.Levels(0.30, 0.05)
STEP = 1e-12


def output_level(time, start, sense, delay, tau, edge_ramp):
    """Differential output after an input edge: a smooth step whose zero crossing lies DELAY after the input's."""
    crossing = start + edge_ramp / 2 + delay
    shift = tau * math.log(2)
    elapsed = numpy.clip(time - (crossing - shift), 0.0, None)
    settled = 1 - numpy.exp(-elapsed / tau)
    return -sense * SWING + 2 * sense * SWING * settled


def waveform(point=POINT, rise=(60e-12, 30e-12), fall=(50e-12, 20e-12), supply=25e-6):
    """Columns of an arc run with ideal edges; RISE and FALL are (delay, time constant)."""
    rise_edge, fall_edge = arcs.edges(point)
    time = numpy.arange(0.0, arcs.stop_time() + STEP / 2, STEP)
    one, zero = VDD - 0.05, VDD - 0.30
    ramp = rise_edge.ramp
    a_p = numpy.interp(time, [0, rise_edge.start, rise_edge.start + ramp, fall_edge.start, fall_edge.start + ramp,
                              arcs.stop_time()], [zero, zero, one, one, zero, zero])
    a_n = 2 * (VDD - 0.175) - a_p

    # output pair: low before the first edge, high after it, low after the second
    differential = numpy.where(
        time < fall_edge.start,
        output_level(time, rise_edge.start, 1, *rise, ramp),
        output_level(time, fall_edge.start, -1, *fall, ramp),
    )
    y_p = VDD - 0.2 + differential / 2
    y_n = VDD - 0.2 - differential / 2
    return {
        "time": time,
        "v(vdd)": numpy.full_like(time, VDD),
        "v(a_p)": a_p,
        "v(a_n)": a_n,
        "v(y_p)": y_p,
        "v(y_n)": y_n,
        "i(vsupply)": numpy.full_like(time, -supply),
        "i(va_p)": numpy.zeros_like(time),
        "i(va_n)": numpy.zeros_like(time),
    }


def text(wave):
    lines = [" ".join(arcs.COLUMNS)]
    for row in zip(*(wave[name] for name in arcs.COLUMNS)):
        lines.append(" ".join(f"{value:.9e}" for value in row))
    return "\n".join(lines) + "\n"


# delays and slews

def test_delays_of_both_edges():
    figures = arcs.measure(waveform(), POINT)
    print(f"rise {figures.rise.delay:.4g}, fall {figures.fall.delay:.4g}")
    assert figures.rise.delay == pytest.approx(60e-12, abs=0.2e-12)
    assert figures.fall.delay == pytest.approx(50e-12, abs=0.2e-12)
    assert figures.rise.direction == 1 and figures.fall.direction == -1


def test_slew_is_20_to_80_percent_of_the_differential_swing():
    tau = 30e-12
    figures = arcs.measure(waveform(rise=(60e-12, tau), fall=(60e-12, 2 * tau)), POINT)
    # a step 1 - exp(-t/tau) from 20 % to 80 % takes tau ln 4
    assert figures.rise.slew == pytest.approx(tau * math.log(4), rel=0.01)
    assert figures.fall.slew == pytest.approx(2 * tau * math.log(4), rel=0.01)


def test_input_ramp_is_slew_over_share():
    assert arcs.ramp_time(60e-12) == pytest.approx(100e-12)
    text_ = arcs.input_pwl(arcs.Point(60e-12, 1e-15), "vdd-0.05", "vdd-0.3")
    assert "1.000000e-10 {vdd-0.3} 2.000000e-10 {vdd-0.05}" in text_


def test_crossing_just_inside_the_window_is_measured():
    rise_edge, _ = arcs.edges(POINT)
    limit = rise_edge.settling - rise_edge.crossing
    figures = arcs.measure(waveform(rise=(limit - 5e-12, 0.5e-12)), POINT)
    assert figures.rise.delay == pytest.approx(limit - 5e-12, abs=0.5e-12)


def test_crossing_just_outside_the_window_fails():
    rise_edge, _ = arcs.edges(POINT)
    limit = rise_edge.settling - rise_edge.crossing
    with pytest.raises(CharacterisationError, match="output pair passes 0.0000 V 0 times"):
        arcs.measure(waveform(rise=(limit + 5e-12, 0.5e-12)), POINT)


def test_output_still_moving_fails():
    with pytest.raises(CharacterisationError, match="still moves"):
        arcs.measure(waveform(fall=(50e-12, arcs.WINDOW / 4)), POINT)


def test_output_of_wrong_sense_fails():
    wave = waveform()
    wave["v(y_p)"], wave["v(y_n)"] = wave["v(y_n)"], wave["v(y_p)"]
    with pytest.raises(CharacterisationError, match="sense"):
        arcs.measure(wave, POINT)


def test_short_waveform_fails():
    wave = waveform()
    keep = wave["time"] < arcs.stop_time() - 1e-9
    with pytest.raises(CharacterisationError, match="before"):
        arcs.measure({name: values[keep] for name, values in wave.items()}, POINT)


# energy, charge and leakage

def test_constant_supply_gives_no_energy_but_the_load_term():
    figures = arcs.measure(waveform(), POINT)
    assert figures.rise.supply_energy == pytest.approx(0.0, abs=1e-20)
    assert figures.rise.load_energy == pytest.approx(POINT.load * VDD ** 2)
    assert figures.rise.energy == pytest.approx(-POINT.load * VDD ** 2)


def test_supply_pulse_energy():
    wave = waveform()
    rise_edge, _ = arcs.edges(POINT)
    pulse = (wave["time"] > rise_edge.start) & (wave["time"] <= rise_edge.start + 100e-12)
    wave["i(vsupply)"] = numpy.where(pulse, wave["i(vsupply)"] - 10e-6, wave["i(vsupply)"])
    figures = arcs.measure(wave, POINT)
    assert figures.rise.supply_energy == pytest.approx(10e-6 * 100e-12 * VDD, rel=0.03)
    assert figures.fall.supply_energy == pytest.approx(0.0, abs=1e-20)


def test_input_charge_over_swing():
    wave = waveform()
    rise_edge, _ = arcs.edges(POINT)
    ramp = (wave["time"] > rise_edge.start) & (wave["time"] <= rise_edge.start + rise_edge.ramp)
    # 2.5 fF charged by 0.25 V over the ramp, drawn out of the source
    wave["i(va_p)"] = numpy.where(ramp, -2.5e-15 * 0.25 / rise_edge.ramp, 0.0)
    figures = arcs.measure(wave, POINT)
    assert arcs.input_capacitance(figures.rise.charge_p, 0.25) == pytest.approx(2.5e-15, rel=0.02)


def test_capacitance_needs_a_swing():
    with pytest.raises(CharacterisationError):
        arcs.input_capacitance(1e-15, 0.0)
    with pytest.raises(CharacterisationError):
        arcs.input_capacitance(float("nan"), 0.25)


# waveform files

def test_waveform_file_round_trip(tmp_path):
    path = tmp_path / arcs.DATA
    path.write_text(text(waveform()))
    figures = arcs.read_run(path, POINT)
    assert figures.rise.delay == pytest.approx(60e-12, abs=0.2e-12)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="wrote no"):
        arcs.read_run(tmp_path / arcs.DATA, POINT)


@pytest.mark.parametrize("damage", ["header", "number", "short"])
def test_garbled_waveform_fails(tmp_path, damage):
    lines = text(waveform()).splitlines()
    if damage == "header":
        lines[0] = lines[0].replace("v(y_n)", "v(y_x)")
    elif damage == "number":
        lines[500] = lines[500].replace("e", "x", 1)
    else:
        lines[500] = " ".join(lines[500].split()[:-1])
    path = tmp_path / arcs.DATA
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CharacterisationError):
        arcs.read_run(path, POINT)


# tables

def test_worst_edge_is_rise():
    rise = [[1.0, 2.0], [3.0, 9.0]]
    fall = [[1.0, 2.0], [3.0, 8.0]]
    assert library.worst_edge(rise, fall) == (9.0, "rise", 1, 1)


def test_worst_edge_is_fall():
    rise = [[1.0, 2.0], [3.0, 8.0]]
    fall = [[1.0, 9.0], [3.0, 8.5]]
    assert library.worst_edge(rise, fall) == (9.0, "fall", 0, 1)


def test_worst_edge_refuses_nan():
    with pytest.raises(CharacterisationError, match="nan"):
        library.worst_edge([[1.0, float("nan")]], [[1.0, 2.0]])


def test_grid_is_slew_by_load():
    assert library.grid([1, 2, 3, 4, 5, 6], [0, 1], [0, 1, 2]) == [[1, 2, 3], [4, 5, 6]]
    with pytest.raises(CharacterisationError):
        library.grid([1, 2, 3], [0, 1], [0, 1])


# netlists and runs

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="make extract"):
        library.read_netlist(tmp_path, "CML_BUF_X1")


def test_netlist_without_the_cell_fails(tmp_path):
    (tmp_path / "CML_BUF_X1.spice").write_text(".subckt CML_TAPFILL VDD VSS\n.ends\n")
    with pytest.raises(CharacterisationError, match="no subcircuit"):
        library.read_netlist(tmp_path, "CML_BUF_X1")


def bias_job(tmp_path):
    corner = schematic.read_corners(schematic.LIMITS.read_text())["tt"]
    return library.Job(corner, "bias", tmp_path / "run")


BIAS_OUTPUT = ("Doing analysis at TEMP = 25.000000\nvbn = 5.1e-01\nvbp = 4.0e-01\nvbpt = 1.2e+00\nbias_vdd = 1.2e+00\n"
               "static_a1 = 2.95e-05\nstatic_a0 = 2.96e-05\n")


def test_bias_output_parses(tmp_path, fake_ngspice):
    fake_ngspice(BIAS_OUTPUT, 0)
    bias, statics = library.run_bias(bias_job(tmp_path), {"CML_BUF_X1": ""}, LEVELS)
    assert bias == arcs.Bias(0.51, 0.40, 1.2)
    assert statics == {"a1": 2.95e-05, "a0": 2.96e-05}


def test_aborted_run_fails(tmp_path, fake_ngspice):
    fake_ngspice(BIAS_OUTPUT.split("vbp")[0] + "doAnalyses: op simulation(s) aborted\n", 0)
    with pytest.raises(CharacterisationError, match="aborted"):
        library.run_bias(bias_job(tmp_path), {"CML_BUF_X1": ""}, LEVELS)


def test_nonzero_exit_fails(tmp_path, fake_ngspice):
    fake_ngspice(BIAS_OUTPUT, 1)
    with pytest.raises(CharacterisationError, match="exited with 1"):
        library.run_bias(bias_job(tmp_path), {"CML_BUF_X1": ""}, LEVELS)


def test_garbled_bias_figure_fails(tmp_path, fake_ngspice):
    fake_ngspice(BIAS_OUTPUT.replace("4.0e-01", "4.0e-0x"), 0)
    with pytest.raises(CharacterisationError, match="vbp"):
        library.run_bias(bias_job(tmp_path), {"CML_BUF_X1": ""}, LEVELS)


def test_static_power_not_positive_fails(tmp_path, fake_ngspice):
    fake_ngspice(BIAS_OUTPUT.replace("static_a0 = 2.96e-05", "static_a0 = -1e-12"), 0)
    with pytest.raises(CharacterisationError, match="static_a0"):
        library.run_bias(bias_job(tmp_path), {"CML_BUF_X1": ""}, LEVELS)


def test_vbpt_off_vdd_fails(tmp_path, fake_ngspice):
    fake_ngspice(BIAS_OUTPUT.replace("vbpt = 1.2e+00", "vbpt = 0.9e+00"), 0)
    with pytest.raises(CharacterisationError, match="VBPT"):
        library.run_bias(bias_job(tmp_path), {"CML_BUF_X1": ""}, LEVELS)


def test_pool_names_the_failed_job(tmp_path):
    corner = schematic.read_corners(schematic.LIMITS.read_text())["tt"]
    jobs = [library.Job(corner, "arcs", tmp_path / str(n)) for n in range(4)]

    def run(job):
        if job.folder.name == "2":
            raise CharacterisationError("no crossing")
        return job.folder.name

    with pytest.raises(CharacterisationError, match="tt arcs in .*2: no crossing"):
        library.run_pool(run, jobs, 2)
    assert library.run_pool(lambda job: job.folder.name, jobs, 2) == ["0", "1", "2", "3"]


def test_bias_deck_holds_both_states_on_their_own_supplies():
    text = arcs.bias_deck("title", [], "Xbias vbn vbp vbpt bias_vdd 0 BIAS_FIXTURE", LEVELS)
    assert "Va1_p a1_ap 0 {vdd-0.05}" in text and "Va1_n a1_an 0 {vdd-0.3}" in text
    assert "Va0_p a0_ap 0 {vdd-0.3}" in text and "Va0_n a0_an 0 {vdd-0.05}" in text
    assert "Xa1 a1_ap a1_an a1_yp a1_yn vbn vbp vbpt a1_vdd 0 CML_BUF_X1" in text
    assert " vdd " not in text.replace("{vdd", "")
