"""Loop gain of the equalizer's bias loop at the specification's corners, and the loop's response in time to the
supply's start-up and to a step on it.

The loop is broken at the wire from M_O's drain (net lod) into R_DO by Middlebrook's double injection. A series
voltage source and a shunt current source, both of zero DC value, sit at the break and are driven one at a time in
two ac runs, so the operating point is that of the closed loop and the loading of both sides is exact. With
Tv = -v(lod)/v(lod_break) from the voltage run and Ti = -i_lod/i_break from the current run (i_lod flows out of the
lod side into the junction and i_break on into R_DO), the loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2). The sweep starts
at 1 Hz, far below the dominant pole, so its first point gives the DC loop gain.

The break is not placed at M_O's gate, because C_C spans it. The gate wire then carries the local loop of M_O, C_C
and R_DO as well, whose gain of about gm R_DO (1.7 mS into 4.4 kohm at tt, 17 dB) lasts from 20 MHz to a few hundred
MHz and hides the bias loop's own crossing. A gate is a capacitive load, and the gate's 0.26 pF at tt is only a
tenth of the draft's C_C of 2.7 pF (cc_side 30 um), but leaving it off is no small error there. With that C_C, a
break by a 1 GH inductor and a 1 F capacitor reads |T| of 3 dB at 10 GHz and finds no unity crossing in the sweep,
where the double injection at the same wire crosses at 0.8 GHz. Voltage injection alone at lod is no better, since
neither side is of high impedance against the other (at tt it reads 18 dB high at 1 kHz)."""
import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .. import kit
from ..sim import ngspice
from ..sim.figures import FigureError
from ..sizing import trial

ROOT = Path(__file__).resolve().parents[2]
INDUCTORS = ROOT / "models" / "inductor2.spice"
RUN = Path("build/bias_loop")
MINUTES = 5

# instance, terminal index and net of each break
SITES = {"rdo": ("XRDO", 0, "lod"), "gate": ("XMO", 1, "lob")}
SWEEP = "dec 40 1 10e9"
VOLTAGE_RUN = "voltage.dat"
CURRENT_RUN = "current.dat"
DC_PHASE_DEG = 5.0

RAMP = 1e-6
STEP_AT = 5e-6
STEP = 10e-3
EDGE = 10e-9
STOP = 20e-6
BAND = 0.02
TRANSIENT_CORNER = "tt"
COLLECTOR = "@q.xdut.xq1a.qnpn13g2[ic] + @q.xdut.xq1b.qnpn13g2[ic]"

OP_BENCH = ROOT / "benches" / "op.sp"


