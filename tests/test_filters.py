import math

import numpy as np
import pytest

from heslopecells.analysis import filters
from heslopecells.analysis import output_network

FREQUENCY = filters.frequency_grid()
W0 = 2 * math.pi * filters.F0
SMALL_GRIDS = {"a": {"r": (25, 50)}, "b": {"z_f": (50, 150)}, "c": {"z_m": (50,), "z_f": (50, 150), "r_f": (20,)},
               "d": {"z_m": (150,), "z_f": (50,), "r_f": (20,), "r_m": (100, 400)}}


def row(topology, slope, loss=1.0, s11=-15.0, s22=-15.0):
    return {"topology": topology, "slope_db_per_ghz": slope, "loss_12g_db": loss, "s11_max_db": s11, "s22_max_db": s22}


@pytest.mark.parametrize("topology, choice", [("b", {"z_f": 35}), ("c", {"z_m": 50, "z_f": 70, "r_f": 10}),
                                              ("d", {"z_m": 70, "z_f": 25, "r_f": 10, "r_m": 150})])
def test_every_pair_resonates_at_f0(topology, choice):
    values = filters.elements(topology, choice)
    assert 1 / math.sqrt(values["l_f"] * values["c_f"]) == pytest.approx(W0)
    if "l_m" in values:
        assert 1 / math.sqrt(values["l_m"] * values["c_m"]) == pytest.approx(W0)


def test_filter_a_by_hand():
    values = filters.elements("a", {"r": 50})
    network = filters.network("a", values, FREQUENCY)
    for frequency in (1e9, filters.F0, 12e9):
        z = 1 / (1 / 50 + 2j * math.pi * frequency * values["c"])
        expected = 20 * math.log10(abs(100 / (100 + z)))
        assert network.s_db[np.argmin(abs(FREQUENCY.f - frequency)), 1, 0] == pytest.approx(expected, abs=1e-6)


def test_filter_d_with_ideal_inductors_matches_the_output_equations():
    values = filters.elements("d", {"z_m": 70, "z_f": 50, "r_f": 20, "r_m": 150})
    network = filters.network("d", values, FREQUENCY, q=math.inf)
    at = np.argmin(abs(FREQUENCY.f - 10e9))
    assert network.z[at, 1, 1] == pytest.approx(output_network.z_out(values, 10e9), rel=1e-9)


def test_filter_c_is_d_without_r_m():
    values = filters.elements("d", {"z_m": 70, "z_f": 50, "r_f": 20, "r_m": 1e12})
    without = filters.network("c", {key: value for key, value in values.items() if key != "r_m"}, FREQUENCY)
    assert filters.network("d", values, FREQUENCY).s == pytest.approx(without.s, abs=1e-9)


def test_matched_limit_edges():
    assert filters.matched(row("a", 1.0, s11=-10.0, s22=-10.0))
    assert not filters.matched(row("a", 1.0, s22=-9.99))
    assert not filters.matched(row("a", 1.0, s11=-9.99))


def test_choose_in_both_orders():
    low, high = row("a", 0.5), row("d", 1.5)
    assert filters.choose([low, high]) == "d"
    assert filters.choose([high, low]) == "d"


def test_choose_skips_an_unmatched_larger_slope_in_both_orders():
    matched, unmatched = row("c", 0.5), row("b", 3.0, s11=-9.9)
    assert filters.choose([matched, unmatched]) == "c"
    assert filters.choose([unmatched, matched]) == "c"


def test_equal_slopes_go_to_the_lower_loss_in_both_orders():
    lossy, clean = row("d", 1.0, loss=3.0), row("c", 1.0, loss=1.0)
    assert filters.choose([lossy, clean]) == "c"
    assert filters.choose([clean, lossy]) == "c"


def test_choose_fails_when_nothing_is_matched():
    with pytest.raises(ValueError, match="no topology"):
        filters.choose([row("a", 1.0, s22=-9.0), row("b", 2.0, s11=-5.0)])


def test_unmatched_rows_rank_by_match_in_both_orders():
    worse, better = row("b", 3.0, s11=-5.0), row("a", 0.1, s11=-8.0)
    assert filters.better(better, worse) and not filters.better(worse, better)


@pytest.mark.parametrize("topology", "abcd")
def test_design_is_the_same_in_both_grid_orders(topology):
    grid = SMALL_GRIDS[topology]
    backward = {name: tuple(reversed(values)) for name, values in grid.items()}
    forward = filters.design(topology, frequency=FREQUENCY, grid=grid)
    assert filters.design(topology, frequency=FREQUENCY, grid=backward)["choice"] == forward["choice"]


def test_design_of_d_takes_the_matched_point():
    best = filters.design("d", frequency=FREQUENCY, grid=SMALL_GRIDS["d"])
    assert filters.matched(best) and best["choice"]["r_m"] == 100


def test_unknown_topology_fails():
    with pytest.raises(ValueError, match="no filter topology"):
        filters.elements("e", {"r": 50})
    with pytest.raises(ValueError, match="no filter topology"):
        filters.network("e", {}, FREQUENCY)
