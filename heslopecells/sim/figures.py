import math
import re

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                     r"no such vector|is not available|unable to open|undefined parameter|\bfailed!?\s*$", re.I)


class FigureError(ValueError):
    pass


def failures(text):
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


def figures(text):
    """Every 'name = number' line, as name (lower case) to its values; nan stands for a word that is no number."""
    found = {}
    for line in text.splitlines():
        if match := FIGURE.fullmatch(line):
            word = match[2]
            found.setdefault(match[1].lower(), []).append(float(word) if NUMBER.fullmatch(word) else math.nan)
    return found


def figure(text, name):
    """The one finite value printed under name, from a run that reported no failure."""
    if problems := failures(text):
        raise FigureError(f"the run failed: {problems[0]}")
    values = figures(text).get(name.lower())
    if not values:
        raise FigureError(f"no line '{name} = number' was printed")
    if len(values) > 1:
        raise FigureError(f"{name} was printed {len(values)} times")
    if not math.isfinite(values[0]):
        raise FigureError(f"{name} is not a finite number")
    return values[0]
