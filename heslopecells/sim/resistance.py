import argparse
import math
import os
import sys
from pathlib import Path

from .. import kit
from ..build import PRIMITIVES
from ..primitives import rppd_array
from .figures import FigureError, figure


def sizes(cell):
    """The sizes that heslopecells.build draws the named rppd array with."""
    for module, chosen in PRIMITIVES:
        if module is rppd_array and rppd_array.name(**chosen) == cell:
            return chosen
    raise FigureError(f"{cell} is no rppd array that heslopecells.build draws")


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
