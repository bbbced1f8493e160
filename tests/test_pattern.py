"""Pattern bench measurement"""

import math
import tomllib

import numpy
import pytest

from elementcml.characterise import fixture, pattern, pattern_hand_check, pattern_prbs7, schematic
from elementcml.characterise.schematic import CharacterisationError

VDD = 1.2
UI = 1e-9
DELAY = 80e-12
ONE_BELOW = 0.010
ZERO_BELOW = 0.400


def waveform_text(stimulus, delays=None, levels=None, step=2e-12, bias_step=0.0):
    """A waveform as the pattern deck writes it, from ideal edges.

    DELAYS maps an edge's bit to its crossing delay, LEVELS maps (bit, output)
    to the volts below VDD that output ends that bit at.
    """
    delays = delays or {}
    levels = levels or {}
    interval = stimulus.unit_interval

    def below(k, output):
        high = (stimulus.bits[k] == 1) == (output == "p")
        return levels.get((k, output), ONE_BELOW if high else ZERO_BELOW)

    # input: ramps between the weakest legal levels
    one, zero = VDD - 0.05, VDD - 0.30
    a_points = [(0.0, stimulus.bits[0])]
    for k, crossing, _ in stimulus.transitions():
        a_points += [(crossing - stimulus.edge / 2, stimulus.bits[k - 1]), (crossing + stimulus.edge / 2, stimulus.bits[k])]

    # outputs: 40 ps ramps centred on the crossing, then the bit's end level
    outputs = {}
    for output in ("p", "n"):
        points = [(0.0, below(0, output))]
        for k in range(1, len(stimulus.bits)):
            if stimulus.bits[k] != stimulus.bits[k - 1]:
                centre = k * interval + stimulus.edge / 2 + delays.get(k, DELAY)
                points += [(centre - 20e-12, below(k - 1, output)), (centre + 20e-12, below(k, output))]
            points.append(((k + 1) * interval, below(k, output)))
        outputs[output] = points

    time = numpy.arange(0.0, stimulus.stop + step / 2, step)
    a = numpy.interp(time, *zip(*a_points))
    columns = {
        "time": time,
        "v(vdd)": numpy.full_like(time, VDD),
        "v(a_p)": zero + a * (one - zero),
        "v(a_n)": one - a * (one - zero),
        "v(y_p)": VDD - numpy.interp(time, *zip(*outputs["p"])),
        "v(y_n)": VDD - numpy.interp(time, *zip(*outputs["n"])),
        "v(vbn)": numpy.full_like(time, 0.5118) + bias_step * (time > stimulus.stop / 2),
        "v(vbp)": numpy.full_like(time, 0.4022),
    }
    rows = [" ".join(f"{value:.10e}" for value in row) for row in zip(*(columns[name] for name in pattern.COLUMNS))]
    return "\n".join([" ".join(pattern.COLUMNS), *rows]) + "\n"


@pytest.fixture(scope="module")
def stimulus():
    return pattern.bench_stimulus()


@pytest.fixture(scope="module")
def clean(stimulus):
    return waveform_text(stimulus)


def measure(text, stimulus):
    return pattern.measure(pattern.read_waveform(text), stimulus)


def bounds():
    return pattern_prbs7.read_bounds(pattern_prbs7.CONFIGURATION.read_text())


# sequences

def test_de_bruijn_holds_every_history(stimulus):
    cycle = pattern.de_bruijn(5)
    assert len(cycle) == 32
    assert len({(cycle * 2)[k:k + 5] for k in range(32)}) == 32
    histories = {stimulus.bits[k - 4:k + 1] for k in range(stimulus.lead, len(stimulus.bits))}
    assert len(histories) == 32


def test_prbs7_is_maximal():
    bits = pattern.prbs7()
    assert len(bits) == 127 and sum(bits) == 64
    words = {(bits * 2)[k:k + 7] for k in range(127)}
    assert len(words) == 127 and (0,) * 7 not in words
    # x^7 + x^6 + 1: every bit is the xor of the bits 6 and 7 before it
    assert all(bits[k] == bits[k - 6] ^ bits[k - 7] for k in range(7, 127))


# deck

def test_committed_deck_is_current():
    deck = pattern.DECK.read_text()
    assert deck == pattern.bench_deck(pattern.input_levels())
    assert deck.splitlines()[0].startswith("CML_BUF_X1 pattern") and pattern.COMMAND in deck.splitlines()[0]


def test_deck_uses_the_fixture_on_its_own_supply():
    deck = pattern.DECK.read_text()
    assert "\n".join(fixture.supply_lines("vdd")) in deck
    assert ".include" not in deck and "sg13_lv" not in deck
    cells = [line for line in deck.splitlines() if line.endswith(" CML_BUF_X1")]
    assert len(cells) == 1 + pattern.FANOUT
    assert all(line.split()[8:10] == ["vdd", "0"] for line in cells)


