import argparse
import itertools
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import skrf

from .. import kit
from ..sim import twoport
from ..sim.figures import FigureError
from . import amplifier
from .filters import Q_INDUCTOR, inductor_ohm
from .output_network import check_values

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "equalizer.limits.toml"
PARAMS = {"paper": ROOT / "cells" / "equalizer_start.param", "notch": ROOT / "cells" / "equalizer_start_notch.param"}
ROWS = {"s21_12g": "s21_12g_db", "slope": "slope_db_per_ghz", "s22": "s22_max_db"}
Z0 = 50.0
R_SHUNT = 2000.0
C_TAPS = 27e-15

# paper form: R_F in parallel with R_M is 50 ohm at f_L; notch form: a few ohm of R_F under the band
FORMS = {
    "paper": {"f_l": (5.5e9, 6e9, 6.5e9, 7e9, 7.5e9), "r_m": (125, 150, 175, 250, 400, 700, 1000),
              "z_f": (10, 15, 25, 35, 50), "dominance": (1, 1.5, 2, 3), "f_m": (11e9, 12e9, 13e9, 14e9)},
    "notch": {"f_l": (5.5e9, 6e9, 6.5e9, 7e9), "r_m": (70, 100, 150, 200, 300), "r_f": (1, 2, 5, 10, 20),
              "z_f": (35, 50, 70, 100, 150), "dominance": (1, 2, 3, 5), "f_m": (11e9, 12e9, 13e9, 14e9, 15e9)},
}
ROUNDING = {"r": 1.0, "l": 10e-12, "c": 1e-15}
NAMES = ("l_m", "r_m", "c_m", "r_f", "l_f", "c_f")
SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
PARAM = re.compile(r"\.param\s+(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)", re.I)

# the slope is aimed at 1.2 dB/GHz to leave 0.5 dB/GHz on each side for corners and trim, and gain above
# 12 dB at 12 GHz earns nothing, because it is traded for input compression
SLOPE_AIM = 1.2
GAIN_CREDIT_DB = 12.0


def limits(path=LIMITS):
    """Bounds of the rows the hand model predicts, from the specification's locked file."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise FigureError(f"{path}: no readable [[spec]] rows ({error})") from None
    found = {}
    for name in ROWS:
        if name not in rows or ("min" in rows[name]) == ("max" in rows[name]):
            raise FigureError(f"{path}: row {name} is missing or has no single min or max")
        found[name] = ("min", float(rows[name]["min"])) if "min" in rows[name] else ("max", float(rows[name]["max"]))
    return found


def x_capacitance(port, frequency):
    """Q2's collector and the trim bank together at node X."""
    at = port.at(frequency)
    return amplifier.capacitance(port.y_q2[at] + port.y_bank[at], port.frequency[at])


def elements(port, form, choice):
    """Element values from one set of design choices, by the hand rules of the chosen form."""
    w_l = 2 * math.pi * choice["f_l"]
    r_m = float(choice["r_m"])
    if form == "paper":
        if r_m <= 2 * Z0:
            raise ValueError(f"R_M = {r_m} ohm gives R_F >= R_M, outside the paper form")
        r_f = Z0 * r_m / (r_m - Z0)
    elif form == "notch":
        r_f = float(choice["r_f"])
    else:
        raise ValueError(f"no form {form!r} (known: {', '.join(FORMS)})")
    values = {"r_f": r_f, "l_f": choice["z_f"] / w_l, "c_f": 1 / (w_l * choice["z_f"]), "r_m": r_m,
              "c_m": choice["dominance"] / (w_l * r_m)}
    values["l_m"] = 1 / ((2 * math.pi * choice["f_m"]) ** 2 * x_capacitance(port, choice["f_m"]))
    return check_values(values)


def rounded(values):
    return {name: round(value / ROUNDING[name[0]]) * ROUNDING[name[0]] for name, value in values.items() if name != "c_x"}


