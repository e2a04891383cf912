import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from heslopecells.sim import mirror
from heslopecells.sim.figures import FigureError

ROOT = Path(__file__).resolve().parents[1]
DAC, BIAS, LOAD, TAIL = CELLS = ["nmos_mirror_2_1_2_4_8_w4_l2_ng1_cas", "pmos_mirror_1_4_w40_l0p5_ng8_cas",
                                 "nmos_mirror_2_2_w2_l1_ng1", "pmos_mirror_2_4_w4_l1_ng1"]
UNIT_UA = {DAC: 5.0, BIAS: 145.0, LOAD: 10.0, TAIL: 10.0}


def currents(**given):
    """Every current the mirror bench prints, at exact unit ratios unless given."""
    found = {}
    for cell in CELLS:
        units = mirror.ratios(cell)
        found[f"{cell}_in_ua"] = units[0] * UNIT_UA[cell]
        for index in range(1, len(units)):
            found[f"{cell}_out{index}_ua"] = units[index] * UNIT_UA[cell]
    return found | given


def log(**given):
    """A log as the mirror bench writes it; None leaves a line out."""
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "No. of Data Rows : 1"]
    lines += [f"{name} = {value}" for name, value in currents(**given).items() if value is not None]
    return "\n".join([*lines, "Note: Simulation executed from .control section", ""])


def rows():
    table = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    return [row for row in table["spec"] if row["figure"].startswith("mirror.")]


def post(folder, *options):
    return subprocess.run([sys.executable, "-m", "heslopecells.sim.mirror", *CELLS, *options], cwd=ROOT,
                          capture_output=True, text=True, env=os.environ | {"SIGNOFF_DIR": str(folder)})


def test_unit_ratios_give_zero_error():
    found = mirror.errors(log(), CELLS)
    assert len(found) == 7
    assert found == pytest.approx({output: 0.0 for output in found}, abs=1e-9)


def test_error_follows_output_and_reference():
    found = mirror.errors(log(**{f"{DAC}_out1_ua": 5.1, f"{DAC}_out4_ua": 39.2, f"{TAIL}_in_ua": 25.0}), [DAC, TAIL])
    assert found[f"{DAC}_out1"] == pytest.approx(2.0)
    assert found[f"{DAC}_out4"] == pytest.approx(-2.0)
    assert found[f"{DAC}_out2"] == pytest.approx(0.0, abs=1e-9)
    assert found[f"{TAIL}_out1"] == pytest.approx(-20.0)


@pytest.mark.parametrize("row", rows(), ids=lambda row: row["name"])
def test_just_past_each_limit(row):
    cell, output = row["figure"].split(".")[1].removesuffix("_error_pct").rsplit("_", 1)
    units = mirror.ratios(cell)
    index = int(output.removeprefix("out"))
    for bar, outward in ((row["max"], 0.01), (row["min"], -0.01)):
        for step, outside in ((outward, True), (-outward, False)):
            current = units[index] * UNIT_UA[cell] * (1 + (bar + step) / 100)
            value = mirror.errors(log(**{f"{cell}_{output}_ua": current}), [cell])[f"{cell}_{output}"]
            assert (not row["min"] <= value <= row["max"]) == outside, (bar, step, value)


def test_every_cell_has_corner_and_mismatch_rows():
    named = {(row["cell"], "samples" in row) for row in rows()}
    assert named == {(cell, sampled) for cell in CELLS for sampled in (False, True)}


@pytest.mark.parametrize("text", [
    log(**{f"{DAC}_out4_ua": None}),
    log(**{f"{BIAS}_in_ua": None}),
    log(**{f"{LOAD}_out1_ua": "2O.01"}),
    log(**{f"{TAIL}_out1_ua": "nan"}),
    log(**{f"{TAIL}_out1_ua": "inf"}),
    log(**{f"{DAC}_in_ua": 0}),
    log(**{f"{LOAD}_out1_ua": -20.0}),
    log(**{f"{DAC}_in_ua": 1e-320}),
    log() + f"{BIAS}_out1_ua = 580\n",
    log() + "Error: no such vector out1_dac\n",
    log() + "doAnalyses: iteration limit reached\nop simulation(s) aborted\n",
    "",
], ids=["missing-output", "missing-reference", "garbled", "nan", "inf", "zero", "negative", "overflow", "twice", "error",
        "aborted", "empty"])
def test_bad_log_fails(text):
    with pytest.raises(FigureError):
        mirror.errors(text, CELLS)


@pytest.mark.parametrize("cell", ["rppd_array_s4_w1_l4", "nmos_mirror_2_2_w2_l1_ng2", "nokit_mirror"])
def test_unknown_mirror_fails(cell):
    with pytest.raises(FigureError):
        mirror.errors(log(), [cell])


def test_post_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text(log(**{f"{BIAS}_out1_ua": 585.8}))
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert len(printed) == 7
    assert printed[f"{BIAS}_out1_error_pct"] == pytest.approx(1.0, abs=1e-4)
    assert printed[f"{DAC}_out4_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_post_reads_a_named_log(tmp_path):
    (tmp_path / "other.log").write_text(log())
    done = post(tmp_path / "missing", "--log", str(tmp_path / "other.log"))
    assert done.returncode == 0, done.stderr


@pytest.mark.parametrize("text", [
    log(**{f"{DAC}_out2_ua": "garbled"}),
    log(**{f"{TAIL}_in_ua": None}),
    log(**{f"{LOAD}_out1_ua": "nan"}),
], ids=["garbled", "missing-line", "nan"])
def test_post_fails_on_a_bad_log(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    done = post(tmp_path)
    assert done.returncode != 0 and done.stdout == "" and done.stderr.startswith("error:")


def test_post_fails_without_a_log(tmp_path):
    done = post(tmp_path)
    assert done.returncode != 0 and done.stdout == "" and done.stderr.startswith("error:")
    done = subprocess.run([sys.executable, "-m", "heslopecells.sim.mirror", DAC], cwd=ROOT, capture_output=True,
                          text=True, env={name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"})
    assert done.returncode != 0 and done.stdout == "" and done.stderr.startswith("error:")
