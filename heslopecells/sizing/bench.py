"""Benchmark of the sizing study's trial bench: the same trials run with one model load a corner (the one-run deck of
`trial`) and with the models loaded again for every analysis, timed side by side. The two modes must give the same
figures."""
import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import optuna

from .. import kit
from ..sim import ngspice, soa
from ..sim.figures import FigureError, failures
from . import space, study, trial

TRIALS = 4
SEED = 11
# draws of the sampler that the rules may reject before the benchmark gives up
DRAWS_PER_TRIAL = 20
# largest difference between the two modes' figures, in each figure's own unit
TOLERANCE = 1e-6
ONE_RUN = "one-run"
RELOADED = "reloaded"
MODES = (ONE_RUN, RELOADED)

ANALYSES = ("op", "noise", "sp", "tran", "ac", "dc", "tf", "pz", "sens", "disto")
BLOCKS = ("while", "repeat", "dowhile", "foreach", "if")
LOOP = re.compile(r"while\s+(\w+)\s*<\s*(\d+)", re.I)
START = re.compile(r"let\s+(\w+)\s*=\s*(\d+)", re.I)
ALTER = re.compile(r"alter\s+(\S+)", re.I)
# the runs that the figures read, as the splitter names them
BEFORE = ("op", "noise")
EACH_CODE = ("op", "sp")
AFTER = ("tran",)
NAMES = (*BEFORE, *(f"{analysis}_code{code}" for code in range(trial.CODES) for analysis in EACH_CODE), *AFTER)
RUNS = {ONE_RUN: 1, RELOADED: len(NAMES)}


def first_word(line):
    words = line.split()
    return words[0].lower() if words else ""


def sections(lines):
    """The lines ahead of the first analysis, and each analysis with the lines after it up to the next, as
    (analysis, lines)."""
    starts = [at for at, line in enumerate(lines) if first_word(line) in ANALYSES]
    if not starts:
        return lines, []
    ends = starts[1:] + [len(lines)]
    return lines[:starts[0]], [(first_word(lines[start]), lines[start:end]) for start, end in zip(starts, ends)]


def targets(lines):
    return {match[1].lower() for line in lines if (match := ALTER.match(line.strip()))}


def split(text):
    """The runs of the reloaded mode from a one-run trial deck, as run name to deck text: each analysis with the
    circuit, the trim settings and the lines of its own part of the .control block.

    The block must hold an op and a noise, then one loop over the trim codes holding an op and an sp, then a tran,
    and every part must set every trim source ahead of its analyses; any other layout fails."""
    lines = text.splitlines()
    marks = [at for at, line in enumerate(lines) if first_word(line) in (".control", ".endc")]
    if [first_word(lines[at]) for at in marks] != [".control", ".endc"]:
        raise FigureError("the trial deck holds no single .control ... .endc block")
    title, circuit = lines[0], lines[1:marks[0]]
    control = lines[marks[0] + 1:marks[1]]
    if any(line.strip() and first_word(line) != ".end" for line in lines[marks[1] + 1:]):
        raise FigureError("the trial deck holds lines after .endc")

    # the code loop
    blocks = [at for at, line in enumerate(control) if first_word(line) in BLOCKS]
    loop = LOOP.fullmatch(control[blocks[0]].strip()) if len(blocks) == 1 else None
    if not loop:
        raise FigureError("the .control block holds no single 'while CODE < COUNT' loop")
    ends = [at for at, line in enumerate(control) if first_word(line) == "end" and at > blocks[0]]
    if len(ends) != 1:
        raise FigureError("the code loop has no single end")
    variable, count = loop[1], int(loop[2])
    starts = [int(match[2]) for line in control[:blocks[0]] if (match := START.fullmatch(line.strip()))
              and match[1].lower() == variable.lower()]
    if not starts or list(range(starts[-1], count)) != list(range(trial.CODES)):
        raise FigureError(f"the code loop does not run {variable} from 0 to {trial.CODES - 1}")

    before, each_code, after = (sections(part) for part in (control[:blocks[0]], control[blocks[0] + 1:ends[0]],
                                                            control[ends[0] + 1:]))
    layout = [tuple(analysis for analysis, _ in runs) for _, runs in (before, each_code, after)]
    if layout != [BEFORE, EACH_CODE, AFTER]:
        raise FigureError(f"the .control block runs {' / '.join(' '.join(each) or 'nothing' for each in layout)}, not "
                          f"{' / '.join(' '.join(each) for each in (BEFORE, EACH_CODE, AFTER))}")
    sources = targets(control)
    for lead, _ in (before, each_code, after):
        if missing := sorted(sources - targets(lead)):
            raise FigureError(f"a part of the .control block runs its analyses without setting {', '.join(missing)}")

    def deck(name, body):
        return "\n".join([f"{title}, {name} alone", *circuit, ".control", *body, ".endc"])

    lead, runs = before
    decks = {analysis: deck(analysis, [*lead, *body]) for analysis, body in runs}
    lead, runs = each_code
    for code in range(trial.CODES):
        decks |= {f"{analysis}_code{code}": deck(f"{analysis} at code {code}",
                                                 [f"let {variable} = {code}", *lead, *body]) for analysis, body in runs}
    lead, runs = after
    decks |= {analysis: deck(analysis, [*lead, *body]) for analysis, body in runs}
    return decks


