"""The sizing study's search space and the rules that turn one point into the .param values of the equalizer."""
import bisect
import functools
import math
import re
from pathlib import Path

from scipy import optimize

from .. import drawable
from ..models import inductor as inductor_model
from ..primitives import cmim_array, rppd_array
from ..primitives import inductor as inductor_primitive
from ..sim.soa import cards

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "cells" / "equalizer.spice"

SPACING = 2.1
D_STEP = 10.0
D_MOST = 300.0
INDUCTORS = ("lch", "lb", "lm", "lf")

# ranges; resistors and capacitors on a log scale, ic1_ma in 0.1 mA steps
INTEGERS = {"q1_nx": (9, 10), "q2_nx": (8, 10)}
FLOATS = {"ic1_ma": (10.5, 12.5), "r_f": (20.0, 32.0), "r_m": (68.0, 100.0), "c_m_ff": (170.0, 245.0),
          "c_f_ff": (550.0, 800.0)}
INDUCTANCE_NH = {"lch": (1.05, 1.45), "lb": (0.95, 1.35), "lm": (0.26, 0.38), "lf": (0.95, 1.35)}
# sets whose self-resonance falls under this are left out
LEAST_RESONANCE_HZ = 20e9
TURNS = {"lch": (2, 3), "lb": (2, 3), "lm": (1, 2), "lf": (2, 3)}
WIDTHS = (4.0, 6.0, 8.0)

# bias loop: R_SEN of 12 rppd 20 x 4 um, R_T2 of one rppd 2 x 128.6 um, and the drop on R_T1 that centres
# I_C1's corner spread at 10.7 mA (the comparator's current in the divider adds the rest)
VCC = 2.5
SENSE = (20.0, 4.0, 12)
DIVIDER_LOW = (2.0, 128.6)
DIVIDER_TOP_W = 10.0
HAND_IC1_MA = 10.7
HAND_DIVIDER_MV = 43.90
CIN_RESONANCE_HZ = 6.50e9

PARAM_LINE = re.compile(r"^\.param\s", re.I)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\S+)")


class SpaceError(ValueError):
    pass


def suggest(trial):
    """One point of the space from an Optuna trial."""
    point = {name: trial.suggest_int(name, low, high) for name, (low, high) in INTEGERS.items()}
    point["ic1_ma"] = trial.suggest_float("ic1_ma", *FLOATS["ic1_ma"], step=0.1)
    point |= {name: trial.suggest_float(name, low, high, log=True) for name, (low, high) in FLOATS.items()
              if name != "ic1_ma"}
    for name in INDUCTORS:
        point[f"{name}_set"] = trial.suggest_categorical(f"{name}_set", families(name))
        point[f"{name}_u"] = trial.suggest_float(f"{name}_u", 0.0, 1.0)
    return point


def label(turns, w):
    return f"{int(turns)}x{w:g}"


def family(text):
    """(turns, width um) of a label such as '2x6'."""
    match = re.fullmatch(r"(\d+)x(\d+(?:\.\d+)?)", str(text))
    if not match:
        raise SpaceError(f"{text!r} is no inductor family 'TURNSxWIDTH'")
    return int(match[1]), float(match[2])


def window(name, turns, w):
    """The inductances (nH) that the family draws inside the inductor's window; empty where low > high."""
    _, values = curve(float(w), int(turns))
    low, high = INDUCTANCE_NH[name]
    return max(low, values[0]), min(high, values[-1])


@functools.cache
def families(name):
    """The turns and widths whose drawn range meets the inductor's window, as labels."""
    found = []
    for turns in TURNS[name]:
        for w in WIDTHS:
            try:
                low, high = window(name, turns, w)
            except SpaceError:
                continue
            if high > low * 1.05:
                found.append(label(turns, w))
    if not found:
        raise SpaceError(f"no turns and width draw {name} inside its window")
    return tuple(found)


def target_nh(name, point):
    """The inductance of a point's inductor: its family's window on a log scale at the point's fraction u."""
    turns, w = family(point[f"{name}_set"])
    low, high = window(name, turns, w)
    return low * (high / low) ** point[f"{name}_u"]


# inductor sets

@functools.cache
def least_d(w, nr_r):
    return math.ceil(inductor_primitive.minimum_d(w, SPACING, nr_r) - 1e-9)


@functools.cache
def _model(w, d, nr_r):
    return inductor_model.model(w, SPACING, d, nr_r)


def inductance_nh(w, d, nr_r):
    """Low-frequency inductance of the set's drawing (Greenhouse), which rises with d."""
    return _model(w, d, nr_r).l_greenhouse * 1e9


