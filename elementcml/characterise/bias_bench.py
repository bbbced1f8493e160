"""CML_BIAS loop, start-up and replica benches"""

import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from elementcml.characterise import schematic
from elementcml.characterise.schematic import CharacterisationError

COMMAND = "python -m elementcml.characterise.bias_bench"
BIAS = "CML_BIAS"
LOAD = "CML_BUF_X1"

IREF = 25e-6

# the replica trim's gate is cut from VBP and brought out on this port
LOOP_PORT = "VBP_LOOP"

# loads on the bias nets: one CML_BIAS with 1 and 32, and two CML_BIAS cells with 46
LOADS = (1, 32)
TWO_CELL_LOADS = 46

# loop gain: 40 points a decade, and the loop must hold negative feedback at its lowest frequency
AC_START = 1e3
AC_STOP = 10e9
AC_POINTS = 40
DC_PHASE_TOLERANCE = 30.0

# start-up: VBP settles within BAND of its operating point, and must stay there over the last
# share of the run and end within END_TOLERANCE of it
BAND = 0.005
END_TOLERANCE = 0.001
SETTLED_SHARE = 0.3
TRAN_STOP = 2e-6
TRAN_STEP = 0.5e-9

MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class BenchError(CharacterisationError):
    pass


# netlists

@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple

    @property
    def drain(self):
        return self.nodes[0]

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def source(self):
        return self.nodes[2]


