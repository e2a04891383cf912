import math

import numpy as np
import pytest

from conftest import ROOT
from test_equalizer_figures import mu_by_hand
from heslopecells.sim import ngspice, sparameters, trim, twoport
from heslopecells.sim.figures import FigureError, figures

RISING = [1.50, 1.51, 1.53, 1.56, 1.60, 1.65, 1.695, 1.74, 1.77, 1.79, 1.80, 1.81, 1.815, 1.82, 1.824, 1.827]


def test_span_and_steps_of_a_known_table():
    found = trim.table_figures(RISING)
    assert found["slope_span_db_per_ghz"] == pytest.approx(0.327)
    assert found["slope_step_min_db_per_ghz"] == pytest.approx(0.003)
    assert found["slope_step_min_code"] == 15
    assert found["slope_step_max_db_per_ghz"] == pytest.approx(0.05)
    assert found["slope_step_max_code"] == 5
    assert found["slope_code15_db_per_ghz"] == 1.827


@pytest.mark.parametrize("code", [1, 15], ids=["first-step", "last-step"])
def test_a_falling_step_is_the_smallest(code):
    table = list(RISING)
    table[code] = table[code - 1] - 0.002
    found = trim.table_figures(table)
    assert found["slope_step_min_db_per_ghz"] == pytest.approx(-0.002)
    assert found["slope_step_min_code"] == code


@pytest.mark.parametrize("first, last", [(0.001, 0.002), (0.002, 0.001)])
def test_smallest_step_in_both_orders(first, last):
    table = [1.0 + 0.01 * code for code in range(16)]
    table[1] = table[0] + first
    table[15] = table[14] + last
    found = trim.table_figures(table)
    assert found["slope_step_min_db_per_ghz"] == pytest.approx(min(first, last))
    assert found["slope_step_min_code"] == (1 if first < last else 15)


@pytest.mark.parametrize("table", [[1.0], [1.0, math.nan, 1.2], [1.0, math.inf]], ids=["one-code", "nan", "inf"])
def test_bad_table_fails(table):
    with pytest.raises(FigureError):
        trim.table_figures(table)


@pytest.mark.parametrize("first, last", [(1.02, 1.04), (1.04, 1.02)])
def test_least_mu_over_codes_in_both_orders(first, last):
    values = [1.06] * 16
    values[0], values[15] = first, last
    assert sparameters.least_over_codes(values) == (1.02, 0 if first < last else 15)


