import argparse
import math
import os
import sys
from pathlib import Path

from .. import kit
from ..primitives import cmim_array
from ..primitives.catalogue import CatalogueError, find
from .figures import FigureError, figure


def sizes(cell):
    """The signed-off sizes of the named cmim array."""
    try:
        return find(cell, cmim_array)[1]
    except CatalogueError as error:
        raise FigureError(str(error)) from None


def error_percent(simulated, design):
    if not math.isfinite(simulated) or simulated <= 0:
        raise FigureError(f"{simulated!r} fF is not a capacitance")
    return 100 * (simulated / design - 1)


def errors(text, cells):
    """Each capacitor's simulated capacitance ('CELL_PORT_ff = number' in the log, port in lower case) against
    design_ff, in percent, under the name CELL_PORT."""
    found = {}
    for cell in cells:
        for port, design in cmim_array.design_ff(**sizes(cell)).items():
            key = f"{cell}_{port.lower()}"
            found[key] = error_percent(figure(text, f"{key}_ff"), design)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="cmim array capacitance against its design value")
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
    for key, value in found.items():
        print(f"{key}_error_pct = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
