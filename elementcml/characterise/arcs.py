"""Arc transients at the differential crossing"""

import math
from dataclasses import dataclass

import numpy

from elementcml.characterise import pattern
from elementcml.characterise.schematic import CharacterisationError

# table grid: input slew (20-80 % of the differential swing) by load on each output
SLEWS = (20e-12, 100e-12, 400e-12)
LOADS = (1e-15, 6e-15, 24e-15)

# a straight ramp spends 60 % of its time between 20 % and 80 %
SLEW_SHARE = 0.6
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# Each edge has its own window. At 24 fF the output still creeps by half a
# millivolt 4 ns after an edge, so the window is twice that long.
START = 100e-12
WINDOW = 8e-9
MAX_STEP = 2e-12

# the output must move less than this share of its swing in the last SETTLE_SHARE of a window
SETTLE_SHARE = 0.2
SETTLE_TOLERANCE = 0.001

DATA = "arcs.txt"
COLUMNS = ("time", "v(vdd)", "v(a_p)", "v(a_n)", "v(y_p)", "v(y_n)", "i(vsupply)", "i(va_p)", "i(va_n)")


@dataclass(frozen=True)
class Bias:
    vbn: float
    vbp: float
    vbpt: float


@dataclass(frozen=True)
class Point:
    slew: float
    load: float


@dataclass(frozen=True)
class Edge:
    """One input edge: A rises (direction +1) or falls (-1)."""

    direction: int
    start: float
    end: float
    ramp: float

    @property
    def crossing(self):
        return self.start + self.ramp / 2

    @property
    def settling(self):
        """Start of the window's last part, where the output must be still."""
        return self.end - SETTLE_SHARE * (self.end - self.start)


@dataclass(frozen=True)
class EdgeFigures:
    direction: int
    delay: float
    slew: float
    energy: float
    supply_energy: float
    load_energy: float
    charge_p: float
    charge_n: float
    swing: float


@dataclass(frozen=True)
class Figures:
    point: Point
    rise: EdgeFigures
    fall: EdgeFigures
    vdd: float


# stimulus

def ramp_time(slew):
    return slew / SLEW_SHARE


def edges(point):
    ramp = ramp_time(point.slew)
    return (
        Edge(1, START, START + WINDOW, ramp),
        Edge(-1, START + WINDOW, START + 2 * WINDOW, ramp),
    )


def stop_time():
    return START + 2 * WINDOW


def seconds(value):
    return f"{value:.6e}"


def input_pwl(point, high, low):
    """PWL of a pin that starts at LOW, goes to HIGH with the first edge and back with the second."""
    rise, fall = edges(point)
    points = [
        ("0", low),
        (seconds(rise.start), low),
        (seconds(rise.start + rise.ramp), high),
        (seconds(fall.start), high),
        (seconds(fall.start + fall.ramp), low),
    ]
    return "pwl(" + " ".join(f"{time} {{{level}}}" for time, level in points) + ")"


# decks

def bias_deck(title, header, instance, levels, cell="CML_BUF_X1"):
    """Operating point of the bias fixture, with CELL at A = 1 and A = 0 on supplies of their own."""
    one = f"vdd-{levels.one_below_vdd:g}"
    zero = f"vdd-{levels.zero_below_vdd:g}"
    states = []
    for name, high, low in (("a1", one, zero), ("a0", zero, one)):
        states += [
            f"V{name}_supply {name}_vdd 0 {{vdd}}",
            f"V{name}_p {name}_ap 0 {{{high}}}",
            f"V{name}_n {name}_an 0 {{{low}}}",
            f"X{name} {name}_ap {name}_an {name}_yp {name}_yn vbn vbp vbpt {name}_vdd 0 {cell}",
        ]
    return "\n".join([
        title,
        "",
        *header,
        "* supplies",
        "Vbias_supply bias_vdd 0 {vdd}",
        "",
        "* bias on its own supply",
        instance,
        "",
        "* the cell at A = 1 and A = 0 at the weakest legal levels, for its static power",
        *states,
        "",
        ".control",
        "op",
        "let vbn = v(vbn)",
        "let vbp = v(vbp)",
        "let vbpt = v(vbpt)",
        "let bias_vdd = v(bias_vdd)",
        "let static_a1 = -v(a1_vdd)*i(Va1_supply)",
        "let static_a0 = -v(a0_vdd)*i(Va0_supply)",
        "print vbn vbp vbpt bias_vdd static_a1 static_a0",
        ".endc",
        "",
        ".end",
        "",
    ])


def arc_deck(title, header, point, bias, levels, cell="CML_BUF_X1"):
    """Both edges of A through CELL into LOAD on each output, ideal bias at the fixture's values."""
    one = f"vdd-{levels.one_below_vdd:g}"
    zero = f"vdd-{levels.zero_below_vdd:g}"
    return "\n".join([
        title,
        "",
        *header,
        "* supplies",
        "Vsupply vdd 0 {vdd}",
        "",
        "* ideal bias at the operating point of the fixture",
        f"Vvbn vbn 0 {bias.vbn:.6f}",
        f"Vvbp vbp 0 {bias.vbp:.6f}",
        f"Vvbpt vbpt 0 {bias.vbpt:.6f}",
        "",
        f"* weakest legal levels, {1e12 * point.slew:g} ps from 20 to 80 % of the differential swing",
        f"Va_p a_p 0 {input_pwl(point, one, zero)}",
        f"Va_n a_n 0 {input_pwl(point, zero, one)}",
        "",
        f"* cell into {1e15 * point.load:g} fF on each output",
        f"Xcell a_p a_n y_p y_n vbn vbp vbpt vdd 0 {cell}",
        f"Cload_p y_p 0 {point.load:.6e}",
        f"Cload_n y_n 0 {point.load:.6e}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {seconds(stop_time())} 0 {seconds(MAX_STEP)}",
        f"wrdata {DATA} {' '.join(COLUMNS[1:])}",
        ".endc",
        "",
        ".end",
        "",
    ])