@functools.cache
def curve(w, nr_r):
    """Inductance against d (whole um) from the kit's least d up, every D_STEP um, while the set resonates above
    LEAST_RESONANCE_HZ."""
    start = least_d(w, nr_r)
    ds = [float(start)] + [float(d) for d in range(int(math.ceil(start / D_STEP) * D_STEP), int(D_MOST) + 1,
                                                   int(D_STEP)) if d > start]
    kept = []
    for d in ds:
        if _model(w, d, nr_r).resonance() < LEAST_RESONANCE_HZ:
            break
        kept.append(d)
    if len(kept) < 2:
        raise SpaceError(f"w {w:g} um with {nr_r} turns resonates under {LEAST_RESONANCE_HZ / 1e9:g} GHz at its "
                         "least d")
    return kept, [inductance_nh(w, d, nr_r) for d in kept]


def inductor_set(w, nr_r, target_nh):
    """The set (w, s, d, nr_r) of the given width and turns whose d, a whole um, gives the inductance nearest the
    target; a target outside what the kit's PCell draws from its least d to D_MOST fails."""
    ds, values = curve(float(w), int(nr_r))
    if not values[0] <= target_nh <= values[-1]:
        raise SpaceError(f"{target_nh:.3f} nH is outside {values[0]:.3f} to {values[-1]:.3f} nH, what w {w:g} um "
                         f"with {nr_r} turns draws from d {ds[0]:g} to {ds[-1]:g} um")
    at = max(1, bisect.bisect_left(values, target_nh))
    fraction = (target_nh - values[at - 1]) / (values[at] - values[at - 1])
    rough = ds[at - 1] + fraction * (ds[at] - ds[at - 1])
    candidates = {max(ds[0], math.floor(rough)), max(ds[0], math.ceil(rough))}
    d = min(sorted(candidates), key=lambda each: abs(inductance_nh(float(w), each, int(nr_r)) - target_nh))
    if _model(float(w), d, int(nr_r)).resonance() < LEAST_RESONANCE_HZ:
        raise SpaceError(f"w {w:g} um, d {d:g} um with {nr_r} turns resonates under {LEAST_RESONANCE_HZ / 1e9:g} GHz")
    inductor_primitive.check(float(w), SPACING, d, int(nr_r))
    return (float(w), SPACING, float(d), int(nr_r))


# resistors and capacitors

def _grid(value, step=0.01):
    return round(round(value / step) * step, 3)


def rppd_length(ohm, w, m=1):
    """Segment length (um, on the 0.01 um grid) of m parallel rppd segments of width w that give ohm, by the rppd
    primitive's own segment value, which is linear in length."""
    least = float(rppd_array.kit.rules()["rppd_minL"].rstrip("u"))
    head = rppd_array.segment_ohm(w, 0.0)
    length = _grid((ohm * m - head) / (rppd_array.segment_ohm(w, 1.0) - head))
    if length < least:
        raise SpaceError(f"{ohm:.1f} ohm as {m} rppd of w {w:g} um needs l {length:g} um, under the kit's {least:g} um")
    return length


def parallel_count(ohm, w, least=2):
    """The fewest parallel segments, at least `least`, that reach ohm at the kit's shortest rppd."""
    shortest = rppd_array.segment_ohm(w, float(rppd_array.kit.rules()["rppd_minL"].rstrip("u")))
    return max(least, math.ceil(shortest / ohm - 1e-9))


def cmim_side(farad, m=2):
    """Side (um, 0.01 um grid) of m square cmim units that give farad, by the cmim primitive's own unit value."""
    least = cmim_array._value("cmim_minLW") * 1e6
    target = farad * 1e15
    if m * cmim_array.unit_ff(least, least) > target:
        raise SpaceError(f"{target:.1f} fF as {m} cmim units needs a side under the kit's {least:g} um")
    side = optimize.brentq(lambda each: m * cmim_array.unit_ff(each, each) - target, least, 1e3)
    return _grid(side)


# the rules

