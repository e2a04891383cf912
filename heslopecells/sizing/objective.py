"""The sizing study's objective: normalised margins of the specification's rows and of the calibration's needs, the
worst over the study's corners."""
import math
import tomllib
from pathlib import Path

from ..sim.figures import FigureError
from .space import ROOT

LIMITS = ROOT / "signoff" / "equalizer.limits.toml"

# a comfortable margin of each row, in the row's unit
SCALES = {"s21_12g": 2.0, "slope": 0.2, "s11": 3.0, "s22": 3.0, "nf_12g": 1.0, "mu": 0.05, "supply_current": 2.0,
          "vce": 0.05, "lv_voltage": 0.05, "trim_span": 0.1, "slope_code15": 0.2, "slope_step": 0.005, "p1db": 1.0}

# the calibration's target slope and the guard band that the study holds above it
CALIBRATION_TARGET = 0.7
GUARD_BAND = 0.2
COMPRESSION_DB = 1.0

STRETCH_WEIGHT = 0.25
TIE_WEIGHT = 0.05


def rows(path=LIMITS):
    """(binding, stretch) rows at the corners, each name to (figure, 'min' or 'max', limit)."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FigureError(f"{path}: no readable [[spec]] rows ({error})") from None
    binding, stretch = {}, {}
    for row in table.get("spec", []):
        if "samples" in row or "corners" in row:
            continue
        if ("min" in row) == ("max" in row):
            raise FigureError(f"{path}: row {row.get('name')} has no single min or max")
        sense = "min" if "min" in row else "max"
        entry = (row["figure"].split(".", 1)[1], sense, float(row[sense]))
        (stretch if row.get("stretch") else binding)[row["name"]] = entry
    if not binding:
        raise FigureError(f"{path} holds no binding row")
    return binding, stretch


def margin(value, sense, limit, scale):
    """Normalised margin, positive where the row is met."""
    if not math.isfinite(value):
        raise FigureError(f"{value} is not a finite figure")
    if sense == "min":
        return (value - limit) / scale
    if sense == "max":
        return (limit - value) / scale
    raise FigureError(f"sense {sense!r} is neither min nor max")


def corner_margins(found, binding, stretch):
    """Every margin of one corner's figures, as name to (margin, kind) with kind 'binding' or 'stretch'."""
    def get(name):
        if name not in found:
            raise FigureError(f"the trial printed no {name}")
        return found[name]

    margins = {}
    for name, (figure, sense, limit) in binding.items():
        margins[name] = (margin(get(figure), sense, limit, SCALES[name]), "binding")
    margins["slope_code15"] = (margin(get("slope_code15_db_per_ghz"), "min", CALIBRATION_TARGET + GUARD_BAND,
                                      SCALES["slope_code15"]), "binding")
    margins["slope_step"] = (margin(get("slope_step_min_db_per_ghz"), "min", 0.0, SCALES["slope_step"]), "binding")
    for name, (figure, sense, limit) in stretch.items():
        if name == "p1db":
            # compression at the row's level stands in for the 1 dB point
            margins[name] = (margin(get("compression_db"), "max", COMPRESSION_DB, SCALES[name]), "stretch")
        else:
            margins[name] = (margin(get(figure), sense, limit, SCALES[name]), "stretch")
    return margins


def worst(by_corner):
    """Each margin's least over the corners, as name to (margin, corner, kind); the first corner wins a tie."""
    if not by_corner:
        raise FigureError("no corner to judge")
    found = {}
    for corner, margins in by_corner.items():
        for name, (value, kind) in margins.items():
            if name not in found or value < found[name][0]:
                found[name] = (value, corner, kind)
    return found


def least(found, kind):
    """(margin, name, corner) of the least margin of a kind; the first name wins a tie."""
    chosen = [(value, name, corner) for name, (value, corner, each) in found.items() if each == kind]
    if not chosen:
        raise FigureError(f"no {kind} margin")
    return min(chosen, key=lambda item: item[0])


def score(found):
    """The worst binding margin, plus the worst stretch shortfall at a lower weight, plus a small share of the mean
    binding margin (each capped at 1) that tells apart points of the same worst margin."""
    binding = least(found, "binding")[0]
    stretch = min(least(found, "stretch")[0], 0.0)
    capped = [min(value, 1.0) for value, _, kind in found.values() if kind == "binding"]
    return binding + STRETCH_WEIGHT * stretch + TIE_WEIGHT * sum(capped) / len(capped)


def evaluate(figures_by_corner, limits=LIMITS):
    """The score and the worst margin of every row from each corner's figures."""
    binding, stretch = rows(limits)
    found = worst({corner: corner_margins(found, binding, stretch) for corner, found in figures_by_corner.items()})
    return score(found), found
