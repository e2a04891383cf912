from pathlib import Path

import pytest

from heslopecells.build import PRIMITIVES, schematic
from heslopecells.sim import ngspice

ROOT = Path(__file__).resolve().parents[1]


def cells_text():
    return "\n".join(schematic(module, sizes) for module, sizes in PRIMITIVES)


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
