import math

import numpy as np
import pytest

from conftest import swap
from heslopecells.sim import soa, sparameters
from heslopecells.sim.figures import FigureError
from heslopecells.sizing import bench, space, trial

CODES = range(trial.CODES)
TEMP = 27.0
LEVEL = -6.0
NAMES = ["op", "noise", *(f"{kind}_code{code}" for code in CODES for kind in ("op", "sp")), "tran"]


@pytest.fixture(scope="module")
def cell():
    _, _, found, _ = soa.devices(space.NETLIST.read_text(), trial.CELL)
    return found, soa.probed(found)


def one_run_deck(folder, nets):
    return trial.deck(trial.corners()["tt"], folder / "equalizer.spice", folder / "inductor2.spice", nets, LEVEL)


def control(text):
    lines = text.splitlines()
    return lines[lines.index(".control") + 1:lines.index(".endc")]


def analyses(text):
    return [line.split()[0].lower() for line in control(text) if bench.first_word(line) in bench.ANALYSES]


# deck splitter

def test_split_gives_every_analysis_its_own_deck(tmp_path, cell):
    text = one_run_deck(tmp_path, cell[1])
    decks = bench.split(text)
    assert list(decks) == NAMES
    assert len(decks) == 35 == bench.RUNS[bench.RELOADED]

    circuit = text.splitlines()[1:text.splitlines().index(".control")]
    for name, deck in decks.items():
        lines = deck.splitlines()
        assert lines[1:len(circuit) + 1] == circuit, name
        assert all(line in lines for line in trial.header(trial.corners()["tt"], LEVEL)), name
        assert analyses(deck) == [name.split("_")[0]], name

    assert "print ivcc_ma" in decks["op"]
    assert "print dut_8g_v2hz dut_10g_v2hz dut_12g_v2hz" in decks["noise"]
    assert "print pout_row_dbm" in decks["tran"]
    for code in CODES:
        assert control(decks[f"op_code{code}"])[0] == f"let code = {code}"
        assert "echo soa code $tag $curplot" in decks[f"op_code{code}"]
        assert "print v(" in decks[f"op_code{code}"]
        assert "wrs2p equalizer_code{$tag}.s2p" in decks[f"sp_code{code}"]
        assert "print v(" not in decks[f"sp_code{code}"]


def test_split_drops_only_the_loop_lines(tmp_path, cell):
    text = one_run_deck(tmp_path, cell[1])
    kept = {line for deck in bench.split(text).values() for line in control(deck)}
    lost = [line.strip() for line in control(text) if line.strip() and line not in kept]
    assert lost == ["while code < 16", "end"]


@pytest.mark.parametrize("old, new, says", [
    ("\nend\n", "\n", "no single end"),
    ("while code < 16", "while code < 15", "from 0 to 15"),
    ("let code = 0\n", "", "from 0 to 15"),
    ("print pout_row_dbm\n", "print pout_row_dbm\nop\n", "tran op"),
    ("  sp lin", "  ac lin", "op ac"),
    ("noise v(rfout)", "* noise v(rfout)", "runs op /"),
    ("alter vtrim2 dc = 0\nalter vtrim3 dc = 1.2\nop", "alter vtrim3 dc = 1.2\nop", "vtrim2"),
], ids=["loop-end", "loop-count", "loop-start", "extra-op", "ac-for-sp", "no-noise", "trim-unset"])
def test_split_fails_on_another_layout(tmp_path, cell, old, new, says):
    text = swap(one_run_deck(tmp_path, cell[1]), old, new)
    with pytest.raises(FigureError, match=says):
        bench.split(text)


# figures of the reloaded runs

def write_touchstone(path, slope):
    frequency = np.linspace(0.1e9, 40e9, 400)
    s21 = 10 ** ((8 + slope * (frequency - 8e9) / 1e9) / 20)
    rows = ["# Hz S RI R 50"]
    for f, gain in zip(frequency, s21):
        rows.append(" ".join(f"{value:.10e}" for value in (f, 0.1, 0.02, gain, 0.0, 0.01, 0.0, 0.12, -0.03)))
    path.write_text("\n".join(rows) + "\n")


def volts(code, nets):
    return "".join(f"v({net}) = {0.4 + 0.013 * index + 0.002 * code:.10e}\n" for index, net in enumerate(nets))


