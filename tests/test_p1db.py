import concurrent.futures
import math

import pytest

from conftest import ROOT, swap
from heslopecells.sim import ngspice, p1db
from heslopecells.sim.figures import FigureError, figures
from heslopecells.sizing import trial

DUT = "Xdut rfin rfout tap8 tap12 trim3 trim2 trim1 trim0 vcc 0 equalizer"


def sweep_text(gains, start=-30.0, step=1.0):
    """A sweep file as the deck writes it: a comment, then available power and output power a level."""
    rows = [f"{start + step * k:g} {start + step * k + gain:.6f}" for k, gain in enumerate(gains)]
    return "# pav_dbm pout_dbm\n" + "\n".join(rows) + "\n"


def post(capsys, path):
    code = p1db.main(["--file", str(path)])
    out, err = capsys.readouterr()
    assert code == 0, err
    return {name: values[0] for name, values in figures(out).items()}


# A: 12 dB flat to -10 dBm, then 0.4 dB less a dB: 11 dB at -7.5 dBm, between -8 (11.2) and -7 (10.8)
# B: 8 dB flat to -3 dBm, then 0.3 dB less a dB: 7 dB at +1/3 dBm, between 0 (7.1) and +1 (6.8)
SWEEPS = {"a": ([12.0] * 21 + [12 - 0.4 * k for k in range(1, 16)], -7.5, 12.0),
          "b": ([8.0] * 28 + [8 - 0.3 * k for k in range(1, 9)], 1 / 3, 8.0)}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_two_sweeps_in_both_orders(capsys, tmp_path, order):
    for name in order:
        gains, ip1db, gain = SWEEPS[name]
        (tmp_path / f"{name}.txt").write_text(sweep_text(gains))
        found = post(capsys, tmp_path / f"{name}.txt")
        assert found["ip1db_dbm"] == pytest.approx(ip1db, abs=1e-4)
        assert found["gain_ss_db"] == pytest.approx(gain, abs=1e-5)
        assert found["op1db_dbm"] == pytest.approx(ip1db + gain - 1, abs=1e-4)


@pytest.mark.parametrize("drop, compresses", [(0.99, False), (1.01, True)])
def test_just_past_the_limit(capsys, tmp_path, drop, compresses):
    (tmp_path / "edge.txt").write_text(sweep_text([10.0] * 12 + [10 - drop]))
    code = p1db.main(["--file", str(tmp_path / "edge.txt")])
    out, err = capsys.readouterr()
    if compresses:
        assert code == 0, err
        # the gain falls 1.01 dB from -19 to -18 dBm and passes 1 dB at 1/1.01 of the way
        assert figures(out)["ip1db_dbm"] == [pytest.approx(-19 + 1 / 1.01, abs=1e-4)]
    else:
        assert code == 1 and "never falls 1 dB" in err and "ip1db_dbm" not in out


def cubic_deck(a1, a3, deck="p1db.sp"):
    """The p1db bench with the equalizer replaced by a matched 50 ohm input and v(rfout) = a1 u - a3 u^3, where u is
    v(rfin) held within the cubic's peaks (+-sqrt(a1 / 3 a3)); the output source sees the bench's 50 ohm load through
    50 ohm, so it drives twice the wanted voltage."""
    knee = math.sqrt(a1 / (3 * a3))
    limiter = "\n".join(["Rin rfin 0 50", f"Bclip u 0 V = min(max(v(rfin), {-knee}), {knee})",
                         f"Bcubic y 0 V = 2*({a1}*v(u) - {a3}*v(u)*v(u)*v(u))", "Ro y rfout 50"])
    bench = ngspice.body(ROOT / "benches" / deck)
    return "\n".join(["* cubic limiter", ".param vdd=2.5", swap(bench, DUT, limiter)])


# a3 puts the 1 dB point at -7.42 dBm (4.6 dB above the short form's first level), or 1.6 dB below that level
# (-13.60 dBm), or 8.5 dB above it (-3.51 dBm)
CUBICS = [pytest.param("p1db_long.sp", 16.0, id="long"), pytest.param("p1db.sp", 16.0, id="short"),
          pytest.param("p1db.sp", 66.4, id="short-low", marks=pytest.mark.xfail(strict=True, raises=AssertionError,
              reason=("a listed miss since the short form starts at -12 dBm: a cubic this strong compresses the "
                      "small-signal levels of -30 to -28 dBm by about 0.02 dB, so the bench reads the 1 dB point "
                      "0.061 dB high against the closed form, past its 0.03 dB; the search on the closed-form gain "
                      "at the same levels agrees within 0.006 dB"))),
          pytest.param("p1db.sp", 6.5, id="short-high")]


