import os

import pytest

from heslopecells import runtime
from heslopecells.sim.figures import FigureError

START = 1_800_000_000.0


def run_folder(root, group, name, seconds, log=True):
    """A run folder of group whose files were written from START to START + seconds."""
    folder = root / group / name
    folder.mkdir(parents=True)
    files = {"run.sp": 0.0, "run.log.cmd": 0.0, "post.log.cmd": seconds / 2}
    if log:
        files |= {"run.log": seconds / 2, "post.log": seconds}
    for file, offset in files.items():
        (folder / file).write_text("x\n")
        os.utime(folder / file, (START + offset, START + offset))
    return folder


def test_a_run_lasts_from_its_first_file_to_its_last(tmp_path):
    assert runtime.run_seconds(run_folder(tmp_path, "spec/sp", "tt", 90.0)) == pytest.approx(90.0)


def test_benches_sum_their_runs(tmp_path):
    run_folder(tmp_path, "spec/sp", "tt", 30.0)
    run_folder(tmp_path, "spec/sp", "tt_sample_1", 45.0)
    run_folder(tmp_path, "spec/p1db", "tt", 600.0)
    found = runtime.bench_seconds(tmp_path)
    assert found == {"spec/sp": (2, pytest.approx(75.0)), "spec/p1db": (1, pytest.approx(600.0))}


@pytest.mark.parametrize("first, second", [("spec/a", "spec/b"), ("spec/b", "spec/a")])
def test_slowest_bench_first_in_both_orders(tmp_path, first, second):
    run_folder(tmp_path, first, "tt", 120.0)
    run_folder(tmp_path, second, "tt", 60.0)
    rows = runtime.table([tmp_path]).splitlines()
    assert f"| {first} | 1 | 2.0 | 66.7 % |" in rows[2]
    assert f"| {second} | 1 | 1.0 | 33.3 % |" in rows[3]
    assert rows[4].startswith("| all | | 2 | 3.0 |")


def test_a_fault_counts_its_nested_runs_once(tmp_path):
    run_folder(tmp_path, "faults", "c_m_quarter_s21", 300.0)
    (tmp_path / "faults" / "c_m_quarter_s21" / "run").mkdir()
    (tmp_path / "faults" / "c_m_quarter_s21" / "run" / runtime.MARK).write_text("")
    run_folder(tmp_path, "faults/c_m_quarter_s21/run/spec/sp", "tt", 40.0)
    run_folder(tmp_path, "faults/c_m_quarter_s21/run/spec/sp", "tt_85", 50.0)
    assert runtime.bench_seconds(tmp_path) == {"faults/c_m_quarter_s21": (2, pytest.approx(90.0))}


def test_a_cell_counts_its_own_run_and_those_below(tmp_path):
    run_folder(tmp_path, "cells", "inductor_w6_s2p1_d140_n2", 20.0)
    run_folder(tmp_path, "cells/inductor_w6_s2p1_d140_n2", "deck", 10.0)
    assert runtime.bench_seconds(tmp_path) == {"cells": (2, pytest.approx(30.0))}


def test_a_run_in_the_sign_off_folder_itself(tmp_path):
    run_folder(tmp_path, ".", "drc", 12.0)
    run_folder(tmp_path, "", "top", 6.0)
    found = runtime.bench_seconds(tmp_path / "top")
    assert found == {".": (1, pytest.approx(6.0))}
    assert runtime.bench_seconds(tmp_path)["drc"] == (1, pytest.approx(12.0))


def test_a_run_without_its_log_fails(tmp_path):
    run_folder(tmp_path, "spec/sp", "tt", 30.0)
    run_folder(tmp_path, "spec/sp", "ss_www_85", 30.0, log=False)
    with pytest.raises(FigureError, match="did not finish"):
        runtime.bench_seconds(tmp_path)


def test_missing_or_empty_folders_fail(tmp_path, capsys):
    assert runtime.main([str(tmp_path / "nowhere")]) == 1
    assert "is no folder" in capsys.readouterr().err
    (tmp_path / "spec" / "sp").mkdir(parents=True)
    assert runtime.main([str(tmp_path)]) == 1
    assert "holds no run folder" in capsys.readouterr().err


def test_runs_of_no_time_fail(tmp_path):
    run_folder(tmp_path, "spec/sp", "tt", 0.0)
    with pytest.raises(FigureError, match="took no time"):
        runtime.table([tmp_path])
