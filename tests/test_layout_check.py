import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from heslopecells import kit, layout_check
from heslopecells.build import build
from heslopecells.primitives.common import label, place, rect, shapes_of
from heslopecells.primitives.guard_ring import draw_substrate_ring

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FAULTS = Path(__file__).parent / "faults"
NO_RING = "no closed substrate ring around the devices"


def resistor_row(path, cut=None, drop_dummy=False, left_dummy="VSS"):
    """Three rppd segments (dummy, active, dummy) in a substrate ring, written to path."""
    layout = kit.new_layout()
    cell = layout.create_cell("resistor_row")
    segment = kit.pcell(layout, "rppd", w="1u", l="2u")
    outline = segment.dbbox()
    low, high = sorted(
        ((box.left * kit.DBU, box.bottom * kit.DBU, box.right * kit.DBU, box.top * kit.DBU)
         for box in (shape.bbox() for shape in shapes_of(segment, "Metal1").each())),
        key=lambda box: box[1],
    )
    xs = [0.0, 1.3, 2.6]
    for x in xs[:-1] if drop_dummy else xs:
        place(cell, segment, x, 0)

    inner = (outline.left - 1, outline.bottom - 1, xs[-1] + outline.right + 1, outline.top + 1)
    outer = draw_substrate_ring(cell, *inner)

    # active segment between PLUS and MINUS
    label(cell, "PLUS", "Metal1", xs[1] + (low[0] + low[2]) / 2, (low[1] + low[3]) / 2)
    label(cell, "MINUS", "Metal1", xs[1] + (high[0] + high[2]) / 2, (high[1] + high[3]) / 2)

    # dummies by their lower head
    if left_dummy == "VSS":
        rect(cell, "Metal1", xs[0] + low[0], inner[1], xs[0] + low[2], low[3])
    elif left_dummy == "PLUS":
        rect(cell, "Metal1", xs[0] + low[0], low[1], xs[1] + low[2], low[3])
    if not drop_dummy:
        rect(cell, "Metal1", xs[2] + low[0], inner[1], xs[2] + low[2], low[3])

    if cut:
        middle = kit.um((inner[1] + inner[3]) / 2)
        boxes = {
            "left": db.Box(kit.um(outer[0] - 1), kit.um(outer[1] - 1), kit.um(inner[0]), kit.um(outer[3] + 1)),
            "right": db.Box(kit.um(inner[2]), kit.um(outer[1] - 1), kit.um(outer[2] + 1), kit.um(outer[3] + 1)),
            "gap": db.Box(kit.um(inner[2] - 1), middle, kit.um(outer[2] + 1), middle + 1),
        }
        for name in ("Activ", "pSD", "Cont", "Metal1"):
            shapes = cell.shapes(layout.layer(*kit.layer(name)))
            kept = db.Region(shapes) - db.Region(boxes[cut])
            shapes.clear()
            shapes.insert(kept)
    return kit.write_gds(cell, path)


def test_primitives_pass(tmp_path, capsys):
    build(tmp_path)
    files = sorted(str(path) for path in (tmp_path / "gds").glob("*.gds"))
    assert len(files) == 4
    assert layout_check.main(files) == 0
    assert capsys.readouterr().out.count(": pass") == 4


def test_ring_with_one_grid_gap(tmp_path):
    passed, line = layout_check.check_file(resistor_row(tmp_path / "closed.gds"))
    assert passed, line
    passed, line = layout_check.check_file(resistor_row(tmp_path / "gap.gds", cut="gap"))
    assert not passed and NO_RING in line


def test_ring_side_missing_in_either_order(tmp_path, capsys):
    left = str(resistor_row(tmp_path / "left.gds", cut="left"))
    right = str(resistor_row(tmp_path / "right.gds", cut="right"))
    for files in ([left, right], [right, left]):
        assert layout_check.main(files) == 1
        lines = capsys.readouterr().out.splitlines()
        for path in files:
            assert any(line.startswith(path) and NO_RING in line for line in lines), lines


def test_unreadable_inputs(tmp_path):
    (tmp_path / "empty.gds").write_bytes(b"")
    for path, reason in (
        (tmp_path / "missing.gds", "no such file"),
        (CASES / "garbled_text.bin", "cannot read it as GDS"),
        (CASES / "truncated_stream.bin", "cannot read it as GDS"),
        (tmp_path / "empty.gds", "the file is empty"),
    ):
        passed, line = layout_check.check_file(path)
        assert not passed and reason in line
    assert layout_check.main([str(CASES / "garbled_text.bin")]) == 1


def test_top_cell_and_devices_required(tmp_path):
    layout = kit.new_layout()
    for name in ("first", "second"):
        layout.create_cell(name)
    layout.write(str(tmp_path / "two_tops.gds"))
    passed, line = layout_check.check_file(tmp_path / "two_tops.gds")
    assert not passed and "one top cell" in line

    layout = kit.new_layout()
    cell = layout.create_cell("ring_only")
    draw_substrate_ring(cell, 0, 0, 5, 5)
    passed, line = layout_check.check_file(kit.write_gds(cell, tmp_path / "ring_only.gds"))
    assert not passed and "no rppd or npn13G2 devices" in line


@pytest.mark.parametrize("case, phrase", [
    ({"drop_dummy": True}, "no dummy at the right end of the rppd row"),
    ({"left_dummy": "PLUS"}, "no dummy at the left end of the rppd row"),
    ({"left_dummy": None}, "is tied to neither VSS nor a port"),
])
def test_dummy_faults(tmp_path, case, phrase):
    passed, line = layout_check.check_file(resistor_row(tmp_path / "row.gds", **case))
    assert not passed and phrase in line


@pytest.mark.parametrize("patch, phrase, failing", [
    ("guard_ring_deleted", NO_RING, 4),
    ("dummy_deleted", "no dummy at the right end of the rppd row", 2),
    ("hbt_dummy_deleted", "no dummy at the right end of the npn13G2 row", 2),
])
def test_fault_patch_is_caught(tmp_path, patch, phrase, failing):
    copy = tmp_path / "repo"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", ".venv", "build", "spec", "__pycache__", ".pytest_cache"))
    patch_file = str(FAULTS / f"{patch}.patch")
    for extra in (["--dry-run"], []):
        subprocess.run(["patch", "-p1", "--batch", *extra, "-i", patch_file], cwd=copy, check=True,
                       capture_output=True)

    subprocess.run([sys.executable, "-m", "heslopecells.build", "--out", "build"], cwd=copy, check=True,
                   capture_output=True)
    files = sorted(str(path.relative_to(copy)) for path in (copy / "build" / "gds").glob("*.gds"))
    run = subprocess.run([sys.executable, "-m", "heslopecells.layout_check", *files], cwd=copy,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert sum(phrase in line for line in run.stdout.splitlines()) == failing, run.stdout
