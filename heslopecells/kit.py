import functools
import json
import os
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"
DBU = 0.001


class KitError(RuntimeError):
    pass


def root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    path = Path(pdk_root) / KIT
    if not (path / "libs.tech" / "klayout").is_dir():
        raise KitError(f"PDK_ROOT={pdk_root} holds no {KIT}/libs.tech/klayout")
    return path


def klayout_tech():
    return root() / "libs.tech" / "klayout"


@functools.cache
def layers():
    """Layer name ('Activ.drawing') to (layer, datatype), from the kit's layer properties."""
    table = {}
    tree = ElementTree.parse(klayout_tech() / "tech" / "sg13g2.lyp")
    for properties in tree.getroot().iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        table[name.strip()] = (int(layer), int(datatype))
    if "Activ.drawing" not in table:
        raise KitError("the kit's sg13g2.lyp gave no Activ.drawing layer")
    return table


def layer(name):
    if "." not in name:
        name += ".drawing"
    try:
        return layers()[name]
    except KeyError:
        raise KitError(f"the kit has no layer {name}") from None


def pin_layer(metal):
    """Text layer for port labels on a metal (Metal1 -> 8/25)."""
    number, _ = layer(metal)
    return number, 25


@functools.cache
def rules():
    """Design rules in um, from the kit's PCell technology file (keys such as 'Cnt_a')."""
    path = klayout_tech() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    return json.loads(path.read_text())["techParams"]


def rule(name):
    try:
        return float(rules()[name])
    except KeyError:
        raise KitError(f"the kit's rule table has no {name}") from None


@functools.cache
def library():
    python = klayout_tech() / "python"
    for path in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    # the kit's library writes each PCell module to the temp folder and deletes it after import, so processes
    # that load it at once remove each other's files; each process imports through a folder of its own
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="sg13g2_pycell_") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = shared

    found = db.Library.library_by_name(LIBRARY)
    if found is None:
        raise KitError(f"importing sg13g2_pycell_lib did not register {LIBRARY}")
    return found


def new_layout():
    library()
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = DBU
    return layout


def pcell(layout, name, **params):
    """A kit device; sizes are given as the kit's strings ('2u') or numbers."""
    library()
    cell = layout.create_cell(name, LIBRARY, params)
    if cell is None:
        raise KitError(f"{LIBRARY} has no PCell {name}")
    return cell


def um(value):
    return int(round(value / DBU))


@functools.cache
def default_layout():
    return new_layout()


def write_gds(cell, path):
    """Writes one cell and the cells below it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    cell.layout().write(str(path), options)
    return path