@pytest.fixture
def runs(tmp_path, cell):
    """Logs of the 35 reloaded runs and the 16 code files, as ngspice prints and writes them."""
    for code in CODES:
        write_touchstone(tmp_path / sparameters.FILE.format(code=code), 0.4 + 0.01 * code + 0.0003 * code ** 2)
    logs = {"op": "No. of Data Rows : 1\nivcc_ma = 1.2489370855e+01\n",
            "noise": "dut_8g_v2hz = 6.11e-19\ndut_10g_v2hz = 3.89e-19\ndut_12g_v2hz = 3.75e-19\n",
            "tran": "No. of Data Rows : 9956\npout_row_dbm = 5.875e+00\n"}
    logs |= {f"op_code{code}": f"soa code {code} op1\n{volts(code, cell[1])}" for code in CODES}
    logs |= {f"sp_code{code}": "No. of Data Rows : 400\n" for code in CODES}
    return tmp_path, logs


def test_reloaded_figures_match_the_one_run_post_step(runs, cell):
    folder, logs = runs
    found, nets = cell
    combined = logs["op"] + logs["noise"] + "".join(f"soa code {code} op{code + 2}\n{volts(code, nets)}"
                                                    for code in CODES) + logs["tran"]
    one_run = trial.figures(combined, folder, nets, found, TEMP, LEVEL)
    reloaded = bench.figures(logs, folder, nets, found, TEMP, LEVEL)
    assert reloaded == one_run
    assert reloaded["ivcc_ma"] == pytest.approx(12.489370855)
    assert reloaded["vce_max_v"] > 0


def garble(logs, name, old, new):
    assert logs[name].count(old) == 1
    return logs | {name: logs[name].replace(old, new)}


@pytest.mark.parametrize("change, says", [
    (lambda logs: {name: text for name, text in logs.items() if name != "tran"}, "no log of the tran run"),
    (lambda logs: {name: text for name, text in logs.items() if name != "op_code15"}, "no log of the op_code15"),
    (lambda logs: garble(logs, "op", "1.2489370855e+01", "nan"), "ivcc_ma is not a finite"),
    (lambda logs: garble(logs, "op", "ivcc_ma = 1.2489370855e+01\n", ""), "ivcc_ma = number"),
    (lambda logs: garble(logs, "noise", "dut_12g_v2hz = 3.75e-19\n", "dut_12g_v2hz = 3.75e-19\n" * 2),
     "printed 2 times"),
    (lambda logs: garble(logs, "tran", "pout_row_dbm", "Error: no such vector pout_row_dbm\npout_row_dbm"),
     "the tran run failed"),
    (lambda logs: garble(logs, "sp_code4", "No. of Data Rows", "timestep too small\nNo. of Data Rows"),
     "the sp_code4 run failed"),
    (lambda logs: garble(logs, "op_code7", "soa code 7", "soa code 6"), "code 7 printed codes 6 op1"),
    (lambda logs: garble(logs, "op_code7", "soa code 7 op1\n", ""), "printed codes none"),
    (lambda logs: garble(logs, "op_code7", "v(vcc) =", "v(vcc) = x\nv(vdd) ="), "code 7: .*vcc"),
], ids=["no-tran", "no-op-code15", "nan", "no-ivcc", "twice", "error-line", "failed-sp", "wrong-code", "no-mark",
        "garbled-volts"])
def test_a_missing_or_garbled_log_fails(runs, cell, change, says):
    folder, logs = runs
    with pytest.raises(FigureError, match=says):
        bench.figures(change(logs), folder, cell[1], cell[0], TEMP, LEVEL)


def test_a_missing_code_file_fails(runs, cell):
    folder, logs = runs
    (folder / sparameters.FILE.format(code=11)).unlink()
    with pytest.raises(FigureError, match="equalizer_code11"):
        bench.figures(logs, folder, cell[1], cell[0], TEMP, LEVEL)


# rates and the comparison

def test_trials_per_minute_and_ratio():
    assert bench.rates(4, 120.0, 480.0) == pytest.approx((2.0, 0.5, 4.0))
    assert bench.rates(4, 480.0, 120.0) == pytest.approx((0.5, 2.0, 0.25))
    assert bench.rates(1, 60.0, 90.0) == pytest.approx((1.0, 2 / 3, 1.5))