def values(point):
    """The .param values (numbers in SI units, whole counts as int) of the point, by the rules of the Sizing
    document."""
    found = {"q1_nx": int(point["q1_nx"]), "q2_nx": int(point["q2_nx"]), "ic1_design": point["ic1_ma"] * 1e-3}
    for name in INDUCTORS:
        turns, w = family(point[f"{name}_set"])
        w, s, d, turns = inductor_set(w, turns, target_nh(name, point))
        found |= {f"{name}_w": w * 1e-6, f"{name}_s": s * 1e-6, f"{name}_d": d * 1e-6, f"{name}_n": turns}

    # c_in holds the hand match's resonance with l_ch
    l_ch = _model(found["lch_w"] * 1e6, found["lch_d"] * 1e6, found["lch_n"]).inductance()
    found["cin_side"] = cmim_side(1 / ((2 * math.pi * CIN_RESONANCE_HZ) ** 2 * l_ch)) * 1e-6

    found["rm_l"] = rppd_length(point["r_m"], 2.0, 2) * 1e-6
    found["rm_n"] = 2
    found["rf_n"] = parallel_count(point["r_f"], 4.0)
    found["rf_l"] = rppd_length(point["r_f"], 4.0, found["rf_n"]) * 1e-6
    found["cm_side"] = cmim_side(point["c_m_ff"] * 1e-15) * 1e-6
    found["cf_side"] = cmim_side(point["c_f_ff"] * 1e-15) * 1e-6

    # bias: R_T1's drop follows I_C1 on R_SEN
    found["rt1_l"] = rppd_length(divider_top_ohm(point["ic1_ma"]), DIVIDER_TOP_W) * 1e-6
    return found


def sense_ohm():
    w, l, m = SENSE
    return rppd_array.segment_ohm(w, l) / m


def divider_top_ohm(ic1_ma):
    """R_T1 whose share of VCC is the hand drop plus the change of I_C1's drop on R_SEN."""
    drop_v = (HAND_DIVIDER_MV + (ic1_ma - HAND_IC1_MA) * sense_ohm()) * 1e-3
    return rppd_array.segment_ohm(*DIVIDER_LOW) * drop_v / (VCC - drop_v)


LENGTHS = ("_l", "_w", "_s", "_d", "_side")


def spice_number(name, value):
    """A .param value as the netlist writes it: counts bare, lengths in um, currents in mA."""
    if isinstance(value, int):
        return str(value)
    if name.endswith(LENGTHS):
        return f"{round(value * 1e6, 3):g}u"
    if name == "ic1_design":
        return f"{round(value * 1e3, 3):g}m"
    return f"{value:.6g}"


def rewrite(text, found):
    """The netlist with each named .param value replaced; a name that no .param line holds fails."""
    seen = set()

    def replace(match):
        name = match[1].lower()
        if name not in found:
            return match[0]
        seen.add(name)
        return f"{match[1]}={spice_number(name, found[name])}"

    lines = [ASSIGNMENT.sub(replace, line) if PARAM_LINE.match(line) else line for line in text.splitlines()]
    if missing := sorted(set(found) - seen):
        raise SpaceError(f"the netlist holds no .param line for {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def netlist_values(text):
    """Every .param of a netlist as a number in SI units, by name in lower case."""
    try:
        return drawable.parameters(cards(text))
    except drawable.NetlistError as error:
        raise SpaceError(str(error)) from None


def point_of(text):
    """The search point of a netlist's .param lines, the inverse of values() up to rounding."""
    number = netlist_values(text)
    try:
        point = {"q1_nx": int(number["q1_nx"]), "q2_nx": int(number["q2_nx"]), "ic1_ma": number["ic1_design"] * 1e3}
        for name in INDUCTORS:
            w, d = round(number[f"{name}_w"] * 1e6, 3), round(number[f"{name}_d"] * 1e6, 3)
            turns = int(number[f"{name}_n"])
            low, high = window(name, turns, w)
            position = math.log(inductance_nh(w, d, turns) / low) / math.log(high / low)
            point |= {f"{name}_set": label(turns, w), f"{name}_u": position}
        point["r_m"] = rppd_array.segment_ohm(2.0, number["rm_l"] * 1e6) / number["rm_n"]
        point["r_f"] = rppd_array.segment_ohm(4.0, number["rf_l"] * 1e6) / number["rf_n"]
        point["c_m_ff"] = 2 * cmim_array.unit_ff(number["cm_side"] * 1e6, number["cm_side"] * 1e6)
        point["c_f_ff"] = 2 * cmim_array.unit_ff(number["cf_side"] * 1e6, number["cf_side"] * 1e6)
    except KeyError as error:
        raise SpaceError(f"the netlist has no .param {error.args[0]}") from None
    return point


def inside(point):
    """Names of the point's values that lie outside the search space."""
    outside = [name for name, (low, high) in {**INTEGERS, **FLOATS}.items() if not low <= point[name] <= high]
    for name in INDUCTORS:
        if point[f"{name}_set"] not in families(name) or not 0 <= point[f"{name}_u"] <= 1:
            outside.append(name)
    return outside
