from pathlib import Path

import pytest

from heslopecells import kit
from heslopecells.primitives.catalogue import SIGNED_OFF, schematic
from heslopecells.sim import ngspice

ROOT = Path(__file__).resolve().parents[1]


def cells_text():
    return "\n".join(schematic(module, sizes) for module, sizes in SIGNED_OFF)


@pytest.fixture
def simulate(tmp_path):
    """Runs a bench deck on the schematics, under a header like the one signoff writes."""

    def run(deck, parts, temp=27, seed=1, mismatch=False, extra=(), name="run", **corner):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "cells.spice").write_text(cells_text())
        lines = [f"* {name}", *ngspice.models(parts, mismatch=mismatch, **corner), f".temp {temp}", f".option seed={seed}",
                 ".param vdd=2.5", ".include cells.spice", ngspice.body(ROOT / deck), *extra]
        return ngspice.run("\n".join(lines), folder, name)

    return run


def pcell_label_ohm(w, l):
    """The resistance that the kit's rppd PCell writes on one segment (TEXT 'rppd r=...')."""
    layout = kit.new_layout()
    segment = kit.pcell(layout, "rppd", w=f"{w}u", l=f"{l}u")
    texts = [shape.text_string for shape in segment.each_shape(layout.layer(*kit.layer("TEXT"))) if shape.is_text()]
    printed = [text for text in texts if text.startswith("rppd r=")]
    assert printed, "the rppd PCell printed no resistance"
    return float(printed[0].split("=")[1])


def swap(text, old, new):
    assert text.count(old) == 1, f"'{old}' is not in the deck exactly once"
    return text.replace(old, new)
