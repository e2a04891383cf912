import argparse
import cmath
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from .. import kit
from . import ngspice
from .figures import FigureError, figure, report

FREQUENCY = 12e9
VCC_V = 2.5
VGS_V = -0.4
PORT_OHM = 50
UNIT = "sg13_lv_pmos w=20u l=0.13u ng=10 rfmode=1"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
METHODS = ("ac", "sp")
S_NAMES = [f"s_{row}_{column}" for row in (1, 2) for column in (1, 2)]


def deck(method, vgs=VGS_V, temp=27, process="tt"):
    """One bank unit with drain and source as X at VCC, the gate G at VCC + vgs and the n-well on VCC. The ac deck
    drives X with 1 V and prints Y = I/V. The sp deck puts 50 ohm ports on X and G and prints the S matrix."""
    if method not in METHODS:
        raise FigureError(f"no method {method}; use {' or '.join(METHODS)}")
    gate_v = f"{VCC_V + vgs:.6g}"
    lines = [f"* varactor unit by {method}", *ngspice.models(["MOSlv"], process=process), f".temp {temp}",
             ".option seed=1", f"vvcc vcc 0 {VCC_V}",
             # kit pmos order is d g s b
             f"xunit x g x vcc {UNIT}"]
    sweep = f"lin 1 {FREQUENCY:g} {FREQUENCY:g}"
    if method == "ac":
        lines += [f"vx x 0 dc {VCC_V} ac 1", f"vg g 0 {gate_v}", ".control", f"ac {sweep}",
                  "let y_re = real(-i(vx))", "let y_im = imag(-i(vx))", "print y_re y_im"]
    else:
        # sp needs two ports, so the gate's bias source is port 2 and Y11 is taken with G at AC ground
        lines += [f"vx x 0 dc {VCC_V} ac 1 portnum 1 z0 {PORT_OHM}",
                  f"vg g 0 dc {gate_v} ac 0 portnum 2 z0 {PORT_OHM}", ".control", f"sp {sweep}"]
        lines += [f"let {name}_{part} = {part}({name})" for name in S_NAMES for part in ("real", "imag")]
        lines.append("print " + " ".join(f"{name}_{part}" for name in S_NAMES for part in ("real", "imag")))
    return "\n".join([*lines, ".endc"])


def admittance(log, method):
    """Y at X with G at AC ground, from the log of deck(method)."""
    if method == "ac":
        return complex(figure(log, "y_re"), figure(log, "y_im"))
    s = np.array([complex(figure(log, f"{name}_real"), figure(log, f"{name}_imag")) for name in S_NAMES])
    s = s.reshape(2, 2)
    y = (np.eye(2) - s) @ np.linalg.inv(np.eye(2) + s) / PORT_OHM
    return complex(y[0, 0])


def unit(y, frequency=FREQUENCY):
    """C in fF and Q of an admittance; one that is not a lossy capacitor fails."""
    if not cmath.isfinite(y):
        raise FigureError(f"Y = {y} is not finite")
    if y.imag <= 0 or y.real <= 0:
        raise FigureError(f"Y = {y.real:.4g} + {y.imag:.4g}j S is no lossy capacitor")
    return y.imag / (2 * math.pi * frequency) * 1e15, y.imag / y.real


def simulate(folder, method="ac", vgs=VGS_V, temp=27, process="tt"):
    """C in fF and Q of one unit at 12 GHz, run by method in its own folder under folder."""
    log = ngspice.run(deck(method, vgs, temp, process), Path(folder) / method, "varactor")
    return unit(admittance(log, method))


def main(argv=None):
    parser = argparse.ArgumentParser(description="C and Q at 12 GHz of one trim varactor unit")
    parser.add_argument("--vgs", type=float, default=VGS_V, help="gate to drain and source in V")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--process", choices=PROCESSES, default="tt")
    parser.add_argument("--method", choices=METHODS, default="ac")
    parser.add_argument("--run", default="build/varactor", help="run folder")
    args = parser.parse_args(argv)

    def produce():
        if not math.isfinite(args.vgs) or not math.isfinite(args.temp):
            raise FigureError("--vgs and --temp must be numbers")
        c_ff, q = simulate(args.run, args.method, args.vgs, args.temp, args.process)
        return {"c_ff": c_ff, "q": q}

    return report(produce, failures=(kit.KitError, subprocess.TimeoutExpired))


if __name__ == "__main__":
    sys.exit(main())
