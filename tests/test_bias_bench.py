"""CML_BIAS bench analysis tests"""

import math
import re

import numpy
import pytest

from elementcml.characterise import bias_bench
from elementcml.characterise.bias_bench import BenchError

# extracted-style netlist of a bias cell: the trim is x3, the OTA's outputs x5 and x6
NETLIST = """* test bias cell
.subckt CML_BIAS IREF VBN VBP VBPT VDD VSS
X0 IREF IREF VSS VSS sg13_lv_nmos w=3.84u l=2u
X1 ROUT VDD RTAIL VSS sg13_lv_nmos w=1u l=0.13u
X2 ROUT rmid VDD rhigh l=3.95u w=0.5u
X3 VDD VBP ROUT VDD sg13_lv_pmos ad=0.1p w=0.8u l=0.3u
+ pre_layout=0
X4 RTAIL VBN VSS VSS sg13_lv_nmos w=3.84u l=2u
X5 VBP N1 VSS VSS sg13_lv_nmos w=0.96u l=4u
X6 VBP D2 VDD VDD sg13_lv_pmos w=1u l=1u
X7 VDD VBP VDD VDD sg13_lv_pmos w=6u l=4.5u
Cw0 VBP VSS 1f
.ends
.subckt CML_BUF_X1 A_P A_N Y_P Y_N VBN VBP VBPT VDD VSS
.ends
"""


def two_pole(frequencies, gain, first, second):
    f = numpy.asarray(frequencies)
    loop = gain / ((1 + 1j * f / first) * (1 + 1j * f / second))
    return loop.real, loop.imag


def exact_margin(gain, first, second):
    """Phase margin of a two-pole loop by hand: |T| = 1 solved as a quadratic in f squared."""
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    squared = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    unity = math.sqrt(squared)
    return 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second)), unity


FREQUENCIES = numpy.logspace(3, 10, 7 * 40 + 1)


def second_pole_for(margin, gain=1000.0, first=1e4):
    """Second pole that gives a two-pole loop the phase margin asked for, by bisection."""
    low, high = 1e4, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if exact_margin(gain, first, middle)[0] < margin:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def test_phase_margin_matches_hand_figure():
    print("two-pole loop of 60 dB with poles at 10 kHz and 10 MHz")
    margin, unity = bias_bench.phase_margin(FREQUENCIES, *two_pole(FREQUENCIES, 1000.0, 1e4, 1e7))
    expected, expected_unity = exact_margin(1000.0, 1e4, 1e7)
    print(f"measured {margin:.2f} deg at {unity:.4g} Hz, by hand {expected:.2f} deg at {expected_unity:.4g} Hz")
    assert margin == pytest.approx(expected, abs=0.3)
    assert unity == pytest.approx(expected_unity, rel=0.01)


@pytest.mark.parametrize("target", [59.9, 60.1])
def test_phase_margin_just_either_side_of_60(target):
    second = second_pole_for(target)
    margin, _ = bias_bench.phase_margin(FREQUENCIES, *two_pole(FREQUENCIES, 1000.0, 1e4, second))
    print(f"loop built for {target} deg measures {margin:.3f} deg")
    assert margin == pytest.approx(target, abs=0.05)
    assert (margin < 60) == (target < 60)


def test_phase_margin_refuses_positive_feedback():
    real, imaginary = two_pole(FREQUENCIES, -1000.0, 1e4, 1e7)
    with pytest.raises(BenchError, match="negative feedback"):
        bias_bench.phase_margin(FREQUENCIES, real, imaginary)


def test_phase_margin_refuses_gain_below_one():
    with pytest.raises(BenchError, match="not above 1"):
        bias_bench.phase_margin(FREQUENCIES, *two_pole(FREQUENCIES, 0.5, 1e4, 1e7))


def test_phase_margin_refuses_loop_without_crossing():
    with pytest.raises(BenchError, match="does not fall to 1"):
        bias_bench.phase_margin(FREQUENCIES, *two_pole(FREQUENCIES, 1e9, 1e12, 1e13))