def network(values, port, shunt=R_SHUNT, taps=C_TAPS, q=Q_INDUCTOR):
    """The hand equalizer: the core's Norton current into X, the output network and a 50 ohm load.

    S11 is the core's with X at AC ground and S12 is taken as zero."""
    values = check_values(values)
    f = port.frequency
    jw = 2j * np.pi * f
    node_x = port.y_q2 + port.y_bank + 1 / inductor_ohm(values["l_m"], f, q) + 1 / values["r_m"]
    coupling = 1 / (jw * values["c_m"])
    node_out = 1 / (values["r_f"] + inductor_ohm(values["l_f"], f, q) + 1 / (jw * values["c_f"])) + jw * taps
    if shunt:
        node_out = node_out + 1 / shunt
    determinant = node_x + node_out + node_x * node_out * coupling
    z21 = 1 / determinant
    z22 = (1 + node_x * coupling) / determinant
    s = np.zeros((len(f), 2, 2), dtype=complex)
    s[:, 0, 0] = port.s11
    s[:, 1, 0] = 2 * port.gm * z21 * Z0 / (Z0 + z22)
    s[:, 1, 1] = (z22 - Z0) / (z22 + Z0)
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=Z0, name="hand equalizer")


def figures(two_port):
    peak = int(np.argmax(twoport.db(two_port, 1, 0)))
    return {"s21_12g_db": twoport.db_at(two_port, 1, 0, 12e9), "s21_peak_ghz": two_port.f[peak] / 1e9,
            "s21_peak_db": float(twoport.db(two_port, 1, 0)[peak]), "slope_db_per_ghz": twoport.slope_db_per_ghz(two_port),
            "s22_max_db": twoport.worst_db(two_port, 1, 1), "bow_db": twoport.bow_db(two_port)}


def margins(found, bounds):
    """Each row's margin as a fraction of its limit, positive where it is met."""
    result = {}
    for row, (kind, limit) in bounds.items():
        value = found[ROWS[row]]
        if not math.isfinite(value):
            raise FigureError(f"{ROWS[row]} is not finite")
        result[row] = (value - limit if kind == "min" else limit - value) / abs(limit)
    return result


def failing(found, bounds):
    """The rows the hand model predicts to fail, in the specification's order."""
    return [row for row, margin in margins(found, bounds).items() if margin < 0]


def objective(found, bounds):
    """Worst margin of the hand sizing, then the s22 margin and the slope's nearness to its aim, for ties."""
    margin = margins(found, bounds)
    kind, gain_limit = bounds["s21_12g"]
    margin["s21_12g"] = min(margin["s21_12g"], (GAIN_CREDIT_DB - gain_limit) / abs(gain_limit))
    kind, slope_limit = bounds["slope"]
    margin["slope"] = min(margin["slope"], (2 * SLOPE_AIM - slope_limit - found["slope_db_per_ghz"]) / abs(slope_limit))
    return min(margin.values()), margin["s22"], -abs(found["slope_db_per_ghz"] - SLOPE_AIM)


def size(port, form="paper", bounds=None, grid=None):
    """The grid point of a form with the best objective, its values and figures, and the least bow with margin."""
    bounds = bounds or limits()
    grid = grid or FORMS[form]
    best = None
    least_bow = math.inf
    for point in itertools.product(*grid.values()):
        choice = dict(zip(grid, point))
        values = rounded(elements(port, form, choice))
        found = figures(network(values, port))
        score = objective(found, bounds)
        if score[0] >= 0:
            least_bow = min(least_bow, found["bow_db"])
        if best is None or score > best["score"]:
            best = {"form": form, "choice": choice, "values": values, "figures": found, "score": score}
    return best | {"least_bow_db": least_bow}


def variants(values):
    """The review's planted faults and filter (c), applied to a sized network."""
    without_r_m = values | {"r_m": 1e12}
    return {"start": values, "r_m_tripled": values | {"r_m": 3 * values["r_m"]},
            "c_m_quarter": values | {"c_m": values["c_m"] / 4}, "r_m_removed": without_r_m}


