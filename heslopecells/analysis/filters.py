import argparse
import functools
import itertools
import math
import sys
from pathlib import Path

import numpy as np
import skrf
from skrf.media import DefinedGammaZ0

from ..sim import twoport
from ..sim.figures import FigureError

F0 = 7e9
Z0 = 50.0
Q_INDUCTOR = 10.0
MATCH_DB = -10.0

TOPOLOGIES = {
    "a": "series R in parallel with C, corner at f0",
    "b": "shunt series L-C resonator at f0",
    "c": "shunt L_M, series C_M, shunt R_F-L_F-C_F; both pairs resonate at f0",
    "d": "filter (c) with R_M across L_M",
}

# free values of each topology: resistors, and the characteristic impedance of each resonant pair
GRIDS = {
    "a": {"r": (10, 15, 25, 35, 50, 70, 100, 150, 200)},
    "b": {"z_f": (10, 15, 25, 35, 50, 70, 100, 150)},
    "c": {"z_m": (25, 35, 50, 70, 100, 150), "z_f": (15, 25, 35, 50, 70, 100, 150), "r_f": (2, 5, 10, 20, 35, 50, 70, 100)},
    "d": {"z_m": (25, 35, 50, 70, 100, 150), "z_f": (15, 25, 35, 50, 70, 100, 150), "r_f": (2, 5, 10, 20, 35, 50, 70, 100),
          "r_m": (50, 70, 100, 150, 250, 400)},
}


def inductor_ohm(inductance, frequency, q=Q_INDUCTOR):
    """Series impedance of an inductor at constant Q: w L (1/Q + j)."""
    w = 2 * np.pi * np.asarray(frequency, dtype=float)
    return w * inductance * (1 / q + 1j)


def frequency_grid(start=1e9, stop=40e9, step=0.1e9):
    points = int(round((stop - start) / step)) + 1
    return skrf.Frequency(start, stop, points, unit="Hz")


@functools.cache
def _grid(key):
    return skrf.Frequency(*key, unit="Hz")


def _key(frequency):
    return float(frequency.start), float(frequency.stop), int(frequency.npoints)


# parts are cached by value, since the design grids reuse each one many times
@functools.cache
def _part(kind, key, q, *values):
    frequency = _grid(key)
    medium = DefinedGammaZ0(frequency, z0_port=Z0)
    if kind == "parallel_rc":
        r, c = values
        return medium.resistor(1 / (1 / r + 1j * frequency.w * c))
    if kind == "series_c":
        return medium.capacitor(values[0])
    if kind == "notch":
        r, l, c = values
        chain = medium.resistor(inductor_ohm(l, frequency.f, q)) ** medium.capacitor(c) ** medium.short()
        if r:
            chain = medium.resistor(r) ** chain
        return medium.shunt(chain)
    if kind == "shunt_l":
        l, r = values
        node = medium.shunt(medium.resistor(inductor_ohm(l, frequency.f, q)) ** medium.short())
        return node ** medium.shunt_resistor(r) if r else node
    raise ValueError(f"no filter part {kind}")


def elements(topology, choice, f0=F0):
    """Element values of one topology from its free values, every pair resonant at f0."""
    w0 = 2 * math.pi * f0
    if topology not in TOPOLOGIES:
        raise ValueError(f"no filter topology {topology!r} (known: {', '.join(TOPOLOGIES)})")
    if topology == "a":
        return {"r": choice["r"], "c": 1 / (w0 * choice["r"])}
    values = {"l_f": choice["z_f"] / w0, "c_f": 1 / (w0 * choice["z_f"])}
    if topology in ("c", "d"):
        values |= {"l_m": choice["z_m"] / w0, "c_m": 1 / (w0 * choice["z_m"]), "r_f": choice["r_f"]}
    if topology == "d":
        values["r_m"] = choice["r_m"]
    return values


def network(topology, values, frequency, q=Q_INDUCTOR):
    """The filter as a two-port in scikit-rf, port 1 at the amplifier side, port 2 at RFOUT."""
    key = _key(frequency)
    if topology == "a":
        result = _part("parallel_rc", key, q, values["r"], values["c"])
    elif topology == "b":
        result = _part("notch", key, q, 0.0, values["l_f"], values["c_f"])
    elif topology in ("c", "d"):
        node = _part("shunt_l", key, q, values["l_m"], values.get("r_m", 0.0) if topology == "d" else 0.0)
        branch = _part("notch", key, q, values["r_f"], values["l_f"], values["c_f"])
        result = node ** _part("series_c", key, q, values["c_m"]) ** branch
    else:
        raise ValueError(f"no filter topology {topology!r} (known: {', '.join(TOPOLOGIES)})")
    result = result.copy()
    result.name = topology
    return result


