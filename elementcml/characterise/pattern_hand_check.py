"""Pattern hand check on ideal resistor loads"""

import math
import sys
import textwrap

import numpy

from elementcml.characterise import pattern, schematic
from elementcml.characterise.schematic import CharacterisationError

REPOSITORY = schematic.REPOSITORY
REPORT = REPOSITORY / "doc" / "reports" / "pattern_hand_check.rst"
RUNS = REPOSITORY / "build" / "pattern_hand_check"
COMMAND = "python -m elementcml.characterise.pattern_hand_check"

DRIVER = "CML_BUF_X1_R16K"
LOAD_RESISTANCE = 16e3
LOADS = ("XR1", "XR2", "XR3", "XR4", "XMP1", "XMP2")
MAX_STEP = 0.5e-12

# At 1 Gb/s the hand figure goes with e^(-UI/tau), so a small error in tau
# moves it by a large factor. A unit interval near 2 tau checks the formula
# where it is well conditioned.
UNIT_INTERVALS = (1e-9, 250e-12)

# Runs of 8 bits settle fully. The first run is the lead-in, the second
# gives the step that tau is fitted to.
RUN = 8
BITS = (0,) * RUN + (1,) * RUN + (0,) * RUN + (1,) + (0,) * RUN + (1,) * RUN + (0,) + (1,) * RUN

# tau is fitted while the step has this share of its way left to go
FIT_WINDOW = (0.5, 0.05)


# driver with ideal loads

def resistor_driver(cdl_text, resistance=LOAD_RESISTANCE):
    """CML_BUF_X1 with its loads replaced by ideal resistors, as an ngspice subcircuit."""
    kept, loads = [f"* CML_BUF_X1 with ideal {resistance / 1e3:g} kOhm loads"], 0
    for line in schematic.cdl_to_ngspice(cdl_text).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].upper() in LOADS:
            loads += 1
            continue
        if fields[0].upper() == ".SUBCKT":
            line = line.replace("CML_BUF_X1", DRIVER, 1)
        if fields[0].upper() == ".ENDS":
            kept += [f"R1 Y_N VDD {resistance:g}", f"R2 Y_P VDD {resistance:g}"]
            line = f".ENDS {DRIVER}"
        kept.append(line)
    if loads != len(LOADS):
        raise CharacterisationError(f"CML_BUF_X1 has {loads} load devices where the hand check replaces {len(LOADS)}")
    return "\n".join(kept) + "\n"


# hand figures

def advance(tau, unit_interval):
    """How much earlier a first-order output crosses after a single bit than after a long run."""
    return -tau * math.log(1.0 - math.exp(-unit_interval / tau))


def fit_tau(time, values, start, end, window=FIT_WINDOW):
    """Time constant of the step of VALUES that begins at START and has settled by END."""
    first, last = numpy.interp(start, time, values), numpy.interp(end, time, values)
    inside = (time > start) & (time < end)
    left = (last - values[inside]) / (last - first)
    chosen = (left <= window[0]) & (left >= window[1])
    if numpy.count_nonzero(chosen) < 10:
        raise CharacterisationError("too few points of the step response to fit tau")
    slope, _ = numpy.polyfit(time[inside][chosen], numpy.log(left[chosen]), 1)
    if slope >= 0.0:
        raise CharacterisationError("the step response does not settle")
    return -1.0 / slope


def share_left(time, values, start, end, interval):
    """Share of the step from START that is left one unit interval later, settled by END."""
    first, after, last = numpy.interp([start, start + interval, end], time, values)
    return (last - after) / (last - first)


def edge_advances(delays, bits):
    """Delay after a long run less delay after a single bit, for a falling and a rising edge."""
    by_bit = dict(delays)
    single = [k for k in by_bit if bits[k - 1] != bits[k - 2]]
    advances = {}
    for k in single:
        edge = "rising" if bits[k] else "falling"
        long = [j for j in by_bit if j < k and bits[j] == bits[k] and bits[j - 1] == bits[j - 2]]
        if not long:
            raise CharacterisationError(f"no {edge} edge after a long run precedes bit {k}")
        advances[edge] = by_bit[long[-1]] - by_bit[k]
    if sorted(advances) != ["falling", "rising"]:
        raise CharacterisationError("the sequence has no single bit of each value")
    return advances


# report

