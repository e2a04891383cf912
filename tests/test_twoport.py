import numpy as np
import pytest
import skrf
from skrf.media import DefinedGammaZ0

from heslopecells.sim import twoport
from heslopecells.sim.figures import FigureError

FREQUENCY = skrf.Frequency(0.1, 40, 400, unit="GHz")


def build(s11=1e-9, s12=1e-9, s21=0.5, s22=1e-9):
    s = np.zeros((FREQUENCY.npoints, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    return skrf.Network(frequency=FREQUENCY, s=s, z0=50)


def rising(low_db, high_db):
    network = build()
    network.s[:, 1, 0] = 10 ** (np.interp(FREQUENCY.f, [8e9, 12e9], [low_db, high_db]) / 20)
    return network


def test_slope_in_both_orders():
    assert twoport.slope_db_per_ghz(rising(10.0, 14.0)) == pytest.approx(1.0)
    assert twoport.slope_db_per_ghz(rising(14.0, 10.0)) == pytest.approx(-1.0)


def test_worst_picks_the_largest_in_both_orders():
    for first, second in ((0.1, 0.3), (0.3, 0.1)):
        network = build()
        network.s[:, 1, 1] = np.where(FREQUENCY.f < 10e9, first, second)
        assert twoport.worst_db(network, 1, 1) == pytest.approx(20 * np.log10(0.3))


def test_worst_ignores_points_outside_the_band():
    network = build(s22=0.1)
    network.s[twoport.index(network, 12.1e9), 1, 1] = 0.9
    network.s[twoport.index(network, 7.9e9), 1, 1] = 0.9
    assert twoport.worst_db(network, 1, 1) == pytest.approx(-20.0)


def test_bow_of_a_straight_line_and_of_a_bump():
    assert twoport.bow_db(rising(10.0, 14.0)) == pytest.approx(0.0, abs=1e-9)
    for bump in (1.0, -1.0):
        network = rising(10.0, 14.0)
        network.s[twoport.index(network, 10e9), 1, 0] *= 10 ** (bump / 20)
        assert twoport.bow_db(network) == pytest.approx(1.0)


def test_mu_of_a_matched_pad_by_hand():
    pad = build(s12=0.5**0.5, s21=0.5**0.5)
    assert twoport.mu(pad) == pytest.approx(np.full(FREQUENCY.npoints, 2.0))


def test_mu_of_a_unilateral_two_port_is_one_over_s22():
    network = build(s11=0.9 * np.exp(1j), s21=3.0, s22=0.6 * np.exp(-2j))
    assert twoport.mu(network) == pytest.approx(np.full(FREQUENCY.npoints, 1 / 0.6))


def test_mu_agrees_with_rollett_on_passive_and_active_networks():
    medium = DefinedGammaZ0(FREQUENCY, z0_port=50)
    passive = medium.shunt_resistor(300) ** medium.resistor(20) ** medium.inductor(1e-9) ** medium.shunt_resistor(300)
    unstable = build(s11=0.8, s12=0.3, s21=4.0, s22=0.7)
    for network in (passive, unstable):
        stable = (network.stability > 1) & (np.abs(np.linalg.det(network.s)) < 1)
        assert np.array_equal(twoport.mu(network) > 1, stable)
    assert np.all(twoport.mu(passive) > 1) and np.all(twoport.mu(unstable) < 1)


def test_off_grid_frequency_fails():
    with pytest.raises(FigureError, match="grid"):
        twoport.db_at(build(), 1, 0, 8.05e9)


def test_mu_is_one_where_a_source_can_short_the_only_loss():
    medium = DefinedGammaZ0(FREQUENCY, z0_port=50)
    network = medium.shunt_resistor(200) ** medium.inductor(1e-9) ** medium.shunt_capacitor(0.3e-12)
    assert twoport.mu(network) == pytest.approx(np.ones(FREQUENCY.npoints), abs=1e-9)


def test_bad_networks_fail():
    broken = build()
    broken.s[3, 1, 0] = np.nan
    with pytest.raises(FigureError, match="finite"):
        twoport.slope_db_per_ghz(broken)
    with pytest.raises(FigureError, match="two-port"):
        twoport.mu(DefinedGammaZ0(FREQUENCY).short())
    with pytest.raises(FigureError, match="two-port"):
        twoport.mu(np.zeros((3, 2, 2)))