def figures(two_port):
    """Slope over the band, loss at 12 GHz and the worst match in band."""
    return {"slope_db_per_ghz": twoport.slope_db_per_ghz(two_port),
            "loss_12g_db": -twoport.db_at(two_port, 1, 0, 12e9),
            "s11_max_db": twoport.worst_db(two_port, 0, 0),
            "s22_max_db": twoport.worst_db(two_port, 1, 1)}


def matched(row, limit=MATCH_DB):
    return row["s11_max_db"] <= limit and row["s22_max_db"] <= limit


def better(row, other, limit=MATCH_DB):
    """True when row beats other: matched first, then the larger slope, then the lower loss."""
    if matched(row, limit) != matched(other, limit):
        return matched(row, limit)
    if not matched(row, limit):
        return max(row["s11_max_db"], row["s22_max_db"]) < max(other["s11_max_db"], other["s22_max_db"])
    if row["slope_db_per_ghz"] != other["slope_db_per_ghz"]:
        return row["slope_db_per_ghz"] > other["slope_db_per_ghz"]
    return row["loss_12g_db"] < other["loss_12g_db"]


def design(topology, f0=F0, frequency=None, grid=None):
    """The grid point of one topology with the largest slope at S11 and S22 of -10 dB or less."""
    frequency = frequency or frequency_grid()
    grid = grid or GRIDS[topology]
    best = None
    for point in itertools.product(*grid.values()):
        choice = dict(zip(grid, point))
        values = elements(topology, choice, f0)
        row = {"topology": topology, "choice": choice, "values": values} | figures(network(topology, values, frequency))
        if best is None or better(row, best):
            best = row
    return best


def choose(rows, limit=MATCH_DB):
    """The topology with the largest slope among those matched to the limit in band."""
    candidates = [row for row in rows if matched(row, limit)]
    if not candidates:
        raise ValueError(f"no topology reaches S11 and S22 of {limit} dB or less in band")
    best = candidates[0]
    for row in candidates[1:]:
        if better(row, best, limit):
            best = row
    return best["topology"]


def compare(f0=F0):
    frequency = frequency_grid()
    return [design(topology, f0, frequency) for topology in TOPOLOGIES]


def table(rows):
    """The comparison as an RST list-table."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Filter", "     - Free values", "     - Slope (dB/GHz)", "     - Loss at 12 GHz (dB)",
             "     - Worst S11 (dB)", "     - Worst S22 (dB)"]
    for row in rows:
        choice = ", ".join(f"{name} {value:g}" for name, value in row["choice"].items())
        lines += [f"   * - ({row['topology']})", f"     - {choice}", f"     - {row['slope_db_per_ghz']:.2f}",
                  f"     - {row['loss_12g_db']:.2f}", f"     - {row['s11_max_db']:.1f}", f"     - {row['s22_max_db']:.1f}"]
    return "\n".join(lines)


def plot(rows, path):
    from . import plots

    frequency = frequency_grid()
    figure, (gain, match) = plots.panels()
    for row in rows:
        two_port = network(row["topology"], row["values"], frequency)
        label = f"({row['topology']})"
        gain.plot(frequency.f / 1e9, twoport.db(two_port, 1, 0), label=label)
        match.plot(frequency.f / 1e9, np.maximum(twoport.db(two_port, 0, 0), twoport.db(two_port, 1, 1)), label=label)
    gain.set_ylim(-20, 1)
    match.set_ylim(-40, 1)
    plots.finish(figure, ("S21 (dB)", "worse of S11 and S22 (dB)"),
                 "generated by make filter-plots (heslopecells.analysis.filters)", path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the four passive equalizer filters at one resonance and 50 ohm")
    parser.add_argument("--plot", help="write the S21 and match plot to this PNG")
    args = parser.parse_args(argv)
    try:
        rows = compare()
        print(table(rows))
        print(f"\nchosen: ({choose(rows)})")
        if args.plot:
            Path(args.plot).parent.mkdir(parents=True, exist_ok=True)
            plot(rows, args.plot)
    except (ValueError, FigureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
