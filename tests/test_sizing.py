import csv
import math
import shutil
import subprocess

import pytest

from conftest import ROOT
from heslopecells.primitives import cmim_array, rppd_array
from heslopecells.primitives import inductor as inductor_primitive
from heslopecells.sim import soa
from heslopecells.sim.figures import FigureError
from heslopecells.sizing import objective, space, study, trial

BINDING, STRETCH = objective.rows()


def margins_of(**values):
    return {name: (value, "binding") for name, value in values.items()}


# objective

@pytest.mark.parametrize("name", sorted(BINDING))
@pytest.mark.parametrize("side", [+1, -1], ids=["inside", "past"])
def test_margin_just_past_each_limit(name, side):
    _, sense, limit = BINDING[name]
    step = 1e-6 * (1 if sense == "min" else -1) * side
    value = objective.margin(limit + step, sense, limit, objective.SCALES[name])
    assert (value > 0) == (side > 0)


def test_calibration_margins_just_past_their_limits():
    found = {figure: 1.0 for figure, _, _ in [*BINDING.values(), *STRETCH.values()]}
    found |= {"slope_span_db_per_ghz": 0.4, "compression_db": 0.5}
    target = objective.CALIBRATION_TARGET + objective.GUARD_BAND
    for code15, step, sign in [(target + 1e-6, 1e-6, 1), (target - 1e-6, -1e-6, -1)]:
        margins = objective.corner_margins(found | {"slope_code15_db_per_ghz": code15,
                                                    "slope_step_min_db_per_ghz": step}, BINDING, STRETCH)
        assert math.copysign(1, margins["slope_code15"][0]) == sign
        assert math.copysign(1, margins["slope_step"][0]) == sign


def test_compression_past_one_db_is_a_stretch_shortfall():
    found = {figure: 1.0 for figure, _, _ in [*BINDING.values(), *STRETCH.values()]}
    found |= {"slope_code15_db_per_ghz": 1.5, "slope_step_min_db_per_ghz": 0.01}
    held = objective.corner_margins(found | {"compression_db": 0.999}, BINDING, STRETCH)["p1db"]
    missed = objective.corner_margins(found | {"compression_db": 1.001}, BINDING, STRETCH)["p1db"]
    assert held[0] > 0 > missed[0] and held[1] == missed[1] == "stretch"


@pytest.mark.parametrize("first, second", [(0.3, 0.7), (0.7, 0.3)])
def test_worst_over_corners_in_both_orders(first, second):
    found = objective.worst({"a": margins_of(s21=first, s11=1.0), "b": margins_of(s21=second, s11=2.0)})
    assert found["s21"] == (0.3, "a" if first < second else "b", "binding")
    assert found["s11"] == (1.0, "a", "binding")


@pytest.mark.parametrize("first, second", [(0.2, 0.5), (0.5, 0.2)])
def test_least_margin_in_both_orders(first, second):
    found = {"s21": (first, "tt", "binding"), "s11": (second, "ss", "binding"), "p1db": (-3.0, "ff", "stretch")}
    assert objective.least(found, "binding") == (0.2, "s21" if first < second else "s11",
                                                 "tt" if first < second else "ss")
    assert objective.least(found, "stretch") == (-3.0, "p1db", "ff")


def test_score_counts_a_stretch_shortfall_only():
    base = {"s21": (0.4, "tt", "binding"), "s11": (2.0, "tt", "binding")}
    met = objective.score(base | {"p1db": (0.8, "tt", "stretch")})
    short = objective.score(base | {"p1db": (-0.8, "tt", "stretch")})
    assert met == pytest.approx(0.4 + objective.TIE_WEIGHT * (0.4 + 1.0) / 2)
    assert short == pytest.approx(met - objective.STRETCH_WEIGHT * 0.8)


def test_a_missing_figure_fails():
    with pytest.raises(FigureError, match="printed no"):
        objective.corner_margins({"s21_12g_db": 10.0}, BINDING, STRETCH)