def logged(logs, name):
    """The log of one run, which must exist and report no failure."""
    if name not in logs:
        raise FigureError(f"no log of the {name} run")
    if problems := failures(logs[name]):
        raise FigureError(f"the {name} run failed: {problems[0]}")
    return logs[name]


def code_voltages(log, code, nets):
    """The probed voltages of one code's own op run, printed after its one mark."""
    marks = list(soa.MARK.finditer(log))
    if len(marks) != 1 or marks[0][1] != str(code) or not marks[0][2].startswith("op"):
        printed = " / ".join(f"{mark[1]} {mark[2]}" for mark in marks) or "none"
        raise FigureError(f"the op run of code {code} printed codes {printed}, not code {code} of an op plot")
    try:
        return soa.voltages(log[marks[0].end():], nets)
    except FigureError as error:
        raise FigureError(f"code {code}: {error}") from None


def figures(logs, folder, nets, found, temp, level):
    """Every figure of one corner from the reloaded runs' logs (run name to text) and the sp runs' files, by
    trial.figures on the logs read in run order and each code's voltages from its own op run."""
    text = "\n".join(logged(logs, name) for name in NAMES)
    per_code = [code_voltages(logged(logs, f"op_code{code}"), code, nets) for code in range(trial.CODES)]
    return trial.figures(text, folder, nets, found, temp, level, per_code)


def run(point_values, corner, folder, minutes=trial.MINUTES):
    """Runs one corner of a point with the models loaded again for every analysis, each run after the other in one
    folder, and returns its figures; a failed run raises FigureError."""
    level = trial.row_level()
    folder = Path(folder)
    netlist, library = trial.write_cell(point_values, folder)
    _, _, found, _ = soa.devices(netlist.read_text(), trial.CELL)
    nets = soa.probed(found)
    decks = split(trial.deck(corner, netlist.resolve(), library.resolve(), nets, level))
    logs = {name: ngspice.run(text, folder, name, minutes) for name, text in decks.items()}
    result = figures(logs, folder, nets, found, corner["temp"], level)
    if bad := [name for name, value in result.items() if not math.isfinite(value)]:
        raise FigureError(f"{', '.join(bad)} not finite")
    return result


def simulate(mode, point_values, corner, folder):
    """One corner of one trial in a worker, in either mode; any failure comes back as FigureError."""
    runner = trial.run if mode == ONE_RUN else run
    try:
        return runner(point_values, corner, folder)
    except (FigureError, OSError, kit.KitError, subprocess.TimeoutExpired, ValueError) as error:
        raise FigureError(f"{mode} {Path(folder).parent.name} at {Path(folder).name}: {error}") from None


def points(count, seed=SEED):
    """The netlist's own point and count - 1 points of a seeded random sampler that the rules accept, by tag, with
    the number of draws the rules rejected."""
    chosen = {"trial0": space.point_of(space.NETLIST.read_text())}
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    draws = optuna.create_study(direction="maximize", sampler=optuna.samplers.RandomSampler(seed=seed))
    rejected = 0
    while len(chosen) < count:
        if rejected >= DRAWS_PER_TRIAL * count:
            raise FigureError(f"the rules rejected {rejected} draws of seed {seed}")
        point = space.suggest(draws.ask())
        try:
            space.values(point)
        except (space.SpaceError, ValueError):
            rejected += 1
            continue
        chosen[f"trial{len(chosen)}"] = point
    return chosen, rejected


