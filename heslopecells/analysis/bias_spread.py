"""Mismatch share study of Q1's bias: the spread of ic1_error_pct in the op bench with the kit's mismatch drawn on one
group of the equalizer's devices at a time, against the spread with every device drawn."""
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

from .. import kit
from ..sim import ngspice
from ..sim.figures import FigureError, figure
from ..sizing import trial

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "op.sp"
INDUCTORS = ROOT / "models" / "inductor2.spice"
FOLDER = Path("build/bias_spread")
CELL = "equalizer"
CORNERS = ("tt", "ss_bww_m40")
SAMPLES = 100
ALL = "all"
FIGURES = ("ic1_error_pct", "ivcc_ma")
# kit subckts whose mismatch draw is switched off by the instance parameter mm_ok=0
KIT_DEVICES = {"npn13g2", "rppd", "sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"}
PROJECT_MODELS = {"inductor2"}
COMMENT = re.compile(r"\s*(;|\$\s).*$")


# netlist

def subckt_lines(lines, cell=CELL):
    """Indices of the lines between .subckt cell and its .ends."""
    heads = [[word.lower() for word in line.split()[:2]] for line in lines]
    start = next((index for index, head in enumerate(heads) if head == [".subckt", cell.lower()]), None)
    if start is None:
        raise FigureError(f"the netlist holds no .subckt {cell}")
    for index in range(start + 1, len(lines)):
        if heads[index][:1] == [".ends"]:
            return range(start + 1, index)
    raise FigureError(f".subckt {cell} has no .ends")


def statements(lines, indices):
    """Each instance statement of the range as (its first line, its last line, its words), continuations joined."""
    found = []
    for index in indices:
        words = COMMENT.sub("", lines[index]).split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+") and found:
            found[-1][1] = index
            found[-1][2] += [word for word in (words[0][1:], *words[1:]) if word]
            continue
        found.append([index, index, words])
    return found


def instances(text, cell=CELL):
    """Instance name (upper case) of every X statement of the cell to its subckt (lower case), the index of its last
    line and its words."""
    lines = text.splitlines()
    found = {}
    for _, last, words in statements(lines, subckt_lines(lines, cell)):
        if not words[0].upper().startswith("X"):
            continue
        names = [word for word in words[1:] if "=" not in word]
        if not names:
            raise FigureError(f"{words[0]} names no subckt")
        found[words[0].upper()] = (names[-1].lower(), last, words)
    return found


def kit_devices(text, cell=CELL):
    """The cell's instances of kit devices, in netlist order; an instance of any other subckt but the project's
    own models fails."""
    found = []
    for name, (model, _, words) in instances(text, cell).items():
        if model in PROJECT_MODELS:
            continue
        if model not in KIT_DEVICES:
            raise FigureError(f"{name} is a {model}, which is neither a kit device of this study "
                              f"({', '.join(sorted(KIT_DEVICES))}) nor one of {', '.join(sorted(PROJECT_MODELS))}")
        if any(word.lower().startswith("mm_ok=") for word in words):
            raise FigureError(f"{name} already sets mm_ok")
        found.append(name)
    return found


def patched(text, group, cell=CELL):
    """The netlist with mm_ok=0 on every kit-device instance of the cell that is not in group."""
    devices = kit_devices(text, cell)
    chosen = {name.upper() for name in group}
    if unknown := sorted(chosen - set(devices)):
        raise FigureError(f"{cell} holds no kit-device instance {', '.join(unknown)}")
    found = instances(text, cell)
    lines = text.splitlines()
    for name in devices:
        if name in chosen:
            continue
        last = found[name][1]
        line = lines[last]
        match = COMMENT.search(line)
        cut = match.start() if match else len(line.rstrip())
        lines[last] = f"{line[:cut].rstrip()} mm_ok=0{line[cut:]}"
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


# groups

def read_groups(path, text, cell=CELL):
    """The groups of a TOML file's [groups] table, each a list of instance names, and the group 'all' of every
    kit-device instance of the cell."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FigureError(f"{path}: no readable groups ({error})") from None
    given = table.get("groups")
    if not isinstance(given, dict) or not given:
        raise FigureError(f"{path} holds no [groups] table with a group in it")
    if ALL in given:
        raise FigureError(f"{path}: '{ALL}' is the reference group and cannot be given")
    devices = kit_devices(text, cell)
    groups = {ALL: devices}
    owner = {}
    for name, members in given.items():
        if not isinstance(members, list) or not members or not all(isinstance(member, str) for member in members):
            raise FigureError(f"{path}: group {name} is not a list of instance names")
        for member in members:
            if member.upper() in owner:
                raise FigureError(f"{path}: {member} is in both {owner[member.upper()]} and {name}")
            owner[member.upper()] = name
        if unknown := [member for member in members if member.upper() not in devices]:
            raise FigureError(f"{path}: group {name} names {', '.join(unknown)}, which {cell} holds as no "
                              f"kit-device instance")
        groups[name] = [member.upper() for member in members]
    return groups


# runs

def deck(name, corner, netlist, seed):
    return "\n".join([f"* bias spread at {name}, seed {seed}", *trial.header(corner, mismatch=True),
                      f".option seed={seed}",
                      f'.include "{INDUCTORS}"', f'.include "{Path(netlist).resolve()}"', ngspice.body(BENCH)])


def sample(log):
    """The figures of one op run's log."""
    return {name: figure(log, name) for name in FIGURES}