@pytest.mark.parametrize("text", ["", "[[spec]\nname = 's21'", "[[spec]]\nname = 's21'\nfigure = 'sp.x'\n"])
def test_garbled_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(FigureError):
        objective.rows(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(FigureError):
        objective.rows(tmp_path / "nothing.toml")
    with pytest.raises(FigureError):
        trial.corners(tmp_path / "nothing.toml")


# rules

def test_the_netlist_point_gives_back_its_sizes():
    text = space.NETLIST.read_text()
    point = space.point_of(text)
    assert not space.inside(point)
    written = space.netlist_values(space.rewrite(text, space.values(point)))
    for name, value in space.netlist_values(text).items():
        assert written[name] == pytest.approx(value, rel=0.005, abs=0.011e-6), name


def test_rewrite_refuses_an_unknown_parameter():
    with pytest.raises(space.SpaceError, match="no_such"):
        space.rewrite(space.NETLIST.read_text(), {"no_such": 1e-6})


def test_sizes_give_the_values_asked():
    side = space.cmim_side(300e-15)
    # the side is on the 0.01 um grid, about 0.3 fF at 300 fF
    assert 2 * cmim_array.unit_ff(side, side) == pytest.approx(300, abs=0.5)
    length = space.rppd_length(40.0, 4.0, 3)
    assert rppd_array.segment_ohm(4.0, length) / 3 == pytest.approx(40.0, abs=0.05)
    assert space.parallel_count(10.0, 4.0) == 5


def test_sizes_under_the_kit_least_fail():
    with pytest.raises(space.SpaceError):
        space.rppd_length(10.0, 2.0, 1)
    with pytest.raises(space.SpaceError):
        space.cmim_side(1e-15)


@pytest.mark.parametrize("name", space.INDUCTORS)
def test_inductor_ends_of_each_window_are_drawn(name):
    for family in space.families(name):
        turns, w = space.family(family)
        low, high = space.window(name, turns, w)
        for target in (low, high):
            w_set, s, d, nr_r = space.inductor_set(w, turns, target)
            assert d >= inductor_primitive.minimum_d(w, s, nr_r) - 1e-9
            assert space.inductance_nh(w, d, nr_r) == pytest.approx(target, rel=0.05)


def test_an_inductance_outside_the_family_fails():
    with pytest.raises(space.SpaceError, match="outside"):
        space.inductor_set(6.0, 2, 50.0)
    with pytest.raises(space.SpaceError):
        space.family("two by six")


# trial

@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("trial") / "tt"
    found = trial.run({}, trial.corners()["tt"], folder)
    return folder, found


def rerun_figures(folder):
    netlist = (folder / "equalizer.spice").read_text()
    _, _, devices, _ = soa.devices(netlist, trial.CELL)
    return trial.figures((folder / "trial.log").read_text(), folder, soa.probed(devices), devices, 27.0,
                         trial.row_level())


def test_signoff_sim_gives_the_trial_figures(tt_run, tmp_path):
    _, found = tt_run
    out = tmp_path / "signoff"
    done = subprocess.run(["signoff", "sim", "signoff/equalizer.toml", "sp", "noise", "op", "soa", "trim", "--corner",
                           "tt", "--samples", "0", "--out", str(out), "-j", "2"], cwd=ROOT, capture_output=True,
                          text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    with open(out / "spec" / "values.csv") as stream:
        rows = {row["row"]: float(row["value"]) for row in csv.DictReader(stream)}
    # 0.01 dB of S21 is far under a factor of 2 in linear gain (6 dB)
    tolerances = {"s21_12g": 0.01, "slope": 0.001, "s11": 0.01, "s22": 0.01, "nf_12g": 0.01, "mu": 1e-4,
                  "supply_current": 0.01, "vce": 1e-3, "lv_voltage": 1e-3, "trim_span": 0.001}
    for name, tolerance in tolerances.items():
        figure = {**BINDING, **STRETCH}[name][0]
        assert found[figure] == pytest.approx(rows[name], abs=tolerance), name


def test_small_signal_transient_gives_s21(tmp_path):
    found = trial.run({}, trial.corners()["tt"], tmp_path / "small", level=-30.0)
    assert abs(found["compression_db"]) < 0.02


def test_a_missing_code_file_fails(tt_run, tmp_path):
    folder = tmp_path / "copy"
    shutil.copytree(tt_run[0], folder)
    (folder / "equalizer_code5.s2p").unlink()
    with pytest.raises((FigureError, OSError)):
        rerun_figures(folder)


@pytest.mark.parametrize("edit", [
    lambda log: log.replace("ivcc_ma =", "ivcc_mA is"),
    lambda log: log.replace("soa code 7 ", "soa code 9 "),
    lambda log: log.replace("pout_row_dbm = ", "pout_row_dbm = nan "),
    lambda log: "\n".join(line for line in log.splitlines() if not line.startswith("v(xdut.x) =")),
    lambda log: log + "\nError: simulation interrupted\n",
], ids=["no-supply", "code-out-of-order", "garbled-level", "missing-node", "error-line"])
def test_a_garbled_log_fails(tt_run, tmp_path, edit):
    folder = tmp_path / "copy"
    shutil.copytree(tt_run[0], folder)
    log = folder / "trial.log"
    log.write_text(edit(log.read_text()))
    with pytest.raises(FigureError):
        rerun_figures(folder)


def test_the_unchanged_copy_reads_the_same(tt_run, tmp_path):
    folder = tmp_path / "copy"
    shutil.copytree(tt_run[0], folder)
    assert rerun_figures(folder) == tt_run[1]


# short form of the study

def short_study(folder):
    import concurrent.futures

    folder.mkdir(parents=True)
    with concurrent.futures.ProcessPoolExecutor(max_workers=2) as pool:
        return study.run_study(pool, trials=3, corners=("tt",), seed=study.SEED, batch=3,
                               folder=folder, startup=2)


def test_short_study_finds_the_same_best_trial_twice(tmp_path):
    first, second = short_study(tmp_path / "first"), short_study(tmp_path / "second")
    assert [record["point"] for record in first] == [record["point"] for record in second]
    assert study.best(first) == study.best(second)
    assert first[0]["score"] is not None


@pytest.mark.parametrize("order", [(0.2, 0.5), (0.5, 0.2)])
def test_best_record_in_both_orders(order):
    records = [{"number": number, "score": score} for number, score in enumerate(order)]
    records.append({"number": 2, "score": None})
    assert study.best(records)["score"] == 0.5


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "trials.jsonl"
    path.write_text('{"number": 0, "score": 1}\n')
    with pytest.raises(FigureError, match="line 1"):
        study.read_records(path)
    path.write_text("")
    with pytest.raises(FigureError):
        study.read_records(path)
