"""CML_BUF_X1 delay threshold case"""

import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from elementcml.characterise import schematic
from elementcml.characterise.schematic import CharacterisationError

REPOSITORY = schematic.REPOSITORY
DECK = REPOSITORY / "benches" / "case_threshold.sp"
REPORT = REPOSITORY / "doc" / "reports" / "case_threshold.rst"
RUNS = REPOSITORY / "build" / "threshold_case"
COMMAND = "python -m elementcml.characterise.threshold_case"

# the ideal bias must not move by more than this during the transient
BIAS_TOLERANCE = 0.001

# a level must settle this close again after the second event
SETTLE_TOLERANCE = 0.002

LEVELS = ("yp_low", "yn_high", "yp_high", "yn_low", "yp_low_end", "yn_high_end")
BIAS = ("vdd", "vbn", "vbp", "vreplica", "vreference", "vbn_drift", "vbp_drift")

# event, input step, output that rises, output that falls
EVENTS = (
    ("a1", "A 0 to 1", "Y_P", "Y_N"),
    ("a0", "A 1 to 0", "Y_N", "Y_P"),
)

TIMES = tuple(
    f"{kind}_{event}"
    for event, _, _, _ in EVENTS
    for kind in ("t_input", "t_cross", "v_cross", "t_fall50", "t_rise50")
)

FIGURES = BIAS + LEVELS + TIMES


@dataclass(frozen=True)
class Event:
    name: str
    step: str
    rising: str
    falling: str
    cross_delay: float
    fall_delay: float
    rise_delay: float
    cross_level: float

    @property
    def fall_error(self):
        return percent_error(self.fall_delay, self.cross_delay)

    @property
    def rise_error(self):
        return percent_error(self.rise_delay, self.cross_delay)


@dataclass(frozen=True)
class Outcome:
    corner: schematic.Corner
    figures: dict
    threshold: float
    events: tuple
    folder: Path


# judges

def percent_error(delay, reference):
    if reference <= 0.0:
        raise CharacterisationError(f"reference delay {reference} s is not positive")
    return 100.0 * (delay - reference) / reference


def stated_midpoint(levels):
    return (levels.zero_below_vdd + levels.one_below_vdd) / 2.0


def check_transient(figures, corner):
    for net in ("vbn", "vbp"):
        spread = figures[f"{net}_drift"]
        if not 0.0 <= spread <= BIAS_TOLERANCE:
            raise CharacterisationError(
                f"{corner.name}: {net.upper()} moved {1e3 * spread:.1f} mV during the transient, so the bias is not ideal")
    for start, end in (("yp_low", "yp_low_end"), ("yn_high", "yn_high_end")):
        if abs(figures[end] - figures[start]) > SETTLE_TOLERANCE:
            raise CharacterisationError(
                f"{corner.name}: {start} is {figures[start]:.4f} V before the events and "
                f"{figures[end]:.4f} V after them, so the outputs have not settled")


def read_events(figures, corner):
    events = []
    for name, step, rising, falling in EVENTS:
        start = figures[f"t_input_{name}"]
        delays = {kind: figures[f"{kind}_{name}"] - start for kind in ("t_cross", "t_fall50", "t_rise50")}
        for kind, delay in delays.items():
            if delay <= 0.0:
                raise CharacterisationError(
                    f"{corner.name}: {kind}_{name} comes {-1e12 * delay:.1f} ps before the input crosses")
        events.append(Event(name, step, rising, falling, delays["t_cross"], delays["t_fall50"],
                            delays["t_rise50"], figures[f"v_cross_{name}"]))
    return tuple(events)


def check_measures(text):
    for line in text.splitlines():
        if "failed" in line.lower():
            raise CharacterisationError(f"ngspice measure failed: {line.strip()}")


# runs