def timed(mode, prepared, corners, folder, workers):
    """Wall clock (s) and the figures, by (tag, corner), of every trial at every corner in one mode, on a pool of its
    own."""
    table = trial.corners()
    start = time.perf_counter()
    pool = concurrent.futures.ProcessPoolExecutor(max_workers=workers)
    try:
        jobs = {(tag, name): pool.submit(simulate, mode, values, table[name], Path(folder) / mode / tag / name)
                for tag, values in prepared.items() for name in corners}
        results = {key: job.result() for key, job in jobs.items()}
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return time.perf_counter() - start, results


def rates(trials, seconds, reloaded_seconds):
    """Trials per minute of each mode and the ratio of one-run over reloaded."""
    if trials < 1:
        raise FigureError(f"{trials} trials give no rate")
    if not (seconds > 0 and reloaded_seconds > 0 and math.isfinite(seconds) and math.isfinite(reloaded_seconds)):
        raise FigureError(f"times of {seconds} s and {reloaded_seconds} s give no rate")
    per_minute, reloaded_per_minute = 60 * trials / seconds, 60 * trials / reloaded_seconds
    return per_minute, reloaded_per_minute, per_minute / reloaded_per_minute


def largest_difference(first, second):
    """(difference, key, figure, first value, second value) of the largest |first - second| over every key's
    figures; the first found wins a tie. Keys or figure names that differ fail."""
    if set(first) != set(second):
        raise FigureError("the two modes judged different trials or corners")
    largest = None
    for key, values in first.items():
        if set(values) != set(second[key]):
            odd = sorted(set(values) ^ set(second[key]))
            raise FigureError(f"{key}: only one mode gave {', '.join(odd)}")
        for name, value in values.items():
            difference = abs(value - second[key][name])
            if not math.isfinite(difference):
                raise FigureError(f"{key}: {name} is not finite in both modes")
            if largest is None or difference > largest[0]:
                largest = (difference, key, name, value, second[key][name])
    if largest is None:
        raise FigureError("no figure to compare")
    return largest


def main(argv=None):
    parser = argparse.ArgumentParser(description="trials per minute of the sizing trial bench with one model load a "
                                                 "corner against a load for every analysis")
    parser.add_argument("--trials", type=int, default=TRIALS, help="the netlist's point and random points")
    parser.add_argument("--workers", type=int, help="ngspice runs at once (default: cores less one)")
    parser.add_argument("--run", default="build/bench-sizing", help="run folder, emptied first")
    parser.add_argument("--corners", nargs="+", default=list(study.CORNERS))
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)
    workers = args.workers or max(1, (os.cpu_count() or 2) - 1)
    if args.trials < 1 or workers < 1:
        parser.error("--trials and --workers must be 1 or more")
    try:
        if unknown := [name for name in args.corners if name not in trial.corners()]:
            raise FigureError(f"no corner {', '.join(unknown)} in the specification")
        folder = Path(args.run)
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        chosen, rejected = points(args.trials, args.seed)
        prepared = {tag: space.values(point) for tag, point in chosen.items()}
        print(f"{len(prepared)} trials (the netlist's point and seed {args.seed}, {rejected} draws rejected by the "
              f"rules) at {', '.join(args.corners)} on {workers} workers")

        seconds, results = {}, {}
        for mode in MODES:
            seconds[mode], results[mode] = timed(mode, prepared, args.corners, folder, workers)
        *per_minute, ratio = rates(len(prepared), seconds[ONE_RUN], seconds[RELOADED])
        for mode, rate in zip(MODES, per_minute):
            print(f"{mode:<9} {RUNS[mode] * len(results[mode]):5d} ngspice runs in {seconds[mode]:8.1f} s, "
                  f"{rate:.3f} trials/min")
        print(f"ratio (one-run over reloaded): {ratio:.2f}")

        difference, (tag, corner), name, value, other = largest_difference(results[ONE_RUN], results[RELOADED])
        print(f"largest difference: {difference:.3g} in {name} of {tag} at {corner} ({value:.10g} one-run, "
              f"{other:.10g} reloaded)")
        if difference > TOLERANCE:
            raise FigureError(f"the modes differ by more than {TOLERANCE:g}, so they did not do the same work")
    except (FigureError, OSError, kit.KitError, space.SpaceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
