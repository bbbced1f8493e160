"""Device group PCells"""

import itertools
import math
from dataclasses import dataclass, field

import klayout.db as db

from elementcml import tech
from elementcml.primitives.mos import CONT, PAD, STRIPE, MosGeometry, draw

RULES = tech.RULES


def up(value):
    """A length rounded up to the manufacturing grid."""
    return tech.snap(math.ceil(value / tech.GRID - 1e-9) * tech.GRID)


# Metal2 bars, and the reach of a Via1 with its Metal1 end cap
BAR = RULES["Mn.a"]
TRACK = tech.snap(BAR + RULES["Mn.b"])
CAP = tech.snap(RULES["V1.a"] / 2 + RULES["V1.c1"])
BAR_LEAST = up(RULES["Mn.d"] / BAR)
STRIPE_LEAST = up(RULES["M1.d"] / STRIPE)
JOIN_PITCH = tech.snap(STRIPE + RULES["M1.b"])

# bulk bar over its tie strip
BULK = tech.snap(CONT + 2 * RULES["M1.c1"])
TIE = tech.snap(CONT + 2 * RULES["Cnt.c"])

# The tie keeps 0.33 um from the channels rather than the Activ space, because a substrate tie's pSD
# must stay pSD.j from an NFET gate and a pmos's pSD, which reaches pSD.i past its gates, must stay
# pSD.d1 from a well tie.
TIE_GAP = max(RULES["Act.b"], RULES["Gat.c"] + RULES["Gat.d"],
              RULES["pSD.j"] + RULES["pSD.c1"], RULES["pSD.i"] + RULES["pSD.d1"])

PATTERNS = ("side", "abba", "rows")
DIODES = ("a", "b")
GATE_JOINS = ("bar", "metal1", "poly")


class GroupError(ValueError):
    pass


# parameter checks
def check_number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise GroupError(f"{name} = {value!r} is not a number")


def check_count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, int):
        raise GroupError(f"{name} = {value!r} is not a whole number")
    if value < least:
        raise GroupError(f"{name} = {value} is below the least of {least}")


def check_choice(name, value, choices):
    if not isinstance(value, str) or value not in choices:
        raise GroupError(f"{name} = {value!r} is none of {', '.join(choices)}")


def check_flag(name, value):
    if not isinstance(value, bool):
        raise GroupError(f"{name} = {value!r} is neither True nor False")


def check_device(w, l, fingers):
    """The finger width of w in fingers, after checking it and l against the kit's least device."""
    check_number("w", w)
    check_number("l", l)
    finger = tech.snap(w / fingers)
    if abs(finger * fingers - w) > 1e-6:
        raise GroupError(f"w = {w} um does not divide into {fingers} fingers on the {tech.GRID} um grid")
    if finger < tech.MIN_W - 1e-9:
        raise GroupError(f"w = {w} um gives fingers of {finger} um, below the least finger of {tech.MIN_W} um")
    if not tech.on_grid(l):
        raise GroupError(f"l = {l} um is off the {tech.GRID} um grid")
    if l < tech.MIN_L - 1e-9:
        raise GroupError(f"l = {l} um is below the least length of {tech.MIN_L} um")
    return finger


# shape helpers
def square(x, y, half):
    return (tech.snap(x - half), tech.snap(y - half), tech.snap(x + half), tech.snap(y + half))