def render_report(corner, checks):
    title = "Pattern hand check on ideal resistor loads"
    rows = [
        [f"{1e12 * interval:g}", f"{1e12 * tau:.1f}", edge, f"{1e12 * value:.4f}", f"{1e12 * hand:.4f}",
         f"{value / hand:.2f}"]
        for interval, tau, _, advances, hand in checks
        for edge, value in sorted(advances.items())
    ]
    shares = [
        [f"{1e12 * interval:g}", f"{left:.2e}", f"{math.exp(-interval / tau):.2e}"]
        for interval, tau, left, _, _ in checks
    ]
    paragraphs = [
        f"This report is written by ``{COMMAND}``. The figures in it come from its ngspice runs in "
        f"``{RUNS.relative_to(REPOSITORY)}``.",
        f"The driver is the CML_BUF_X1 schematic with its loads replaced by ideal "
        f"{LOAD_RESISTANCE / 1e3:g} kOhm resistors. It drives four CML_BUF_X1 schematic loads on the bias "
        f"fixture, at {corner.name} ({corner.models}, {corner.resistors}, VDD {corner.vdd:.2f} V, "
        f"{corner.temperature:g} C), from the weakest legal input levels with {1e12 * pattern.EDGE:g} ps "
        f"edges. Runs of {RUN} bits alternate with a single 1 and a single 0.",
        "An output with one time constant tau that starts a bit from where a long run left it crosses "
        "tau ln 2 after the edge. After a single bit it starts short of the far level by e^(-UI/tau) of "
        "the swing, so it crosses earlier by -tau ln(1 - e^(-UI/tau)). tau is fitted to the differential "
        f"output after the first step, while between {FIT_WINDOW[0]:.0%} and {FIT_WINDOW[1]:.0%} of the "
        "step is left. The measured advance is the crossing delay after the long run less the crossing "
        "delay after the single bit, for the edge of the same direction.",
    ]
    lines = [title, "=" * len(title), ""]
    for paragraph in paragraphs:
        lines += textwrap.wrap(paragraph, 100) + [""]
    lines += [
        "Result",
        "------",
        "",
        schematic.rst_table(["UI (ps)", "tau (ps)", "Edge after the single bit", "Measured advance (ps)",
                             "Hand figure (ps)", "Measured over hand"], rows),
        "",
    ]
    lines += textwrap.wrap(
        "At 1 Gb/s both figures are far below a picosecond. The hand figure there goes with e^(-UI/tau), "
        "so it rests on how the output settles in its last fraction of a millivolt, where one time constant "
        "no longer describes it. The table gives the share of the first step that is left one unit interval "
        "after its input edge starts, measured and by the fitted tau (a negative share is an overshoot). "
        "The shorter unit interval compares the formula where it is well conditioned.", 100)
    lines += ["", schematic.rst_table(["UI (ps)", "Share left, measured", "e^(-UI/tau)"], shares), ""]
    return "\n".join(lines)


def check(corner, interval, netlist):
    stimulus = pattern.Stimulus(BITS, RUN, interval)
    folder = RUNS / f"{corner.name}_{1e12 * interval:g}ps"
    print(f"{corner.name}: running ngspice at a UI of {1e12 * interval:g} ps in {folder.relative_to(REPOSITORY)}",
          flush=True)
    title = f"CML_BUF_X1 with {LOAD_RESISTANCE / 1e3:g} kOhm loads into FO4, written by {COMMAND}"
    measurement = pattern.run(title, stimulus, corner, netlist, folder, pattern.input_levels(), MAX_STEP, DRIVER)

    # fit and compare
    wave = pattern.read_waveform((folder / pattern.DATA).read_text())
    first = stimulus.transitions()[0][0]
    differential = wave["v(y_p)"] - wave["v(y_n)"]
    start, end = first * interval, (first + RUN) * interval
    tau = fit_tau(wave["time"], differential, start, end)
    left = share_left(wave["time"], differential, start, end, interval)
    advances = edge_advances(measurement.delays, BITS)
    hand = advance(tau, interval)
    print(f"tau {1e12 * tau:.1f} ps, share left after one UI {left:.2e}, hand advance {1e12 * hand:.4f} ps, "
          "measured " + ", ".join(f"{edge} {1e12 * value:.4f} ps" for edge, value in sorted(advances.items())),
          flush=True)
    return interval, tau, left, advances, hand


def main():
    corner = schematic.read_corners(schematic.LIMITS.read_text())["tt"]
    cdl = schematic.CDL.read_text()
    netlist = schematic.cdl_to_ngspice(cdl) + resistor_driver(cdl)
    checks = [check(corner, interval, netlist) for interval in UNIT_INTERVALS]
    REPORT.write_text(render_report(corner, checks))
    print(f"wrote {REPORT.relative_to(REPOSITORY)}")
    return 0


if __name__ == "__main__":
    sys.exit(schematic.run_command(main))
