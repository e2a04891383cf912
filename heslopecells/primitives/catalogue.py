from . import cmim_array, hbt_pair, inductor, mos_mirror, rppd_array

# sizes signed off in signoff/primitives.toml
SIGNED_OFF = [
    (rppd_array, {"n": 4, "w": 1.0, "l": 4.0, "connection": "series"}),
    (rppd_array, {"n": 4, "w": 1.0, "l": 2.0, "connection": "parallel"}),
    (hbt_pair, {"nx": 1}),
    (hbt_pair, {"nx": 4}),
    (mos_mirror, {"kind": "nmos", "ratios": (2, 1, 2, 4, 8), "w": 4.0, "l": 2.0, "ng": 1, "cascode": True}),
    (mos_mirror, {"kind": "nmos", "ratios": (2, 2), "w": 2.0, "l": 1.0, "ng": 1, "cascode": False}),
    (mos_mirror, {"kind": "pmos", "ratios": (1, 4), "w": 40.0, "l": 0.5, "ng": 8, "cascode": True}),
    (mos_mirror, {"kind": "pmos", "ratios": (2, 4), "w": 4.0, "l": 1.0, "ng": 1, "cascode": False}),
    (cmim_array, {"rows": 3, "columns": 3, "w": 4.4, "l": 4.4}),
    (cmim_array, {"rows": 4, "columns": 4, "w": 6.5, "l": 6.5, "split": (8, 8)}),
    (inductor, {"w": 6.0, "s": 2.1, "d": 80.0, "nr_r": 1}),
    (inductor, {"w": 6.0, "s": 2.5, "d": 80.0, "nr_r": 2}),
    (inductor, {"w": 8.0, "s": 2.5, "d": 100.0, "nr_r": 2}),
    (inductor, {"w": 4.0, "s": 2.1, "d": 80.0, "nr_r": 3}),
    (inductor, {"w": 6.0, "s": 2.1, "d": 40.0, "nr_r": 1}),
    (inductor, {"w": 6.0, "s": 2.1, "d": 124.0, "nr_r": 1}),
    (inductor, {"w": 6.0, "s": 2.1, "d": 130.0, "nr_r": 2}),
    (inductor, {"w": 6.0, "s": 2.1, "d": 140.0, "nr_r": 2}),
    (inductor, {"w": 6.0, "s": 2.1, "d": 123.0, "nr_r": 1}),
    (inductor, {"w": 6.0, "s": 2.1, "d": 132.0, "nr_r": 2}),
    (inductor, {"w": 6.0, "s": 2.1, "d": 145.0, "nr_r": 2}),
]


class CatalogueError(LookupError):
    pass


def drawing(module):
    return getattr(module, module.__name__.rsplit(".", 1)[1])


def schematic(module, sizes):
    return getattr(module, module.__name__.rsplit(".", 1)[1] + "_schematic")(**sizes)


def cell_name(module, sizes):
    return module.name(**sizes)


def find(cell, module=None):
    """The module and sizes of a signed-off cell, by its name."""
    for kind, sizes in SIGNED_OFF:
        if cell_name(kind, sizes) == cell and module in (None, kind):
            return kind, sizes
    what = module.__name__.rsplit(".", 1)[1] if module else "primitive"
    raise CatalogueError(f"{cell} is no signed-off {what}")