def corner_include(corner, levels):
    return schematic.corner_include(corner) + (
        f".param zero_below={levels.zero_below_vdd:g}\n"
        f".param one_below={levels.one_below_vdd:g}\n"
        f".param midpoint_below={stated_midpoint(levels):g}\n"
    )


def run_corner(corner, levels, root=RUNS):
    folder, stdout, stderr = schematic.run_deck(DECK, corner, corner_include(corner, levels), root)

    # read and judge the figures
    check_measures(stdout + "\n" + stderr)
    figures = schematic.parse_figures(stdout, FIGURES)
    temperature = schematic.parse_temperature(stdout)
    schematic.check_run(figures, temperature, corner)
    check_transient(figures, corner)
    threshold = corner.vdd - stated_midpoint(levels)
    return Outcome(corner, figures, threshold, read_events(figures, corner), folder)


# tables

DELAY_HEADER = ["Event", "Measured where", "Delay (ps)", "Error (%)"]
LEVEL_HEADER = ["Corner", "Y_P high (V)", "Y_P low (V)", "Y_N high (V)", "Y_N low (V)", "Real midpoint (V)",
                "Stated midpoint (V)", "Pair crossing (V)"]


def delay_rows(outcome):
    threshold = f"{outcome.threshold:.3f} V"
    rows = []
    for event in outcome.events:
        rows += [
            [event.step, "Y_P crosses Y_N", f"{1e12 * event.cross_delay:.1f}", "reference"],
            [event.step, f"{event.falling} falls through {threshold}", f"{1e12 * event.fall_delay:.1f}",
             f"{event.fall_error:+.1f}"],
            [event.step, f"{event.rising} rises through {threshold}", f"{1e12 * event.rise_delay:.1f}",
             f"{event.rise_error:+.1f}"],
        ]
    return rows


def real_midpoint(figures):
    return (figures["yp_high"] + figures["yp_low"] + figures["yn_high"] + figures["yn_low"]) / 4.0


def crossing_range(outcome):
    crossings = sorted(event.cross_level for event in outcome.events)
    low, high = f"{crossings[0]:.3f}", f"{crossings[-1]:.3f}"
    return low if low == high else f"{low} to {high}"


def level_row(outcome):
    figures = outcome.figures
    return [
        outcome.corner.name,
        f"{figures['yp_high']:.4f}",
        f"{figures['yp_low']:.4f}",
        f"{figures['yn_high']:.4f}",
        f"{figures['yn_low']:.4f}",
        f"{real_midpoint(figures):.4f}",
        f"{outcome.threshold:.4f}",
        crossing_range(outcome),
    ]


def worst_error(outcome):
    return max(max(abs(event.fall_error), abs(event.rise_error)) for event in outcome.events)


# report

