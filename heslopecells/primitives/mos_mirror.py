import math
from dataclasses import dataclass

from .. import kit
from .common import contact_row, label, new_cell, place, rect, schematic, shapes_of, size_name, snap, via
from .guard_ring import WIDTH as RING_WIDTH
from .guard_ring import draw_substrate_ring, draw_well_ring

KINDS = {"nmos": ("sg13_lv_nmos", "VSS"), "pmos": ("sg13_lv_pmos", "VDD")}

UNIT_SPACE = 0.4
STRAP = 0.29
BUS = 0.29
TRACK = 0.4
TRACK_GAP = 0.4
RISER = 0.6
SIDE = 1.2
RING_GAP = 0.6
WELL_GAP = 1.0

# Metal2 under the stack from IN down to the gates, long enough for the kit's 0.144 um2 (M2.d)
LANDING = 0.6


def _check(kind, ratios, w, l, ng):
    if kind not in KINDS:
        raise ValueError(f"kind must be nmos or pmos, not {kind!r}")
    if len(ratios) < 2 or any(int(units) != units or units < 1 for units in ratios):
        raise ValueError(f"ratios {ratios} must be two or more whole unit counts")
    if int(ng) != ng or not 1 <= ng <= int(kit.rules()[f"{kind}_maxNG"]):
        raise ValueError(f"ng = {ng} is outside the kit's {kind} range")
    rules = kit.rules()
    low_w, high_w = (float(rules[f"{kind}_{bound}W"].rstrip("u")) for bound in ("min", "max"))
    low_l, high_l = (float(rules[f"{kind}_{bound}L"].rstrip("u")) for bound in ("min", "max"))
    if not (low_w <= w / ng and w <= high_w * ng and low_l <= l <= high_l):
        raise ValueError(f"unit w = {w} um, l = {l} um, ng = {ng} is outside the kit's {kind} range")

    # the kit's PCell leaves such a finger without contacts
    finger = w / ng
    if finger < 0.3 and abs(finger / 0.01 - round(finger / 0.01)) > 1e-6:
        raise ValueError(f"finger w = {finger:g} um is under 0.3 um and no multiple of 10 nm")


def name(kind="nmos", ratios=(2, 2), w=2.0, l=1.0, ng=1, cascode=False):
    _check(kind, ratios, w, l, ng)
    ratio = "_".join(str(units) for units in ratios)
    return f"{kind}_mirror_{ratio}_w{size_name(w)}_l{size_name(l)}_ng{ng}" + ("_cas" if cascode else "")