def bounds(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def moved(box, dx):
    return (tech.snap(box[0] + dx), box[1], tech.snap(box[2] + dx), box[3])


def bar_span(xs, reach=None):
    """x extent of a Metal2 bar that lands a Via1 at each x, and at reach when given."""
    points = list(xs) + ([reach] if reach is not None else [])
    x1, x2 = min(points) - CAP, max(points) + CAP
    if x2 - x1 < BAR_LEAST:
        centre = (x1 + x2) / 2
        x1, x2 = centre - BAR_LEAST / 2, centre + BAR_LEAST / 2
    return tech.snap(x1), tech.snap(x2)


def assign_tracks(pieces):
    """Track index of each net, first fit: pieces is a list of (net, x1, x2) in the order to place them."""
    tracks, found = [], {}
    for net, x1, x2 in pieces:
        for index, taken in enumerate(tracks):
            if all(x2 + RULES["Mn.b"] <= a + 1e-9 or b + RULES["Mn.b"] <= x1 + 1e-9 for a, b in taken):
                taken.append((x1, x2))
                found[net] = index
                break
        else:
            tracks.append([(x1, x2)])
            found[net] = len(tracks) - 1
    return found


def runs(names):
    """(net, first, last) of each run of equal neighbours in names."""
    found = []
    for index, name in enumerate(names):
        if found and found[-1][0] == name:
            found[-1] = (name, found[-1][1], index)
        else:
            found.append((name, index, index))
    return found


def column_nets(labels, start, drains):
    """Net of each source and drain column of a row of fingers, column 0 of type start."""
    nets = []
    for k in range(len(labels) + 1):
        if (k % 2 == 0) != (start == "D"):
            nets.append("S")
            continue
        owners = {labels[f] for f in (k - 1, k) if 0 <= f < len(labels)}
        if len(owners) != 1:
            raise GroupError(f"drain column {k} would be shared by devices {sorted(owners)}")
        nets.append(drains[owners.pop()])
    return nets


def mirror_labels(count_a, count_b):
    """Finger labels of A and B in one row, and the type of column 0, with the closest centroids.

    Every drain column carries fingers of one device, so the choice is which drain columns go
    to A. Within one arrangement of the end columns, any sum of inner column indices between the
    least and the greatest can be reached, so the best sum is found directly and then reached by
    moving evenly spread picks.
    """
    total = count_a + count_b
    target = count_a * total
    best = None
    for start in ("S", "D"):
        drains = [k for k in range(total + 1) if (k % 2 == 0) == (start == "D")]
        ends = [k for k in drains if k in (0, total)]
        inner = [k for k in drains if 0 < k < total]
        for chosen in [list(c) for size in range(len(ends) + 1) for c in itertools.combinations(ends, size)]:
            rest = count_a - len(chosen)
            if rest < 0 or rest % 2 or rest // 2 > len(inner):
                continue
            picks = rest // 2
            # twice the moment of A's fingers about column 0: an end finger counts 1 or 2 total - 1,
            # an inner column k holds fingers k - 1 and k, which count 4 k
            base = sum(1 if k == 0 else 2 * total - 1 for k in chosen) + (4 * picks * inner[0] if picks else 0)
            least, most = picks * (picks - 1) // 2, picks * (2 * len(inner) - picks - 1) // 2
            wanted = min(max(math.floor((target - base) / 8 + 0.5), least), most)
            miss = abs(base + 8 * wanted - target)
            if best is None or miss < best[0]:
                best = (miss, start, list(chosen), picks, wanted, inner)
    if best is None:
        raise GroupError(f"no row holds {count_a} fingers of A and {count_b} of B")
    _, start, chosen, picks, wanted, inner = best

    # evenly spread picks, moved one step at a time to the wanted sum
    indices = [(2 * t + 1) * len(inner) // (2 * picks) for t in range(picks)]
    while sum(indices) < wanted:
        t = max(t for t in range(picks) if indices[t] + 1 < (indices[t + 1] if t + 1 < picks else len(inner)))
        indices[t] += 1
    while sum(indices) > wanted:
        t = min(t for t in range(picks) if indices[t] - 1 > (indices[t - 1] if t > 0 else -1))
        indices[t] -= 1
    owner = {k: "A" for k in chosen}
    owner.update({inner[i]: "A" for i in indices})

    labels = []
    for f in range(total):
        drain = f if (f % 2 == 0) == (start == "D") else f + 1
        labels.append(owner.get(drain, "B"))
    return labels, start


class GroupGeometry:
    """Rows of fingers on one active each, every column and gate wired to its net.

    Coordinates are in um with x = 0 at the first source or drain column of the devices, so
    dummies lie at negative x, and y = 0 at the first row's channel edge on the bulk side. A
    single row has its channel from y = 0 to the finger width, its gates, gate pads and gate bars
    above and its Metal2 bars and bulk bar below. In two rows the first is flipped below the
    second, so both gate sides face out and the bulk bar runs between them. The first Metal2 bar
    below a row sits over the stripes inside the channel where the finger is tall enough.

    A net with bars on more than one side or row is joined by a Metal1 strip beyond the right end.

    gate_join other than bar leaves out the gate bars. With metal1 one Metal1 strip runs over the
    gate pads of each device, and with poly a GatPoly strip joins the gate heads of each device
    and one contact at the outer end takes it to a Metal1 pad. Either needs every device's fingers
    side by side in one row.
    """

    def _layout(self, rows, drains, gates, order, source_bar=True, gate_join="bar"):
        """Lay out rows of (finger labels, type of column 0); drains and gates map a label to its nets."""
        fw, count = self.finger_width, len(rows[0][0])
        device = MosGeometry(kind=self.kind, w=tech.snap(fw * count), l=self.l, fingers=count,
                             gate_contact="each", implants=False)
        dummy = None
        if self.dummies:
            dummy = MosGeometry(kind=self.kind, w=tech.snap(fw * self.dummies), l=self.l, fingers=self.dummies,
                                gate_contact="each", implants=False)
        bulk = self.tap or self.dummies > 0
        if not source_bar and len(rows) > 1:
            raise GroupError("source_bar = False needs a single row")

        # nets of every row
        nets = [(column_nets(labels, start, drains), [gates[label] for label in labels]) for labels, start in rows]
        centres = [tech.snap((a + b) / 2) for a, b in device.gates]
        bars = gate_join == "bar"
        if not bars:
            found = [net for _, fingers in nets for net, _, _ in runs(fingers)]
            if len(found) != len(set(found)):
                raise GroupError(f"gate_join = {gate_join} needs the fingers of each device side by side in one row")

        # dummy groups at both ends, an Activ space apart
        shifts = []
        if dummy is not None:
            shifts = [tech.snap(device.active[0] - RULES["Act.b"] - dummy.active[2]),
                      tech.snap(device.active[2] + RULES["Act.b"] - dummy.active[0])]
        actives = [device.active] + device.landing_pads()
        for dx in shifts:
            actives += [moved(box, dx) for box in [dummy.active] + dummy.landing_pads()]
        x_low = min(box[0] for box in actives)
        x_high = max(box[2] for box in actives)

        # joins beyond the right end for nets that have more than one bar
        places = {}
        for columns, fingers in nets:
            for net in list(set(columns) - ({"S"} if not source_bar else set())) + list(set(fingers) if bars else []):
                places[net] = places.get(net, 0) + 1
        joined = [net for net in order if places.get(net, 0) > 1]
        right = max(x_high, device.columns[-1] + STRIPE / 2)
        self.joins = {net: tech.snap(right + RULES["M1.b"] + STRIPE / 2 + j * JOIN_PITCH)
                      for j, net in enumerate(joined)}

        # tracks of each row and side
        stripe_low, stripe_top = device.stripe()
        gate_y = device.gate_contacts()[0][1]
        pad_bottom = tech.snap(gate_y - CONT / 2 - RULES["M1.c1"])
        row_tracks = []
        for columns, fingers in nets:
            sd = [(net, *bar_span([x for x, n in zip(device.columns, columns) if n == net], self.joins.get(net)))
                  for net in order if net in columns and (net != "S" or source_bar)]
            gate = [(net, *bar_span([x for x, n in zip(centres, fingers) if n == net], self.joins.get(net)))
                    for net in order if net in fingers and bars]
            sd_tracks, gate_tracks = assign_tracks(sd), assign_tracks(gate)
            row_tracks.append((
                {net: (tech.snap(stripe_top - CAP - sd_tracks[net] * TRACK), x1, x2) for net, x1, x2 in sd},
                {net: (tech.snap(pad_bottom + CAP + gate_tracks[net] * TRACK), x1, x2) for net, x1, x2 in gate}))

        # bulk bar's centre line below the lowest stripe, and the tie a gap below the channels; two rows
        # without a bulk bar keep their stripes a Metal1 space apart about this line
        m1_low = min([stripe_low] + [y - CAP for bars, _ in row_tracks for y, _, _ in bars.values()])
        act_low = min(box[1] for box in actives)
        if bulk:
            bulk_y = m1_low - RULES["M1.b"] - BULK / 2
            if self.tap:
                bulk_y = min(bulk_y, act_low - TIE_GAP - TIE / 2)
        else:
            bulk_y = m1_low - RULES["M1.b"] / 2
        bulk_y = tech.snap(bulk_y)

        def place(box, row):
            """A row's box in the group's coordinates."""
            x1, y1, x2, y2 = box
            if len(rows) == 1:
                return box
            if row == 0:
                return (x1, tech.snap(-y2), x2, tech.snap(-y1))
            return (x1, tech.snap(y1 - 2 * bulk_y), x2, tech.snap(y2 - 2 * bulk_y))

        self._shapes, self._bars, self._stripes, self.finger_rows = [], [], {}, []
        self._gate_metal = {}
        self._source_bar = source_bar
        for row, ((columns, fingers), (sd_bars, gate_bars)) in enumerate(zip(nets, row_tracks)):
            local = [("Activ", box) for box in [device.active] + device.landing_pads()]

            # gates, their heads and contacts
            for index, (a, b) in enumerate(device.gates):
                y1, y2 = device.gate_poly(index)
                local.append(("GatPoly", (a, y1, b, y2)))
            heads = device.gate_contacts()
            devices = runs(fingers)
            if gate_join == "poly":
                devices = [(net, first, first) if first == 0 else (net, last, last) for net, first, last in devices]
                for _, first, last in runs(fingers):
                    local.append(("GatPoly", (tech.snap(min(device.gates[first][0], centres[first] - PAD)),
                                              tech.snap(gate_y - PAD),
                                              tech.snap(max(device.gates[last][1], centres[last] + PAD)),
                                              tech.snap(gate_y + PAD))))
                heads = [heads[first] for _, first, _ in devices]
            for x, y in heads:
                local += [("GatPoly", square(x, y, PAD)), ("Cont", square(x, y, CONT / 2))]
            for x in device.columns:
                local += [("Cont", square(x, y, CONT / 2)) for y in device.contact_rows()]

            # bars and their vias
            stripe_bottoms = {}
            for side, bars, xs, names in (("sd", sd_bars, device.columns, columns), ("gate", gate_bars, centres, fingers)):
                for net in order:
                    if net not in bars:
                        continue
                    y, x1, x2 = bars[net]
                    bar = (x1, tech.snap(y - BAR / 2), x2, tech.snap(y + BAR / 2))
                    local.append(("Metal2", bar))
                    local += [("Via1", square(x, y, RULES["V1.a"] / 2)) for x, n in zip(xs, names) if n == net]
                    self._bars.append((net, place(bar, row)))
                    if side == "sd":
                        stripe_bottoms[net] = tech.snap(min(stripe_low, y - CAP))

            # gate pads up to their bars, or one strip or pad for each device
            if bars:
                for x, net in zip(centres, fingers):
                    y = gate_bars[net][0]
                    top = max(tech.snap(y + CAP), tech.snap(pad_bottom + STRIPE_LEAST))
                    local.append(("Metal1", (tech.snap(x - STRIPE / 2), pad_bottom, tech.snap(x + STRIPE / 2), top)))
            else:
                for net, first, last in devices:
                    x1, x2 = tech.snap(centres[first] - STRIPE / 2), tech.snap(centres[last] + STRIPE / 2)
                    height = max(CONT + 2 * RULES["M1.c1"], up(RULES["M1.d"] / (x2 - x1)))
                    pad = (x1, pad_bottom, x2, tech.snap(pad_bottom + height))
                    local.append(("Metal1", pad))
                    self._gate_metal[net] = place(pad, row)

            # stripes down to their bars; a source without a bar runs into the bulk bar or to the edge
            edge = min([stripe_low] + [box[1] for _, box in local])
            source_bottom = tech.snap(bulk_y - BULK / 2) if bulk else edge
            for x, net in zip(device.columns, columns):
                bottom = stripe_bottoms.get(net, source_bottom)
                stripe = (tech.snap(x - STRIPE / 2), bottom, tech.snap(x + STRIPE / 2), stripe_top)
                local.append(("Metal1", stripe))
                self._stripes.setdefault(net, []).append(place(stripe, row))

            # dummies, every part on one Metal1 plate down to the bulk bar
            for dx in shifts:
                local += [(name, moved(box, dx)) for name, box in dummy.shapes()]
                top = dummy.gate_metal()[3]
                local.append(("Metal1", (tech.snap(dummy.columns[0] + dx - STRIPE / 2), tech.snap(bulk_y),
                                         tech.snap(dummy.columns[-1] + dx + STRIPE / 2), top)))

            self._shapes += [(name, place(box, row)) for name, box in local]
            channel = place((0.0, 0.0, 0.0, fw), row)
            self.finger_rows.append([(label, x, tech.snap((channel[1] + channel[3]) / 2))
                                     for label, x in zip(rows[row][0], centres)])

        # bulk bar over its tie, between the rows or below the one row
        self._bulk, self._tie = None, None
        if bulk:
            y = tech.snap(-bulk_y) if len(rows) > 1 else bulk_y
            self._bulk = (x_low, tech.snap(y - BULK / 2), x_high, tech.snap(y + BULK / 2))
            self._shapes.append(("Metal1", self._bulk))
            if self.tap:
                self._tie = (x_low, tech.snap(y - TIE / 2), x_high, tech.snap(y + TIE / 2))
                self._shapes += self.tie_shapes()

        # joins
        for net, x in self.joins.items():
            ys = [tech.snap((box[1] + box[3]) / 2) for n, box in self._bars if n == net]
            self._shapes.append(("Metal1", (tech.snap(x - STRIPE / 2), tech.snap(min(ys) - CAP),
                                            tech.snap(x + STRIPE / 2), tech.snap(max(ys) + CAP))))
            self._shapes += [("Via1", square(x, y, RULES["V1.a"] / 2)) for y in ys]

        if self.kind == "pmos" and self.implants:
            self._shapes += self.wells(len(rows))

    def tie_shapes(self):
        """The tie's Activ with a row of contacts along it, in pSD for an nmos."""
        x1, y1, x2, y2 = self._tie
        y = (y1 + y2) / 2
        out = [("Activ", self._tie)]
        step = CONT + RULES["Cnt.b"]
        room = x2 - x1 - 2 * RULES["Cnt.c"] - CONT
        count = int(math.floor(room / step + 1e-9)) + 1
        first = x1 + RULES["Cnt.c"] + math.floor((room - (count - 1) * step) / 2 / tech.GRID + 1e-9) * tech.GRID
        out += [("Cont", (tech.snap(first + k * step), tech.snap(y - CONT / 2),
                          tech.snap(first + k * step + CONT), tech.snap(y + CONT / 2))) for k in range(count)]
        if self.kind == "nmos":
            grow = RULES["pSD.c1"]
            out.append(("pSD", (tech.snap(x1 - grow), tech.snap(y1 - grow), tech.snap(x2 + grow), tech.snap(y2 + grow))))
        return out

    def wells(self, row_count):
        """pSD over the devices of each row, or over both rows without a tie between them, and one NWell."""
        devices = [box for name, box in self._shapes if name == "Activ" and box != self._tie]
        groups = [devices]
        if self._tie is not None and row_count > 1:
            groups = [[box for box in devices if box[3] < self._tie[1]], [box for box in devices if box[1] > self._tie[3]]]
        out = []
        for group in groups:
            x1, y1, x2, y2 = bounds(group)
            out.append(("pSD", (tech.snap(x1 - RULES["pSD.c"]), tech.snap(y1 - RULES["pSD.i"]),
                                tech.snap(x2 + RULES["pSD.c"]), tech.snap(y2 + RULES["pSD.i"]))))
        x1, y1, x2, y2 = bounds(devices)
        grow = RULES["NW.c"]
        well = [(x1 - grow, y1 - grow, x2 + grow, y2 + grow)]
        if self._tie is not None:
            grow = RULES["NW.e"]
            well.append((self._tie[0] - grow, self._tie[1] - grow, self._tie[2] + grow, self._tie[3] + grow))
        out.append(("NWell", tuple(tech.snap(v) for v in bounds(well))))
        return out

    # results
    def shapes(self):
        """Every shape as (layer name, (x1, y1, x2, y2))."""
        return list(self._shapes)

    @property
    def outline(self):
        return bounds([box for _, box in self._shapes])

    def extent(self, name):
        """Bounding box of one layer."""
        boxes = [box for layer, box in self._shapes if layer == name]
        if not boxes:
            raise GroupError(f"the group draws no {name}")
        return bounds(boxes)

    def stripes(self, net):
        """The Metal1 stripes of the columns that carry net."""
        return list(self._stripes.get(net, []))

    def centroids(self):
        """Mean (x, y) of each device's finger centres."""
        found = {}
        for row in self.finger_rows:
            for label, x, y in row:
                found.setdefault(label, []).append((x, y))
        return {label: (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
                for label, points in found.items()}

    def terminals(self):
        """Terminal name: (layer name, (x1, y1, x2, y2)), the first Metal2 bar of each net and B on the bulk bar.

        A gate without a bar is its Metal1 strip or pad. A source without a bar is the bulk bar it is
        tied to, or else its first stripe.
        """
        out = {}
        for name in self.NETS:
            bars = [box for net, box in self._bars if net == name]
            if bars:
                out[name] = ("Metal2", bars[0])
            elif name in self._gate_metal:
                out[name] = ("Metal1", self._gate_metal[name])
        if self._bulk is not None:
            out["B"] = ("Metal1", self._bulk)
        if not self._source_bar:
            out["S"] = out["B"] if self._bulk is not None else ("Metal1", self.stripes("S")[0])
        return out


@dataclass
class PairGeometry(GroupGeometry):
    """Two devices A and B with a common source: w is the width of each device, fingers its finger count.

    side puts A's fingers before B's, abba repeats A B B A, and rows draws the first row A then B
    and the second, flipped above it, B then A. Terminals S, DA, DB, GA and GB are Metal2 bars and B
    is the bulk bar in Metal1, drawn with the tie or when dummies need it. gate_join metal1 or poly
    (pattern side only) puts GA and GB on Metal1, and source_bar works as for the mirror.
    """

    NETS = ("S", "DA", "DB", "GA", "GB")

    kind: str = "nmos"
    w: float = 1.0
    l: float = 0.13
    fingers: int = 2
    pattern: str = "side"
    dummies: int = 0
    tap: bool = False
    gate_join: str = "bar"
    source_bar: bool = True
    implants: bool = True
    finger_width: float = field(init=False)

    def __post_init__(self):
        check_choice("type", self.kind, tuple(tech.MODELS))
        check_count("fingers", self.fingers, 1)
        check_choice("pattern", self.pattern, PATTERNS)
        if self.pattern != "side" and self.fingers % 2:
            raise GroupError(f"fingers = {self.fingers} is odd, and pattern {self.pattern} needs an even count")
        check_count("dummies", self.dummies, 0)
        check_flag("tap", self.tap)
        check_choice("gate_join", self.gate_join, GATE_JOINS)
        if self.gate_join != "bar" and self.pattern != "side":
            raise GroupError(f"gate_join = {self.gate_join} needs pattern side, where the fingers of each device "
                             f"lie side by side, not {self.pattern}")
        check_flag("source_bar", self.source_bar)
        if not self.source_bar and self.pattern == "rows":
            raise GroupError("source_bar = False needs a single row, and pattern rows draws two")
        check_flag("implants", self.implants)
        self.finger_width = check_device(self.w, self.l, self.fingers)

        count = self.fingers
        half = count // 2
        if self.pattern == "side":
            rows = [(["A"] * count + ["B"] * count, "S" if count % 2 == 0 else "D")]
        elif self.pattern == "abba":
            rows = [(["A", "B", "B", "A"] * half, "D")]
        else:
            start = "S" if half % 2 == 0 else "D"
            rows = [(["A"] * half + ["B"] * half, start), (["B"] * half + ["A"] * half, start)]
        self._layout(rows, {"A": "DA", "B": "DB"}, {"A": "GA", "B": "GB"}, self.NETS,
                     source_bar=self.source_bar, gate_join=self.gate_join)



@dataclass
class MirrorGeometry(GroupGeometry):
    """Reference A of w in fingers and copy B of ratio x fingers fingers, common source and gate.

    The diode device has its drain on the gate net G; D is the other device's drain. A's fingers
    are spread among B's in one row so that the centroids lie as close as the counts allow. With
    source_bar False the source has no Metal2 bar, and its stripes run into the bulk bar (the
    source tied to B) or, without one, to the outline's lower edge, where the cell that places
    the mirror joins them to its rail in Metal1. S is then the bulk bar or the first source stripe.
    """

    NETS = ("S", "D", "G")

    kind: str = "nmos"
    w: float = 0.96
    l: float = 2.0
    fingers: int = 1
    ratio: float = 1.0
    dummies: int = 0
    diode: str = "a"
    tap: bool = False
    source_bar: bool = True
    implants: bool = True
    finger_width: float = field(init=False)
    copies: int = field(init=False)

    def __post_init__(self):
        check_choice("type", self.kind, tuple(tech.MODELS))
        check_count("fingers", self.fingers, 1)
        check_number("ratio", self.ratio)
        copies = self.ratio * self.fingers
        if self.ratio <= 0 or abs(copies - round(copies)) > 1e-6 or round(copies) < 1:
            raise GroupError(f"ratio = {self.ratio} gives {copies:g} fingers of B for {self.fingers} of A, "
                             "not a whole number of at least 1")
        self.copies = int(round(copies))
        check_count("dummies", self.dummies, 0)
        check_choice("diode", self.diode, DIODES)
        check_flag("tap", self.tap)
        check_flag("source_bar", self.source_bar)
        check_flag("implants", self.implants)
        self.finger_width = check_device(self.w, self.l, self.fingers)

        drains = {"A": "G", "B": "D"} if self.diode == "a" else {"A": "D", "B": "G"}
        self._layout([mirror_labels(self.fingers, self.copies)], drains, {"A": "G", "B": "G"}, self.NETS,
                     source_bar=self.source_bar)



@dataclass
class TailGeometry(GroupGeometry):
    """A tail of units fingers of tech.TAIL_UNIT in one row, sources at both ends.

    The PMOS unit repeats the NMOS unit's geometry until the first p-type stage sizes its own
    tail. source_bar works as for the mirror, and gate_join metal1 or poly puts G on Metal1.
    """

    NETS = ("S", "D", "G")

    kind: str = "nmos"
    units: int = 4
    dummies: int = 0
    tap: bool = False
    source_bar: bool = True
    gate_join: str = "bar"
    implants: bool = True
    w: float = field(init=False)
    l: float = field(init=False)
    finger_width: float = field(init=False)

    def __post_init__(self):
        check_choice("type", self.kind, tuple(tech.MODELS))
        check_count("units", self.units, 1)
        check_count("dummies", self.dummies, 0)
        check_flag("tap", self.tap)
        check_flag("source_bar", self.source_bar)
        check_choice("gate_join", self.gate_join, GATE_JOINS)
        check_flag("implants", self.implants)
        self.finger_width, self.l = tech.TAIL_UNIT[self.kind]
        self.w = tech.snap(self.finger_width * self.units)
        self._layout([(["T"] * self.units, "S")], {"T": "D"}, {"T": "G"}, self.NETS,
                     source_bar=self.source_bar, gate_join=self.gate_join)



# PCells
TYPES = [["nmos", "nmos"], ["pmos", "pmos"]]
JOINS = [["Metal2 bar for each gate net", "bar"], ["Metal1 strip over each device's gates", "metal1"],
         ["GatPoly strip, one contact at the outer end", "poly"]]


class Pair(db.PCellDeclarationHelper):
    """Differential pair with a common source, side by side, ABBA or in two crossed rows."""

    def __init__(self):
        super().__init__()
        self.param("type", self.TypeString, "Device type", default="nmos", choices=TYPES)
        self.param("w", self.TypeDouble, "Width of each device (um)", default=1.0)
        self.param("l", self.TypeDouble, "Length (um)", default=0.13)
        self.param("fingers", self.TypeInt, "Fingers of each device", default=2)
        self.param("pattern", self.TypeString, "Finger pattern", default="side",
                   choices=[["side (A then B)", "side"], ["abba (common centroid)", "abba"],
                            ["rows (crossed quad)", "rows"]])
        self.param("dummies", self.TypeInt, "Dummy fingers at each end of each row", default=0)
        self.param("tap", self.TypeBoolean, "Body tie under the bulk bar", default=False)
        self.param("gate_join", self.TypeString, "Gate wiring (metal1 and poly need pattern side)", default="bar",
                   choices=JOINS)
        self.param("source_bar", self.TypeBoolean, "Metal2 bar on the source", default=True)
        self.param("implants", self.TypeBoolean, "Draw pSD and NWell of a pmos", default=True)

    def display_text_impl(self):
        return f"pair {self.type} w={self.w} l={self.l} nf={self.fingers} {self.pattern}"

    def produce_impl(self):
        draw(self.cell, PairGeometry(kind=self.type, w=self.w, l=self.l, fingers=self.fingers, pattern=self.pattern,
                                     dummies=self.dummies, tap=self.tap, gate_join=self.gate_join,
                                     source_bar=self.source_bar, implants=self.implants))


class Mirror(db.PCellDeclarationHelper):
    """Current mirror with a common source and gate and a diode on A or B."""

    def __init__(self):
        super().__init__()
        self.param("type", self.TypeString, "Device type", default="nmos", choices=TYPES)
        self.param("w", self.TypeDouble, "Width of the reference A (um)", default=0.96)
        self.param("l", self.TypeDouble, "Length (um)", default=2.0)
        self.param("fingers", self.TypeInt, "Fingers of A", default=1)
        self.param("ratio", self.TypeDouble, "Current ratio I_B / I_A", default=1.0)
        self.param("dummies", self.TypeInt, "Dummy fingers at each end", default=0)
        self.param("diode", self.TypeString, "Diode device", default="a", choices=[["A", "a"], ["B", "b"]])
        self.param("tap", self.TypeBoolean, "Body tie under the bulk bar", default=False)
        self.param("source_bar", self.TypeBoolean, "Metal2 bar on the source", default=True)
        self.param("implants", self.TypeBoolean, "Draw pSD and NWell of a pmos", default=True)

    def display_text_impl(self):
        return f"mirror {self.type} w={self.w} l={self.l} nf={self.fingers} 1:{self.ratio:g}"

    def produce_impl(self):
        draw(self.cell, MirrorGeometry(kind=self.type, w=self.w, l=self.l, fingers=self.fingers, ratio=self.ratio,
                                       dummies=self.dummies, diode=self.diode, tap=self.tap,
                                       source_bar=self.source_bar, implants=self.implants))


class Tail(db.PCellDeclarationHelper):
    """Tail current source of unit fingers."""

    def __init__(self):
        super().__init__()
        self.param("type", self.TypeString, "Device type", default="nmos", choices=TYPES)
        w, l = tech.TAIL_UNIT["nmos"]
        self.param("units", self.TypeInt, f"Unit fingers ({w} um by {l} um)", default=4)
        self.param("dummies", self.TypeInt, "Dummy fingers at each end", default=0)
        self.param("tap", self.TypeBoolean, "Body tie under the bulk bar", default=False)
        self.param("source_bar", self.TypeBoolean, "Metal2 bar on the source", default=True)
        self.param("gate_join", self.TypeString, "Gate wiring", default="bar", choices=JOINS)
        self.param("implants", self.TypeBoolean, "Draw pSD and NWell of a pmos", default=True)

    def display_text_impl(self):
        return f"tail {self.type} x{self.units}"

    def produce_impl(self):
        draw(self.cell, TailGeometry(kind=self.type, units=self.units, dummies=self.dummies, tap=self.tap,
                                     source_bar=self.source_bar, gate_join=self.gate_join, implants=self.implants))