@pytest.mark.parametrize("deck, a3", CUBICS)
def test_cubic_limiter_through_the_bench(capsys, tmp_path, monkeypatch, deck, a3):
    """Below the knee the fundamental is (a1 - 3/4 a3 A^2) A, 1 dB down at A^2 = 4/3 (1 - 10^(-1/20)) a1/a3, about
    0.145 a1/a3; with a 50 ohm matched input A is half the emf, so the available power is A^2 / 100 ohm."""
    a1 = 2.0
    ngspice.run(cubic_deck(a1, a3, deck), tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert p1db.main([]) == 0
    found = {name: values[0] for name, values in figures(capsys.readouterr().out).items()}
    amplitude2 = 4 / 3 * (1 - 10 ** (-1 / 20)) * a1 / a3
    closed = 10 * math.log10(amplitude2 / 100 / 1e-3)
    # the same search on the closed-form gain at the bench's levels, those below the knee (A^2 = 100 ohm P under
    # a1 / 3 a3): the bench's own error, apart from the linear interpolation's
    swept = [level for level, _ in p1db.parse((tmp_path / p1db.FILE).read_text())]
    levels = [level for level in swept if 0.1 * 10 ** (level / 10) < a1 / (3 * a3)]
    gain = [20 * math.log10(a1 - 0.75 * a3 * 0.1 * 10 ** (level / 10)) for level in levels]
    by_hand, _ = p1db.compression([(level, level + g) for level, g in zip(levels, gain)])
    # ngspice solves to reltol 1e-3, a few thousandths of a dB in the gain, and the gain falls only 0.25 dB a dB near
    # the 1 dB point, so the level reads about 4 times as far off
    assert found["gain_ss_db"] == pytest.approx(20 * math.log10(a1 - 0.75 * a3 * 0.1e-3), abs=0.002)
    assert found["ip1db_dbm"] == pytest.approx(by_hand, abs=0.015)
    assert found["ip1db_dbm"] == pytest.approx(closed, abs=0.03)
    assert found["op1db_dbm"] == pytest.approx(found["ip1db_dbm"] + found["gain_ss_db"] - 1, abs=1e-4)


@pytest.mark.parametrize("gap, holds", [(1.0, True), (1.01, False)])
def test_bracket_just_past_its_width(capsys, tmp_path, gap, holds):
    """Small-signal levels, then two levels that bracket the 1 dB point, 1 dB or 1.01 dB apart."""
    rows = [(-30, 12.0), (-29, 12.0), (-28, 12.0), (-9.0, 11.5), (-9.0 + gap, 10.5)]
    (tmp_path / "pair.txt").write_text("".join(f"{level:g} {level + gain:g}\n" for level, gain in rows))
    code = p1db.main(["--file", str(tmp_path / "pair.txt")])
    out, err = capsys.readouterr()
    if holds:
        assert code == 0, err
        assert figures(out)["ip1db_dbm"] == [pytest.approx(-8.5, abs=1e-4)]
    else:
        assert code == 1 and "more than 1 dB apart" in err and out == ""


def test_bench_window_across_a_step_fails(tmp_path):
    """The long form's level ends must be Vlev's: a window across a step makes ngspice print an error line."""
    deck = cubic_deck(2.0, 16.0, "p1db_long.sp")
    start = deck.index("compose ends values 16 32 ")
    with pytest.raises(FigureError, match="window of level 1"):
        ngspice.run(swap(deck, deck[start:start + 26], "compose ends values 16 34 "), tmp_path)


def test_short_form_window_past_the_stop_fails(tmp_path):
    """The short form measures up to where the simulator stopped: a window that ends a period later is short."""
    deck = swap(cubic_deck(2.0, 16.0), "  let hi = tend*per\n", "  let hi = (tend + 1)*per\n")
    with pytest.raises(FigureError, match="window of level -30 dBm spans"):
        ngspice.run(deck, tmp_path)


def test_short_form_search_that_cannot_bracket_fails(tmp_path):
    """A search held to three levels past the small-signal ones never brackets a point 8.5 dB above its start."""
    deck = swap(cubic_deck(2.0, 6.5), "let most = 12\n", "let most = 6\n")
    with pytest.raises(FigureError, match="no two levels 1 dB apart bracket the 1 dB point after 6 levels"):
        ngspice.run(deck, tmp_path)
    assert not (tmp_path / p1db.FILE).exists()


def equalizer_deck(deck, corner="tt"):
    """A p1db deck on the equalizer under the header that the sizing trials write for a corner."""
    return "\n".join([f"* {deck} at {corner}", *trial.header(trial.corners()[corner], trial.row_level()),
                      f'.include "{ROOT / "models" / "inductor2.spice"}"',
                      f'.include "{ROOT / "cells" / "equalizer.spice"}"', ngspice.body(ROOT / "benches" / deck)])


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "a listed miss since the bias loop (design review N4): its time constant is about 1,000 periods at tt, so neither "
    "form settles at a level; at commit 369722f the short form, then starting at -9 dBm, read -11.56 dBm and the "
    "long sweep -11.12 dBm, and the p1db_cw bench, each level held 4,000 periods, puts the 1 dB point at -12.5 dBm"))
