import functools
import math
from dataclasses import dataclass

from .. import kit
from .common import label, new_cell, place, rect, schematic, size_name, snap
from .guard_ring import WIDTH as RING_WIDTH
from .guard_ring import draw_substrate_ring

MARGIN = 1.0
GRID = 0.005
PREFIXES = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _value(key):
    """A rule-table entry with an SI suffix ('1.5m', '40p') as a number."""
    text = str(kit.rules()[key]).strip()
    if text[-1:] in PREFIXES:
        return float(text[:-1]) * PREFIXES[text[-1]]
    return float(text)


def _up(value):
    return round(math.ceil(round(value / GRID, 6)) * GRID, 3)


@dataclass(frozen=True)
class Unit:
    w: float
    l: float
    plate: tuple
    pitch_x: float
    pitch_y: float
    track: float


@functools.cache
def unit(w, l):
    """The kit's cmim at w x l um: its TopMetal1 plate, the array pitch and the TopMetal2 track width."""
    layout = kit.new_layout()
    device = kit.pcell(layout, "cmim", w=f"{w}u", l=f"{l}u")
    plates = [shape.dbbox() for shape in device.each_shape(layout.layer(*kit.layer("TopMetal1"))) if shape.is_box()]
    if len(plates) != 1:
        raise kit.KitError(f"the cmim PCell at {w} x {l} um drew {len(plates)} TopMetal1 plates, not one")
    box = plates[0]
    plate = tuple(round(value, 3) for value in (box.left, box.bottom, box.right, box.top))

    # any neighbour may be on another net, so each gap takes the widest of the MIM, wide Metal5 and TopMetal1 spacings
    def gap(overhang):
        overhang = max(0.0, overhang)
        return max(kit.rule("Mim_b"), 2 * kit.rule("Mim_c") + kit.rule("Mn_f"), 2 * overhang + kit.rule("TM1_b"),
                   overhang + kit.rule("Mim_e"))

    pitch_x = _up(w + gap(max(-plate[0], plate[2] - w)))
    pitch_y = _up(l + gap(max(-plate[1], plate[3] - l)))
    track = max(kit.rule("TM2_a"), kit.rule("TV2_a") + 2 * kit.rule("TV2_d"))
    return Unit(w, l, plate, pitch_x, pitch_y, track)


def track_offsets(w, l, split=None):
    """Each top-plate port's TopMetal2 track, as an offset from the centre of the TopMetal1 plate."""
    if split is None:
        return {"PLUS": 0.0}
    half = snap((unit(w, l).track + kit.rule("TM2_b")) / 2)
    return {"PLUSA": -half, "PLUSB": half}


def _whole(value, least, what):
    if isinstance(value, bool) or int(value) != value or value < least:
        raise ValueError(f"{what} {value} must be a whole number of {least} or more")


def _check_sizes(rows, columns, w, l, split):
    _whole(rows, 1, "row count")
    _whole(columns, 2, "column count")
    low, high = _value("cmim_minLW") * 1e6, _value("cmim_maxLW") * 1e6
    if not (low <= w <= high and low <= l <= high) or w * l > kit.rule("Mim_g"):
        raise ValueError(f"unit {w} x {l} um is outside the kit's cmim range")
    if split is not None:
        if len(split) != 2:
            raise ValueError(f"split {split} must be two unit counts")
        for count in split:
            _whole(count, 1, "split count")
        if sum(split) != rows * columns:
            raise ValueError(f"split {split} does not add up to {rows} x {columns} units")


def _check(rows, columns, w, l, split):
    _check_sizes(rows, columns, w, l, split)

    # a TopVia2 on every plate under its own track, tracks clear of each other and of the far spine
    cell = unit(w, l)
    offset = max(abs(value) for value in track_offsets(w, l, split).values())
    plate_w, plate_h = cell.plate[2] - cell.plate[0], cell.plate[3] - cell.plate[1]
    reach = kit.rule("TV2_a") / 2 + kit.rule("TV2_c")
    if plate_w < 2 * reach or plate_h < 2 * (offset + reach):
        raise ValueError(f"unit {w} x {l} um has a top plate too small for its TopVia2 tracks")
    if cell.pitch_y - 2 * offset - cell.track < kit.rule("TM2_b") - 1e-9:
        raise ValueError(f"unit {w} x {l} um is too short for its TopMetal2 tracks")
    clear = min(cell.pitch_x - cell.plate[2] + w / 2, cell.pitch_x + cell.plate[0] - w / 2) - cell.track / 2
    if split is not None and clear < kit.rule("TM2_b"):
        raise ValueError(f"unit {w} x {l} um is too narrow for a TopMetal2 spine beside the other capacitor's tracks")