def test_bench_and_rows_in_configuration():
    configuration = tomllib.loads(pattern_prbs7.CONFIGURATION.read_text())
    assert "benches/fixture.sp" in configuration["spice"]["include"]
    bench = {entry["name"]: entry for entry in configuration["bench"]}["pattern"]
    assert bench["deck"] == "benches/pattern.sp"
    assert bench["post"].endswith("-m elementcml.characterise.pattern post")
    assert bounds() == {"ddj_ps": (None, 10), "high0_mv": (300, None), "low1_mv": (None, 50)}


# figures of a clean run

def test_clean_waveform(stimulus, clean):
    measurement = measure(clean, stimulus)
    assert len(measurement.delays) == len([k for k, _, _ in stimulus.transitions() if k >= stimulus.lead])
    assert all(delay == pytest.approx(DELAY, abs=0.01e-12) for _, delay in measurement.delays)
    assert measurement.ddj == pytest.approx(0.0, abs=0.01e-12)
    assert measurement.high0 == pytest.approx(ZERO_BELOW)
    assert measurement.low1 == pytest.approx(ONE_BELOW)


# levels just past each limit

@pytest.mark.parametrize("output", ["p", "n"])
@pytest.mark.parametrize("below, verdict", [(0.2999, "miss"), (0.3001, "meets")])
def test_highest_zero_just_past_limit(stimulus, output, below, verdict):
    k = next(k for k in range(stimulus.lead + 3, len(stimulus.bits)) if (stimulus.bits[k] == 0) == (output == "p"))
    measurement = measure(waveform_text(stimulus, levels={(k, output): below}), stimulus)
    assert measurement.high0 == pytest.approx(below) and measurement.high0_bit == k
    assert pattern_prbs7.verdict(1e3 * measurement.high0, bounds()["high0_mv"]) == verdict


@pytest.mark.parametrize("output", ["p", "n"])
@pytest.mark.parametrize("below, verdict", [(0.0501, "miss"), (0.0499, "meets")])
def test_lowest_one_just_past_limit(stimulus, output, below, verdict):
    k = next(k for k in range(stimulus.lead + 3, len(stimulus.bits)) if (stimulus.bits[k] == 1) == (output == "p"))
    measurement = measure(waveform_text(stimulus, levels={(k, output): below}), stimulus)
    assert measurement.low1 == pytest.approx(below) and measurement.low1_bit == k
    assert pattern_prbs7.verdict(1e3 * measurement.low1, bounds()["low1_mv"]) == verdict


@pytest.mark.parametrize("spread, verdict", [(10.01e-12, "miss"), (9.99e-12, "meets")])
def test_ddj_just_past_limit(stimulus, spread, verdict):
    edges = [k for k, _, _ in stimulus.transitions() if k >= stimulus.lead]
    measurement = measure(waveform_text(stimulus, delays={edges[3]: DELAY + spread}), stimulus)
    assert 1e12 * measurement.ddj == pytest.approx(1e12 * spread, abs=0.01)
    assert pattern_prbs7.verdict(1e12 * measurement.ddj, bounds()["ddj_ps"]) == verdict


def test_level_of_the_lead_in_is_not_judged(stimulus):
    measurement = measure(waveform_text(stimulus, levels={(stimulus.lead - 1, "p"): 0.2}), stimulus)
    assert measurement.high0 == pytest.approx(ZERO_BELOW)


# worst transition first or last

def test_ddj_same_whether_worst_comes_first_or_last(stimulus):
    edges = [k for k, _, _ in stimulus.transitions() if k >= stimulus.lead]
    first = measure(waveform_text(stimulus, delays={edges[0]: 87e-12, edges[5]: 78e-12}), stimulus)
    last = measure(waveform_text(stimulus, delays={edges[-1]: 87e-12, edges[5]: 78e-12}), stimulus)
    assert first.ddj == pytest.approx(9e-12, abs=0.01e-12)
    assert last.ddj == pytest.approx(first.ddj, abs=0.01e-12)


@pytest.mark.parametrize("values", [(3.0, 1.0, 2.0), (2.0, 1.0, 3.0), (1.0, 3.0)])
def test_peak_to_peak_either_order(values):
    assert pattern.peak_to_peak(values) == 2.0


# runs that must fail

def test_missing_output_raises(tmp_path, stimulus):
    with pytest.raises(CharacterisationError, match="wrote no"):
        pattern.read_run(tmp_path, stimulus)


