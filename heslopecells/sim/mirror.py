import math
import sys

from .. import kit
from ..primitives import mos_mirror
from .figures import FigureError, figure, post_step, signed_off


def ratios(cell):
    """Unit counts of the named mirror, input branch first."""
    return signed_off(cell, mos_mirror)["ratios"]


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
    return post_step(argv, "mirror output ratios against their unit counts", errors, (kit.KitError,))


if __name__ == "__main__":
    sys.exit(main())