def run_one(job):
    corner, group, seed, text, folder = job
    try:
        return sample(ngspice.run(text, folder, "op"))
    except (FigureError, OSError, subprocess.TimeoutExpired) as error:
        raise FigureError(f"{corner}, group {group}, seed {seed}: {error}") from None


def workers():
    return len(os.sched_getaffinity(0))


def study(netlist, groups, corners=CORNERS, samples=SAMPLES, folder=FOLDER, count=None):
    """ic1_error_pct and ivcc_ma of seeds 1 to samples, by corner and group, each run in a folder of its own."""
    if samples < 2:
        raise FigureError("a spread needs 2 samples or more")
    known = trial.corners()
    if unknown := [name for name in corners if name not in known]:
        raise FigureError(f"no corner {', '.join(unknown)} in the specification")
    folder = Path(folder)
    text = Path(netlist).read_text()

    netlists = {}
    for group, members in groups.items():
        netlists[group] = folder / "netlists" / f"{group}.spice"
        netlists[group].parent.mkdir(parents=True, exist_ok=True)
        netlists[group].write_text(patched(text, members))

    jobs = [(corner, group, seed, deck(corner, known[corner], netlists[group], seed),
             folder / corner / group / f"seed{seed:03d}")
            for corner in corners for group in groups for seed in range(1, samples + 1)]
    results = {(corner, group): {name: [] for name in FIGURES} for corner in corners for group in groups}
    with concurrent.futures.ProcessPoolExecutor(max_workers=count or workers()) as pool:
        try:
            for job, found in zip(jobs, pool.map(run_one, jobs)):
                for name in FIGURES:
                    results[job[0], job[1]][name].append(found[name])
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return results


# table

def summary(values, reference=ALL):
    """Sigma, least and greatest value and share of the reference's variance of each group's samples, and the sum of
    the shares of every group but the reference."""
    if reference not in values:
        raise FigureError(f"no {reference} group to take shares of")
    rows = {}
    for group, samples in values.items():
        samples = np.asarray(samples, dtype=float)
        if samples.size < 2 or not np.all(np.isfinite(samples)):
            raise FigureError(f"group {group} has {samples.size} samples, or one that is not finite")
        rows[group] = {"sigma": float(np.std(samples, ddof=1)), "least": float(samples.min()),
                       "greatest": float(samples.max())}
    if rows[reference]["sigma"] == 0:
        raise FigureError(f"the {reference} group has no spread")
    for row in rows.values():
        row["share"] = row["sigma"] ** 2 / rows[reference]["sigma"] ** 2
    total = sum(row["share"] for group, row in rows.items() if group != reference)
    return rows, total


def table(results, corners, groups, samples):
    lines = [f"ic1_error_pct over {samples} mismatch samples a group (seeds 1 to {samples})", "",
             f"{'corner':<12} {'group':<20} {'sigma %':>9} {'least %':>9} {'greatest %':>10} {'share':>7} "
             f"{'ivcc sigma mA':>13}"]
    for corner in corners:
        rows, total = summary({group: results[corner, group]["ic1_error_pct"] for group in groups})
        current, _ = summary({group: results[corner, group]["ivcc_ma"] for group in groups})
        for group, row in rows.items():
            lines.append(f"{corner:<12} {group:<20} {row['sigma']:>9.3f} {row['least']:>9.3f} "
                         f"{row['greatest']:>10.3f} {row['share']:>7.3f} {current[group]['sigma']:>13.4f}")
        lines.append(f"{corner:<12} {'sum of shares':<20} {'':>9} {'':>9} {'':>10} {total:>7.3f}")
    grouped = {member for group, members in groups.items() if group != ALL for member in members}
    if alone := [name for name in groups[ALL] if name not in grouped]:
        lines += ["", *textwrap.wrap(f"in no group: {', '.join(alone)}", 100)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="share of each device group in the mismatch spread of Q1's "
                                                 "collector current")
    parser.add_argument("netlist")
    parser.add_argument("--groups", required=True, help="TOML file with a [groups] table of instance lists")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--out", default=str(FOLDER), help="run folder")
    args = parser.parse_args(argv)
    corners = [name for name in args.corners.split(",") if name]
    try:
        groups = read_groups(args.groups, Path(args.netlist).read_text())
        results = study(args.netlist, groups, corners, args.samples, args.out)
        text = table(results, corners, groups, args.samples)
    except (OSError, FigureError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    (Path(args.out) / "table.txt").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