@pytest.mark.parametrize("garble", ["nan", "order", "short"])
def test_phase_margin_refuses_garbled_data(garble):
    frequencies = FREQUENCIES.copy()
    real, imaginary = two_pole(frequencies, 1000.0, 1e4, 1e7)
    if garble == "nan":
        real[10] = float("nan")
    elif garble == "order":
        frequencies[5], frequencies[6] = frequencies[6], frequencies[5]
    else:
        frequencies, real, imaginary = frequencies[:1], real[:1], imaginary[:1]
    with pytest.raises(BenchError):
        bias_bench.phase_margin(frequencies, real, imaginary)


TIMES = numpy.linspace(0, 2e-6, 4001)


def exponential(start, final, tau):
    return final + (start - final) * numpy.exp(-TIMES / tau)


def test_settle_time_matches_hand_figure():
    tau = 50e-9
    settled = bias_bench.settle_time(TIMES, exponential(1.2, 0.5, tau), 0.5)
    expected = tau * math.log(0.7 / 0.005)
    print(f"settled at {1e9 * settled:.2f} ns, by hand {1e9 * expected:.2f} ns")
    assert settled == pytest.approx(expected, abs=0.5e-9)


@pytest.mark.parametrize("target", [499.5e-9, 500.5e-9])
def test_settle_time_just_either_side_of_500_ns(target):
    tau = target / math.log(0.7 / 0.005)
    settled = bias_bench.settle_time(TIMES, exponential(1.2, 0.5, tau), 0.5)
    print(f"built for {1e9 * target:.1f} ns, measured {1e9 * settled:.2f} ns")
    assert settled == pytest.approx(target, abs=0.5e-9)
    assert (settled > 500e-9) == (target > 500e-9)


def test_settle_time_from_below():
    tau = 40e-9
    settled = bias_bench.settle_time(TIMES, exponential(0.0, 0.4, tau), 0.4)
    assert settled == pytest.approx(tau * math.log(0.4 / 0.005), abs=0.5e-9)


def test_settle_time_takes_the_last_excursion():
    values = exponential(1.2, 0.5, 20e-9)
    values[(TIMES > 600e-9) & (TIMES < 610e-9)] = 0.52
    settled = bias_bench.settle_time(TIMES, values, 0.5)
    print(f"late excursion: settled at {1e9 * settled:.2f} ns")
    assert 609e-9 < settled < 611e-9


def test_unsettled_run_gives_no_figure():
    assert bias_bench.settle_time(TIMES, exponential(1.2, 0.5, 20e-9), 0.45) is None
    ringing = 0.5 + 0.02 * numpy.sin(2 * math.pi * TIMES / 100e-9)
    assert bias_bench.settle_time(TIMES, ringing, 0.5) is None


def test_settling_too_late_in_the_run_gives_no_figure():
    tau = 1.5e-6 / math.log(0.7 / 0.005)
    assert 0.7 * math.exp(-2e-6 / tau) < bias_bench.END_TOLERANCE
    assert bias_bench.settle_time(TIMES, exponential(1.2, 0.5, tau), 0.5) is None


def test_settle_time_refuses_garbled_data():
    values = exponential(1.2, 0.5, 20e-9)
    values[3] = float("inf")
    with pytest.raises(BenchError):
        bias_bench.settle_time(TIMES, values, 0.5)
    with pytest.raises(BenchError):
        bias_bench.settle_time(TIMES[:1], values[:1], 0.5)


@pytest.mark.parametrize("figures", [{1: 100e-9, 32: 200e-9}, {1: 200e-9, 32: 100e-9}])
def test_worst_of_two_loads_in_either_order(figures):
    assert bias_bench.worst(figures) == 200e-9
    assert bias_bench.worst(figures, larger=False) == 100e-9


