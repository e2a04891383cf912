import klayout.db as db

from .. import kit


def new_cell(name, layout=None):
    """The named cell, drawn once per layout; None where it is still to be drawn."""
    layout = layout or kit.default_layout()
    if layout.has_cell(name):
        return layout.cell(name), False
    return layout.create_cell(name), True


def size_name(value):
    return f"{value:g}".replace(".", "p")


def box(x1, y1, x2, y2):
    return db.Box(kit.um(x1), kit.um(y1), kit.um(x2), kit.um(y2))


def rect(cell, layer_name, x1, y1, x2, y2):
    layout = cell.layout()
    cell.shapes(layout.layer(*kit.layer(layer_name))).insert(box(x1, y1, x2, y2))


def label(cell, text, metal, x, y):
    """Port label on a metal's pin text layer, in the given (top) cell."""
    layout = cell.layout()
    where = db.Trans(db.Point(kit.um(x), kit.um(y)))
    cell.shapes(layout.layer(*kit.pin_layer(metal))).insert(db.Text(text, where))


def place(cell, child, x, y):
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Point(kit.um(x), kit.um(y)))))


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def contact_row(cell, x1, y1, x2, y2):
    """Cont squares along the longer side of a box, centred, at minimum pitch."""
    size = kit.rule("Cnt_a")
    pitch = size + kit.rule("Cnt_b")
    horizontal = (x2 - x1) >= (y2 - y1)
    length = (x2 - x1) if horizontal else (y2 - y1)
    count = max(1, int((length - size) / pitch + 1e-9) + 1)
    start = snap((length - size - (count - 1) * pitch) / 2)
    for index in range(count):
        offset = snap(start + index * pitch)
        if horizontal:
            cx, cy = x1 + offset, snap((y1 + y2 - size) / 2)
        else:
            cx, cy = snap((x1 + x2 - size) / 2), y1 + offset
        rect(cell, "Cont", cx, cy, cx + size, cy + size)


def schematic(name, ports, body):
    lines = [f".subckt {name} {' '.join(ports)}", *body, f".ends {name}", ""]
    return "\n".join(lines)


VIAS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3")}


def via(cell, kind, x, y):
    """One via centred on (x, y) with a square pad on the metal below and above."""
    size = kit.rule("V1_a")
    pad = snap(size / 2 + kit.rule("V1_c1"))
    half = snap(size / 2)
    rect(cell, kind, x - half, y - half, x + half, y + half)
    for metal in VIAS[kind]:
        rect(cell, metal, x - pad, y - pad, x + pad, y + pad)


def shapes_of(cell, layer_name):
    """Merged shapes of a layer in a cell and below, as a klayout Region."""
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(layer_name)))).merged()
