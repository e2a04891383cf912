import argparse
import math
import os
import sys
from pathlib import Path

from .. import kit
from ..primitives import mos_mirror
from ..primitives.catalogue import CatalogueError, find
from .figures import FigureError, figure


def ratios(cell):
    """Unit counts of the named mirror, input branch first."""
    try:
        return find(cell, mos_mirror)[1]["ratios"]
    except CatalogueError as error:
        raise FigureError(str(error)) from None


def current(text, name):
    value = figure(text, name)
    if value <= 0:
        raise FigureError(f"{name} = {value!r} is not a current into the mirror")
    return value


def errors(text, cells):
    """Each output's ratio error in percent, from 'CELL_in_ua' and 'CELL_out<i>_ua' in the log."""
    found = {}
    for cell in cells:
        units = ratios(cell)
        reference = current(text, f"{cell}_in_ua")
        for index in range(1, len(units)):
            output = current(text, f"{cell}_out{index}_ua")
            error = 100 * ((output / reference) / (units[index] / units[0]) - 1)
            if not math.isfinite(error):
                raise FigureError(f"{cell} OUT{index} gave no finite ratio")
            found[f"{cell}_out{index}"] = error
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="mirror output ratios against their unit counts")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--log", help="ngspice log (default: run.log in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    log = args.log or (Path(os.environ["SIGNOFF_DIR"], "run.log") if os.environ.get("SIGNOFF_DIR") else None)
    try:
        if log is None:
            raise FigureError("give --log or set SIGNOFF_DIR")
        found = errors(Path(log).read_text(errors="replace"), args.cells)
    except (OSError, FigureError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for output, value in found.items():
        print(f"{output}_error_pct = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
