import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit
from ..sim import ngspice, twoport
from ..sim.figures import NUMBER, FigureError, figure

BENCH = Path(__file__).resolve().parents[2] / "benches" / "cascode_port.sp"
PARTS = ["HBT", "MOSlv"]
COLUMNS = {"gm.dat": ("frequency", "gm_re", "gm_im", "s11_re", "s11_im"),
           "port.dat": ("frequency", "yq2_re", "yq2_im", "ybank_re", "ybank_im")}
TEMP = re.compile(r"^Doing analysis at TEMP = (\S+) and TNOM", re.M)


@dataclass(frozen=True, eq=False)
class Port:
    frequency: np.ndarray
    gm: np.ndarray
    s11: np.ndarray
    y_q2: np.ndarray
    y_bank: np.ndarray
    ic1_ma: float
    vce1_v: float
    vce2_v: float
    temp: float

    def at(self, frequency):
        return twoport.grid_index(self.frequency, frequency, "the port")


def capacitance(y, frequency):
    return np.imag(y) / (2 * np.pi * frequency)


def conductance(y):
    return np.real(y)


def header(temp=27, process="tt", hbt="typ"):
    """Title, model groups and run settings that go in front of a bench body."""
    return ["* cascode port", *ngspice.models(PARTS, process=process, hbt=hbt), f".temp {temp}", ".option seed=1",
            ".param vdd=2.5"]


def deck(temp=27, process="tt", hbt="typ"):
    return "\n".join([*header(temp, process, hbt), ngspice.body(BENCH)])


def simulate(folder, temp=27, process="tt", hbt="typ"):
    """Runs the cascode port bench in folder and reads its figures."""
    folder = Path(folder)

    # stale tables from an earlier run in this folder must not be read as this run's
    for name in COLUMNS:
        (folder / name).unlink(missing_ok=True)

    log = ngspice.run(deck(temp, process, hbt), folder, "port")
    return read(folder, log)


def table(path):
    """The rows of a wrdata file, whose header must name exactly the columns the bench writes."""
    columns = COLUMNS[path.name]
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FigureError(f"{path}: cannot be read ({error.strerror or error})") from None
    if not lines or lines[0].split() != list(columns):
        found = " ".join(lines[0].split()) if lines else "nothing"
        raise FigureError(f"{path} line 1: header is '{found}', not '{' '.join(columns)}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(columns):
            raise FigureError(f"{path} line {number}: {len(words)} values where {len(columns)} are due")
        for word in words:
            if not NUMBER.fullmatch(word):
                raise FigureError(f"{path} line {number}: '{word}' is not a number")
            if not math.isfinite(float(word)):
                raise FigureError(f"{path} line {number}: '{word}' is not finite")
        rows.append([float(word) for word in words])

    if len(rows) < 2:
        raise FigureError(f"{path}: {len(rows)} rows, at least 2 are needed")
    values = np.array(rows)
    falling = np.flatnonzero(np.diff(values[:, 0]) <= 0)
    if falling.size:
        raise FigureError(f"{path} line {falling[0] + 3}: frequency does not rise")
    return values


def read(folder, log):
    """A finished run's figures: the op lines from its log and the sweeps from gm.dat and port.dat."""
    folder = Path(folder)
    ic1_ma, vce1_v, vce2_v = (figure(log, name) for name in ("ic1_ma", "vce1_v", "vce2_v"))

    temps = {float(word) if NUMBER.fullmatch(word) else math.nan for word in TEMP.findall(log)}
    if len(temps) != 1 or not all(math.isfinite(temp) for temp in temps):
        raise FigureError(f"the log gives no single temperature for its analyses ({sorted(temps) or 'none'})")

    gm, port = (table(folder / name) for name in COLUMNS)
    if len(gm) != len(port):
        raise FigureError(f"{folder / 'gm.dat'} has {len(gm)} rows and {folder / 'port.dat'} {len(port)}")
    unequal = np.flatnonzero(gm[:, 0] != port[:, 0])
    if unequal.size:
        row = unequal[0]
        raise FigureError(f"line {row + 2}: {folder / 'gm.dat'} is at {gm[row, 0]:.10g} Hz but "
                          f"{folder / 'port.dat'} at {port[row, 0]:.10g} Hz")

    arrays = [gm[:, 0], gm[:, 1] + 1j * gm[:, 2], gm[:, 3] + 1j * gm[:, 4], port[:, 1] + 1j * port[:, 2],
              port[:, 3] + 1j * port[:, 4]]
    for array in arrays:
        array.flags.writeable = False
    return Port(*arrays, ic1_ma=ic1_ma, vce1_v=vce1_v, vce2_v=vce2_v, temp=temps.pop())


def summary(port):
    """The figures main prints, by name."""
    q2, bank, low, high = port.at(10e9), port.at(12e9), port.at(8e9), port.at(12e9)
    if not conductance(port.y_bank[bank]) > 0:
        raise FigureError(f"the bank's conductance at 12 GHz is {conductance(port.y_bank[bank]):g} S, so it has no Q")
    if not abs(port.gm[low]) > 0 or not abs(port.gm[high]) > 0:
        raise FigureError("gm is zero at 8 or 12 GHz")

    return {
        "ic1_ma": port.ic1_ma,
        "vce1_v": port.vce1_v,
        "vce2_v": port.vce2_v,
        "c_q2_ff": 1e15 * capacitance(port.y_q2[q2], port.frequency[q2]),
        "g_q2_ms": 1e3 * conductance(port.y_q2[q2]),
        "c_bank_ff": 1e15 * capacitance(port.y_bank[bank], port.frequency[bank]),
        "q_bank": np.imag(port.y_bank[bank]) / conductance(port.y_bank[bank]),
        "gm_8g_ms": 1e3 * abs(port.gm[low]),
        "gm_12g_ms": 1e3 * abs(port.gm[high]),
        "gm_slope_db_per_ghz": 20 * math.log10(abs(port.gm[high]) / abs(port.gm[low])) / 4,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Norton figures of the cascode core at node X")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--process", default="tt")
    parser.add_argument("--hbt", default="typ")
    args = parser.parse_args(argv)
    try:
        found = summary(simulate(args.out, args.temp, args.process, args.hbt))
    except (OSError, subprocess.SubprocessError, FigureError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
