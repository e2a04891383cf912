import math

import pytest

from conftest import swap
from heslopecells.analysis import amplifier, filters
from heslopecells.analysis import starting_point as start
from heslopecells.sim import ngspice, twoport
from heslopecells.sim.figures import FigureError, figure

BOUNDS = {"s21_12g": ("min", 8.0), "slope": ("min", 0.7), "s22": ("max", -10.0)}
GOOD = {"s21_12g_db": 12.0, "slope_db_per_ghz": 1.2, "s22_max_db": -15.0}


@pytest.fixture(scope="module")
def port(tmp_path_factory):
    return amplifier.simulate(tmp_path_factory.mktemp("port"))


@pytest.fixture(scope="module")
def values():
    return start.read_params()


def equalizer_deck(values, frequency):
    """The cascode port deck with the output network, the taps, the shunt and a 50 ohm load on X."""
    w = 2 * math.pi * frequency
    circuit = amplifier.deck().split(".control")[0]
    circuit = swap(circuit, "Vbank vcc xv dc 0 ac 0\n", "")
    circuit = swap(circuit, "XMbank xv gate xv vcc", "XMbank x gate x vcc")
    q = filters.Q_INDUCTOR

    # L_M's loss goes in parallel, so that X sits at VCC as it does in the port deck; the bank's C moves by
    # about 17 fF for the 40 mV a series loss resistor would drop
    network = [f"Llm vcc x {values['l_m'] * (1 + 1 / q**2)}", f"Rlm vcc x {w * values['l_m'] * (q + 1 / q)}",
               f"Rm vcc x {values['r_m']}", f"Cm x rfout {values['c_m']}",
               f"Rf rfout f1 {values['r_f']}", f"Lf f1 f2 {values['l_f']}",
               f"Rlf f2 f3 {w * values['l_f'] / q}", f"Cf f3 0 {values['c_f']}",
               f"Rshunt rfout 0 {start.R_SHUNT}", f"Ctaps rfout 0 {start.C_TAPS}", "Rload rfout 0 50",
               "Iout 0 rfout dc 0 ac 0"]
    circuit = swap(circuit, "Vx vcc x dc 0 ac 0", "\n".join(network))
    control = [".control", f"ac lin 1 {frequency} {frequency}", "let s21_re = real(2*v(rfout))",
               "let s21_im = imag(2*v(rfout))", "print s21_re s21_im", "alter vs ac = 0", "alter iout ac = 1",
               f"ac lin 1 {frequency} {frequency}", "let loaded_re = real(v(rfout))", "let loaded_im = imag(v(rfout))",
               "print loaded_re loaded_im", ".endc"]
    return circuit + "\n".join(control)


@pytest.mark.parametrize("frequency", [8e9, 12e9])
def test_hand_model_against_a_second_simulation(tmp_path, port, values, frequency):
    log = ngspice.run(equalizer_deck(values, frequency), tmp_path, "equalizer")
    s21 = figure(log, "s21_re") + 1j * figure(log, "s21_im")
    loaded = figure(log, "loaded_re") + 1j * figure(log, "loaded_im")
    z_out = 1 / (1 / loaded - 1 / 50)
    s22 = (z_out - 50) / (z_out + 50)

    hand = start.network(values, port)
    at = twoport.index(hand, frequency)
    assert abs(hand.s[at, 1, 0] - s21) <= 0.01 * abs(s21)
    assert abs(hand.s[at, 1, 1] - s22) <= 0.01


def test_committed_starting_points_give_their_stated_figures(port):
    for form, path in start.PARAMS.items():
        found = start.figures(start.network(start.read_params(path), port))
        header = path.read_text()
        assert f"{form} form" in header
        assert f"s21 at 12 GHz {found['s21_12g_db']:.2f} dB" in header
        assert f"slope {found['slope_db_per_ghz']:.3f} dB/GHz" in header
        assert f"worst s22 {found['s22_max_db']:.2f} dB" in header
        assert not start.failing(found, start.limits())


def test_paper_form_rules(port):
    choice = {"f_l": 7e9, "r_m": 175, "z_f": 35, "dominance": 2, "f_m": 12e9}
    values = start.elements(port, "paper", choice)
    assert values["r_f"] * values["r_m"] / (values["r_f"] + values["r_m"]) == pytest.approx(50.0)
    assert values["r_m"] > values["r_f"]
    assert 1 / (2 * math.pi * math.sqrt(values["l_f"] * values["c_f"])) == pytest.approx(7e9)
    assert 2 * math.pi * 7e9 * values["r_m"] * values["c_m"] == pytest.approx(2.0)
    assert 1 / (2 * math.pi * math.sqrt(values["l_m"] * start.x_capacitance(port, 12e9))) == pytest.approx(12e9)


@pytest.mark.parametrize("r_m", [100, 99.9])
def test_paper_form_refuses_r_m_at_or_under_twice_50_ohm(port, r_m):
    with pytest.raises(ValueError, match="paper form"):
        start.elements(port, "paper", {"f_l": 7e9, "r_m": r_m, "z_f": 35, "dominance": 2, "f_m": 12e9})


def test_unknown_form_fails(port):
    with pytest.raises(ValueError, match="no form"):
        start.elements(port, "nokind", {"f_l": 7e9, "r_m": 175, "z_f": 35, "dominance": 2, "f_m": 12e9})


def test_limits_come_from_the_specification():
    assert start.limits() == BOUNDS


