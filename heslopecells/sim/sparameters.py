"""Post step of the equalizer's sp bench: figures from the Touchstone files that the deck writes with wrs2p, one for
each trim code. Gain, slope and match are read at code 8, and mu is the least over every code (design review, S1).

mu is the project's twoport.mu (Edwards-Sinsky); scikit-rf 2.3 gives Rollett's K (Network.stability) but no mu."""
import argparse
import sys
import warnings
from pathlib import Path

import numpy as np
import skrf

from . import twoport
from .figures import FigureError, report, run_file

FILE = "equalizer_code{code}.s2p"
CODES = 16
ROW_CODE = 8
SPAN = (0.1e9, 40e9)
LOWEST = 0.1e9
Z0 = 50.0


def read(path):
    """A two-port Touchstone file as wrs2p writes it: an option line, nine numbers a line, a whole last line, 50 ohm
    ports and an even, rising frequency grid."""
    text = path.read_text(errors="replace")
    rows = [row for line in text.splitlines() if (row := line.split("!")[0].split())]
    options = [row for row in rows if row[0].startswith("#")]
    data = [row for row in rows if not row[0].startswith("#")]
    if len(options) != 1:
        raise FigureError(f"{path} holds {len(options)} option lines ('# Hz S RI R 50'), not one")
    if not data or not text.endswith("\n"):
        raise FigureError(f"{path} is empty or cut off")
    if short := [row for row in data if len(row) != 9]:
        raise FigureError(f"{path} has a line of {len(short[0])} numbers, not 9: {' '.join(short[0])[:60]}")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    # scikit-rf raises many kinds on a garbled file
    except Exception as error:
        raise FigureError(f"{path} is no readable Touchstone file: {error}") from None
    if network.nports != 2 or not np.allclose(network.z0, Z0):
        raise FigureError(f"{path} is not a two-port referred to {Z0:g} ohm")
    step = np.diff(network.f)
    if step.size == 0 or not np.all(step > 0) or not np.allclose(step, step[0], rtol=1e-6, atol=0):
        raise FigureError(f"{path} has no even, rising frequency grid (a point is missing)")
    return network


def results(network):
    return {"s21_12g_db": twoport.db_at(network, 1, 0, 12e9),
            "slope_db_per_ghz": twoport.slope_db_per_ghz(network),
            "s11_max_db": twoport.worst_db(network, 0, 0),
            "s22_max_db": twoport.worst_db(network, 1, 1),
            "mu_min": twoport.least_mu(network, *SPAN),
            # design review, R1
            "mu_0g1": twoport.mu_at(network, LOWEST),
            "s22_0g1_db": twoport.db_at(network, 1, 1, LOWEST)}


def least_over_codes(values):
    """The least value and its code, from a list indexed by code; the first code wins a tie."""
    if not values:
        raise FigureError("no code to judge")
    code = min(range(len(values)), key=values.__getitem__)
    return values[code], code


def networks(folder, codes=CODES):
    """Every code's network, read from its own file; a missing or unreadable one fails."""
    return [read(Path(folder, FILE.format(code=code))) for code in range(codes)]


def code_results(found, row_code=ROW_CODE):
    """Figures of the rows at row_code, with mu_min the least over every code (mu_min_code8 at row_code alone)."""
    figures = results(found[row_code])
    figures["mu_min_code8"] = figures["mu_min"]
    least, code = least_over_codes([twoport.least_mu(network, *SPAN) for network in found])
    figures["mu_min"], figures["mu_min_code"] = least, code
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="S21, slope and match at code 8, and mu over every code, of the "
                                                 "equalizer's sp bench")
    parser.add_argument("--file", help="one Touchstone file, judged alone")
    parser.add_argument("--folder", help="folder of the code files (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    def produce():
        if args.file:
            return results(read(Path(args.file)))
        return code_results(networks(run_file(args.folder, ".", "--folder")))

    return report(produce, digits=9)


if __name__ == "__main__":
    sys.exit(main())