# measurement

def level_at(wave, name, time):
    return float(numpy.interp(time, wave["time"], wave[name]))


def inside(wave, start, end):
    return (wave["time"] >= start) & (wave["time"] <= end)


def integral(wave, values, start, end):
    """Trapezoidal integral of VALUES over [start, end], with the ends interpolated."""
    time = wave["time"]
    mask = (time > start) & (time < end)
    t = numpy.concatenate(([start], time[mask], [end]))
    v = numpy.concatenate(([numpy.interp(start, time, values)], values[mask], [numpy.interp(end, time, values)]))
    return float(numpy.sum((v[1:] + v[:-1]) * numpy.diff(t)) / 2)


def one_crossing(time, values, level, start, end, what):
    """The single time in (start, end] where VALUES passes LEVEL."""
    # one sample either side, so that a crossing next to an end is seen
    first = max(int(numpy.searchsorted(time, start)) - 1, 0)
    last = min(int(numpy.searchsorted(time, end, side="right")) + 1, len(time))
    found = [t for t, _ in pattern.crossings(time[first:last], values[first:last] - level) if start < t <= end]
    if len(found) != 1:
        raise CharacterisationError(f"{what} passes {level:.4f} V {len(found)} times between "
                                    f"{1e12 * start:.1f} and {1e12 * end:.1f} ps")
    return found[0]


def check_settled(wave, differential, edge, swing):
    """The output must be still in the last part of its window."""
    mask = inside(wave, edge.settling, edge.end)
    movement = float(differential[mask].max() - differential[mask].min())
    if movement > SETTLE_TOLERANCE * abs(swing):
        raise CharacterisationError(
            f"output pair still moves {1e3 * movement:.2f} mV after {1e12 * edge.settling:.0f} ps, "
            f"in the window of the edge at {1e12 * edge.start:.1f} ps")


def measure_edge(wave, edge, load):
    time = wave["time"]
    differential_in = wave["v(a_p)"] - wave["v(a_n)"]
    differential = wave["v(y_p)"] - wave["v(y_n)"]

    # input crossing where the ramp puts it
    crossing_in = one_crossing(time, differential_in, 0.0, edge.start, edge.settling, "input pair")
    if abs(crossing_in - edge.crossing) > max(edge.ramp / 2, MAX_STEP):
        raise CharacterisationError(f"input pair crosses at {1e12 * crossing_in:.1f} ps, "
                                    f"not at {1e12 * edge.crossing:.1f} ps")

    # the output pair must cross before the window settles
    crossing_out = one_crossing(time, differential, 0.0, edge.start, edge.settling, "output pair")

    # settled levels of the output pair before and after
    before = float(numpy.interp(edge.start, time, differential))
    after = float(numpy.interp(edge.end, time, differential))
    swing = after - before
    if swing * edge.direction <= 0:
        raise CharacterisationError(f"output pair moves {1e3 * swing:+.1f} mV on an input edge of sense "
                                    f"{edge.direction:+d}")
    check_settled(wave, differential, edge, swing)

    # 20-80 % slew of the differential output
    low = one_crossing(time, differential, before + SLEW_LOW * swing, edge.start, edge.settling, "output pair")
    high = one_crossing(time, differential, before + SLEW_HIGH * swing, edge.start, edge.settling, "output pair")

    # supply energy over the window less the static draw of the new state
    power = -wave["v(vdd)"] * wave["i(vsupply)"]
    static = float(numpy.interp(edge.end, time, power))
    supply_energy = integral(wave, power - static, edge.start, edge.end)

    # Timing tools add half of C VDD^2 for each output pin that switches, so
    # the two pins of a pair count one full-rail C VDD^2 an edge. Taking it
    # off here keeps their sum equal to what the supply gives, although the
    # rising output of a reduced swing draws only C times its swing from VDD.
    load_energy = load * level_at(wave, "v(vdd)", edge.end) ** 2

    # charge into each input pin
    charge_p = -integral(wave, wave["i(va_p)"], edge.start, edge.end)
    charge_n = -integral(wave, wave["i(va_n)"], edge.start, edge.end)

    return EdgeFigures(
        direction=edge.direction,
        delay=crossing_out - crossing_in,
        slew=high - low,
        energy=supply_energy - load_energy,
        supply_energy=supply_energy,
        load_energy=load_energy,
        charge_p=charge_p,
        charge_n=charge_n,
        swing=swing,
    )


def measure(wave, point):
    rise_edge, fall_edge = edges(point)
    if wave["time"][-1] < stop_time() * (1 - 1e-9):
        raise CharacterisationError(f"waveform ends at {wave['time'][-1]:.4g} s, before {stop_time():.4g} s")
    return Figures(
        point=point,
        rise=measure_edge(wave, rise_edge, point.load),
        fall=measure_edge(wave, fall_edge, point.load),
        vdd=level_at(wave, "v(vdd)", 0.0),
    )


def read_run(path, point):
    if not path.is_file():
        raise CharacterisationError(f"ngspice wrote no {path.name} in {path.parent}")
    return measure(pattern.read_waveform(path.read_text(), COLUMNS), point)


def input_capacitance(charge, swing):
    if swing <= 0 or not math.isfinite(charge):
        raise CharacterisationError(f"cannot take a capacitance from {charge} C over {swing} V")
    return abs(charge) / swing
