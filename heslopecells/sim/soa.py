"""Command bench soa: the largest DC voltages across the cell's npn13G2 and sg13_lv devices, the worst over the
operating points of every trim code.

signoff runs it once for each corner and sample, from the project's root, with $SIGNOFF_HEADER (models, .temp,
seed, vdd), $SIGNOFF_NETLIST (the cells), $SIGNOFF_DIR (the run's folder) and SIGNOFF_VDD set."""
import argparse
import math
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path
from typing import NamedTuple

from .. import kit
from . import ngspice
from .figures import FigureError, print_figures

HBT = "npn13g2"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = {HBT: ("c", "b", "e", "bn"), MOS[0]: ("d", "g", "s", "b"), MOS[1]: ("d", "g", "s", "b")}
PASSIVE = ("inductor2", "cap_cmim", "rppd", "rsil", "rhigh")
# parasitic and ideal R, C and L elements
PASSIVE_LETTERS = "rcl"
LV_PAIRS = {"V_GS": ("g", "s"), "V_GD": ("g", "d"), "V_DS": ("d", "s"), "V_GB": ("g", "b")}
GROUND = ("0", "gnd")
PORTS = ("rfin", "rfout", "vcc", "vss")
PORT_OHM = 50
# the DC path that a biased detector input gives a tap
OTHER_PORT_OHM = "1meg"
DUT = "xdut"
PROBE = re.compile(r"^v\(([^)]+)\)\s*=\s*(\S+)\s*$", re.M)
TRIM = re.compile(r"trim(\d+)")
# 1.2 V cmos levels on the trim pins
TRIM_HIGH_V = 1.2
MARK = re.compile(r"^soa code (\S+) (\S+)\s*$", re.M)


class Device(NamedTuple):
    path: str
    kind: str
    nets: dict


