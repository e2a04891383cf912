"""Post step of the equalizer's p1db bench: the input-referred 1 dB compression point from the power sweep that the
deck writes (p1db_sweep.txt in the run's folder: a line per level, available input power and output fundamental
power in dBm, levels rising; lines from '#' are comments).

The small-signal gain is the gain at the lowest level, and the lowest SMALL_LEVELS levels must agree within
SMALL_SPREAD_DB, or else the sweep does not start small-signal. The 1 dB point is where the gain first falls
COMPRESSION_DB below it, interpolated linearly in dB between the two levels that bracket it, which must lie at most
BRACKET_DB apart; a sweep that never falls that far fails. op1db is the output power there, ip1db + gain_ss - 1 dB."""
import argparse
import math
import sys

from .figures import NUMBER, FigureError, report, run_file

FILE = "p1db_sweep.txt"
COMPRESSION_DB = 1.0
BRACKET_DB = 1.0
SMALL_LEVELS = 3
SMALL_SPREAD_DB = 0.05


def value(word):
    """A number as ngspice prints it, nan and inf included; None for a garbled word."""
    if NUMBER.fullmatch(word):
        return float(word)
    return float(word) if word.lower().lstrip("+-") in ("nan", "inf", "infinity") else None


def parse(text, where="the sweep"):
    """(available dBm, output dBm) a level, from lines of two finite numbers with strictly rising levels."""
    sweep = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        values = [value(word) for word in words]
        if len(words) != 2 or None in values:
            raise FigureError(f"{where} line {number} is not two numbers (dBm in, dBm out): {line.strip()[:60]!r}")
        level, out = values
        if not (math.isfinite(level) and math.isfinite(out)):
            raise FigureError(f"{where} line {number} holds a number that is not finite: {line.strip()[:60]!r}")
        if sweep and level == sweep[-1][0]:
            raise FigureError(f"{where} line {number} repeats the level {level:g} dBm")
        if sweep and level < sweep[-1][0]:
            raise FigureError(f"{where} line {number}: level {level:g} dBm follows {sweep[-1][0]:g} dBm; "
                              "levels must rise")
        sweep.append((level, out))
    if len(sweep) <= SMALL_LEVELS:
        raise FigureError(f"{where} holds {len(sweep)} levels; it needs more than the {SMALL_LEVELS} small-signal ones")
    return sweep


def compression(sweep, drop=COMPRESSION_DB):
    """(input dBm, small-signal gain dB) where the gain first falls drop dB below the gain at the lowest level."""
    levels = [level for level, _ in sweep]
    gains = [out - level for level, out in sweep]
    small = gains[:SMALL_LEVELS]
    if max(small) - min(small) > SMALL_SPREAD_DB:
        raise FigureError(f"the sweep does not start small-signal: the gain over the lowest {SMALL_LEVELS} levels "
                          f"({levels[0]:g} to {levels[SMALL_LEVELS - 1]:g} dBm) spans "
                          f"{max(small) - min(small):.3f} dB, more than {SMALL_SPREAD_DB:g} dB")
    target = gains[0] - drop
    for k in range(1, len(sweep)):
        if gains[k] <= target:
            if levels[k] - levels[k - 1] > BRACKET_DB + 1e-9:
                raise FigureError(f"the 1 dB point lies between {levels[k - 1]:g} and {levels[k]:g} dBm, more than "
                                  f"{BRACKET_DB:g} dB apart")
            fraction = (gains[k - 1] - target) / (gains[k - 1] - gains[k])
            return levels[k - 1] + fraction * (levels[k] - levels[k - 1]), gains[0]
    raise FigureError(f"the gain never falls {drop:g} dB below its small-signal {gains[0]:.3f} dB: at most "
                      f"{gains[0] - min(gains):.3f} dB below, up to {levels[-1]:g} dBm")


def results(sweep):
    ip1db, gain = compression(sweep)
    return {"ip1db_dbm": ip1db, "gain_ss_db": gain, "op1db_dbm": ip1db + gain - COMPRESSION_DB}


def main(argv=None):
    parser = argparse.ArgumentParser(description="1 dB compression point of the equalizer's p1db bench")
    parser.add_argument("--file", help=f"power sweep (default: {FILE} in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    def produce():
        path = run_file(args.file, FILE, "--file")
        return results(parse(path.read_text(errors="replace"), str(path)))

    return report(produce)


if __name__ == "__main__":
    sys.exit(main())