def order(ratios):
    """Branch of each unit along the row: common-centroid when at most one branch has an odd count (that branch's
    odd unit in the middle), else interdigitated."""
    counts = list(ratios)
    odd = [branch for branch, units in enumerate(counts) if units % 2]
    if len(odd) <= 1:
        half = _spread([units // 2 for units in counts])
        middle = odd if odd else []
        return half + middle + half[::-1]
    return _spread(counts)


def _spread(counts):
    """Units of every branch spread evenly along a row, the largest lag placed first."""
    total = sum(counts)
    placed = [0] * len(counts)
    row = []
    for index in range(total):
        lag = [units * (index + 1) / total - placed[branch] for branch, units in enumerate(counts)]
        branch = max(range(len(counts)), key=lambda b: (lag[b], -b) if placed[b] < counts[b] else (-1e9, -b))
        placed[branch] += 1
        row.append(branch)
    return row


def ports(kind, ratios, cascode):
    outputs = [f"OUT{index}" for index in range(1, len(ratios))]
    rails = ["VSS"] if kind == "nmos" else ["VDD", "VSS"]
    return ["IN", *outputs, *(["VB"] if cascode else []), *rails]


@dataclass
class Unit:
    cell: object
    width: float
    height: float
    fingers: list
    strips: list
    implant: tuple

    def strap_span(self):
        """Metal over a strip: the finger's height, or more on a short finger, for Via1 and Metal1 area (M1.d)."""
        length = max(STRAP, math.ceil(kit.rule("M1_d") / STRAP / 0.005) * 0.005)
        middle = self.height / 2
        return min(0.0, snap(middle - length / 2)), max(self.height, snap(middle + length / 2))


def _unit(layout, kind, w, l, ng):
    device = kit.pcell(layout, kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)

    def spans(layer_name):
        boxes = sorted((shape.bbox() for shape in shapes_of(device, layer_name).each()), key=lambda b: b.left)
        return [(b.left * kit.DBU, b.bottom * kit.DBU, b.right * kit.DBU, b.top * kit.DBU) for b in boxes]

    active = spans("Activ")
    fingers = spans("GatPoly")
    strips = spans("Metal1")
    if len(active) != 1 or len(fingers) != ng or len(strips) != ng + 1:
        raise kit.KitError(f"{kind} PCell is not one Activ with {ng} fingers and {ng + 1} Metal1 strips")
    x1, y1, x2, y2 = active[0]
    if (x1, y1) != (0, 0):
        raise kit.KitError(f"{kind} PCell's Activ does not start at its origin")
    implant = spans("pSD")
    if kind == "pmos" and len(implant) != 1:
        raise kit.KitError("pmos PCell has no single pSD box")
    return Unit(device, x2, y2, [(f[0], f[2]) for f in fingers], [(s[0], s[2]) for s in strips],
                implant[0] if implant else None)


def _centre(span):
    return snap((span[0] + span[1]) / 2)


def _strap(cell, x, y1, y2):
    """Strip widened on Metal1 and Metal2, joined by a column of Via1."""
    half = STRAP / 2
    rect(cell, "Metal1", x - half, y1, x + half, y2)
    rect(cell, "Metal2", x - half, y1, x + half, y2)
    size = kit.rule("V1_a")
    pitch = size + kit.rule("V1_b")
    end = kit.rule("V1_c1")
    count = max(1, int((y2 - y1 - size - 2 * end) / pitch + 1e-9) + 1)
    start = snap((y1 + y2) / 2 - (count - 1) * pitch / 2)
    for index in range(count):
        y = snap(start + index * pitch - size / 2)
        rect(cell, "Via1", snap(x - size / 2), y, snap(x + size / 2), snap(y + size))


def _gate_pad(cell, x1, x2, contact_y, finger_end):
    """Poly from a finger's end to a contacted pad whose Cont row starts at contact_y."""
    size = kit.rule("Cnt_a")
    enclosure = kit.rule("Cnt_d")
    width = max(x2 - x1, size + 2 * enclosure)
    middle = snap((x1 + x2) / 2)
    px1, px2 = snap(middle - width / 2), snap(middle + width / 2)
    py1, py2 = snap(contact_y - enclosure), snap(contact_y + size + enclosure)
    rect(cell, "GatPoly", x1, min(py1, finger_end), x2, max(py2, finger_end))
    rect(cell, "GatPoly", px1, py1, px2, py2)
    contact_row(cell, snap(px1 + enclosure), contact_y, snap(px2 - enclosure), snap(contact_y + size))


@dataclass
class Row:
    base: float
    rail: tuple
    gate: tuple
    straps: tuple


def _row_levels(unit, base):
    space = kit.rule("M1_b")
    low, high = unit.strap_span()
    rail_top = snap(base + low - space)
    gate_bottom = snap(base + high + space)
    return Row(base, (snap(rail_top - BUS), rail_top), (gate_bottom, snap(gate_bottom + BUS)),
               (snap(base + low), snap(base + high)))


def _draw_row(cell, unit, xs, roles, row, sources, ends):
    """A row of units with its end dummies on the rail, and its sources too where sources is 'rail'; returns the
    risers (x, strap edge, branch, 'up' or 'down') that the tracks must meet."""
    for x in xs:
        place(cell, unit.cell, x, row.base)

    # one pSD over the row, since the units' own boxes stand closer than pSD.b
    if unit.implant:
        x1, y1, x2, y2 = unit.implant
        rect(cell, "pSD", xs[0] + x1, row.base + y1, xs[-1] + x2, row.base + y2)
    contact_offset = snap((BUS - kit.rule("Cnt_a")) / 2)
    risers = []

    for x, role in zip(xs, roles):
        dummy = role is None
        for index, strip in enumerate(unit.strips):
            centre = snap(x + _centre(strip))
            source = index % 2 == 0
            if dummy or (source and sources == "rail"):
                rect(cell, "Metal1", x + strip[0], row.rail[0], x + strip[1], row.base + unit.height)
            elif source:
                _strap(cell, centre, *row.straps)
                risers.append((centre, row.straps[0], role, "down"))
            else:
                _strap(cell, centre, *row.straps)
                risers.append((centre, row.straps[1], role, "up"))

        # gates of a dummy down to the rail, the others up to their bus
        for finger in unit.fingers:
            if dummy:
                _gate_pad(cell, x + finger[0], x + finger[1], snap(row.rail[0] + contact_offset), row.base)
            else:
                _gate_pad(cell, x + finger[0], x + finger[1], snap(row.gate[0] + contact_offset),
                          row.base + unit.height)

    # rail bus across the row, or a plate from each end dummy to the ring
    if sources == "rail":
        rect(cell, "Metal1", ends[0], row.rail[0], ends[1], row.rail[1])
    else:
        rect(cell, "Metal1", ends[0], row.rail[0], xs[0] + unit.width, row.rail[1])
        rect(cell, "Metal1", xs[-1], row.rail[0], ends[1], row.rail[1])
    return risers


def _tracks(bottom, count):
    return [(snap(bottom + index * (TRACK + TRACK_GAP)), snap(bottom + index * (TRACK + TRACK_GAP) + TRACK))
            for index in range(count)]


def _meet(cell, risers, tracks, direction):
    half = STRAP / 2
    for x, edge, branch, way in risers:
        if way != direction:
            continue
        middle = snap(sum(tracks[branch]) / 2)
        rect(cell, "Metal2", x - half, min(edge, middle - half), x + half, max(edge, middle + half))
        via(cell, "Via2", x, middle)


def mos_mirror(kind="nmos", ratios=(2, 2), w=2.0, l=1.0, ng=1, cascode=False, layout=None):
    """Current mirror of unit transistors in order(ratios), end dummies on every row, in its rings."""
    _check(kind, ratios, w, l, ng)
    cell, new = new_cell(name(kind, ratios, w, l, ng, cascode), layout)
    if not new:
        return cell
    unit = _unit(cell.layout(), kind, w, l, ng)
    roles = [None, *order(ratios), None]
    pitch = snap(unit.width + UNIT_SPACE)
    xs = [snap(index * pitch) for index in range(len(roles))]
    first, last = xs[1], snap(xs[-2] + unit.width)
    ring_x = (snap(xs[0] - SIDE), snap(xs[-1] + unit.width + SIDE))
    bus_ends = (snap(ring_x[0] - RING_WIDTH / 2), snap(ring_x[1] + RING_WIDTH / 2))
    branches = len(ratios)

    # mirror row, sources on the rail
    mirror = _row_levels(unit, 0.0)
    risers = _draw_row(cell, unit, xs, roles, mirror, "rail", bus_ends)
    riser_x = snap(xs[0] - RISER)
    rect(cell, "Metal1", riser_x - STRAP / 2, mirror.gate[0], last, mirror.gate[1])

    # cascode row above the mirror, joined to it branch by branch
    top = mirror.gate[1]
    if cascode:
        middle = _tracks(snap(top + TRACK_GAP), branches)
        for y1, y2 in middle:
            rect(cell, "Metal3", first, y1, last, y2)
        _meet(cell, risers, middle, "up")
        low, _ = unit.strap_span()
        base = snap(middle[-1][1] + TRACK_GAP + kit.rule("M1_b") + BUS - low)
        upper = _row_levels(unit, base)
        risers = _draw_row(cell, unit, xs, roles, upper, "tracks", bus_ends)
        _meet(cell, risers, middle, "down")
        rect(cell, "Metal1", first, upper.gate[0], last, upper.gate[1])
        label(cell, "VB", "Metal1", snap((first + last) / 2), snap(sum(upper.gate) / 2))
        top = upper.gate[1]

    # output tracks, the lowest being IN, which comes down the left side to the mirror's gates
    outputs = _tracks(snap(top + TRACK_GAP), branches)
    for branch, (y1, y2) in enumerate(outputs):
        rect(cell, "Metal3", riser_x - STRAP / 2 if branch == 0 else first, y1, last, y2)
        port = "IN" if branch == 0 else f"OUT{branch}"
        label(cell, port, "Metal3", snap((first + last) / 2), snap((y1 + y2) / 2))
    _meet(cell, risers, outputs, "up")
    gate_middle = snap(sum(mirror.gate) / 2)
    via(cell, "Via1", riser_x, gate_middle)
    via(cell, "Via2", riser_x, gate_middle)
    rect(cell, "Metal2", riser_x - STRAP / 2, gate_middle - LANDING / 2, riser_x + STRAP / 2, gate_middle + LANDING / 2)
    rect(cell, "Metal3", riser_x - STRAP / 2, gate_middle, riser_x + STRAP / 2, outputs[0][1])

    # the rail bus widened down into the ring, so every source of the row sees the same rail
    inner = (ring_x[0], snap(mirror.rail[0] - RING_GAP), ring_x[1], snap(outputs[-1][1] + RING_GAP))
    rect(cell, "Metal1", ring_x[0], snap(inner[1] - RING_WIDTH / 2), ring_x[1], mirror.rail[1])

    # rail ring, and for pmos its well inside a substrate ring
    if kind == "nmos":
        draw_substrate_ring(cell, *inner, width=RING_WIDTH)
    else:
        well = draw_well_ring(cell, *inner, width=RING_WIDTH, net="VDD")
        draw_substrate_ring(cell, snap(well[0] - WELL_GAP), snap(well[1] - WELL_GAP), snap(well[2] + WELL_GAP),
                            snap(well[3] + WELL_GAP), width=RING_WIDTH)
    return cell


def nmos_mirror(ratios=(2, 2), w=2.0, l=1.0, ng=1, cascode=False, layout=None):
    return mos_mirror("nmos", ratios, w, l, ng, cascode, layout)


def pmos_mirror(ratios=(2, 2), w=2.0, l=1.0, ng=1, cascode=False, layout=None):
    return mos_mirror("pmos", ratios, w, l, ng, cascode, layout)


def mos_mirror_schematic(kind="nmos", ratios=(2, 2), w=2.0, l=1.0, ng=1, cascode=False):
    _check(kind, ratios, w, l, ng)
    model, rail = KINDS[kind]
    size = f"{model} w={w:g}u l={l:g}u ng={ng} m=1"
    branches = ["IN", *[f"OUT{index}" for index in range(1, len(ratios))]]
    body = []
    number = 0
    for branch, units in zip(branches, ratios):
        for _ in range(units):
            number += 1
            if cascode:
                middle = f"m_{branch.lower()}"
                body.append(f"XM{number} {middle} IN {rail} {rail} {size}")
                body.append(f"XC{number} {branch} VB {middle} {rail} {size}")
            else:
                body.append(f"XM{number} {branch} IN {rail} {rail} {size}")
    for row in ("M", "C") if cascode else ("M",):
        for end in (1, 2):
            body.append(f"XD{row}{end} {rail} {rail} {rail} {rail} {size}")
    return schematic(name(kind, ratios, w, l, ng, cascode), ports(kind, ratios, cascode), body)


def nmos_mirror_schematic(ratios=(2, 2), w=2.0, l=1.0, ng=1, cascode=False):
    return mos_mirror_schematic("nmos", ratios, w, l, ng, cascode)


def pmos_mirror_schematic(ratios=(2, 2), w=2.0, l=1.0, ng=1, cascode=False):
    return mos_mirror_schematic("pmos", ratios, w, l, ng, cascode)