def render_report(outcomes, levels):
    title = "Delay threshold case on CML_BUF_X1"
    midpoint = stated_midpoint(levels)
    folders = " and ".join(f"``{outcome.folder.relative_to(REPOSITORY)}``" for outcome in outcomes)
    lines = [
        title,
        "=" * len(title),
        "",
        f"This report is written by ``{COMMAND}``. The figures in it come from that",
        f"command's ngspice runs of ``benches/case_threshold.sp`` in {folders}.",
        "Run the command again to refresh it after you change the cell or the deck.",
        "",
        "Testbench",
        "---------",
        "",
        "The cell is the CML_BUF_X1 schematic biased by the fixture ``benches/fixture.sp`` on a supply of its",
        "own (VBN from 25 uA into a diode of the tail's size, VBP from a replica half buffer in a high-gain",
        "loop against a 16 kOhm rppd reference). The loop drives VBP through a 16 kHz low-pass, and VBN and",
        "VBP carry 10 pF of decoupling, because the bare loop rings once the cell switches. Neither changes",
        "the operating point, and the runner fails the run if either bias net moves by more than",
        f"{1e3 * BIAS_TOLERANCE:g} mV.",
        "",
        f"A_P and A_N are driven as a differential ramp between VDD - {levels.zero_below_vdd:.2f} V and",
        f"VDD - {levels.one_below_vdd:.2f} V (the weakest legal levels) with a 50 ps transition from 0 to",
        "100 %. A goes from 0 to 1 at 1 ns and back to 0 at 8 ns, and each output is loaded by 5 fF.",
        "Every delay starts where A_P crosses A_N. The pair crossing is where Y_P crosses Y_N, and each",
        f"single-ended delay ends where one output passes VDD - {midpoint:.3f} V, the midpoint of the stated",
        "swing. The error is a single-ended delay against the pair crossing delay of the same event.",
        "",
        "Levels",
        "------",
        "",
        "The high and low levels are read 50 ps before each event. The real midpoint is the mean of the",
        "four levels, and the last column gives the output voltage at which the pair crosses.",
        "",
        schematic.rst_table(LEVEL_HEADER, [level_row(outcome) for outcome in outcomes]),
        "",
    ]
    for outcome in outcomes:
        corner = outcome.corner
        heading = f"Delays at {corner.name} ({corner.models}, VDD {corner.vdd:.2f} V, {corner.temperature:g} C)"
        lines += [
            heading,
            "-" * len(heading),
            "",
            schematic.rst_table(DELAY_HEADER, delay_rows(outcome)),
            "",
        ]

    lines += ["Result", "------", ""]
    for outcome in outcomes:
        crossing = [event.cross_level for event in outcome.events]
        if min(crossing) > outcome.threshold:
            side = "above"
        elif max(crossing) < outcome.threshold:
            side = "below"
        else:
            side = "on both sides of"
        lines += textwrap.wrap(
            f"At {outcome.corner.name} the pair crosses at {crossing_range(outcome)} V, {side} the stated "
            f"midpoint of {outcome.threshold:.3f} V, and a single-ended delay differs from the crossing delay "
            f"by up to {worst_error(outcome):.1f} %.", 100)
    events = [event for outcome in outcomes for event in outcome.events]
    if all(event.fall_error > 0 > event.rise_error for event in events):
        order = "the falling output gives a later delay than the pair crossing and the rising output an earlier one"
    elif all(event.fall_error < 0 < event.rise_error for event in events):
        order = "the falling output gives an earlier delay than the pair crossing and the rising output a later one"
    else:
        order = "the two outputs give delays on either side of the pair crossing, in no fixed order"
    lines += textwrap.wrap(f"For each event {order}, so the single-ended midpoint gives two delays for one event.",
                           100)
    lines.append("")
    return "\n".join(lines)


def main():
    limits_text = schematic.LIMITS.read_text()
    corners = schematic.read_corners(limits_text)
    levels = schematic.read_levels(limits_text)

    outcomes = []
    for name in ("tt", "ss"):
        corner = corners[name]
        print(f"{name}: running ngspice in {(RUNS / name).relative_to(REPOSITORY)}", flush=True)
        outcome = run_corner(corner, levels)
        outcomes.append(outcome)

        figures = outcome.figures
        print(f"{name}: Y_P {figures['yp_low']:.4f} to {figures['yp_high']:.4f} V, "
              f"Y_N {figures['yn_low']:.4f} to {figures['yn_high']:.4f} V, "
              f"stated midpoint {outcome.threshold:.4f} V", flush=True)
        for event in outcome.events:
            print(f"{name}: {event.step}: crossing {1e12 * event.cross_delay:.1f} ps at {event.cross_level:.4f} V, "
                  f"{event.falling} falling {1e12 * event.fall_delay:.1f} ps ({event.fall_error:+.1f} %), "
                  f"{event.rising} rising {1e12 * event.rise_delay:.1f} ps ({event.rise_error:+.1f} %)",
                  flush=True)

    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(render_report(outcomes, levels))
    print(f"wrote {REPORT.relative_to(REPOSITORY)}")
    return 0


if __name__ == "__main__":
    sys.exit(schematic.run_command(main))