def broken(text, instance, pin, net):
    """A copy of a netlist in which terminal pin (from 0) of instance leaves net for a new net, NET_break, with the
    double injection's sources, Vbreak in series and Ibreak into net, placed after the instance."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines)
             if [word.lower() for word in line.split()[:1]] == [instance.lower()]]
    if not found:
        raise FigureError(f"the netlist holds no {instance}")
    if len(found) > 1:
        raise FigureError(f"the netlist holds {instance} {len(found)} times")
    if not re.search(rf"(?<!\S){re.escape(net)}(?!\S)", text, re.I):
        raise FigureError(f"the netlist holds no net {net}")
    words = lines[found[0]].split()
    if len(words) <= pin + 1 or words[pin + 1].lower() != net.lower():
        raise FigureError(f"terminal {pin + 1} of {instance} is not on net {net}")
    new = f"{net}_break"
    if re.search(rf"(?<!\S){re.escape(new)}(?!\S)", text, re.I):
        raise FigureError(f"the netlist already holds a net {new}")
    starts = {line.split()[0].lower() for line in lines if line.split()}
    if taken := [name for name in ("Vbreak", "Ibreak") if name.lower() in starts]:
        raise FigureError(f"the netlist already holds {', '.join(taken)}")
    words[pin + 1] = new
    lines[found[0]] = " ".join(words)
    lines[found[0] + 1:found[0] + 1] = [f"Vbreak {new} {net} dc 0 ac 1", f"Ibreak 0 {net} dc 0 ac 0"]
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def surroundings(bench=OP_BENCH):
    """The op bench's circuit at code 8, its ports, trim levels and tap loads, less its supply, which each run of
    the study writes for itself."""
    lines = ngspice.body(bench).splitlines()
    if not any(line.lower().startswith(".control") for line in lines):
        raise FigureError(f"{bench} has no .control block")
    circuit = lines[:next(index for index, line in enumerate(lines) if line.lower().startswith(".control"))]
    supplies = [line for line in circuit if line.lower().startswith("vsupply ")]
    if len(supplies) != 1:
        raise FigureError(f"{bench} holds {len(supplies)} Vsupply lines, not one")
    return "\n".join(line for line in circuit if line not in supplies)


def deck(title, corner, netlist, supply, control):
    return "\n".join([f"* {title} at {corner['process']}, {corner['temp']:g} C, {corner['vdd']:g} V, res "
                      f"{corner['res']}, cap {corner['cap']}, hbt {corner['hbt']}", *trial.header(corner),
                      f'.include "{INDUCTORS}"', f'.include "{netlist}"', "", supply, surroundings(), "",
                      ".control", "set wr_singlescale", "set wr_vecnames", *control, ".endc"])


def injection(net):
    """Control lines of the two ac runs, the voltage source's and then the current source's."""
    vectors = f"v(xdut.{net}) v(xdut.{net}_break) i(v.xdut.vbreak)"
    return [f"ac {SWEEP}", f"wrdata {VOLTAGE_RUN} {vectors}", "alter @v.xdut.vbreak[acmag]=0",
            "alter @i.xdut.ibreak[acmag]=1", f"ac {SWEEP}", f"wrdata {CURRENT_RUN} {vectors}"]


def columns(path, names):
    """The named vectors of a table that wrdata wrote with wr_singlescale and wr_vecnames, complex where a name
    heads two columns."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise FigureError(f"no table {path} ({error.strerror or error})") from None
    if len(lines) < 3:
        raise FigureError(f"{path} holds fewer than two rows")
    heading = [word.lower() for word in lines[0].split()]
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise FigureError(f"{path}: a row is garbled") from None
    if rows.ndim != 2 or rows.shape[1] != len(heading):
        raise FigureError(f"{path}: the rows do not match the {len(heading)} columns of the heading")
    if not np.all(np.isfinite(rows)):
        raise FigureError(f"{path} holds a NaN or infinite value")
    found = {}
    for name in names:
        at = [index for index, word in enumerate(heading) if word == name.lower()]
        if len(at) == 1:
            found[name] = rows[:, at[0]]
        elif len(at) == 2 and at[1] == at[0] + 1:
            found[name] = rows[:, at[0]] + 1j * rows[:, at[1]]
        else:
            raise FigureError(f"{path} holds no column {name}")
    return found


def double_injection(voltage_ratio, current_ratio):
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def loop_gain(folder, net):
    """Frequencies and T from the two runs' tables in folder."""
    names = ("frequency", f"v(xdut.{net})", f"v(xdut.{net}_break)", "i(v.xdut.vbreak)")
    voltage = columns(Path(folder) / VOLTAGE_RUN, names)
    current = columns(Path(folder) / CURRENT_RUN, names)
    frequency = voltage["frequency"].real
    if frequency.shape != current["frequency"].shape or not np.allclose(frequency, current["frequency"].real):
        raise FigureError("the two runs swept different frequencies")
    with np.errstate(divide="ignore", invalid="ignore"):
        voltage_ratio = -voltage[names[1]] / voltage[names[2]]
        onward = -current[names[3]]
        current_ratio = (1 - onward) / onward
        gain = double_injection(voltage_ratio, current_ratio)
    return frequency, gain


