import math

import numpy as np
import pytest
import skrf
import sympy
from skrf.media import DefinedGammaZ0

from heslopecells.analysis import output_network as network
from heslopecells.analysis.output_network import c_f, c_m, l_f, omega, r_f, r_m

F_L = 7e9
W_L = 2 * math.pi * F_L
C_X = 0.4e-12
VALUES = {"r_f": 70.0, "l_f": 50 / W_L, "c_f": 1 / (50 * W_L), "r_m": 175.0, "l_m": 1 / (W_L**2 * C_X),
          "c_m": 0.5e-12, "c_x": C_X}


def reference(values, frequency):
    """The same network cascaded in scikit-rf, port 1 at X and port 2 at RFOUT."""
    medium = DefinedGammaZ0(skrf.Frequency(frequency, frequency, 1, unit="Hz"), z0_port=50)
    node = (medium.shunt_resistor(values["r_m"]) ** medium.shunt_inductor(values["l_m"])
            ** medium.shunt_capacitor(values["c_x"]))
    branch = medium.shunt(medium.resistor(values["r_f"]) ** medium.inductor(values["l_f"])
                          ** medium.capacitor(values["c_f"]) ** medium.short())
    return node ** medium.capacitor(values["c_m"]) ** branch


def z22(values, frequency):
    return complex(reference(values, frequency).z[0, 1, 1])


def open_transfer(values, frequency):
    z = reference(values, frequency).z[0]
    return complex(z[1, 0] / z[0, 0])


def test_derived_forms():
    derived = network.derivation()
    j = sympy.I
    assert sympy.simplify(derived["equation_1"] - r_f * (1 + j * omega * r_m * c_m) / (1 + j * omega * c_m * (r_f + r_m))) == 0
    assert sympy.simplify(derived["equation_2"] - r_f * r_m / (r_f + r_m)) == 0
    series = c_f * c_m / (c_f + c_m)
    printed_3 = (r_f + 1 / (j * omega * c_f) + j * omega * l_f) / (r_f + 1 / (j * omega * series) + j * omega * l_f)
    assert sympy.simplify(derived["equation_3"] - printed_3) == 0
    assert sympy.simplify(derived["equation_4"] - series / c_f) == 0


def test_exact_impedance_against_scikit_rf():
    for frequency in (2e9, F_L, 10e9, 12e9):
        assert network.z_out(VALUES, frequency) == pytest.approx(z22(VALUES, frequency), rel=1e-9)


def test_equation_1_at_the_notch_against_scikit_rf():
    assert network.notch_hz(VALUES) == pytest.approx(F_L)
    exact = z22(VALUES, F_L)
    assert abs(network.equation_1(VALUES) - exact) <= 0.01 * abs(exact)


def test_printed_denominator_is_a_sum_not_a_parallel():
    exact = z22(VALUES, F_L)
    rf, rm, cm = VALUES["r_f"], VALUES["r_m"], VALUES["c_m"]
    literal = rf * (1 + 1j * W_L * rm * cm) / (1 + 1j * W_L * cm * (rf * rm / (rf + rm)))
    assert abs(literal - exact) > 0.1 * abs(exact)


def test_equation_2_is_the_real_part_when_c_m_dominates():
    values = VALUES | {"c_m": 2e-12}
    assert W_L * values["c_m"] * (values["r_f"] + values["r_m"]) > 20
    assert network.equation_2(values) == pytest.approx(50.0)
    assert network.equation_2(values) == pytest.approx(z22(values, F_L).real, rel=0.01)


def test_equation_2_fails_where_c_m_does_not_dominate():
    values = VALUES | {"c_m": 0.05e-12}
    assert abs(network.equation_2(values) - z22(values, F_L).real) > 0.2 * network.equation_2(values)


def test_equation_3_against_scikit_rf():
    for frequency in (3e9, 10e9):
        assert network.equation_3(VALUES, frequency) == pytest.approx(abs(open_transfer(VALUES, frequency)), rel=1e-9)
        assert network.transfer(VALUES, frequency) == pytest.approx(open_transfer(VALUES, frequency), rel=1e-9)


def test_equation_4_well_below_the_notch_against_scikit_rf():
    simulated = 20 * math.log10(abs(open_transfer(VALUES, F_L / 20)))
    assert network.equation_4_db(VALUES) == pytest.approx(simulated, abs=0.1)
    assert network.equation_4_db(VALUES) < 0


def test_printed_capacitor_parallel_means_series():
    simulated = 20 * math.log10(abs(open_transfer(VALUES, F_L / 20)))
    literal = 20 * math.log10((VALUES["c_f"] + VALUES["c_m"]) / VALUES["c_f"])
    assert literal > 0 > simulated


def test_equation_4_halves_with_c_m_in_both_orders():
    small, large = VALUES | {"c_m": 0.2e-12}, VALUES | {"c_m": 0.8e-12}
    assert network.equation_4_db(small) < network.equation_4_db(large) < 0


@pytest.mark.parametrize("change, message", [
    ({"r_f": None}, "missing"),
    ({"c_m": -0.5e-12}, "positive"),
    ({"l_f": 0.0}, "positive"),
    ({"r_m": math.nan}, "positive"),
    ({"c_f": math.inf}, "positive"),
    ({"l_m": "0.5n"}, "not a number"),
    ({"r_f": True}, "not a number"),
    ({"c_x": -1e-15}, "positive"),
    ({"r_x": 10.0}, "no element"),
])
def test_bad_element_values_fail(change, message):
    values = {name: value for name, value in (VALUES | change).items() if value is not None}
    with pytest.raises(ValueError, match=message):
        network.z_out(values, 10e9)


def test_smallest_positive_value_passes_and_zero_c_x_is_allowed():
    assert np.isfinite(network.z_out(VALUES | {"r_f": 1e-12, "c_x": 0.0}, 10e9))


@pytest.mark.parametrize("frequency", [0.0, -1e9, math.nan, "10G", [], True])
def test_bad_frequencies_fail(frequency):
    with pytest.raises(ValueError, match="frequency"):
        network.z_out(VALUES, frequency)


def test_values_must_be_a_mapping():
    with pytest.raises(ValueError, match="mapping"):
        network.z_out(list(VALUES.values()), 10e9)
