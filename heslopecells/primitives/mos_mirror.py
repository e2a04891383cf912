from .. import kit
from .common import schematic, size_name

KINDS = {"nmos": ("sg13_lv_nmos", "VSS"), "pmos": ("sg13_lv_pmos", "VDD")}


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


def _mirror_schematic(kind, ratios, w, l, ng, cascode):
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
    return _mirror_schematic("nmos", ratios, w, l, ng, cascode)


def pmos_mirror_schematic(ratios=(2, 2), w=2.0, l=1.0, ng=1, cascode=False):
    return _mirror_schematic("pmos", ratios, w, l, ng, cascode)


def mos_mirror_schematic(kind="nmos", ratios=(2, 2), w=2.0, l=1.0, ng=1, cascode=False):
    return _mirror_schematic(kind, ratios, w, l, ng, cascode)