def test_short_form_against_the_long_sweep_at_tt(tmp_path):
    """Both forms on the equalizer at tt, side by side: the short form's 1 dB point lies within 0.1 dB of the long
    sweep's, and its levels are the small-signal ones and the bracketing pair."""
    decks = ("p1db.sp", "p1db_long.sp")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(ngspice.run, equalizer_deck(deck), tmp_path / deck, "run", 20) for deck in decks]
        for run in runs:
            run.result()
    sweeps = {deck: p1db.parse((tmp_path / deck / p1db.FILE).read_text()) for deck in decks}
    short, long = (p1db.results(sweeps[deck]) for deck in decks)
    assert short["ip1db_dbm"] == pytest.approx(long["ip1db_dbm"], abs=0.1)
    assert short["gain_ss_db"] == pytest.approx(long["gain_ss_db"], abs=0.002)
    levels = [level for level, _ in sweeps["p1db.sp"]]
    assert levels[:3] == [-30, -29, -28] and len(levels) == 5 and levels[4] - levels[3] == 1
    assert levels[3] < short["ip1db_dbm"] <= levels[4]


GOOD = sweep_text(SWEEPS["a"][0])


def lines(text):
    return text.splitlines(keepends=True)


BAD = {"missing": (None, "No such file"),
       "empty": ("", "holds 0 levels"),
       "comment-only": ("# pav_dbm pout_dbm\n", "holds 0 levels"),
       "garbled": (GOOD.replace("-25 -13.000000", "-25 -13.0O0000"), "line 7 is not two numbers"),
       "one-number": (GOOD.replace("-25 -13.000000", "-25"), "line 7 is not two numbers"),
       "three-numbers": (GOOD.replace("-25 -13.000000", "-25 -13.000000 0"), "line 7 is not two numbers"),
       "nan": (GOOD.replace("-25 -13.000000", "-25 nan"), "line 7 holds a number that is not finite"),
       "inf": (GOOD.replace("-25 -13.000000", "-25 -inf"), "line 7 holds a number that is not finite"),
       "overflow": (GOOD.replace("-25 -13.000000", "-25 1e999"), "line 7 holds a number that is not finite"),
       "unsorted": ("".join(lines(GOOD)[:5] + [lines(GOOD)[6], lines(GOOD)[5]] + lines(GOOD)[7:]), "levels must rise"),
       "duplicated": ("".join(lines(GOOD)[:6] + [lines(GOOD)[5]] + lines(GOOD)[6:]), "repeats the level -26 dBm"),
       "three-levels": ("".join(lines(GOOD)[:4]), "holds 3 levels"),
       "not-small-signal": (sweep_text([12.1, 12.0, 11.9] + [11.9] * 10 + [10.0]), "does not start small-signal")}


@pytest.mark.parametrize("case", BAD)
def test_bad_sweep_fails(capsys, tmp_path, case):
    text, says = BAD[case]
    if text is not None:
        (tmp_path / "bad.txt").write_text(text)
    assert p1db.main(["--file", str(tmp_path / "bad.txt")]) == 1
    out, err = capsys.readouterr()
    assert err.startswith("error:") and says in err and out == ""


def test_needs_a_file_or_a_run_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert p1db.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
