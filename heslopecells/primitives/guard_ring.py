from .. import kit
from .common import contact_row, label, new_cell, rect, size_name, snap

WIDTH = 0.78


def _sides(x1, y1, x2, y2, width):
    if width < kit.rule("Act_a") or width < 2 * kit.rule("Cnt_c") + kit.rule("Cnt_a"):
        raise ValueError(f"ring width {width} um holds no contact")
    if x2 - x1 <= 0 or y2 - y1 <= 0:
        raise ValueError("the ring's inner box is empty")
    outer = (snap(x1 - width), snap(y1 - width), snap(x2 + width), snap(y2 + width))
    sides = [
        (outer[0], outer[1], outer[2], y1),
        (outer[0], y2, outer[2], outer[3]),
        (outer[0], y1, x1, y2),
        (x2, y1, outer[2], y2),
    ]
    return outer, sides


def _draw_tap_ring(cell, outer, sides, y1, net, implant=None):
    enclosure = kit.rule("pSD_c1")
    for side in sides:
        rect(cell, "Activ", *side)
        rect(cell, "Metal1", *side)
        if implant:
            rect(cell, implant, side[0] - enclosure, side[1] - enclosure, side[2] + enclosure, side[3] + enclosure)

    # contacts clear of the corner squares on the vertical sides
    margin = kit.rule("Cnt_c")
    gap = kit.rule("Cnt_b")
    for side in sides[:2]:
        contact_row(cell, side[0] + margin, side[1] + margin, side[2] - margin, side[3] - margin)
    for side in sides[2:]:
        contact_row(cell, side[0] + margin, side[1] + gap, side[2] - margin, side[3] - gap)

    label(cell, net, "Metal1", snap((outer[0] + outer[2]) / 2), snap((outer[1] + y1) / 2))


def draw_substrate_ring(cell, x1, y1, x2, y2, width=WIDTH, net="VSS"):
    """Closed ptap ring whose inner edge is the box (x1, y1, x2, y2), in um; returns its outer box."""
    outer, sides = _sides(x1, y1, x2, y2, width)
    _draw_tap_ring(cell, outer, sides, y1, net, implant="pSD")
    return outer


def well_margin():
    """NWell beyond a well ring's ntap, and beyond the pSD Activ that it holds."""
    return max(kit.rule("NW_e"), kit.rule("NW_c"))


def draw_well_ring(cell, x1, y1, x2, y2, width=WIDTH, net="VDD"):
    """Closed ntap ring whose inner edge is the box, in an NWell that covers the ring and the box; returns the
    NWell's outer box."""
    outer, sides = _sides(x1, y1, x2, y2, width)
    _draw_tap_ring(cell, outer, sides, y1, net)
    margin = well_margin()
    well = (snap(outer[0] - margin), snap(outer[1] - margin), snap(outer[2] + margin), snap(outer[3] + margin))
    rect(cell, "NWell", *well)
    return well


def substrate_ring(inner_width=10.0, inner_height=10.0, width=WIDTH, layout=None):
    name = f"substrate_ring_{size_name(inner_width)}x{size_name(inner_height)}_w{size_name(width)}"
    cell, new = new_cell(name, layout)
    if new:
        draw_substrate_ring(cell, 0, 0, inner_width, inner_height, width)
    return cell


def well_ring(inner_width=10.0, inner_height=10.0, width=WIDTH, net="VDD", layout=None):
    name = f"well_ring_{size_name(inner_width)}x{size_name(inner_height)}_w{size_name(width)}"
    cell, new = new_cell(name, layout)
    if new:
        draw_well_ring(cell, 0, 0, inner_width, inner_height, width, net)
    return cell