def joined_lines(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """Ports and body lines of subcircuit NAME in a netlist."""
    lines = joined_lines(text)
    starts = [k for k, line in enumerate(lines)
              if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == name.lower()]
    if len(starts) != 1:
        raise BenchError(f"the netlist holds {len(starts)} subcircuits {name}, expected one")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        word = lines[end].split()[0].lower() if lines[end].split() else ""
        if word == ".subckt":
            raise BenchError(f"subcircuit {name} holds another .subckt before its .ends")
        if word == ".ends":
            return lines[start].split()[2:], lines[start + 1:end]
    raise BenchError(f"subcircuit {name} has no .ends")


def mos_devices(body):
    """The MOS instances of a subcircuit body."""
    devices = []
    for line in body:
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            continue
        words = [field for field in fields[1:] if "=" not in field]
        if len(words) == 5 and words[4].lower() in MOS_MODELS:
            devices.append(Device(fields[0], words[4].lower(), tuple(node.lower() for node in words[:4])))
    return devices


def replica_trim(devices):
    """The PMOS whose gate is VBP and whose drain or source is the replica output ROUT."""
    found = [device for device in devices if MOS_MODELS[device.model] == "pmos" and device.gate == "vbp"
             and "rout" in (device.drain, device.source)]
    if len(found) != 1:
        raise BenchError(f"{len(found)} PMOS devices have their gate on VBP and a terminal on ROUT, expected one")
    return found[0]


def output_devices(devices):
    """The OTA's output devices: every MOS with VBP on its drain or source."""
    found = [device for device in devices if "vbp" in (device.drain, device.source)]
    kinds = {MOS_MODELS[device.model] for device in found}
    if kinds != {"nmos", "pmos"}:
        raise BenchError(f"VBP is on the drain or source of {len(found)} devices, not of an NMOS and a PMOS")
    return found


def open_loop(text):
    """The netlist with the replica trim's gate of CML_BIAS moved from VBP to a new last port."""
    ports, body = subcircuit(text, BIAS)
    trim = replica_trim(mos_devices(body))
    lines = joined_lines(text)
    out = []
    inside = False
    for line in lines:
        fields = line.split()
        if fields[:2] and fields[0].lower() == ".subckt" and fields[1].lower() == BIAS.lower():
            inside = True
            out.append(f"{line} {LOOP_PORT}")
            continue
        if inside and fields[:1] and fields[0].lower() == ".ends":
            inside = False
        if inside and fields[:1] and fields[0] == trim.name:
            fields[2] = LOOP_PORT
            line = " ".join(fields)
        out.append(line)
    return "\n".join(out) + "\n"


def device_path(instance, device):
    """ngspice's name of the model instance inside a kit MOS subcircuit."""
    return f"n.{instance}.{device.name}.n{device.model}".lower()


# analyses

def phase_margin(frequencies, real, imaginary):
    """Phase margin in degrees and unity-gain frequency of a loop gain T, from its first crossing of 1."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    gain = numpy.asarray(real, dtype=float) + 1j * numpy.asarray(imaginary, dtype=float)
    if frequencies.size < 2 or gain.size != frequencies.size:
        raise BenchError("the loop gain has fewer than two points or unequal columns")
    if not numpy.all(numpy.isfinite(gain)) or not numpy.all(numpy.diff(frequencies) > 0):
        raise BenchError("the loop gain holds a value that is not finite, or frequencies that do not rise")
    magnitude = numpy.abs(gain)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    if magnitude[0] <= 1:
        raise BenchError(f"the loop gain is {magnitude[0]:.3g} at {frequencies[0]:.3g} Hz, not above 1")
    if abs(phase[0]) > DC_PHASE_TOLERANCE:
        raise BenchError(f"the loop gain's phase is {phase[0]:.1f} deg at {frequencies[0]:.3g} Hz, so the loop "
                         "does not hold negative feedback")
    below = numpy.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise BenchError(f"the loop gain does not fall to 1 by {frequencies[-1]:.3g} Hz")
    k = below[0]
    # interpolate in log frequency and log magnitude
    share = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    unity = math.exp(math.log(frequencies[k - 1]) + share * (math.log(frequencies[k]) - math.log(frequencies[k - 1])))
    crossing = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180.0 + crossing, unity


def settle_time(times, values, final, band=BAND):
    """Time after which VBP stays within band of final, or None where the run does not settle."""
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if times.size < 2 or values.size != times.size:
        raise BenchError("the transient has fewer than two points or unequal columns")
    if not numpy.all(numpy.isfinite(values)) or not numpy.all(numpy.diff(times) > 0):
        raise BenchError("the transient holds a value that is not finite, or times that do not rise")
    deviation = numpy.abs(values - final)
    if deviation[-1] > END_TOLERANCE:
        return None
    outside = numpy.nonzero(deviation > band)[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    # last crossing into the band, interpolated
    share = (deviation[k] - band) / (deviation[k] - deviation[k + 1])
    settled = times[k] + share * (times[k + 1] - times[k])
    if settled > times[-1] - SETTLED_SHARE * (times[-1] - times[0]):
        return None
    return settled


def worst(figures, larger=True):
    """The worst of several runs' figures: the largest, or the smallest where larger is False."""
    values = list(figures.values())
    if not values or any(value is None for value in values):
        raise BenchError("a run gave no figure")
    return max(values) if larger else min(values)


# ngspice data

def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path.name} is empty")
    header = [name.lower() for name in lines[0]]
    wanted = [name.lower() for name in names]
    if header[1:] != wanted:
        raise BenchError(f"{path.name} has columns {' '.join(header)}, expected the scale and {' '.join(wanted)}")
    try:
        rows = numpy.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path.name} holds a value that is not a number: {error}") from None
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise BenchError(f"{path.name} has {rows.shape[0] if rows.ndim else 0} rows, or rows of unequal length")
    return [rows[:, k] for k in range(rows.shape[1])]


# decks

def load_lines(count):
    """Loads at A = 1 and the weakest levels, as one instance multiplied by count: loads with the same
    inputs and no mismatch act exactly as their sum."""
    return ["* loads at A = 1, weakest levels",
            "Va_p a_p 0 {vdd-0.05}",
            "Va_n a_n 0 {vdd-0.3}",
            f"Xload a_p a_n y_p y_n vbn vbp vbpt vdd 0 {LOAD} m={count}"]


def bias_lines(cells):
    lines = ["* CML_BIAS cells, each with its own IREF"]
    for k in range(cells):
        lines += [f"Iref{k} vdd iref{k} {IREF:g}", f"Xbias{k} iref{k} vbn vbp vbpt vdd 0 {BIAS}"]
    return lines