@pytest.mark.parametrize("text, message", [
    ("[[spec]\nname = 's21_12g'\n", "no readable"),
    ("[[spec]]\nname = 's21_12g'\nmin = 8\n[[spec]]\nname = 'slope'\nmin = 0.7\n", "s22"),
    ("[[spec]]\nname = 's21_12g'\nmin = 8\nmax = 30\n[[spec]]\nname = 'slope'\nmin = 0.7\n"
     "[[spec]]\nname = 's22'\nmax = -10\n", "s21_12g"),
    ("kind = 'analog'\n", "no readable"),
])
def test_bad_limits_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(FigureError, match=message):
        start.limits(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(FigureError, match="no readable"):
        start.limits(tmp_path / "absent.toml")


@pytest.mark.parametrize("change, row", [
    ({"s21_12g_db": 7.99}, "s21_12g"),
    ({"slope_db_per_ghz": 0.699}, "slope"),
    ({"s22_max_db": -9.99}, "s22"),
])
def test_just_past_each_limit_fails_and_at_it_passes(change, row):
    assert start.failing(GOOD | change, BOUNDS) == [row]
    at = {name: float(round(value)) if name != "slope_db_per_ghz" else 0.7 for name, value in change.items()}
    assert start.failing(GOOD | at, BOUNDS) == []


def test_failing_lists_rows_in_the_specifications_order():
    assert start.failing(GOOD | {"s22_max_db": -5.0, "s21_12g_db": 3.0}, BOUNDS) == ["s21_12g", "s22"]


def test_objective_takes_the_worst_margin_in_both_orders():
    thin_gain = GOOD | {"s21_12g_db": 8.8, "s22_max_db": -14.0}
    thin_match = GOOD | {"s21_12g_db": 11.6, "s22_max_db": -11.0}
    assert start.objective(thin_gain, BOUNDS)[0] == pytest.approx(0.1)
    assert start.objective(thin_match, BOUNDS)[0] == pytest.approx(0.1)
    assert start.objective(thin_gain, BOUNDS) > start.objective(thin_match, BOUNDS)


def test_objective_gives_no_credit_for_gain_or_slope_past_their_aims():
    aimed = start.objective(GOOD | {"s22_max_db": -20.0}, BOUNDS)
    assert start.objective(GOOD | {"s22_max_db": -20.0, "s21_12g_db": 30.0}, BOUNDS)[0] == aimed[0]
    assert start.objective(GOOD | {"s22_max_db": -20.0, "slope_db_per_ghz": 1.6}, BOUNDS)[0] < aimed[0]


def test_margins_fail_on_a_figure_that_is_not_finite():
    with pytest.raises(FigureError, match="finite"):
        start.margins(GOOD | {"slope_db_per_ghz": math.nan}, BOUNDS)


def test_size_is_the_same_in_both_grid_orders(port):
    grid = {"f_l": (6.5e9, 7e9), "r_m": (175, 400), "z_f": (25,), "dominance": (2,), "f_m": (12e9, 13e9)}
    backward = {name: tuple(reversed(values)) for name, values in grid.items()}
    forward = start.size(port, "paper", BOUNDS, grid)
    assert start.size(port, "paper", BOUNDS, backward)["choice"] == forward["choice"]


def mu_minus_one_by_hand(values, frequency, shunt):
    """Review R1: with S12 S21 near zero mu is 1/|S22|, and 1/|S22| - 1 is twice the output's conductance in 50 ohm."""
    w = 2 * math.pi * frequency
    conductance = values["r_f"] * (w * values["c_f"]) ** 2 + (1 / shunt if shunt else 0)
    return 100 * conductance


@pytest.mark.parametrize("case", ["review", "start"])
def test_mu_at_100_mhz_with_and_without_the_shunt(port, values, case):
    if case == "review":
        w_l = 2 * math.pi * 6.5e9
        values = values | {"r_f": 70.0, "c_f": 0.4e-12, "l_f": 1 / (w_l**2 * 0.4e-12)}
    at = port.at(0.1e9)
    for shunt in (None, start.R_SHUNT):
        hand = start.network(values, port, shunt=shunt)
        mu = twoport.mu(hand)[at]
        assert mu == pytest.approx(1 / abs(hand.s[at, 1, 1]), rel=1e-9)
        assert mu - 1 == pytest.approx(mu_minus_one_by_hand(values, 0.1e9, shunt), rel=0.1)
    without = twoport.mu(start.network(values, port, shunt=None))[at]
    with_shunt = twoport.mu(start.network(values, port))[at]
    assert with_shunt > 1.001 and with_shunt > without
    if case == "review":
        assert without < 1.001


def test_variants_of_the_review(values):
    found = start.variants(values)
    assert found["r_m_tripled"]["r_m"] == 3 * values["r_m"]
    assert found["c_m_quarter"]["c_m"] == values["c_m"] / 4
    assert found["start"] == values


@pytest.mark.parametrize("text, message", [
    (".param l_m=0.45n\n", "no .param line"),
    (".param l_m=0.45x\n", "is not"),
    (".param l_m=\n", "is not"),
])
def test_bad_param_files_fail(tmp_path, text, message):
    path = tmp_path / "start.param"
    path.write_text(text)
    with pytest.raises(FigureError, match=message):
        start.read_params(path)


def test_param_suffixes_and_a_missing_file(tmp_path):
    path = tmp_path / "start.param"
    path.write_text(".param l_m=450p\n.param r_m=0.4k\n.param c_m=122f\n.param r_f=57\n.param l_f=0.61n\n"
                    ".param c_f=0.979p\n")
    read = start.read_params(path)
    assert read["l_m"] == pytest.approx(0.45e-9) and read["r_m"] == pytest.approx(400)
    with pytest.raises(FigureError, match="cannot be read"):
        start.read_params(tmp_path / "absent.param")
