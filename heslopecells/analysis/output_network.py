"""Output terminal of filter (d): node X (R_M, L_M, C_X to AC ground), C_M to RFOUT, R_F-L_F-C_F from RFOUT to ground."""
import functools
import math
import numbers

import numpy as np
import sympy

ELEMENTS = ("r_f", "l_f", "c_f", "r_m", "l_m", "c_m")
OPTIONAL = {"c_x": 0.0}
UNITS = {"r": "ohm", "l": "H", "c": "F"}

r_f, l_f, c_f, r_m, l_m, c_m, c_x, omega = sympy.symbols("R_F L_F C_F R_M L_M C_M C_X omega", positive=True)
SYMBOLS = {"r_f": r_f, "l_f": l_f, "c_f": c_f, "r_m": r_m, "l_m": l_m, "c_m": c_m, "c_x": c_x}


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


@functools.cache
def derivation():
    """The network's exact impedance and transfer, and equations (1) to (4) taken from them."""
    s = sympy.I * omega
    node_x = parallel(r_m, s * l_m, 1 / (s * c_x))
    branch = r_f + s * l_f + 1 / (s * c_f)
    z_out = parallel(branch, node_x + 1 / (s * c_m))
    transfer = branch / (branch + 1 / (s * c_m))

    # (1): at w_L the branch is R_F alone, and L_M resonates C_X
    notch = {l_f: 1 / (omega**2 * c_f), l_m: 1 / (omega**2 * c_x)}
    equation_1 = sympy.simplify(z_out.subs(notch))

    # (2): R_M and C_M dominate the imaginary parts
    real_1 = sympy.simplify(sympy.re(sympy.expand_complex(equation_1)))
    equation_2 = sympy.simplify(sympy.limit(real_1, c_m, sympy.oo))

    # (3) and (4): divider across C_M into an open RFOUT, and its limit well below w_L
    equation_3 = sympy.simplify(transfer)
    equation_4 = sympy.simplify(sympy.limit(transfer, omega, 0))
    return {"z_out": z_out, "transfer": transfer, "equation_1": equation_1, "real_1": real_1,
            "equation_2": equation_2, "equation_3": equation_3, "equation_4": equation_4}


@functools.cache
def _numeric(name):
    expression = derivation()[name]
    free = sorted(expression.free_symbols, key=lambda symbol: symbol.name)
    return [symbol.name.lower() for symbol in free], sympy.lambdify(free, expression, "numpy")


def _evaluate(name, checked, w):
    keys, function = _numeric(name)
    return function(*(w if key == "omega" else checked[key] for key in keys))


def check_values(values, names=ELEMENTS):
    """Element values as floats, each a positive finite number in ohm, H or F."""
    if not isinstance(values, dict):
        raise ValueError(f"element values must be a mapping of names to numbers, not {type(values).__name__}")
    checked = dict(OPTIONAL)
    for name in names:
        if name not in values:
            raise ValueError(f"element {name} is missing")
    for name, value in values.items():
        if name not in SYMBOLS:
            raise ValueError(f"{name} is no element of the output network (known: {', '.join(SYMBOLS)})")
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ValueError(f"element {name} = {value!r} is not a number in {UNITS[name[0]]}")
        if not math.isfinite(value) or value < 0 or (value == 0 and name not in OPTIONAL):
            raise ValueError(f"element {name} = {value!r} {UNITS[name[0]]} must be positive and finite")
        checked[name] = float(value)
    return checked


def check_frequency(frequency):
    """Frequencies in Hz as an array, each positive and finite."""
    if isinstance(frequency, (bool, str, bytes)):
        raise ValueError(f"frequency {frequency!r} is not a number in Hz")
    try:
        array = np.asarray(frequency, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"frequency {frequency!r} is not a number in Hz") from None
    if array.size == 0 or not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise ValueError(f"frequency {frequency!r} must be positive and finite, in Hz")
    return array


def _omega(frequency):
    return 2 * np.pi * check_frequency(frequency)


def notch_hz(values):
    """f_L, where the R_F-L_F-C_F branch is R_F alone."""
    checked = check_values(values, ("l_f", "c_f"))
    return 1 / (2 * math.pi * math.sqrt(checked["l_f"] * checked["c_f"]))


def z_out(values, frequency):
    """Impedance into RFOUT with node X driven by an ideal current source (port 1 open)."""
    return _evaluate("z_out", check_values(values), _omega(frequency))


def transfer(values, frequency):
    """V(RFOUT) / V(X) with RFOUT open."""
    return _evaluate("transfer", check_values(values), _omega(frequency))


def equation_1(values):
    """Z_out at f_L with L_M resonating C_X there: R_F (1 + j w R_M C_M) / (1 + j w C_M (R_F + R_M))."""
    checked = check_values(values)
    return complex(_evaluate("equation_1", checked, 2 * math.pi * notch_hz(checked)))


def equation_2(values):
    """Re{Z_out} at f_L when R_M and C_M dominate: R_F in parallel with R_M."""
    return float(_evaluate("equation_2", check_values(values, ("r_f", "r_m")), None))


def equation_3(values, frequency):
    """|V(RFOUT) / V(X)|: (R_F + 1/(j w C_F) + j w L_F) / (R_F + 1/(j w C_s) + j w L_F), C_s = C_F C_M / (C_F + C_M)."""
    return np.abs(_evaluate("equation_3", check_values(values), _omega(frequency)))


def equation_4_db(values):
    """Low-band limit of (3) in dB: 20 log(C_s / C_F), a loss, so never above 0 dB."""
    return 20 * math.log10(_evaluate("equation_4", check_values(values, ("c_f", "c_m")), None))