def loop_deck(header, netlist, loads):
    lines = [
        "CML_BIAS replica loop gain",
        f".include {header}",
        f".include {netlist}",
        "",
        "Vvdd vdd 0 {vdd}",
        f"Iref vdd iref {IREF:g}",
        f"Xbias iref vbn vbp vbpt vdd 0 {LOOP_PORT.lower()} {BIAS}",
        "",
        "* loop cut at the replica trim's gate: the inductor holds its DC point, the capacitor injects",
        f"Lcut vbp {LOOP_PORT.lower()} 1T",
        f"Ccut inject {LOOP_PORT.lower()} 1T",
        "Vinject inject 0 dc 0 ac 1",
        "",
        *load_lines(loads),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"let cut_mv = 1000*(v(vbp)-v({LOOP_PORT.lower()}))",
        "print cut_mv",
        f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
        f"let loop = -v(vbp)/v({LOOP_PORT.lower()})",
        "let loop_real = real(loop)",
        "let loop_imaginary = imag(loop)",
        "wrdata loop.txt loop_real loop_imaginary",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settle_deck(header, netlist, cells, loads, start):
    lines = [
        "CML_BIAS start-up from one rail",
        f".include {header}",
        f".include {netlist}",
        "",
        "Vvdd vdd 0 {vdd}",
        *bias_lines(cells),
        "",
        *load_lines(loads),
        "",
        f".ic v(vbp)={'{vdd}' if start == 'vdd' else '0'}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let final_vbp = v(vbp)",
        "print final_vbp",
        f"tran {TRAN_STEP:g} {TRAN_STOP:g}",
        "let vbp = v(vbp)",
        "wrdata settle.txt vbp",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


BIAS_NODES = ("iref", "vbn", "vbp", "vbpt", "vdd", "0")


def node_voltage(ports, instance, node, outer=BIAS_NODES):
    """ngspice's expression, seen from the top, for a node inside an instance whose ports connect to outer."""
    names = [port.lower() for port in ports]
    if len(names) != len(outer):
        raise BenchError(f"{BIAS} has ports {' '.join(ports)}, expected {len(outer)}")
    name = outer[names.index(node)] if node in names else f"{instance}.{node}"
    return "0" if name == "0" else f"v({name})"


def replica_deck(header, netlist, ports, devices, trim):
    """Operating point of one CML_BIAS: replica error, VBP and the margins of the OTA's output devices."""
    prints = []
    margins = {"nmos": [], "pmos": []}
    for k, device in enumerate(devices):
        path = device_path("xbias", device)
        margin = f"margin{k}"
        drain, source = (node_voltage(ports, "xbias", node) for node in (device.drain, device.source))
        prints.append(f"let {margin} = 1000*(abs({drain}-{source})-@{path}[vdss])")
        margins[MOS_MODELS[device.model]].append(margin)
    for side, kind in (("low", "nmos"), ("high", "pmos")):
        prints.append(f"let {side}_margins = vector({len(margins[kind])})")
        prints += [f"let {side}_margins[{k}] = {margin}" for k, margin in enumerate(margins[kind])]
        prints.append(f"let {side}_margin_mv = vecmin({side}_margins)")
    lines = [
        "CML_BIAS replica operating point",
        f".include {header}",
        f".include {netlist}",
        "",
        "Vvdd vdd 0 {vdd}",
        f"Iref vdd iref {IREF:g}",
        f"Xbias iref vbn vbp vbpt vdd 0 {BIAS}",
        "",
        ".control",
        "op",
        "let replica_error_mv = 1000*(v(xbias.rout)-v(xbias.ref))",
        "let vbp_v = v(vbp)",
        "let vbn_v = v(vbn)",
        "let vbpt_v = v(vbpt)",
        f"let trim_current_ua = 1e6*abs(@{device_path('xbias', trim)}[ids])",
        f"let current_ua = -1e6*i(Vvdd)-{1e6 * IREF:g}",
        *prints,
        "let vbp_margin_mv = min(low_margin_mv, high_margin_mv)",
        "print replica_error_mv vbp_v vbn_v vbpt_v trim_current_ua current_ua low_margin_mv high_margin_mv vbp_margin_mv",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


REPLICA_FIGURES = ("replica_error_mv", "vbp_v", "vbn_v", "vbpt_v", "trim_current_ua", "current_ua", "low_margin_mv",
                   "high_margin_mv", "vbp_margin_mv")


# runs

def run_ngspice(folder, name, deck):
    """Run one deck on one ngspice thread in folder and return its output."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    schematic.write_spiceinit(folder)
    (folder / name).write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    process = subprocess.run([ngspice, "-b", name], cwd=folder, env=environment, capture_output=True, text=True,
                             stdin=subprocess.DEVNULL)
    (folder / f"{name}.out").write_text(process.stdout + process.stderr)
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with {process.returncode} on {folder / name}")
    schematic.check_output(process.stdout + "\n" + process.stderr)
    return process.stdout


def loop_margin(folder, header, netlist_text, loads):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "open_loop.spice"
    netlist.write_text(open_loop(netlist_text))
    output = run_ngspice(folder, "loop.sp", loop_deck(header, netlist, loads))
    cut = schematic.parse_figures(output, ("cut_mv",))["cut_mv"]
    if abs(cut) > 0.01:
        raise BenchError(f"the cut holds {cut:.3g} mV between VBP and the trim's gate at DC, not 0")
    frequencies, real, imaginary = read_columns(folder / "loop.txt", ("loop_real", "loop_imaginary"))
    return phase_margin(frequencies, real, imaginary)


def settle(folder, header, netlist, cells, loads, start):
    output = run_ngspice(folder, "settle.sp", settle_deck(header, netlist, cells, loads, start))
    final = schematic.parse_figures(output, ("final_vbp",))["final_vbp"]
    times, values = read_columns(Path(folder) / "settle.txt", ("vbp",))
    return settle_time(times, values, final)


def replica(folder, header, netlist_text, netlist):
    ports, body = subcircuit(netlist_text, BIAS)
    devices = mos_devices(body)
    deck = replica_deck(header, netlist, ports, output_devices(devices), replica_trim(devices))
    return schematic.parse_figures(run_ngspice(folder, "replica.sp", deck), REPLICA_FIGURES)


# signoff commands

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; signoff runs this command")
    return value


def print_figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def bias_command():
    """Phase margin at SIGNOFF_LOADS, else the start-up times from either rail, the worst over the loads."""
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = Path(environment("SIGNOFF_NETLIST"))
    text = netlist.read_text()
    subcircuit(text, LOAD)
    loads = os.environ.get("SIGNOFF_LOADS")
    if loads:
        try:
            count = int(loads)
        except ValueError:
            raise BenchError(f"SIGNOFF_LOADS = {loads!r} is not a whole number") from None
        if count < 1:
            raise BenchError(f"SIGNOFF_LOADS = {count}, expected at least one load")
        margin, unity = loop_margin(folder / f"loop_{count}", header, text, count)
        print(f"loop of {count} loads: unity gain at {unity / 1e6:.3g} MHz", file=sys.stderr)
        print_figure("phase_margin_deg", margin)
        print_figure("unity_gain_mhz", unity / 1e6)
        return 0

    cases = {"": (1, LOADS), "two_": (2, (TWO_CELL_LOADS,))}
    for prefix, (cells, counts) in cases.items():
        for start in ("vdd", "vss"):
            times = {}
            for count in counts:
                times[count] = settle(folder / f"settle_{cells}_{count}_{start}", header, netlist, cells, count, start)
                print(f"{cells} CML_BIAS, {count} loads, VBP from {start.upper()}: "
                      f"{'no settling' if times[count] is None else f'{1e9 * times[count]:.1f} ns'}",
                      file=sys.stderr, flush=True)
            if any(time is None for time in times.values()):
                print(f"{prefix}settle_from_{start}: VBP did not settle within {1e3 * BAND:g} mV in "
                      f"{1e9 * TRAN_STOP:g} ns, so no figure is printed", file=sys.stderr)
                continue
            print_figure(f"{prefix}settle_from_{start}_ns", 1e9 * worst(times))
    return 0


def replica_command():
    """Replica error, VBP and the OTA output devices' margin of one CML_BIAS."""
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = Path(environment("SIGNOFF_NETLIST"))
    figures = replica(folder / "replica", header, netlist.read_text(), netlist)
    for name in REPLICA_FIGURES:
        print_figure(name, figures[name])
    return 0


def main(arguments):
    return schematic.dispatch(COMMAND, {"bias": bias_command, "replica": replica_command}, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
