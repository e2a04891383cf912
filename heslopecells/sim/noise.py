"""Post step of the equalizer's noise bench: noise figure from the input-referred noise that the deck prints.

ngspice refers the 50 ohm source's own noise to the circuit temperature T, so S / (4 k T Rs) is the figure at a
source held at T; the standard figure refers the source to 290 K: F = 1 + (S / (4 k T Rs) - 1) T / 290 K."""
import argparse
import math
import os
import sys

from .figures import FigureError, figure, report, run_file

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
STANDARD = 290.0
SOURCE_OHM = 50.0
POINTS = ("8g", "10g", "12g")


def noise_figure_db(density, temp, source_ohm=SOURCE_OHM):
    """Standard noise figure in dB from the input-referred density in V^2/Hz at a circuit temperature in deg C."""
    kelvin = temp + KELVIN
    if not kelvin > 0:
        raise FigureError(f"{temp} C is below absolute zero")
    at_t = density / (4 * BOLTZMANN * kelvin * source_ohm)
    # below the source's own noise: a model gave negative noise
    if not at_t >= 1 - 1e-6:
        raise FigureError(f"input noise {density:g} V^2/Hz is below the source's own {density / at_t:g} V^2/Hz")
    return 10 * math.log10(1 + max(at_t - 1, 0) * kelvin / STANDARD)


def results(text, temp):
    return {f"nf_{point}_db": noise_figure_db(figure(text, f"inoise_{point}_v2hz"), temp) for point in POINTS}


def temperature(given):
    """--temp, or else SIGNOFF_TEMP, in deg C."""
    word = given if given is not None else os.environ.get("SIGNOFF_TEMP")
    if word is None or not word.strip():
        raise FigureError("give --temp or set SIGNOFF_TEMP")
    try:
        value = float(word)
    except ValueError:
        raise FigureError(f"temperature {word!r} is no number") from None
    if not math.isfinite(value):
        raise FigureError(f"temperature {word!r} is no number")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="noise figure of the equalizer's noise bench")
    parser.add_argument("--log", help="ngspice log (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--temp", help="circuit temperature in deg C (default: $SIGNOFF_TEMP)")
    args = parser.parse_args(argv)
    return report(lambda: results(run_file(args.log, "run.log").read_text(errors="replace"), temperature(args.temp)),
                  digits=9)


if __name__ == "__main__":
    sys.exit(main())
