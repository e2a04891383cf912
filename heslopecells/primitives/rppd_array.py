from .. import kit
from .common import label, new_cell, place, rect, schematic, size_name, snap
from .guard_ring import WIDTH as RING_WIDTH
from .guard_ring import draw_substrate_ring

SPACE = 0.3
MARGIN = 1.2
HEAD = (0.13, 0.43)
HEAD_INSET = 0.02


def _check(n, w, l, connection):
    if connection not in ("series", "parallel"):
        raise ValueError(f"connection must be series or parallel, not {connection!r}")
    if int(n) != n or n < 1:
        raise ValueError(f"segment count {n} must be a whole number of one or more")
    if w < float(kit.rules()["rppd_minW"].rstrip("u")) or l < float(kit.rules()["rppd_minL"].rstrip("u")):
        raise ValueError(f"segment {w} x {l} um is under the kit's minimum rppd")


def name(n=4, w=1.0, l=4.0, connection="series"):
    return f"rppd_array_{connection[0]}{n}_w{size_name(w)}_l{size_name(l)}"


def segment_ohm(w, l):
    """Typical segment resistance from the kit's rule table: body plus two head transitions."""
    rules = kit.rules()
    sheet = float(rules["rppdG2_rspec"])
    width_delta = float(rules["rppdG2_lwd"].rstrip("u"))
    head = float(rules["rppd_rzspec"]) * 1e6
    return sheet * l / (w + width_delta) + 2 * head / w


def design_ohm(n=4, w=1.0, l=4.0, connection="series"):
    _check(n, w, l, connection)
    segment = segment_ohm(w, l)
    return segment * n if connection == "series" else segment / n


def _head(x, w, l, top):
    low, high = (l + HEAD[0], l + HEAD[1]) if top else (-HEAD[1], -HEAD[0])
    return x + HEAD_INSET, low, x + w - HEAD_INSET, high


def rppd_array(n=4, w=1.0, l=4.0, connection="series", layout=None):
    """n rppd segments of w x l um, a VSS-tied dummy at each end, in a substrate ring."""
    _check(n, w, l, connection)
    cell, new = new_cell(name(n, w, l, connection), layout)
    if not new:
        return cell
    segment = kit.pcell(cell.layout(), "rppd", w=f"{w}u", l=f"{l}u")
    pitch = snap(w + SPACE)
    xs = [snap(index * pitch) for index in range(n + 2)]
    for x in xs:
        place(cell, segment, x, 0)

    ring = (-MARGIN, -MARGIN - 0.61, xs[-1] + w + MARGIN, l + 0.61 + MARGIN)
    draw_substrate_ring(cell, *ring, width=RING_WIDTH)

    # dummies: lower head to the ring, upper head left open
    for x in (xs[0], xs[-1]):
        x1, y1, x2, _ = _head(x, w, l, top=False)
        rect(cell, "Metal1", x1, ring[1], x2, y1 + 0.1)

    active = xs[1:-1]
    if connection == "series":
        for index in range(n - 1):
            top = index % 2 == 0
            x1, y1, _, y2 = _head(active[index], w, l, top)
            _, _, x2, _ = _head(active[index + 1], w, l, top)
            rect(cell, "Metal1", x1, y1, x2, y2)
        plus = _head(active[0], w, l, top=False)
        minus = _head(active[-1], w, l, top=n % 2 == 1)
    else:
        for top in (False, True):
            x1, y1, _, y2 = _head(active[0], w, l, top)
            _, _, x2, _ = _head(active[-1], w, l, top)
            rect(cell, "Metal1", x1, y1, x2, y2)
        plus = _head(active[0], w, l, top=False)
        minus = _head(active[0], w, l, top=True)
    for port, head in (("PLUS", plus), ("MINUS", minus)):
        rect(cell, "Metal1", *head)
        label(cell, port, "Metal1", snap((head[0] + head[2]) / 2), snap((head[1] + head[3]) / 2))
    return cell


def rppd_array_schematic(n=4, w=1.0, l=4.0, connection="series"):
    _check(n, w, l, connection)
    device = f"VSS rppd w={w:g}u l={l:g}u"
    body = []
    if connection == "series":
        nodes = ["PLUS", *[f"n{index}" for index in range(1, n)], "MINUS"]
        for index in range(n):
            body.append(f"XR{index + 1} {nodes[index]} {nodes[index + 1]} {device}")
    else:
        for index in range(n):
            body.append(f"XR{index + 1} PLUS MINUS {device}")
    body.append(f"XD1 VSS dummy1 {device}")
    body.append(f"XD2 VSS dummy2 {device}")
    return schematic(name(n, w, l, connection), ["PLUS", "MINUS", "VSS"], body)
