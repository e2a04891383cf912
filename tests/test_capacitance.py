import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from heslopecells.primitives import cmim_array
from heslopecells.sim import capacitance
from heslopecells.sim.figures import FigureError

ROOT = Path(__file__).resolve().parents[1]
SINGLE, SPLIT = CELLS = ["cmim_array_3x3_w4p4_l4p4", "cmim_array_4x4_w6p5_l6p5_s8_8"]
PLUS, PLUSA, PLUSB = KEYS = [f"{SINGLE}_plus", f"{SPLIT}_plusa", f"{SPLIT}_plusb"]


def design(key):
    cell, port = key.rsplit("_", 1)
    return cmim_array.design_ff(**capacitance.sizes(cell))[port.upper()]


def log(**values):
    """A log as the cmim bench writes it, at the design values unless given; None leaves a line out."""
    values = {key: design(key) for key in KEYS} | values
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "No. of Data Rows : 1"]
    lines += [f"{key}_ff = {value}" for key, value in values.items() if value is not None]
    lines.append(f"{SPLIT}_ratio_pct = 0.0")
    return "\n".join([*lines, "Note: Simulation executed from .control section", ""])


def rows():
    table = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    return [row for row in table["spec"] if row["figure"].startswith("cmim.") and row["figure"].endswith("_error_pct")]


def post(folder):
    return subprocess.run([sys.executable, "-m", "heslopecells.sim.capacitance", *CELLS], cwd=ROOT, capture_output=True,
                          text=True, env=os.environ | {"SIGNOFF_DIR": str(folder)})


def test_design_value_gives_zero_error():
    assert capacitance.errors(log(), CELLS) == pytest.approx({key: 0.0 for key in KEYS}, abs=1e-9)


def test_error_follows_capacitance():
    found = capacitance.errors(log(**{PLUS: design(PLUS) * 1.1, PLUSA: design(PLUSA) * 0.95}), CELLS)
    assert found == pytest.approx({PLUS: 10.0, PLUSA: -5.0, PLUSB: 0.0})


def test_every_row_has_a_limit_on_both_sides():
    assert len(rows()) == 3
    assert all("min" in row and "max" in row for row in rows())


@pytest.mark.parametrize("row", rows(), ids=lambda row: row["name"])
def test_just_past_each_limit(row):
    key = row["figure"].split(".")[1].removesuffix("_error_pct")
    cell = key.rsplit("_", 1)[0]
    for bar, outward in ((row["max"], 0.01), (row["min"], -0.01)):
        for step, outside in ((outward, True), (-outward, False)):
            value = capacitance.errors(log(**{key: design(key) * (1 + (bar + step) / 100)}), [cell])[key]
            assert (not row["min"] <= value <= row["max"]) == outside, (bar, step, value)


@pytest.mark.parametrize("text", [
    log(**{PLUSB: None}),
    log(**{PLUS: "2.67O96e+02"}),
    log(**{PLUSA: "nan"}),
    log(**{PLUS: "inf"}),
    log(**{PLUSA: 0}),
    log(**{PLUSB: -515.32}),
    log() + f"{PLUS}_ff = 267.696\n",
    log() + "Error: no such vector vsingle_minus#branch\n",
    log() + "Warning: Dynamic gmin stepping failed\n",
    log() + "doAnalyses: iteration limit reached\nac simulation(s) aborted\n",
    "",
], ids=["missing", "garbled", "nan", "inf", "zero", "negative", "twice", "error", "gmin", "aborted", "empty"])
def test_bad_log_fails(text):
    with pytest.raises(FigureError):
        capacitance.errors(text, CELLS)


@pytest.mark.parametrize("cell", ["rppd_array_s4_w1_l4", "cmim_array_3x3_w5_l5"])
def test_cell_that_is_no_signed_off_cmim_fails(cell):
    with pytest.raises(FigureError):
        capacitance.errors(log(), [cell])


def test_post_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text(log(**{PLUSB: design(PLUSB) * 1.02}))
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert printed == pytest.approx({f"{PLUS}_error_pct": 0.0, f"{PLUSA}_error_pct": 0.0, f"{PLUSB}_error_pct": 2.0},
                                    abs=1e-4)


@pytest.mark.parametrize("text", [log(**{PLUSA: "garbled"}), log(**{PLUS: None}), log(**{PLUSB: "nan"})],
                         ids=["garbled", "missing_line", "nan"])
def test_post_fails_on_a_bad_log(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    done = post(tmp_path)
    assert done.returncode != 0 and done.stdout == ""


def test_post_fails_without_a_log(tmp_path):
    done = post(tmp_path)
    assert done.returncode != 0 and done.stdout == ""
    done = subprocess.run([sys.executable, "-m", "heslopecells.sim.capacitance", *CELLS], cwd=ROOT, capture_output=True,
                          text=True, env={key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"})
    assert done.returncode != 0 and done.stdout == ""


def test_post_step_draws_nothing():
    code = ("import sys; from heslopecells.sim import capacitance; capacitance.sizes('cmim_array_3x3_w4p4_l4p4'); "
            "from heslopecells.primitives import cmim_array; cmim_array.design_ff(3, 3, 4.4, 4.4); "
            "print('sg13g2_pycell_lib' in sys.modules, 'heslopecells.build' in sys.modules)")
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True)
    assert done.stdout.split() == ["False", "False"]
