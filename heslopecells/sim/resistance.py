import argparse
import math
import os
import sys
from pathlib import Path

from .. import kit
from ..primitives import rppd_array
from ..primitives.catalogue import CatalogueError, find
from .figures import FigureError, figure


def sizes(cell):
    """The signed-off sizes of the named rppd array."""
    try:
        return find(cell, rppd_array)[1]
    except CatalogueError as error:
        raise FigureError(str(error)) from None


def error_percent(simulated, design):
    if not math.isfinite(simulated) or simulated <= 0:
        raise FigureError(f"{simulated!r} ohm is not a resistance")
    return 100 * (simulated / design - 1)


def errors(text, cells):
    """Each cell's simulated resistance ('CELL_ohm = number' in the log) against design_ohm, in percent."""
    return {cell: error_percent(figure(text, f"{cell}_ohm"), rppd_array.design_ohm(**sizes(cell))) for cell in cells}


def main(argv=None):
    parser = argparse.ArgumentParser(description="rppd array resistance against its design value")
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
    for cell, value in found.items():
        print(f"{cell}_error_pct = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