def test_worst_refuses_a_missing_figure():
    with pytest.raises(BenchError):
        bias_bench.worst({1: 100e-9, 32: None})
    with pytest.raises(BenchError):
        bias_bench.worst({})


def test_open_loop_moves_only_the_trim_gate():
    opened = bias_bench.open_loop(NETLIST)
    lines = opened.splitlines()
    print("\n".join(line for line in lines if line.startswith((".subckt", "X3", "X7"))))
    assert ".subckt CML_BIAS IREF VBN VBP VBPT VDD VSS VBP_LOOP" in lines
    assert any(line.startswith("X3 VDD VBP_LOOP ROUT VDD sg13_lv_pmos") and "pre_layout=0" in line for line in lines)
    assert "X7 VDD VBP VDD VDD sg13_lv_pmos w=6u l=4.5u" in lines
    assert ".subckt CML_BUF_X1 A_P A_N Y_P Y_N VBN VBP VBPT VDD VSS" in lines


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("X3 VDD VBP ROUT", "X3 VDD VBN ROUT"), "0 PMOS devices"),
    (lambda text: text.replace("X6 VBP D2 VDD", "X6 ROUT VBP VDD"), "2 PMOS devices"),
    (lambda text: text.replace(".subckt CML_BIAS", ".subckt OTHER"), "0 subcircuits CML_BIAS"),
    (lambda text: text.replace(".ends\n.subckt CML_BUF_X1", ".subckt CML_BUF_X1"), "another .subckt"),
    (lambda text: text.replace(".ends\n", ""), "no .ends|another .subckt"),
])
def test_open_loop_refuses_a_netlist_it_cannot_cut(change, says):
    with pytest.raises(BenchError, match=says):
        bias_bench.open_loop(change(NETLIST))


def test_output_devices_are_the_ota_outputs():
    _, body = bias_bench.subcircuit(NETLIST, "CML_BIAS")
    names = [device.name for device in bias_bench.output_devices(bias_bench.mos_devices(body))]
    assert names == ["X5", "X6"]


def test_output_devices_refuse_a_missing_side():
    _, body = bias_bench.subcircuit(NETLIST.replace("X6 VBP D2 VDD", "X6 N2 D2 VDD"), "CML_BIAS")
    with pytest.raises(BenchError, match="not of an NMOS and a PMOS"):
        bias_bench.output_devices(bias_bench.mos_devices(body))


def test_node_voltage_maps_ports_and_ground():
    ports, _ = bias_bench.subcircuit(NETLIST, "CML_BIAS")
    assert bias_bench.node_voltage(ports, "xbias", "vbp") == "v(vbp)"
    assert bias_bench.node_voltage(ports, "xbias", "vss") == "0"
    assert bias_bench.node_voltage(ports, "xbias", "rout") == "v(xbias.rout)"


def test_read_columns(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" frequency loop_real loop_imaginary\n 1e3 10 -1\n 2e3 9 -2\n")
    frequencies, real, imaginary = bias_bench.read_columns(path, ("loop_real", "loop_imaginary"))
    assert list(frequencies) == [1e3, 2e3] and list(imaginary) == [-1, -2]