@pytest.mark.parametrize("trials, seconds, reloaded", [
    (0, 60.0, 60.0), (4, 0.0, 60.0), (4, 60.0, 0.0), (4, -1.0, 60.0), (4, math.nan, 60.0), (4, 60.0, math.inf)])
def test_no_rate_without_trials_and_time(trials, seconds, reloaded):
    with pytest.raises(FigureError):
        bench.rates(trials, seconds, reloaded)


@pytest.mark.parametrize("larger", ["first", "second"])
@pytest.mark.parametrize("where", [0, 1])
def test_largest_difference_in_both_orders(larger, where):
    keys = [("trial0", "tt"), ("trial1", "ff_bwb_m40")]
    first = {key: {"s21_12g_db": 12.0, "ivcc_ma": 12.5} for key in keys}
    second = {key: dict(values) for key, values in first.items()}
    big, small = (first, second) if larger == "first" else (second, first)
    big[keys[where]]["ivcc_ma"] += 3e-6
    big[keys[1 - where]]["s21_12g_db"] += 1e-6
    small[keys[1 - where]]["ivcc_ma"] += 2e-6
    difference, key, name, value, other = bench.largest_difference(first, second)
    assert difference == pytest.approx(3e-6)
    assert (key, name) == (keys[where], "ivcc_ma")
    assert (value, other) == (first[key][name], second[key][name])


def test_a_tie_goes_to_the_first_figure():
    first = {("trial0", "tt"): {"a": 1.0, "b": 2.0}}
    second = {("trial0", "tt"): {"a": 1.5, "b": 2.5}}
    assert bench.largest_difference(first, second)[2] == "a"


@pytest.mark.parametrize("second, says", [
    ({("trial0", "tt"): {"a": 1.0}}, "only one mode gave b"),
    ({("trial0", "tt"): {"a": 1.0, "b": 2.0}, ("trial1", "tt"): {"a": 1.0, "b": 2.0}}, "different trials"),
    ({("trial0", "tt"): {"a": 1.0, "b": math.nan}}, "b is not finite"),
    ({}, "different trials"),
])
def test_figures_that_cannot_be_compared_fail(second, says):
    with pytest.raises(FigureError, match=says):
        bench.largest_difference({("trial0", "tt"): {"a": 1.0, "b": 2.0}}, second)


def test_points_start_at_the_netlist_and_repeat_with_the_seed():
    chosen, rejected = bench.points(2, seed=5)
    assert list(chosen) == ["trial0", "trial1"]
    assert chosen["trial0"] == space.point_of(space.NETLIST.read_text())
    assert bench.points(2, seed=5) == (chosen, rejected)
    for point in chosen.values():
        space.values(point)


@pytest.mark.parametrize("refusals, fails", [(39, False), (40, True)])
def test_draws_the_rules_reject_are_limited(monkeypatch, refusals, fails):
    accepted = space.values
    calls = []

    def rules(point):
        calls.append(point)
        if len(calls) <= refusals:
            raise space.SpaceError("rejected")
        return accepted(point)

    monkeypatch.setattr(space, "values", rules)
    if fails:
        with pytest.raises(FigureError, match="rejected 40 draws"):
            bench.points(2, seed=5)
    else:
        assert bench.points(2, seed=5)[1] == refusals


def test_an_unknown_corner_fails_before_any_run(tmp_path, capsys):
    assert bench.main(["--corners", "tt", "nowhere", "--run", str(tmp_path / "bench")]) == 1
    assert "no corner nowhere" in capsys.readouterr().err
    assert not (tmp_path / "bench").exists()


# both modes simulated, about a minute

def test_both_modes_give_the_same_figures_at_tt(tmp_path):
    values = space.values(space.point_of(space.NETLIST.read_text()))
    corner = trial.corners()["tt"]
    one_run = trial.run(values, corner, tmp_path / "one-run")
    reloaded = bench.run(values, corner, tmp_path / "reloaded")
    difference, _, name, *_ = bench.largest_difference({"tt": one_run}, {"tt": reloaded})
    assert difference <= bench.TOLERANCE, name
    assert sorted(path.stem for path in (tmp_path / "reloaded").glob("*.log")) == sorted(NAMES)
