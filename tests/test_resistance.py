import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from heslopecells.primitives import rppd_array
from heslopecells.sim import resistance
from heslopecells.sim.figures import FigureError

ROOT = Path(__file__).resolve().parents[1]
SERIES, PARALLEL = CELLS = ["rppd_array_s4_w1_l4", "rppd_array_p4_w1_l2"]


def design(cell):
    return rppd_array.design_ohm(**resistance.sizes(cell))


def log(**ohms):
    """A log as the rppd bench writes it, at the design values unless given; None leaves a line out."""
    ohms = {cell: design(cell) for cell in CELLS} | ohms
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "No. of Data Rows : 1"]
    lines += [f"{cell}_ohm = {value}" for cell, value in ohms.items() if value is not None]
    return "\n".join([*lines, "Note: Simulation executed from .control section", ""])


def rows():
    table = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    return [row for row in table["spec"] if row["figure"].startswith("rppd.")]


def post(folder):
    return subprocess.run([sys.executable, "-m", "heslopecells.sim.resistance", *CELLS], cwd=ROOT, capture_output=True,
                          text=True, env=os.environ | {"SIGNOFF_DIR": str(folder)})


def test_design_value_gives_zero_error():
    assert resistance.errors(log(), CELLS) == pytest.approx({cell: 0.0 for cell in CELLS}, abs=1e-9)


def test_error_follows_resistance():
    found = resistance.errors(log(**{SERIES: design(SERIES) * 1.05, PARALLEL: design(PARALLEL) * 0.9}), CELLS)
    assert found == pytest.approx({SERIES: 5.0, PARALLEL: -10.0})


@pytest.mark.parametrize("row", rows(), ids=lambda row: row["name"])
def test_just_past_each_limit(row):
    cell = row["figure"].split(".")[1].removesuffix("_error_pct")
    for bar, outward in ((row["max"], 0.01), (row["min"], -0.01)):
        for step, outside in ((outward, True), (-outward, False)):
            value = resistance.errors(log(**{cell: design(cell) * (1 + (bar + step) / 100)}), [cell])[cell]
            assert (not row["min"] <= value <= row["max"]) == outside, (bar, step, value)


@pytest.mark.parametrize("text", [
    log(**{SERIES: None}),
    log(**{SERIES: "4.39O6e+03"}),
    log(**{SERIES: "nan"}),
    log(**{SERIES: 0}),
    log(**{SERIES: -4390.6}),
    log() + f"{SERIES}_ohm = 4390.6\n",
    log() + "Error: no such vector plus_s4\n",
    log() + "doAnalyses: iteration limit reached\nop simulation(s) aborted\n",
    "",
], ids=["missing", "garbled", "nan", "zero", "negative", "twice", "error", "aborted", "empty"])
def test_bad_log_fails(text):
    with pytest.raises(FigureError):
        resistance.errors(text, CELLS)


def test_unknown_cell_fails():
    with pytest.raises(FigureError):
        resistance.errors(log(), ["rppd_array_s3_w1_l4"])


def test_post_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text(log(**{SERIES: design(SERIES) * 1.02}))
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert printed == pytest.approx({f"{SERIES}_error_pct": 2.0, f"{PARALLEL}_error_pct": 0.0}, abs=1e-4)


def test_post_fails_on_garbled_or_missing_log(tmp_path):
    (tmp_path / "run.log").write_text(log(**{PARALLEL: "garbled"}))
    done = post(tmp_path)
    assert done.returncode != 0 and done.stdout == ""
    (tmp_path / "run.log").unlink()
    done = post(tmp_path)
    assert done.returncode != 0 and done.stdout == ""