def cards(text):
    """Lines in lower case, continuations joined, comments dropped."""
    found = []
    for raw in text.lower().splitlines():
        line = re.split(r";|\s\$|//", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise FigureError("the netlist opens with a continuation line")
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return found


def connections(words):
    """The words before the first parameter."""
    plain = []
    for word in words:
        if "=" in word or word == "params:":
            break
        plain.append(word)
    return plain


def subcircuits(text):
    """Each .subckt as name to (ports, cards)."""
    table, current = {}, None
    for line in cards(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise FigureError(f"nested .subckt {words[1]} in {current[0]} is not read")
            if len(words) < 2:
                raise FigureError("a .subckt line names no cell")
            current = (words[1], connections(words[2:]), [])
        elif words[0] == ".ends":
            if current is None:
                raise FigureError(".ends without .subckt")
            table[current[0]] = current[1:]
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise FigureError(f".subckt {current[0]} has no .ends")
    return table


def top(table):
    """The one subcircuit that no other instantiates."""
    used = {connections(line.split())[-1] for _, lines in table.values() for line in lines if line.startswith("x")}
    tops = sorted(set(table) - used)
    if len(tops) != 1:
        raise FigureError(f"the netlist holds {len(tops)} top cells ({', '.join(tops)}); give --cell")
    return tops[0]


def devices(text, cell=None):
    """The cell's name, ports, npn13G2 and sg13_lv devices (nets as ngspice names them under xdut) and a count of
    the passives it ignores; an unknown device fails."""
    table = subcircuits(text)
    cell = (cell or top(table)).lower()
    if cell not in table:
        raise FigureError(f"the netlist defines no .subckt {cell}")
    found, ignored = [], Counter()

    def walk(name, path, nets, stack):
        ports, lines = table[name]
        local = lambda net: "0" if net in GROUND else nets.get(net, f"{path}{net}")
        for line in lines:
            words = line.split()
            if words[0] == ".param":
                continue
            if words[0].startswith("."):
                raise FigureError(f"{name}: the card {words[0]} is not read")
            letter, instance = words[0][0], f"{path}{words[0]}"
            if letter != "x":
                if letter not in PASSIVE_LETTERS:
                    raise FigureError(f"{name}: unknown element {words[0]}")
                ignored[letter.upper()] += 1
                continue
            *terminals, model = connections(words[1:])
            if model in TERMINALS:
                if len(terminals) != len(TERMINALS[model]):
                    raise FigureError(f"{name}: {words[0]} has {len(terminals)} terminals, not {len(TERMINALS[model])}")
                found.append(Device(instance.removeprefix(f"{DUT}."), model,
                                    dict(zip(TERMINALS[model], map(local, terminals)))))
            elif model in PASSIVE:
                ignored[model] += 1
            elif model in table:
                if model in stack:
                    raise FigureError(f"{model} instantiates itself")
                if len(terminals) != len(table[model][0]):
                    raise FigureError(f"{name}: {words[0]} has {len(terminals)} nets for the {len(table[model][0])} "
                                      f"ports of {model}")
                walk(model, f"{instance}.", dict(zip(table[model][0], map(local, terminals))), stack + (model,))
            else:
                raise FigureError(f"{name}: {words[0]} is an unknown subcircuit {model}")

    ports = table[cell][0]
    if missing := [port for port in PORTS if port not in ports]:
        raise FigureError(f"{cell} has no port {', '.join(missing).upper()}")
    walk(cell, f"{DUT}.", {port: port for port in ports}, (cell,))
    if not any(device.kind == HBT for device in found):
        raise FigureError(f"{cell} holds no npn13G2")
    if not any(device.kind in MOS for device in found):
        raise FigureError(f"{cell} holds no sg13_lv device")
    return cell, ports, found, ignored


def probed(found):
    return sorted({net for device in found for net in device.nets.values()} - {"0"})


def trim_bits(ports):
    """The TRIM<k> ports in bit order, TRIM0 first; a gap or a repeated bit fails."""
    found = {}
    for port in ports:
        if match := TRIM.fullmatch(port):
            bit = int(match[1])
            if bit in found:
                raise FigureError(f"{found[bit].upper()} and {port.upper()} are both trim bit {bit}")
            found[bit] = port
    if missing := [f"TRIM{bit}" for bit in range(len(found)) if bit not in found]:
        raise FigureError(f"trim bits {', '.join(port.upper() for _, port in sorted(found.items()))} "
                          f"lack {', '.join(missing)}")
    return [found[bit] for bit in range(len(found))]


def deck(header, netlist, cell, ports, vdd, nets, bits=(), high=TRIM_HIGH_V):
    """One operating point of the cell for each trim code: VCC at vdd, VSS at 0, RFIN and RFOUT to ground through
    50 ohm, the trim bits from sources at 0 or high, and every other port through 1 Mohm."""
    lines = [f"* soa of {cell}", f'.include "{header}"', f'.include "{netlist}"', f"{DUT} {' '.join(ports)} {cell}",
             f"vsoa_vcc vcc 0 {vdd}", "vsoa_vss vss 0 0", f"rsoa_rfin rfin 0 {PORT_OHM}",
             f"rsoa_rfout rfout 0 {PORT_OHM}"]
    lines += [f"vsoa_{bit} {bit} 0 0" for bit in bits]
    lines += [f"rsoa_{port} {port} 0 {OTHER_PORT_OHM}" for port in ports if port not in PORTS and port not in bits]
    lines.append(".control")
    for code in range(2 ** len(bits)):
        lines += [f"alter vsoa_{bit} dc = {high if code >> index & 1 else 0}" for index, bit in enumerate(bits)]
        lines += ["op", f"echo soa code {code} $curplot"]
        lines += ["print " + " ".join(f"v({net})" for net in nets[at:at + 8]) for at in range(0, len(nets), 8)]
    return "\n".join([*lines, ".endc"])


def code_voltages(log, nets, count):
    """The voltages of every code's operating point, in code order. Each code's block must follow its own op, so a
    missing, repeated or out-of-order code, or two codes on one plot, fails."""
    marks = list(MARK.finditer(log))
    codes = [mark[1] for mark in marks]
    if codes != [str(code) for code in range(count)]:
        raise FigureError(f"ngspice printed codes {' '.join(codes) or 'none'}, not 0 to {count - 1}")
    plots = [mark[2] for mark in marks]
    if len(set(plots)) != count or not all(plot.startswith("op") for plot in plots):
        raise FigureError(f"the codes were printed from plots {' '.join(plots)}, not one op each")
    ends = [mark.start() for mark in marks[1:]] + [len(log)]
    per_code = []
    for code, (mark, end) in enumerate(zip(marks, ends)):
        try:
            per_code.append(voltages(log[mark.end():end], nets))
        except FigureError as error:
            raise FigureError(f"code {code}: {error}") from None
    return per_code


def voltages(log, nets):
    """The printed voltage of every net; one missing or not a number fails."""
    printed = {name: value for name, value in PROBE.findall(log)}
    volts = {"0": 0.0}
    for net in nets:
        try:
            volts[net] = float(printed[net])
        except (KeyError, ValueError):
            raise FigureError(f"ngspice printed no voltage for {net}") from None
        if not math.isfinite(volts[net]):
            raise FigureError(f"v({net}) is not finite")
    return volts


def worst(found, volts):
    """The largest V_CE of any npn13G2 and the largest |V_GS|, |V_GD|, |V_DS| or |V_GB| of any sg13_lv device, each
    as (value, device, what)."""
    vce = [(volts[device.nets["c"]] - volts[device.nets["e"]], device.path, "V_CE")
           for device in found if device.kind == HBT]
    lv = [(abs(volts[device.nets[one]] - volts[device.nets[other]]), device.path, pair)
          for device in found if device.kind in MOS for pair, (one, other) in LV_PAIRS.items()]
    if not vce or not lv:
        raise FigureError("no npn13G2 or no sg13_lv device to judge")
    return {"vce_max_v": max(vce, key=lambda item: item[0]), "lv_max_v": max(lv, key=lambda item: item[0])}


def worst_over_codes(per_code):
    """The worst of each figure over the codes' results of worst(), as (value, device, what, code); a tie goes to
    the lower code."""
    if not per_code:
        raise FigureError("no trim code to judge")
    return {name: max(((*results[name], code) for code, results in enumerate(per_code)), key=lambda item: item[0])
            for name in per_code[0]}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FigureError(f"{name} is not set; signoff runs this as a command bench")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="largest DC voltages across the cell's HBTs and sg13_lv devices, "
                                                 "worst over the trim codes")
    parser.add_argument("--cell", help="the cell (default: the netlist's one top .subckt)")
    parser.add_argument("--trim-high", type=float, default=TRIM_HIGH_V, help="trim bit high level in V")
    args = parser.parse_args(argv)
    try:
        header, netlist = Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST"))
        folder, vdd = Path(environment("SIGNOFF_DIR")), environment("SIGNOFF_VDD")
        if not math.isfinite(float(vdd)):
            raise FigureError(f"SIGNOFF_VDD={vdd} is no number")
        if not math.isfinite(args.trim_high) or args.trim_high <= 0:
            raise FigureError(f"--trim-high {args.trim_high} is no positive level")
        header.read_text()
        cell, ports, found, ignored = devices(netlist.read_text(), args.cell)
        bits, nets = trim_bits(ports), probed(found)
        text = deck(header.resolve(), netlist.resolve(), cell, ports, vdd, nets, bits, args.trim_high)
        log = ngspice.run(text, folder, "soa", minutes=5)
        per_code = [worst(found, volts) for volts in code_voltages(log, nets, 2 ** len(bits))]
        results = worst_over_codes(per_code)
        print_figures({name: value for name, (value, *_) in results.items()}, digits=9)
    except (OSError, ValueError, FigureError, kit.KitError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, (value, path, what, code) in results.items():
        where = f" at code {code}" if bits else ""
        print(f"* {name.removesuffix('_v')}: {path} {what} {value:.4g} V{where}")
    if bits:
        print(f"* trim bits {', '.join(bit.upper() for bit in reversed(bits))} at {args.trim_high:g} V high")
        for code, at_code in enumerate(per_code):
            print(f"* code {code}: " + ", ".join(f"{name.removesuffix('_max_v')} {value:.4g} V {path} {what}"
                                                  for name, (value, path, what) in at_code.items()))
    kinds = Counter(device.kind for device in found)
    print("* judged:", ", ".join(f"{kind} {count}" for kind, count in sorted(kinds.items())))
    print("* ignored:", ", ".join(f"{kind} {count}" for kind, count in sorted(ignored.items())) or "none")
    return 0


if __name__ == "__main__":
    sys.exit(main())