def test_missing_code_file_fails(tmp_path, capsys):
    (tmp_path / "equalizer_code0.s2p").write_text("# Hz S RI R 50\n")
    assert trim.main(["--folder", str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().err


def pad_codes(folder):
    """A pi pad (ga in, gb out, gc across, 1/gc stepped by code) with a VCCS, written once for each of 16 codes."""
    ga, gb, gm = 1 / 150, 1 / 300, 4e-3
    deck = ["* pad over codes", "V1 rfin 0 dc 0 ac 1 portnum 1 z0 50", "V2 rfout 0 dc 0 ac 1 portnum 2 z0 50",
            f"Ra rfin 0 {1 / ga}", f"Rb rfout 0 {1 / gb}", "Rc rfin rfout 40", f"G1 rfout 0 rfin 0 {gm}",
            ".control", "let code = 0", "while code < 16", "alter rc = 40 + 5*code", "sp lin 400 0.1e9 40e9",
            "let Rbase = 50", "set tag = $&code", "wrs2p equalizer_code{$tag}.s2p", "let code = code + 1", "end",
            ".endc"]
    ngspice.run("\n".join(deck), folder)
    return ga, gb, gm


def pad_s(ga, gb, gc, gm):
    y = 50 * np.array([[ga + gc, -gc], [gm - gc, gb + gc]])
    return (np.eye(2) - y) @ np.linalg.inv(np.eye(2) + y)


def test_pad_over_codes_through_ngspice(tmp_path, capsys, monkeypatch):
    ga, gb, gm = pad_codes(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sparameters.main([]) == 0
    found = {name: values[0] for name, values in figures(capsys.readouterr().out).items()}
    row = pad_s(ga, gb, 1 / 80, gm)
    assert found["s21_12g_db"] == pytest.approx(20 * math.log10(abs(row[1, 0])), abs=1e-5)
    mus = [mu_by_hand(*map(complex, pad_s(ga, gb, 1 / (40 + 5 * code), gm).flatten())) for code in range(16)]
    assert found["mu_min"] == pytest.approx(min(mus), rel=1e-5)
    assert found["mu_min_code"] == mus.index(min(mus))
    assert found["mu_min_code8"] == pytest.approx(mus[8], rel=1e-5)
    assert trim.main(["--folder", str(tmp_path)]) == 0
    slopes = figures(capsys.readouterr().out)
    assert slopes["slope_span_db_per_ghz"] == [pytest.approx(0, abs=1e-6)]


def equalizer_header(folder):
    models = ngspice.models(["MOSlv", "RES", "CAP", "HBT"])
    return ["* equalizer", *models, ".temp 27", ".param vdd=2.5", f".include {ROOT / 'models' / 'inductor2.spice'}",
            f".include {ROOT / 'cells' / 'equalizer.spice'}"]


@pytest.fixture(scope="session")
def sp_at_tt(tmp_path_factory):
    """The sp bench on the equalizer at tt, one run for the tests below."""
    folder = tmp_path_factory.mktemp("sp_tt")
    ngspice.run("\n".join([*equalizer_header(folder), ngspice.body(ROOT / "benches" / "sp.sp")]), folder, minutes=3)
    return folder


def test_code_0_slope_against_a_run_with_the_code_forced(sp_at_tt, tmp_path, capsys):
    """The sp bench steps the trim sources with alter; a second run holds code 0 from the start."""
    assert trim.main(["--folder", str(sp_at_tt)]) == 0
    from_sweep = figures(capsys.readouterr().out)["slope_code0_db_per_ghz"][0]

    forced = tmp_path / "forced"
    body = ngspice.body(ROOT / "benches" / "sp.sp")
    control = body.index(".control")
    deck = [*equalizer_header(forced), body[:control], ".control", "sp lin 400 0.1e9 40e9", "let Rbase = 50",
            "wrs2p forced.s2p", ".endc"]
    ngspice.run("\n".join(deck), forced, minutes=3)
    alone = twoport.slope_db_per_ghz(sparameters.read(forced / "forced.s2p"))
    assert 1.0 < alone < 2.5
    assert from_sweep == pytest.approx(alone, abs=2e-4)


def test_trim_deck_gives_the_sp_deck_slope_at_every_code(sp_at_tt, tmp_path, capsys):
    """The trim bench's deck runs only 8, 10 and 12 GHz; its slope at each code is the sp bench's."""
    ngspice.run("\n".join([*equalizer_header(tmp_path), ngspice.body(ROOT / "benches" / "trim.sp")]), tmp_path,
                minutes=3)
    assert [network.f.tolist() for network in sparameters.networks(tmp_path)] == [[8e9, 10e9, 12e9]] * 16
    tables = {}
    for name, folder in (("sp", sp_at_tt), ("trim", tmp_path)):
        assert trim.main(["--folder", str(folder)]) == 0
        tables[name] = {key: values[0] for key, values in figures(capsys.readouterr().out).items()}
    assert tables["trim"].keys() == tables["sp"].keys()
    for code in range(16):
        key = f"slope_code{code}_db_per_ghz"
        assert tables["trim"][key] == pytest.approx(tables["sp"][key], abs=1e-4), key
    # a code's slope is about ten thousand times the tolerance, and it rises with the code
    assert 1.0 < tables["trim"]["slope_code0_db_per_ghz"] < tables["trim"]["slope_code15_db_per_ghz"]


def test_code_step_from_7_to_8_settles(tmp_path):
    """The OTA loop, with C_B2 as its dominant pole, after TRIM goes from 0111 to 1000 at 20 ns."""
    step = ["Vsupply vcc 0 2.5", "Rin rfin 0 50", "Rout rfout 0 50",
            *(f"Vtrim{bit} trim{bit} 0 pulse(1.2 0 20n 1n 1n 1 2)" for bit in range(3)),
            "Vtrim3 trim3 0 pulse(0 1.2 20n 1n 1n 1 2)",
            "Xdut rfin rfout tap8 tap12 trim3 trim2 trim1 trim0 vcc 0 equalizer", "Rtap8 tap8 0 1meg",
            "Rtap12 tap12 0 1meg", ".control", "tran 0.05n 300n", "let vce2 = v(xdut.x) - v(xdut.c1)",
            "meas tran before find vce2 at=19n", "meas tran at60 find vce2 at=60n", "meas tran settled find vce2 at=299n",
            "meas tran peak max vce2 from=20n to=300n", "print before at60 settled peak", ".endc"]
    log = ngspice.run("\n".join([*equalizer_header(tmp_path), *step]), tmp_path, minutes=3)
    # meas prints each once and print again, max with its time
    found = {name: figures(log)[name][-1] for name in ("before", "at60", "settled", "peak")}
    assert found["before"] - found["settled"] == pytest.approx(0.032, abs=0.004)
    assert abs(found["at60"] - found["settled"]) < 0.003
    assert found["peak"] < found["before"] + 0.01
