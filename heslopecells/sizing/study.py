"""Optuna sizing study of the equalizer: seeded TPE over the search space of `space`, each trial simulated at the
study's corners by `trial`, scored by `objective`. The first trial is the netlist's own point."""
import argparse
import concurrent.futures
import csv
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import optuna

from .. import kit
from ..models import inductor as inductor_model
from ..sim.figures import FigureError
from . import objective, space, trial

# tt and the corners of the worst figures in the equalizer sign-off of commit bae57ce (Sizing document)
CORNERS = ("tt", "ss_bww_85", "ss_bwb_m40", "ff_bbw_85", "ff_bww_85")
TRIALS = 140
STARTUP = 10
BATCH = 7
ACCEPT = 4
SEED = 11
RECORD = "trials.jsonl"
GENERATED = "* sizes written by the sizing study"


def simulate(values, corner, folder):
    """One corner of one trial in a worker: its figures, or the reason it failed."""
    try:
        return trial.run(values, corner, folder), None
    except (FigureError, OSError, kit.KitError, subprocess.TimeoutExpired, ValueError) as error:
        return None, f"{Path(folder).name}: {error}"


def judge(results, corners):
    """Score and worst margins of one trial, or the first failure among its corners."""
    reasons = [reason for _, reason in results if reason]
    if reasons:
        return None, None, reasons[0]
    figures = {corner: found for corner, (found, _) in zip(corners, results)}
    try:
        score, worst = objective.evaluate(figures)
    except FigureError as error:
        return None, None, str(error)
    return score, worst, None


def evaluate(pool, prepared, corners, folder):
    """Simulates each prepared point (tag to .param values, or the rules' error as text) at every corner at once,
    and returns tag to (score, worst, reason)."""
    table = trial.corners()
    if unknown := [name for name in corners if name not in table]:
        raise FigureError(f"no corner {', '.join(unknown)} in the specification")
    jobs = {(tag, name): pool.submit(simulate, values, table[name], Path(folder) / tag / name)
            for tag, values in prepared.items() if not isinstance(values, str) for name in corners}
    judged = {}
    for tag, values in prepared.items():
        if isinstance(values, str):
            judged[tag] = (None, None, f"rules: {values}")
        else:
            judged[tag] = judge([jobs[tag, name].result() for name in corners], corners)
    return judged


def prepare(point):
    try:
        return space.values(point)
    except (space.SpaceError, ValueError) as error:
        return str(error)


def record_of(number, point, judged):
    score, worst, reason = judged
    return {"number": number, "point": point, "score": score, "reason": reason,
            "worst": {name: list(entry) for name, entry in (worst or {}).items()}}


def run_study(pool, trials=TRIALS, corners=CORNERS, seed=SEED, batch=BATCH, folder="build/sizing", startup=STARTUP,
              keep=False, start=None):
    """Runs the study and returns its records, one a trial in trial order."""
    folder = Path(folder)
    start = start if start is not None else space.point_of(space.NETLIST.read_text())
    if outside := space.inside(start):
        raise FigureError(f"the netlist's point lies outside the search space at {', '.join(outside)}")
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=seed, n_startup_trials=startup, multivariate=True, constant_liar=True)
    study = optuna.create_study(direction="maximize", sampler=sampler)
    study.enqueue_trial(start)
    records = []
    with open(folder / RECORD, "w") as stream:
        while len(records) < trials:
            asked = [study.ask() for _ in range(min(batch, trials - len(records)))]
            points = {f"trial{each.number:04d}": (each, space.suggest(each)) for each in asked}
            judged = evaluate(pool, {tag: prepare(point) for tag, (_, point) in points.items()}, corners, folder)
            for tag, (each, point) in points.items():
                record = record_of(each.number, point, judged[tag])
                if record["reason"]:
                    each.set_user_attr("reason", record["reason"])
                    study.tell(each, state=optuna.trial.TrialState.PRUNED)
                else:
                    study.tell(each, record["score"])
                    if not keep:
                        shutil.rmtree(folder / tag, ignore_errors=True)
                records.append(record)
                stream.write(json.dumps(record) + "\n")
                stream.flush()
    return records


def accept(pool, records, count=ACCEPT, folder="build/sizing/accept"):
    """The start (trial 0) and the best `count` trials judged again at every corner of the specification, best first
    by that score; a trial that fails at any corner goes last."""
    ranked = sorted((record for record in records if record["score"] is not None),
                    key=lambda record: (-record["score"], record["number"]))[:count]
    if not ranked:
        raise FigureError("no trial was scored")
    if all(record["number"] != records[0]["number"] for record in ranked):
        ranked.append(records[0])
    corners = list(trial.corners())
    judged = evaluate(pool, {f"trial{record['number']:04d}": prepare(record["point"]) for record in ranked}, corners,
                      folder)
    found = [record_of(record["number"], record["point"], judged[f"trial{record['number']:04d}"])
             for record in ranked]
    with open(Path(folder) / RECORD, "w") as stream:
        stream.writelines(json.dumps(record) + "\n" for record in found)
    return sorted(found, key=lambda record: (record["score"] is None, -(record["score"] or 0), record["number"]))


def best(records):
    """The scored record of the highest score; the earlier trial wins a tie."""
    scored = [record for record in records if record["score"] is not None]
    if not scored:
        raise FigureError("no trial was scored")
    return max(scored, key=lambda record: (record["score"], -record["number"]))


