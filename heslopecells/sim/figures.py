import argparse
import math
import os
import re
import sys
from pathlib import Path

from ..primitives.catalogue import CatalogueError, find

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                     r"no such vector|is not available|unable to open|undefined parameter|\bfailed!?\s*$", re.I)
# ngspice goes on to the next homotopy after one of these; the warning stands unless a later homotopy completes
STEPPING = re.compile(r"^\s*warning:\s*(dynamic gmin|true gmin|gmin|source) stepping failed\s*$", re.I)
HOMOTOPY_END = re.compile(r"stepping (completed|failed)|simulation\(s\) aborted", re.I)


class FigureError(ValueError):
    pass


def rescued(lines, index):
    """A stepping warning whose next homotopy ends in 'completed'."""
    for later in lines[index + 1:]:
        if match := HOMOTOPY_END.search(later):
            return match[0].lower().endswith("completed")
    return False


def failures(text):
    lines = text.splitlines()
    return [line.strip() for index, line in enumerate(lines)
            if FAILURE.search(line) and not (STEPPING.match(line) and rescued(lines, index))]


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


def error_percent(simulated, design, quantity, unit):
    """A simulated value against its design value, in percent; a value that is not finite and positive fails."""
    if not math.isfinite(simulated) or simulated <= 0:
        raise FigureError(f"{simulated!r} {unit} is not a {quantity}")
    return 100 * (simulated / design - 1)


def signed_off(cell, module):
    """The catalogue's sizes of a signed-off cell of the given primitive."""
    try:
        return find(cell, module)[1]
    except CatalogueError as error:
        raise FigureError(str(error)) from None


def run_file(given, name, option="--log"):
    """The file given, or else name in the run's folder, $SIGNOFF_DIR."""
    if given:
        return Path(given)
    if not os.environ.get("SIGNOFF_DIR"):
        raise FigureError(f"give {option} or set SIGNOFF_DIR")
    return Path(os.environ["SIGNOFF_DIR"], name)


def print_figures(found, digits=6):
    """One 'name = number' line each; a value that is not finite fails before any is printed."""
    for name, value in found.items():
        if not math.isfinite(value):
            raise FigureError(f"{name} is not a finite number")
    for name, value in found.items():
        print(f"{name} = {value:.{digits}g}")


def report(produce, digits=6, failures=()):
    """Prints the figures that produce() returns; exits 1 with an error line when anything is missing or garbled."""
    try:
        print_figures(produce(), digits)
    except (OSError, FigureError, *failures) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def post_step(argv, description, errors, failures=()):
    """A bench's post step: reads the run's log, hands it with the named cells to errors(text, cells) and prints each
    result as NAME_error_pct."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--log", help="ngspice log (default: run.log in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    def produce():
        found = errors(run_file(args.log, "run.log").read_text(errors="replace"), args.cells)
        return {f"{name}_error_pct": value for name, value in found.items()}

    return report(produce, failures=failures)
