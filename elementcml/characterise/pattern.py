"""CML_BUF_X1 pattern bench"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from elementcml.characterise import fixture, schematic
from elementcml.characterise.schematic import CharacterisationError

REPOSITORY = schematic.REPOSITORY
DECK = REPOSITORY / "benches" / "pattern.sp"
COMMAND = "python -m elementcml.characterise.pattern"
DATA = "pattern.txt"

# signoff bench: de Bruijn sequence of order 5 at 1 Gb/s
ORDER = 5
UNIT_INTERVAL = 1e-9
EDGE = 30e-12
MAX_STEP = 2e-12

# the ideal bias must not move by more than this during the run
BIAS_TOLERANCE = 0.001

COLUMNS = ("time", "v(vdd)", "v(a_p)", "v(a_n)", "v(y_p)", "v(y_n)", "v(vbn)", "v(vbp)")
FANOUT = 4


@dataclass(frozen=True)
class Stimulus:
    bits: tuple
    lead: int
    unit_interval: float
    edge: float = EDGE

    @property
    def stop(self):
        return (len(self.bits) + 0.1) * self.unit_interval

    def transitions(self):
        """Bit index, input crossing time and direction of every edge of the input."""
        return [
            (k, k * self.unit_interval + self.edge / 2, 1 if self.bits[k] else -1)
            for k in range(1, len(self.bits))
            if self.bits[k] != self.bits[k - 1]
        ]


@dataclass(frozen=True)
class Measurement:
    delays: tuple
    high0: float
    high0_bit: int
    low1: float
    low1_bit: int

    @property
    def ddj(self):
        return peak_to_peak(delay for _, delay in self.delays)


# sequences

def de_bruijn(order):
    """Binary de Bruijn sequence: every word of ORDER bits once in a cycle."""
    word = [0] * (order + 1)
    sequence = []

    def extend(t, p):
        if t > order:
            if order % p == 0:
                sequence.extend(word[1:p + 1])
            return
        word[t] = word[t - p]
        extend(t + 1, p)
        for bit in range(word[t - p] + 1, 2):
            word[t] = bit
            extend(t + 1, t)

    extend(1, 1)
    return tuple(sequence)


def prbs7(seed=0x7F):
    """One period of x^7 + x^6 + 1."""
    state = seed
    bits = []
    for _ in range(127):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return tuple(bits)


def cyclic(cycle, lead, unit_interval):
    """The cycle after a lead-in of its own last LEAD bits, so every bit has its history."""
    cycle = tuple(cycle)
    return Stimulus(cycle[-lead:] + cycle, lead, unit_interval)


def bench_stimulus():
    return cyclic(de_bruijn(ORDER), ORDER, UNIT_INTERVAL)


# deck

def ps(seconds):
    return f"{1e12 * seconds:.10g}p"


def pwl(stimulus, high, low):
    """PWL points of a pin that sits at HIGH for a 1 (both are SPICE expressions)."""
    level = {1: high, 0: low}
    points = [f"0 {{{level[stimulus.bits[0]]}}}"]
    for k, crossing, _ in stimulus.transitions():
        start = crossing - stimulus.edge / 2
        points.append(f"{ps(start)} {{{level[stimulus.bits[k - 1]]}}}")
        points.append(f"{ps(start + stimulus.edge)} {{{level[stimulus.bits[k]]}}}")
    lines, line = [], ""
    for point in points:
        if len(line) + len(point) > 90:
            lines.append(line)
            line = ""
        line += (" " if line else "") + point
    return "pwl(" + "\n+ ".join(lines + [line]) + ")"


def render_deck(title, stimulus, levels, header=(), max_step=MAX_STEP, driver="CML_BUF_X1"):
    one = f"vdd-{levels.one_below_vdd:g}"
    zero = f"vdd-{levels.zero_below_vdd:g}"
    loads = [
        f"Xload{n} y_p y_n load{n}_p load{n}_n vbn vbp vbpt vdd 0 CML_BUF_X1"
        for n in range(1, FANOUT + 1)
    ]
    lines = [
        title,
        "",
        *header,
        *fixture.supply_lines("vdd"),
        "",
        f"* weakest legal input levels, {1e12 * stimulus.edge:g} ps edges, {len(stimulus.bits)} bits of "
        f"{1e12 * stimulus.unit_interval:g} ps, the first {stimulus.lead} a lead-in",
        f"Va_p a_p 0 {pwl(stimulus, one, zero)}",
        f"Va_n a_n 0 {pwl(stimulus, zero, one)}",
        "",
        f"* driver into FO{FANOUT}",
        f"Xdriver a_p a_n y_p y_n vbn vbp vbpt vdd 0 {driver}",
        *loads,
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {ps(stimulus.stop)} 0 {ps(max_step)}",
        f"wrdata {DATA} {' '.join(COLUMNS[1:])}",
        ".endc",
        "",
        ".end",
        "",
    ]
    return "\n".join(lines)


def bench_deck(levels):
    title = (f"CML_BUF_X1 pattern into FO{FANOUT}, de Bruijn order {ORDER}, written by `{COMMAND} deck`")
    return render_deck(title, bench_stimulus(), levels)


def input_levels():
    return schematic.read_levels(schematic.LIMITS.read_text(), pins=("A_P", "A_N"))


# waveforms

def read_waveform(text, columns=COLUMNS):
    lines = text.splitlines()
    if not lines or tuple(lines[0].split()) != columns:
        raise CharacterisationError(f"waveform header is not {' '.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CharacterisationError(f"waveform line {number} is not numbers: {line.strip()!r}") from None
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise CharacterisationError(f"waveform line {number} does not hold {len(columns)} finite numbers")
        rows.append(values)
    if len(rows) < 2:
        raise CharacterisationError("waveform holds fewer than two points")
    data = numpy.array(rows)
    if numpy.any(numpy.diff(data[:, 0]) <= 0.0):
        raise CharacterisationError("waveform time does not rise steadily")
    return {name: data[:, n] for n, name in enumerate(columns)}


def crossings(time, values):
    """Times and directions (+1 rising, -1 falling) where VALUES passes zero."""
    above = values >= 0.0
    found = []
    for i in numpy.nonzero(above[1:] != above[:-1])[0]:
        share = values[i] / (values[i] - values[i + 1])
        found.append((float(time[i] + share * (time[i + 1] - time[i])), 1 if above[i + 1] else -1))
    return found


def peak_to_peak(values):
    values = list(values)
    if not values:
        raise CharacterisationError("no delays to compare")
    return max(values) - min(values)


# measurement

def check_bias(wave):
    for net in ("v(vbn)", "v(vbp)"):
        spread = float(wave[net].max() - wave[net].min())
        if spread > BIAS_TOLERANCE:
            raise CharacterisationError(f"{net} moved {1e3 * spread:.2f} mV during the run, so the bias is not ideal")


def output_crossings(wave, stimulus):
    """The output crossing of every input edge, checked edge by edge."""
    expected = stimulus.transitions()
    inputs = crossings(wave["time"], wave["v(a_p)"] - wave["v(a_n)"])
    if len(inputs) != len(expected):
        raise CharacterisationError(f"input crosses {len(inputs)} times where the sequence has {len(expected)} edges")
    for (k, time, direction), (found, sense) in zip(expected, inputs):
        if sense != direction or abs(found - time) > stimulus.edge / 2:
            raise CharacterisationError(f"input edge of bit {k} is not where the sequence puts it")

    outputs = crossings(wave["time"], wave["v(y_p)"] - wave["v(y_n)"])
    ends = [time for time, _ in inputs[1:]] + [wave["time"][-1]]
    pairs = []
    for (k, _, direction), (start, _), end in zip(expected, inputs, ends):
        inside = [(time, sense) for time, sense in outputs if start < time <= end]
        if len(inside) != 1 or inside[0][1] != direction:
            raise CharacterisationError(f"output crosses {len(inside)} times after the input edge of bit {k}")
        pairs.append((k, start, inside[0][0]))
    if len(outputs) != len(pairs):
        raise CharacterisationError(f"output crosses {len(outputs)} times for {len(pairs)} input edges")
    return pairs


def end_levels(wave, stimulus):
    """Volts below VDD of the 0 and the 1 output at the end of every measured bit."""
    zeros, ones = [], []
    for k in range(stimulus.lead, len(stimulus.bits)):
        # a bit ends where the next input edge starts
        end = (k + 1) * stimulus.unit_interval
        if end > wave["time"][-1]:
            raise CharacterisationError(f"waveform ends at {wave['time'][-1]:.4g} s, before bit {k} ends")
        sample = {name: numpy.interp(end, wave["time"], wave[name]) for name in ("v(vdd)", "v(y_p)", "v(y_n)")}
        high, low = ("v(y_p)", "v(y_n)") if stimulus.bits[k] else ("v(y_n)", "v(y_p)")
        ones.append((sample["v(vdd)"] - sample[high], k))
        zeros.append((sample["v(vdd)"] - sample[low], k))
    return zeros, ones


def measure(wave, stimulus):
    if wave["time"][-1] < stimulus.stop * (1 - 1e-9):
        raise CharacterisationError(f"waveform ends at {wave['time'][-1]:.4g} s, before {stimulus.stop:.4g} s")
    check_bias(wave)
    delays = tuple(
        (k, end - start) for k, start, end in output_crossings(wave, stimulus) if k >= stimulus.lead
    )
    zeros, ones = end_levels(wave, stimulus)
    high0, high0_bit = min(zeros)
    low1, low1_bit = max(ones)
    return Measurement(delays, float(high0), high0_bit, float(low1), low1_bit)


def figure_lines(measurement):
    return [
        f"ddj_ps = {1e12 * measurement.ddj:.3f}",
        f"high0_mv = {1e3 * measurement.high0:.2f}",
        f"low1_mv = {1e3 * measurement.low1:.2f}",
    ]


def read_run(folder, stimulus):
    path = Path(folder) / DATA
    if not path.is_file():
        raise CharacterisationError(f"ngspice wrote no {DATA} in {folder}")
    return measure(read_waveform(path.read_text()), stimulus)


# own runs

RUN_HEADER = (
    "* The runner writes corner.inc (model corners, .temp and vdd) and",
    "* CML_BUF_X1.spice, and copies fixture.sp beside this deck.",
    ".include corner.inc",
    ".include CML_BUF_X1.spice",
    ".include fixture.sp",
    "",
)


def run(title, stimulus, corner, netlist, folder, levels, max_step=MAX_STEP, driver="CML_BUF_X1"):
    """Run the pattern deck on NETLIST at CORNER in FOLDER and measure it."""
    include = schematic.corner_include(corner) + f".param vdd={corner.vdd:g}\n"
    deck = render_deck(title, stimulus, levels, RUN_HEADER, max_step, driver)
    folder, stdout, _ = schematic.run_text("pattern.sp", deck, corner, include, folder, netlist)
    temperature = schematic.parse_temperature(stdout)
    if not math.isclose(temperature, corner.temperature, abs_tol=1e-6):
        raise CharacterisationError(f"{corner.name}: ngspice ran at {temperature} C, not {corner.temperature} C")
    return read_run(folder, stimulus)


# commands

def post():
    """Figures of one signoff run of benches/pattern.sp."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise CharacterisationError("SIGNOFF_DIR is not set")
    if DECK.read_text() != bench_deck(input_levels()):
        raise CharacterisationError(f"{DECK.relative_to(REPOSITORY)} is not what `{COMMAND} deck` writes")
    for line in figure_lines(read_run(folder, bench_stimulus())):
        print(line)


def write_deck():
    DECK.write_text(bench_deck(input_levels()))
    print(f"wrote {DECK.relative_to(REPOSITORY)}")


def main(arguments):
    return schematic.dispatch(COMMAND, {"deck": write_deck, "post": post}, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