def read_records(path):
    records = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror or error}") from None
    for number, line in enumerate(lines, 1):
        try:
            record = json.loads(line)
            if not {"number", "point", "score", "reason", "worst"} <= set(record):
                raise ValueError("a key is missing")
        except (ValueError, TypeError) as error:
            raise FigureError(f"{path} line {number} is no trial record ({error})") from None
        records.append(record)
    if not records:
        raise FigureError(f"{path} holds no trial")
    return records


def write_csv(records, path):
    """One row a trial: its number, score, worst binding margin, reason and point."""
    names = sorted({name for record in records for name in record["point"]})
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["trial", "score", "worst_margin", "worst_row", "worst_corner", "pruned", *names])
        for record in records:
            least = objective.least({name: tuple(entry) for name, entry in record["worst"].items()}, "binding") \
                if record["worst"] else (None, "", "")
            writer.writerow([record["number"], _short(record["score"]), _short(least[0]), least[1], least[2],
                             record["reason"] or "", *(_short(record["point"].get(name)) for name in names)])


def _short(value):
    return "" if value is None else f"{value:.6g}" if isinstance(value, float) else value


def uncatalogued(point):
    """The point's inductor sets that the primitives catalogue does not sign off yet."""
    signed = {tuple(round(value, 3) for value in item) for item in inductor_model.signed_off_sets()}
    found = space.values(point)
    sets = {(round(found[f"{name}_w"] * 1e6, 3), round(found[f"{name}_s"] * 1e6, 3), round(found[f"{name}_d"] * 1e6, 3),
             found[f"{name}_n"]) for name in space.INDUCTORS}
    return sorted(sets - signed)


def write_back(point, command, netlist=space.NETLIST):
    """Rewrites the netlist's .param lines with the point's values under a line naming the command."""
    text = Path(netlist).read_text()
    lines = [line for line in text.splitlines() if not line.startswith(GENERATED)]
    if len(lines) < 2:
        raise FigureError(f"{netlist} is too short to hold a title line")
    lines.insert(1, f"{GENERATED} ({command}); edit the study, not these lines")
    Path(netlist).write_text(space.rewrite("\n".join(lines) + "\n", space.values(point)))


def summary(records, where):
    """The start's and the best trial's worst margin of every row."""
    first, chosen = records[0], best(records)
    pruned = sum(record["score"] is None for record in records)
    lines = [f"{len(records)} trials at {where}, {pruned} failed or pruned",
             f"start (trial 0): score {_short(first['score'])}", f"best (trial {chosen['number']}): score "
             f"{_short(chosen['score'])}", "row                worst margin before      after"]
    for name in chosen["worst"]:
        before = first["worst"].get(name)
        after = chosen["worst"][name]
        text = f"{before[0]:+.3f} {before[1]:<11}" if before else "n/a"
        lines.append(f"{name:<18} {text:<22} {after[0]:+.3f} {after[1]}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Optuna sizing study of the equalizer")
    parser.add_argument("--trials", type=int, default=TRIALS)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--batch", type=int, default=BATCH, help="trials asked and simulated together")
    parser.add_argument("--startup", type=int, default=STARTUP, help="random trials before TPE")
    parser.add_argument("--workers", type=int, help="ngspice runs at once (default: cores less one)")
    parser.add_argument("--run", default="build/sizing", help="run folder, emptied first")
    parser.add_argument("--csv", help="write one row a trial there")
    parser.add_argument("--accept", type=int, default=0, help="judge this many of the best trials again at every "
                                                               "corner and take the best of them")
    parser.add_argument("--write", action="store_true", help="write the accepted point into cells/equalizer.spice")
    parser.add_argument("--keep", action="store_true", help="keep the run folders of scored trials")
    args = parser.parse_args(argv)
    if args.trials < 1 or args.batch < 1:
        parser.error("--trials and --batch must be 1 or more")
    if args.write and args.accept < 1:
        parser.error("--write takes the point accepted at every corner, so it needs --accept")
    try:
        folder = Path(args.run)
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        workers = args.workers or max(1, (os.cpu_count() or 2) - 1)
        with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
            records = run_study(pool, args.trials, args.corners, args.seed, args.batch, folder, args.startup,
                                args.keep)
            print(summary(records, ", ".join(args.corners)))
            if args.csv:
                write_csv(records, args.csv)
            if args.accept:
                accepted = accept(pool, records, args.accept, folder / "accept")
                print("judged again at every corner: " + ", ".join(
                    f"trial {record['number']} {_short(record['score']) if record['score'] is not None else 'failed'}"
                    for record in accepted))
                chosen = accepted[0]
                if chosen["score"] is None:
                    raise FigureError(f"none of the best {args.accept} trials holds at every corner")
                start = next(record for record in accepted if record["number"] == records[0]["number"])
                print(summary([start, chosen], "every corner of the specification"))
                if args.write:
                    write_back(chosen["point"], f"make sizing: trial {chosen['number']} of {args.trials} at seed "
                                                f"{args.seed}, accepted at every corner")
                    print(f"wrote trial {chosen['number']} into {space.NETLIST.relative_to(space.ROOT)}")
                    for sizes in uncatalogued(chosen["point"]):
                        print("the catalogue must sign off inductor w {:g} s {:g} d {:g} nr_r {} before "
                              "make inductor-model".format(*sizes))
    except (FigureError, space.SpaceError, OSError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
