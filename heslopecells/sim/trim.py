"""Post step of the equalizer's trim bench: the slope at each trim code, read from the sp bench's code files, with the
span from the lowest code to the highest and the smallest step between neighbouring codes."""
import argparse
import math
import sys

from . import sparameters, twoport
from .figures import FigureError, report, run_file


def steps(slopes):
    return [later - earlier for earlier, later in zip(slopes, slopes[1:])]


def table_figures(slopes):
    """Span, smallest and largest step (each with the code it ends at) from the slope of every code in order."""
    if len(slopes) < 2:
        raise FigureError(f"{len(slopes)} codes give no step")
    if not all(math.isfinite(slope) for slope in slopes):
        raise FigureError("a code's slope is not a finite number")
    rise = steps(slopes)
    _, smallest = sparameters.least_over_codes(rise)
    largest = max(range(len(rise)), key=rise.__getitem__)
    found = {f"slope_code{code}_db_per_ghz": slope for code, slope in enumerate(slopes)}
    found |= {"slope_span_db_per_ghz": slopes[-1] - slopes[0],
              "slope_step_min_db_per_ghz": rise[smallest], "slope_step_min_code": smallest + 1,
              "slope_step_max_db_per_ghz": rise[largest], "slope_step_max_code": largest + 1}
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="slope against the trim code, from the sp bench's code files")
    parser.add_argument("--folder", help="folder of the code files (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    def produce():
        found = sparameters.networks(run_file(args.folder, ".", "--folder"))
        return table_figures([twoport.slope_db_per_ghz(network) for network in found])

    return report(produce, digits=9)


if __name__ == "__main__":
    sys.exit(main())