def name(rows=3, columns=3, w=5.0, l=5.0, split=None):
    base = f"cmim_array_{rows}x{columns}_w{size_name(w)}_l{size_name(l)}"
    return base + (f"_s{split[0]}_{split[1]}" if split else "")


def ports(split=None):
    return ["PLUSA", "PLUSB", "MINUS", "VSS"] if split else ["PLUS", "MINUS", "VSS"]


def _interleave(first, second):
    """first zeros and second ones, each spread evenly along the sequence."""
    total = first + second
    return [int((index + 1) * second // total > index * second // total) for index in range(total)]


def layout_ports(rows=3, columns=3, split=None):
    """Top-plate port of each active unit, rows bottom up, each left to right.

    A split is placed in point-symmetric pairs along a serpentine, so that both capacitors share the array's centre
    whenever at most one of them has an odd count. Equal even halves on an even row come out as a checkerboard."""
    if split is None:
        return [["PLUS"] * columns for _ in range(rows)]
    serpentine = [(row, column) for row in range(rows)
                  for column in (range(columns) if row % 2 == 0 else reversed(range(columns)))]
    total = rows * columns
    grid = [[None] * columns for _ in range(rows)]
    a, b = split
    pairs = [("PLUSA", "PLUSB")[branch] for branch in _interleave(a // 2, b // 2)]
    if a % 2 and b % 2:
        pairs.append("mixed")
    for (row, column), port in zip(serpentine[: total // 2], pairs):
        grid[row][column] = "PLUSA" if port == "mixed" else port
        grid[rows - 1 - row][columns - 1 - column] = "PLUSB" if port == "mixed" else port
    if total % 2:
        grid[rows // 2][columns // 2] = "PLUSA" if a % 2 else "PLUSB"
    return grid


def unit_ff(w, l):
    """Typical unit capacitance from the kit's rule table: area and perimeter terms."""
    area = _value("cmim_caspec") * 1e3
    perimeter = _value("cmim_cpspec") * 1e9
    return w * l * area + 2 * (w + l) * perimeter


def design_ff(rows=3, columns=3, w=5.0, l=5.0, split=None):
    """Typical capacitance of each top-plate port, in fF (sizes checked against the kit's range, not drawn)."""
    _check_sizes(rows, columns, w, l, split)
    units = {}
    for row in layout_ports(rows, columns, split):
        for port in row:
            units[port] = units.get(port, 0) + 1
    return {port: count * unit_ff(w, l) for port, count in units.items()}


def _vias(cell, kind, start, end, across, size, space, vertical=False):
    """Square vias in a line from start to end, centred there and on across."""
    count = max(1, int((end - start - size) / (size + space) + 1e-9) + 1)
    first = (start + end) / 2 - ((count - 1) * (size + space) + size) / 2
    for index in range(count):
        along = snap(first + index * (size + space))
        low, high = snap(across - size / 2), snap(across + size / 2)
        if vertical:
            rect(cell, kind, low, along, high, snap(along + size))
        else:
            rect(cell, kind, along, low, snap(along + size), high)


def cmim_array(rows=3, columns=3, w=5.0, l=5.0, split=None, layout=None):
    """rows x columns cmim units of w x l um inside one ring of dummy units, in a substrate ring."""
    _check(rows, columns, w, l, split)
    cell, new = new_cell(name(rows, columns, w, l, split), layout)
    if not new:
        return cell
    geometry = unit(w, l)
    px, py = geometry.pitch_x, geometry.pitch_y
    device = kit.pcell(cell.layout(), "cmim", w=f"{w}u", l=f"{l}u")
    for row in range(rows + 2):
        for column in range(columns + 2):
            place(cell, device, snap(column * px), snap(row * py))

    enclosure = kit.rule("Mim_c")
    outer = (-enclosure, -enclosure, snap((columns + 1) * px + w + enclosure), snap((rows + 1) * py + l + enclosure))
    inner = (snap(px - enclosure), snap(py - enclosure), snap(columns * px + w + enclosure),
             snap(rows * py + l + enclosure))
    frame = (snap(w + enclosure), snap(l + enclosure), snap((columns + 1) * px - enclosure),
             snap((rows + 1) * py - enclosure))

    # bottom plates: one Metal5 sheet under the active units, one frame under the dummies
    rect(cell, "Metal5", *inner)
    rect(cell, "Metal5", outer[0], outer[1], outer[2], frame[1])
    rect(cell, "Metal5", outer[0], frame[3], outer[2], outer[3])
    rect(cell, "Metal5", outer[0], frame[1], frame[0], frame[3])
    rect(cell, "Metal5", frame[2], frame[1], outer[2], frame[3])

    ring = (snap(outer[0] - MARGIN), snap(outer[1] - MARGIN), snap(outer[2] + MARGIN), snap(outer[3] + MARGIN))
    draw_substrate_ring(cell, *ring, width=RING_WIDTH)

    # dummy frame down to the ring's top side
    size, space = kit.rule("Vn_a"), kit.rule("Vn_b")
    band = (ring[0], ring[3], ring[2], snap(ring[3] + RING_WIDTH))
    rect(cell, "Metal5", outer[0], outer[3], outer[2], band[3])
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
        rect(cell, metal, *band)
    for kind in ("Via1", "Via2", "Via3", "Via4"):
        _vias(cell, kind, band[0] + RING_WIDTH, band[2] - RING_WIDTH, snap((band[1] + band[3]) / 2), size, space)

    # active bottom plate: Via4 down the gaps between columns (never under a MIM) to Metal4 strips, which a bar
    # under the lowest gap joins to a bus out over the ring; a Metal4 sheet would need slits
    for column in range(1, columns):
        x1, x2 = snap(column * px + w), snap((column + 1) * px)
        rect(cell, "Metal4", x1, l, x2, snap(rows * py + l))
        _vias(cell, "Via4", py, rows * py + l, snap((x1 + x2) / 2), size, space, vertical=True)
    rect(cell, "Metal4", snap(px + w), l, snap(columns * px), py)
    centre = snap((outer[0] + outer[2]) / 2)
    half = snap(w / 2 + enclosure)
    rect(cell, "Metal4", centre - half, snap(ring[1] - RING_WIDTH), centre + half, py)
    label(cell, "MINUS", "Metal4", centre, snap((ring[1] + outer[1]) / 2))

    # top plates: TopVia2 from each plate to its own TopMetal2 track, tracks joined by a spine over a dummy column
    plate, track = geometry.plate, geometry.track
    via, via_space, via_enclosure = kit.rule("TV2_a"), kit.rule("TV2_b"), kit.rule("TV2_c")
    offsets = track_offsets(w, l, split)
    spines = {"PLUS": 0, "PLUSA": 0, "PLUSB": columns + 1}
    grid = layout_ports(rows, columns, split)
    middle = (plate[1] + plate[3]) / 2
    for row in range(1, rows + 1):
        for column in range(1, columns + 1):
            x = column * px
            y = snap(row * py + middle + offsets[grid[row - 1][column - 1]])
            _vias(cell, "TopVia2", x + plate[0] + via_enclosure, x + plate[2] - via_enclosure, y, via, via_space)
        for port, offset in offsets.items():
            y = row * py + middle + offset
            spine = spines[port] * px + w / 2
            x1, x2 = (spine - track / 2, columns * px + plate[2]) if spines[port] == 0 else (px + plate[0], spine + track / 2)
            rect(cell, "TopMetal2", snap(x1), snap(y - track / 2), snap(x2), snap(y + track / 2))
    for port, offset in offsets.items():
        spine = spines[port] * px + w / 2
        y1, y2 = py + middle + offset - track / 2, rows * py + middle + offset + track / 2
        rect(cell, "TopMetal2", snap(spine - track / 2), snap(y1), snap(spine + track / 2), snap(y2))
        label(cell, port, "TopMetal2", snap(spine), snap((y1 + y2) / 2))
    return cell


def cmim_array_schematic(rows=3, columns=3, w=5.0, l=5.0, split=None):
    _check(rows, columns, w, l, split)
    device = f"cap_cmim w={w:g}u l={l:g}u"
    grid = layout_ports(rows, columns, split)
    body = []
    active = dummy = 0
    for row in range(rows + 2):
        for column in range(columns + 2):
            if 1 <= row <= rows and 1 <= column <= columns:
                active += 1
                body.append(f"XC{active} {grid[row - 1][column - 1]} MINUS {device}")
            else:
                dummy += 1
                body.append(f"XD{dummy} dummy{dummy} VSS {device}")
    return schematic(name(rows, columns, w, l, split), ports(split), body)