def param_text(result, port):
    values = result["values"]
    at = port.at(10e9)
    lines = [f"* equalizer output network, hand starting point in the {result['form']} form",
             "* generated by python -m heslopecells.analysis.starting_point; edit the generator, not this file",
             f"* core at tt and {port.temp:g} C: ic1 {port.ic1_ma:.2f} mA, "
             f"Q2 collector {1e15 * amplifier.capacitance(port.y_q2[at], 10e9):.1f} fF and trim bank "
             f"{1e15 * amplifier.capacitance(port.y_bank[at], 10e9):.0f} fF at 10 GHz",
             f"* hand figures: s21 at 12 GHz {result['figures']['s21_12g_db']:.2f} dB, slope "
             f"{result['figures']['slope_db_per_ghz']:.3f} dB/GHz, worst s22 {result['figures']['s22_max_db']:.2f} dB, "
             f"bow {result['figures']['bow_db']:.2f} dB"]
    units = {"r": "", "l": "n", "c": "p"}
    scale = {"r": 1, "l": 1e9, "c": 1e12}
    for name in NAMES:
        lines.append(f".param {name}={values[name] * scale[name[0]]:.4g}{units[name[0]]}")
    lines.append(f".param r_shunt={R_SHUNT:g}")
    return "\n".join(lines) + "\n"


def read_params(path=PARAMS["paper"], names=NAMES):
    """The output network's values from the .param lines of a netlist, in ohm, H and F."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FigureError(f"{path}: cannot be read ({error.strerror or error})") from None
    found = {}
    for number, line in enumerate(lines, start=1):
        if not line.lower().startswith(".param"):
            continue
        match = PARAM.fullmatch(line.strip())
        if not match:
            raise FigureError(f"{path} line {number}: '{line.strip()}' is not '.param name=number[suffix]'")
        found[match[1].lower()] = float(match[2]) * SUFFIXES[match[3].lower()]
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"{path}: no .param line for {', '.join(missing)}")
    return {name: found[name] for name in names}


def plot(results, port, path):
    from . import plots

    figure, (gain, match) = plots.panels()
    ghz = port.frequency / 1e9
    for form, result in results.items():
        two_port = network(result["values"], port)
        gain.plot(ghz, twoport.db(two_port, 1, 0), label=f"{form} form")
        match.plot(ghz, twoport.db(two_port, 1, 1), label=f"{form} form")
    for axes in (gain, match):
        axes.set_xlim(0, 20)
    gain.set_ylim(-20, 25)
    match.set_ylim(-30, 0)
    plots.finish(figure, ("S21 (dB)", "S22 (dB)"),
                 "generated by make starting-point (heslopecells.analysis.starting_point)", path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="hand sizing of the equalizer's output network")
    parser.add_argument("--run", default="build/study/port", help="run folder of the cascode port bench")
    parser.add_argument("--write", action="store_true", help="write the starting points into cells/")
    parser.add_argument("--plot", help="write the hand S21 and S22 of both forms to this PNG")
    args = parser.parse_args(argv)
    try:
        port = amplifier.simulate(args.run)
        bounds = limits()
        print(f"core: ic1 {port.ic1_ma:.2f} mA, gm slope "
              f"{amplifier.summary(port)['gm_slope_db_per_ghz']:.3f} dB/GHz")
        results = {form: size(port, form, bounds) for form in FORMS}
        for form, result in results.items():
            print(f"\n{form}: choice {result['choice']}; least bow with no margin negative "
                  f"{result['least_bow_db']:.2f} dB")
            for name, value in result["values"].items():
                print(f"  {name} = {value:.4g}")
            for name, values in variants(result["values"]).items():
                found = figures(network(values, port))
                text = ", ".join(f"{key} {value:.3f}" for key, value in found.items())
                print(f"  {name}: {text}; fails: {', '.join(failing(found, bounds)) or 'none'}")
        if args.write:
            for form, path in PARAMS.items():
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(param_text(results[form], port))
                print(f"wrote {path.relative_to(ROOT)}")
        if args.plot:
            Path(args.plot).parent.mkdir(parents=True, exist_ok=True)
            plot(results, port, args.plot)
    except (OSError, subprocess.SubprocessError, ValueError, FigureError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