def test_truncated_output_raises(stimulus, clean):
    lines = clean.splitlines()
    with pytest.raises(CharacterisationError, match="ends at"):
        measure("\n".join(lines[: len(lines) // 2]), stimulus)
    with pytest.raises(CharacterisationError, match="does not hold"):
        pattern.read_waveform("\n".join(lines[:-1] + [lines[-1][:40]]))


@pytest.mark.parametrize("old, new", [
    ("e-", "x-"),
    ("e-", "e-nan"),
    ("1.2000000000e+00", "inf"),
])
def test_garbled_output_raises(clean, old, new):
    lines = clean.splitlines()
    lines[100] = lines[100].replace(old, new, 1)
    with pytest.raises(CharacterisationError, match="line 101"):
        pattern.read_waveform("\n".join(lines))


@pytest.mark.parametrize("header", ["", "time v(vdd) v(a_p)", "Error: no such vector y_p"])
def test_wrong_header_raises(clean, header):
    with pytest.raises(CharacterisationError, match="header"):
        pattern.read_waveform("\n".join([header] + clean.splitlines()[1:]))


def test_time_going_back_raises(clean):
    lines = clean.splitlines()
    lines[50], lines[51] = lines[51], lines[50]
    with pytest.raises(CharacterisationError, match="time"):
        pattern.read_waveform("\n".join(lines))


def test_other_sequence_raises(stimulus, clean):
    other = pattern.Stimulus((1,) + stimulus.bits[1:-1] + (1 - stimulus.bits[-1],), stimulus.lead, UI)
    with pytest.raises(CharacterisationError, match="input"):
        measure(clean, other)


def test_output_glitch_raises(stimulus):
    bits = stimulus.bits
    k = next(k for k in range(stimulus.lead + 1, len(bits) - 1) if bits[k - 1] == bits[k] == bits[k + 1] == 1)
    text = waveform_text(stimulus, levels={(k, "p"): 0.5})
    with pytest.raises(CharacterisationError, match="output crosses"):
        measure(text, stimulus)


def test_moving_bias_raises(stimulus):
    with pytest.raises(CharacterisationError, match="bias"):
        measure(waveform_text(stimulus, bias_step=0.0015), stimulus)


def test_post_prints_figures_or_fails(tmp_path, monkeypatch, capsys, stimulus, clean):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pattern.main(["post"]) == 1
    assert "=" not in capsys.readouterr().out

    (tmp_path / pattern.DATA).write_text(clean[: len(clean) // 3])
    assert pattern.main(["post"]) == 1
    assert "=" not in capsys.readouterr().out

    (tmp_path / pattern.DATA).write_text(clean)
    assert pattern.main(["post"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["ddj_ps = 0.000", "high0_mv = 400.00", "low1_mv = 10.00"]


# release data

def test_bounds_need_every_row():
    text = pattern_prbs7.CONFIGURATION.read_text().replace('name = "pattern_low1"', 'name = "other_low1"')
    with pytest.raises(CharacterisationError, match="low1_mv"):
        pattern_prbs7.read_bounds(text)


# hand check

def test_advance_by_hand():
    # tau = UI / ln 2 leaves half the swing, so the crossing comes one tau ln 2 = UI early
    assert pattern_hand_check.advance(UI / math.log(2), UI) == pytest.approx(UI)
    # tau = UI: 1 - 1/e = 0.63212, ln 0.63212 = -0.45868
    assert pattern_hand_check.advance(100e-12, 100e-12) == pytest.approx(45.868e-12, rel=1e-4)
    # tau = 100 ps at 1 Gb/s: about tau e^-10 = 4.540e-3 ps
    assert pattern_hand_check.advance(100e-12, 1e-9) == pytest.approx(4.540e-15, rel=1e-3)


def test_fit_tau_of_an_exponential():
    time = numpy.linspace(0.0, 1e-9, 2001)
    values = 0.4 - 0.8 * numpy.exp(-time / 120e-12)
    assert pattern_hand_check.fit_tau(time, values, 0.0, 1e-9) == pytest.approx(120e-12, rel=1e-3)
    settled = numpy.where(time > 0.0, 0.4, -0.4)
    with pytest.raises(CharacterisationError, match="too few"):
        pattern_hand_check.fit_tau(time, settled, 0.0, 1e-9)


def test_edge_advances_pair_edges_of_one_direction():
    bits = pattern_hand_check.BITS
    delays = [(k, 80e-12) for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    single = {k for k, _ in delays if bits[k - 1] != bits[k - 2]}
    delays = [(k, delay - (2e-12 if bits[k] else 1e-12) * (k in single)) for k, delay in delays]
    advances = pattern_hand_check.edge_advances(delays, bits)
    assert advances["rising"] == pytest.approx(2e-12) and advances["falling"] == pytest.approx(1e-12)


def test_resistor_driver_replaces_the_loads():
    cdl = schematic.CDL.read_text()
    driver = pattern_hand_check.resistor_driver(cdl)
    assert " rhigh " not in driver and " sg13_lv_pmos " not in driver
    assert "R1 Y_N VDD 16000" in driver and "R2 Y_P VDD 16000" in driver
    assert driver.splitlines()[1].startswith(".SUBCKT CML_BUF_X1_R16K ")
    with pytest.raises(CharacterisationError, match="load devices"):
        pattern_hand_check.resistor_driver(cdl.replace("XR2 ", "XR9 "))