def margins(frequency, gain):
    """DC loop gain (dB), unity frequency (Hz, interpolated in log f), phase margin (deg) there and gain margin (dB,
    inf without a -180 deg crossing above it). No unity crossing, more than one or a value that is not finite
    fails."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 2:
        raise FigureError("the loop gain needs one value at each of two or more frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))) or np.any(gain == 0):
        raise FigureError("the loop gain holds a NaN, an infinite value or a zero")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise FigureError("the frequencies are not positive and rising")

    decibels = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > DC_PHASE_DEG:
        raise FigureError(f"T at {frequency[0]:g} Hz has a phase of {phase[0]:.1f} deg, not about 0 (a positive "
                          f"feedback, or a sweep that starts above the dominant pole)")
    above = decibels > 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if not above[0] or len(crossings) == 0:
        raise FigureError(f"|T| does not fall through 1 between {frequency[0]:g} and {frequency[-1]:g} Hz")
    if len(crossings) > 1:
        places = ", ".join(f"{frequency[index]:.4g}" for index in crossings)
        raise FigureError(f"|T| crosses 1 {len(crossings)} times (near {places} Hz)")

    # crossings are interpolated linearly in log f
    logs = np.log10(frequency)
    index = crossings[0]
    share = decibels[index] / (decibels[index] - decibels[index + 1])
    unity = 10 ** (logs[index] + share * (logs[index + 1] - logs[index]))
    phase_margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])

    gain_margin = math.inf
    turns = (phase + 180) / 360
    for at in np.flatnonzero(np.floor(turns[:-1]) != np.floor(turns[1:])):
        whole = max(np.floor(turns[at]), np.floor(turns[at + 1]))
        part = (whole - turns[at]) / (turns[at + 1] - turns[at])
        level = decibels[at] + part * (decibels[at + 1] - decibels[at])
        where = 10 ** (logs[at] + part * (logs[at + 1] - logs[at]))
        if level >= 0:
            raise FigureError(f"the phase reaches -180 deg at {where:.4g} Hz with |T| above 1, a conditionally "
                              "stable loop that the phase margin does not describe")
        gain_margin = min(gain_margin, -level)
    return {"dc_db": decibels[0], "unity_hz": unity, "phase_margin_deg": phase_margin, "gain_margin_db": gain_margin}


def measure(corner, text, folder, site):
    """Margins of one corner, run in folder, with T itself written there to gain.txt."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    instance, pin, net = SITES[site]
    netlist = folder / "equalizer_broken.spice"
    netlist.write_text(broken(text, instance, pin, net))
    for table in (VOLTAGE_RUN, CURRENT_RUN):
        (folder / table).unlink(missing_ok=True)
    ngspice.run(deck("bias loop gain", corner, netlist.resolve(), "Vsupply vcc 0 {vdd}", injection(net)), folder,
                "loop", MINUTES)
    frequency, gain = loop_gain(folder, net)
    np.savetxt(folder / "gain.txt", np.column_stack([frequency, 20 * np.log10(np.abs(gain)),
                                                     np.degrees(np.unwrap(np.angle(gain)))]),
               fmt="%.6e", header="frequency_hz gain_db phase_deg")
    return margins(frequency, gain)


def events(time, current):
    """Start-up and supply step of I_C1: final value and change (A), peak past the final value and undershoot after
    the peak (percent of the change), crossings of the final value after the peak outside the band, and the
    settling time into the band from the event's start (s)."""
    found = {}
    for name, start, end in (("start-up", 0.0, STEP_AT), ("supply step", STEP_AT, STOP)):
        window = (time >= start) & (time <= end)
        if np.count_nonzero(window) < 10:
            raise FigureError(f"the {name} window holds fewer than ten points")
        moments, values = time[window], current[window]
        before = np.interp(start, time, current)
        final = values[moments >= end - 0.1 * (end - start)].mean()
        change = final - before
        if change == 0:
            raise FigureError(f"I_C1 does not change at the {name}")
        error = (values - final) / change
        peak = int(np.argmax(error))
        after = error[peak:]
        signs = np.sign(after[np.abs(after) > BAND])
        outside = np.flatnonzero(np.abs(error) > BAND)
        if len(outside) and outside[-1] == len(error) - 1:
            raise FigureError(f"I_C1 has not settled by the end of the {name} window")
        settled = moments[outside[-1] + 1] if len(outside) else moments[0]
        found[name] = {"final_a": final, "change_a": change, "peak_pct": 100 * max(error[peak], 0.0),
                       "undershoot_pct": 100 * max(-after.min(), 0.0),
                       "crossings": int(np.count_nonzero(signs[1:] != signs[:-1])), "settling_s": settled - start}
    return found


def respond(corner, text, folder):
    """Start-up and supply step of one corner, run in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "equalizer.spice"
    netlist.write_text(text)
    (folder / "transient.dat").unlink(missing_ok=True)
    vdd = corner["vdd"]
    supply = (f"Vsupply vcc 0 pwl(0 0 {RAMP:g} {vdd:g} {STEP_AT:g} {vdd:g} {STEP_AT + EDGE:g} {vdd + STEP:g} "
              f"{STOP:g} {vdd + STEP:g})")
    control = [f"save v(vcc) {COLLECTOR.replace(' + ', ' ')}", f"tran 2n {STOP:g} 0 5n", f"let ic1_a = {COLLECTOR}",
               "wrdata transient.dat v(vcc) ic1_a"]
    ngspice.run(deck("bias loop transient", corner, netlist.resolve(), supply, control), folder, "transient", MINUTES)
    table = columns(folder / "transient.dat", ("time", "ic1_a"))
    return events(table["time"], table["ic1_a"])


def gather(function, jobs):
    """Runs function(*arguments) for each name's arguments on a pool of the cores this process may use; a failed
    corner gives its error's text."""
    workers = max(1, min(len(os.sched_getaffinity(0)), len(jobs)))
    results = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(function, *arguments) for name, arguments in jobs.items()}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (FigureError, kit.KitError, OSError, subprocess.SubprocessError) as error:
                results[name] = str(error) or type(error).__name__
    return results


