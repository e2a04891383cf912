"""Core-minutes of a sign-off run, from the run folders that signoff leaves under build/signoff/NAME.

A run folder holds a tool's command line (NAME.log.cmd) beside its log. Its time runs from the first file written to
the last, and each run is one thread, so the sum over a bench's folders is that bench's core time when no run waited
for a core. A fault's own folder wraps a nested sign-off (a folder with the .signoff mark), whose runs are counted
in its place. Runs are grouped by bench (spec/BENCH), by fault (faults/NAME) or else by the first folder (cells, drc)."""
import argparse
import sys
from pathlib import Path

from .sim.figures import FigureError

COMMAND = ".log.cmd"
MARK = ".signoff"


def run_seconds(folder):
    """Seconds from the first file written in a run folder to the last; a command without its log fails."""
    files = [path for path in Path(folder).iterdir() if path.is_file()]
    for command in (path for path in files if path.name.endswith(COMMAND)):
        log = command.with_name(command.name[:-len(".cmd")])
        if not log.is_file():
            raise FigureError(f"{folder}: {command.name} has no {log.name}, so the run did not finish")
    times = [path.stat().st_mtime for path in files]
    return max(times) - min(times)


def wraps(folder):
    return any((inner / MARK).is_file() for inner in folder.iterdir() if inner.is_dir())


def run_folders(root):
    """Every run folder below root but those that wrap a nested sign-off."""
    found = {command.parent for command in Path(root).rglob(f"*{COMMAND}")}
    return sorted(folder for folder in found if not wraps(folder))


def group(path):
    """spec/BENCH, faults/NAME or the first folder of a run folder's path within its sign-off folder."""
    parts = path.parts or (".",)
    return "/".join(parts[:2]) if parts[0] in ("spec", "faults") and len(parts) > 1 else parts[0]


def bench_seconds(root):
    """{group: (runs, seconds)} over the run folders of one sign-off folder."""
    root = Path(root)
    if not root.is_dir():
        raise FigureError(f"{root} is no folder")
    folders = run_folders(root)
    if not folders:
        raise FigureError(f"{root} holds no run folder (no *{COMMAND} file)")
    found = {}
    for folder in folders:
        name = group(folder.relative_to(root))
        runs, seconds = found.get(name, (0, 0.0))
        found[name] = (runs + 1, seconds + run_seconds(folder))
    return found


def table(roots):
    """Markdown rows of every group of every sign-off folder, slowest first, with its share of the whole."""
    rows = [(Path(root).name, group, runs, seconds) for root in roots
            for group, (runs, seconds) in bench_seconds(root).items()]
    total = sum(seconds for *_, seconds in rows)
    if total <= 0:
        raise FigureError("the runs took no time, so no share can be given")
    lines = ["| Sign-off | Bench | Runs | Core-minutes | Share |", "|---|---|---|---|---|"]
    for name, group, runs, seconds in sorted(rows, key=lambda row: -row[3]):
        lines.append(f"| {name} | {group} | {runs} | {seconds / 60:.1f} | {100 * seconds / total:.1f} % |")
    lines.append(f"| all | | {sum(row[2] for row in rows)} | {total / 60:.1f} | 100 % |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="core-minutes of each bench and fault of sign-off runs")
    parser.add_argument("folders", nargs="+", help="sign-off folders, such as build/signoff/equalizer")
    args = parser.parse_args(argv)
    try:
        print(table(args.folders))
    except (OSError, FigureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