@pytest.mark.parametrize("text", [
    "",
    " frequency loop_real\n 1e3 10\n 2e3 9\n",
    " frequency loop_real loop_imaginary\n 1e3 10 -1\n 2e3 nine -2\n",
    " frequency loop_real loop_imaginary\n 1e3 10 -1\n",
    " frequency loop_real loop_imaginary\n 1e3 10 -1\n 2e3 9\n",
])
def test_read_columns_refuses_garbled_output(tmp_path, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        bias_bench.read_columns(path, ("loop_real", "loop_imaginary"))


def test_read_columns_refuses_a_missing_file(tmp_path):
    with pytest.raises(BenchError, match="wrote no"):
        bias_bench.read_columns(tmp_path / "loop.txt", ("loop_real", "loop_imaginary"))


def test_read_figures_refuses_missing_and_garbled_lines():
    assert bias_bench.schematic.parse_figures("final_vbp = 5.2e-01\n", ("final_vbp",)) == {"final_vbp": 0.52}
    for text in ("", "final_vbp = nan\n", "final_vbp = 0.5\nfinal_vbp = 0.5\n", "final_vbp = half\n"):
        with pytest.raises(bias_bench.CharacterisationError):
            bias_bench.schematic.parse_figures(text, ("final_vbp",))


def test_commands_need_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bias_bench.main(["bias"]) == 1
    assert bias_bench.main(["replica"]) == 1
    assert bias_bench.main(["other"]) == 2


def test_bias_command_refuses_bad_loads(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    for loads in ("many", "0"):
        monkeypatch.setenv("SIGNOFF_LOADS", loads)
        assert bias_bench.main(["bias"]) == 1


def test_ngspice_error_line_fails_the_run(tmp_path, fake_ngspice):
    fake_ngspice("Error: unknown subckt\n", 0)
    with pytest.raises(bias_bench.CharacterisationError):
        bias_bench.run_ngspice(tmp_path / "run", "loop.sp", "test\n.end\n")


def test_ngspice_exit_status_fails_the_run(tmp_path, fake_ngspice):
    fake_ngspice("", 1)
    with pytest.raises(BenchError, match="exited with 1"):
        bias_bench.run_ngspice(tmp_path / "run", "loop.sp", "test\n.end\n")


# a loop of one kit PMOS, cut at its gate as the bench cuts CML_BIAS's trim, against the hand figure
HAND_LOOP = """* hand loop
.subckt CML_BIAS IREF VBN VBP VBPT VDD VSS
XM1 ROUT VBP VDD VDD sg13_lv_pmos w=0.8u l=0.3u ng=1
Rout ROUT VSS 20k
Cout ROUT VSS 200f
Gota VSS VBP ROUT REF 100u
Rota VBP VDD 1meg
Cota VBP VSS 1p
Vref REF VSS 0.6
.ends
.subckt CML_BUF_X1 A_P A_N Y_P Y_N VBN VBP VBPT VDD VSS
.ends
"""


def test_loop_cut_matches_hand_figure(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd=1.2\n")
    folder = tmp_path / "loop"
    folder.mkdir()
    netlist = folder / "open_loop.spice"
    netlist.write_text(bias_bench.open_loop(HAND_LOOP))
    deck = bias_bench.loop_deck(header, netlist, 1)
    deck = deck.replace(".control\n", ".control\nop\nprint @n.xbias.xm1.nsg13_lv_pmos[gm] @n.xbias.xm1.nsg13_lv_pmos[gds]\n")
    output = bias_bench.run_ngspice(folder, "loop.sp", deck)
    gm = float(re.search(r"\[gm\] = (\S+)", output).group(1))
    gds = float(re.search(r"\[gds\] = (\S+)", output).group(1))
    frequencies, real, imaginary = bias_bench.read_columns(folder / "loop.txt", ("loop_real", "loop_imaginary"))
    margin, unity = bias_bench.phase_margin(frequencies, real, imaginary)

    # T = gm_trim (20k || 1/gds) x 100 uS x 1 MOhm, poles at the trim's drain and at VBP
    resistance = 1 / (1 / 20e3 + gds)
    gain = gm * resistance * 100e-6 * 1e6
    expected, expected_unity = exact_margin(gain, 1 / (2 * math.pi * 1e6 * 1e-12),
                                            1 / (2 * math.pi * resistance * 200e-15))
    print(f"trim gm {1e6 * gm:.1f} uS: measured {margin:.2f} deg at {unity / 1e6:.3g} MHz, "
          f"by hand {expected:.2f} deg at {expected_unity / 1e6:.3g} MHz")
    assert margin == pytest.approx(expected, abs=3)
    assert unity == pytest.approx(expected_unity, rel=0.1)