def worst(results):
    """The corner of least phase margin and that margin; the first of equal margins wins."""
    passed = [(values["phase_margin_deg"], name) for name, values in results.items() if isinstance(values, dict)]
    if not passed:
        raise FigureError("no corner gave a phase margin")
    margin, name = min(passed, key=lambda pair: pair[0])
    return name, margin


def loop_table(results):
    lines = [f"{'corner':<12} {'DC gain (dB)':>12} {'unity (MHz)':>12} {'phase margin (deg)':>19} "
             f"{'gain margin (dB)':>17}"]
    for name, values in results.items():
        if isinstance(values, dict):
            margin = "none" if math.isinf(values["gain_margin_db"]) else f"{values['gain_margin_db']:.1f}"
            lines.append(f"{name:<12} {values['dc_db']:>12.1f} {values['unity_hz'] / 1e6:>12.2f} "
                         f"{values['phase_margin_deg']:>19.1f} {margin:>17}")
        else:
            lines.append(f"{name:<12} failed: {values}")
    unity = {name: values["unity_hz"] for name, values in results.items() if isinstance(values, dict)}
    if not unity:
        return "\n".join(lines + ["", "no corner gave a phase margin"])
    name, margin = worst(results)
    low, high = min(unity, key=unity.get), max(unity, key=unity.get)
    lines += ["", f"worst phase margin: {margin:.1f} deg at {name}",
              f"unity frequency: {unity[low] / 1e6:.2f} MHz at {low} to {unity[high] / 1e6:.2f} MHz at {high}"]
    return "\n".join(lines)


def transient_table(results):
    lines = [f"{'corner':<12} {'event':<12} {'I_C1 (mA)':>10} {'change (uA)':>12} {'peak (uA)':>10} {'peak (%)':>9} "
             f"{'undershoot (uA)':>16} {'crossings':>10} {'settling (ns)':>14}"]
    for name, found in results.items():
        if not isinstance(found, dict):
            lines.append(f"{name:<12} failed: {found}")
            continue
        for event, values in found.items():
            change = 1e6 * values["change_a"]
            lines.append(f"{name:<12} {event:<12} {1e3 * values['final_a']:>10.4f} {change:>12.1f} "
                         f"{abs(change) * values['peak_pct'] / 100:>10.1f} {values['peak_pct']:>9.1f} "
                         f"{abs(change) * values['undershoot_pct'] / 100:>16.1f} {values['crossings']:>10d} "
                         f"{1e9 * values['settling_s']:>14.0f}")
    lines += ["", f"peak past the final value and undershoot after it; settling into {100 * BAND:g} % of the change, "
                  "from the ramp's start and from the step; crossings of the final value after the peak"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop gain and margins of the equalizer's bias loop over corners")
    parser.add_argument("netlist")
    parser.add_argument("--corners", help="corner names, comma-separated (default: every corner of the "
                                          "specification, or tt with --transient)")
    parser.add_argument("--at", choices=sorted(SITES), default="rdo",
                        help="break at R_DO's end on lod (default) or at M_O's gate")
    parser.add_argument("--transient", action="store_true", help="start-up and a 10 mV supply step in time instead")
    parser.add_argument("--run", default=str(RUN), help="run folder, one folder a corner")
    args = parser.parse_args(argv)
    try:
        table = trial.corners()
        names = args.corners.split(",") if args.corners else [TRANSIENT_CORNER] if args.transient else list(table)
        if unknown := [name for name in names if name not in table]:
            raise FigureError(f"the specification has no corner {', '.join(unknown)}")
        text = Path(args.netlist).read_text()
        folder = Path(args.run)
        if args.transient:
            results = gather(respond, {name: (table[name], text, folder / "transient" / name) for name in names})
            report, written = transient_table(results), folder / "transient.txt"
        else:
            results = gather(measure, {name: (table[name], text, folder / name, args.at) for name in names})
            report, written = loop_table(results), folder / "table.txt"
        folder.mkdir(parents=True, exist_ok=True)
        written.write_text(report + "\n")
        print(report)
    except (FigureError, kit.KitError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0 if all(isinstance(values, dict) for values in results.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
