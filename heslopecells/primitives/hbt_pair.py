from .. import kit
from .common import label, new_cell, place, rect, schematic, shapes_of, snap, via
from .guard_ring import WIDTH as RING_WIDTH
from .guard_ring import draw_substrate_ring

ORDER = ("dummy", "A", "B", "B", "A", "dummy")
TRACK = 0.5
TRACK_GAP = 0.6
MARGIN = 1.0
VIA_PITCH = 0.5


def name(nx=1):
    return f"hbt_pair_nx{nx}"


def _check(nx):
    if int(nx) != nx or not 1 <= nx <= int(kit.rules()["npn13G2_maxNX"]):
        raise ValueError(f"Nx = {nx} is outside the kit's npn13G2 range")


def _terminals(device):
    """Collector and base strips (Metal1) and emitter plate (Metal2) of an npn13G2 PCell, in um."""
    def boxes(layer_name):
        return sorted((shape.bbox() for shape in shapes_of(device, layer_name).each()), key=lambda b: b.bottom)

    strips = boxes("Metal1.pin")
    plate = boxes("Metal2.pin")
    if len(strips) != 2 or len(plate) != 1:
        raise kit.KitError("npn13G2 PCell pins are not one base strip, one collector strip and one emitter plate")
    scale = kit.DBU
    as_um = lambda b: (b.left * scale, b.bottom * scale, b.right * scale, b.top * scale)  # noqa: E731
    emitter_metal1 = [b for b in boxes("Metal1") if b.top < strips[1].bottom and b.bottom > strips[0].top]
    return {"B": as_um(strips[0]), "C": as_um(strips[1]), "E": as_um(plate[0]),
            "E1": [as_um(b) for b in emitter_metal1]}


def _vias_along(cell, kind, x1, x2, y):
    count = max(1, int((x2 - x1 - 0.3) / VIA_PITCH) + 1)
    start = snap((x1 + x2) / 2 - (count - 1) * VIA_PITCH / 2)
    xs = [snap(start + index * VIA_PITCH) for index in range(count)]
    for x in xs:
        via(cell, kind, x, y)
    return xs


def hbt_pair(nx=1, layout=None):
    """Common-centroid npn13G2 pair A B B A of Nx emitters each, a VSS-tied dummy at each end, in a substrate ring."""
    _check(nx)
    cell, new = new_cell(name(nx), layout)
    if not new:
        return cell
    device = kit.pcell(cell.layout(), "npn13G2", Nx=nx)
    outline = device.dbbox()
    pitch = snap(outline.width())
    xs = [snap(index * pitch) for index in range(len(ORDER))]
    for x in xs:
        place(cell, device, x, 0)
    pins = _terminals(device)

    low = snap(outline.bottom - TRACK_GAP)
    high = snap(outline.top + TRACK_GAP)
    tracks = {
        "CA": (high, high + TRACK),
        "CB": (high + TRACK + TRACK_GAP, high + 2 * TRACK + TRACK_GAP),
        "BA": (low - TRACK, low),
        "BB": (low - 2 * TRACK - TRACK_GAP, low - TRACK - TRACK_GAP),
    }
    left = xs[0] + outline.left
    right = xs[-1] + outline.right
    ring = (snap(left - MARGIN), snap(tracks["BB"][0] - MARGIN), snap(right + MARGIN), snap(tracks["CB"][1] + MARGIN))
    draw_substrate_ring(cell, *ring, width=RING_WIDTH)

    # collector and base strips up and down to their tracks
    first, last = xs[1], xs[-2]
    for port in ("CA", "CB", "BA", "BB"):
        y1, y2 = tracks[port]
        rect(cell, "Metal3", first + outline.left + 0.5, y1, last + outline.right - 0.5, y2)
        label(cell, port, "Metal3", snap((first + last) / 2), snap((y1 + y2) / 2))
    for x, role in zip(xs, ORDER):
        if role == "dummy":
            continue
        for terminal in ("C", "B"):
            x1, y1, x2, y2 = pins[terminal]
            strip_y = snap((y1 + y2) / 2)
            track = tracks[terminal + role]
            track_y = snap((track[0] + track[1]) / 2)
            for via_x in _vias_along(cell, "Via1", x + x1, x + x2, strip_y):
                half = 0.145
                rect(cell, "Metal2", via_x - half, min(strip_y, track_y) - half, via_x + half, max(strip_y, track_y) + half)
                via(cell, "Via2", via_x, track_y)

    # common emitter on Metal3 over the four active plates
    x1, y1, x2, y2 = pins["E"]
    emitter_y = snap((y1 + y2) / 2)
    rect(cell, "Metal3", first + x1, y1, last + x2, y2)
    for x in xs[1:-1]:
        _vias_along(cell, "Via2", x + x1, x + x2, emitter_y)
    label(cell, "E", "Metal3", snap((first + last) / 2 + (x1 + x2) / 2), emitter_y)

    # dummies: collector, base and emitter strapped to the ring on Metal1
    for x, edge in ((xs[0], ring[0]), (xs[-1], ring[2])):
        for terminal in ("C", "B"):
            sx1, sy1, sx2, sy2 = pins[terminal]
            rect(cell, "Metal1", min(edge, x + sx1), sy1, max(edge, x + sx2), sy2)
        for ex1, ey1, ex2, ey2 in pins["E1"]:
            middle = snap((ey1 + ey2) / 2)
            rect(cell, "Metal1", min(edge, x + ex1), middle - 0.3, max(edge, x + ex2), middle + 0.3)
    return cell


def hbt_pair_schematic(nx=1):
    _check(nx)
    body = []
    index = 0
    for role in ORDER:
        index += 1
        if role == "dummy":
            body.append(f"XQ{index} VSS VSS VSS VSS npn13G2 Nx={nx}")
        else:
            body.append(f"XQ{index} C{role} B{role} E VSS npn13G2 Nx={nx}")
    return schematic(name(nx), ["CA", "CB", "BA", "BB", "E", "VSS"], body)
