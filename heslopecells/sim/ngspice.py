import os
import shutil
import subprocess
from pathlib import Path

from .. import kit
from .figures import FigureError, failures

FILES = {"MOSlv": "mos", "MOShv": "mos", "RES": "res", "CAP": "cap", "HBT": "hbt", "DIO": "dio"}


def models(parts, process="tt", res="typ", cap="typ", hbt="typ", mismatch=False):
    """.lib lines for some of the kit's model groups (RES, HBT, MOSlv ...) at one corner. The diodes follow the
    MOS corner and have no mismatch section."""
    folder = kit.root() / "libs.tech" / "ngspice" / "models"
    chosen = {"mos": process, "res": res, "cap": cap, "hbt": hbt, "dio": process}
    end = {group: "_mismatch" if mismatch and group != "dio" else "" for group in chosen}
    return [f".lib {folder}/corner{part}.lib {FILES[part]}_{chosen[FILES[part]]}{end[FILES[part]]}" for part in parts]


def body(deck):
    """A bench deck less its title line and .end, to be run under another header."""
    lines = Path(deck).read_text().splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def run(text, folder, name="run", minutes=1):
    """Runs a deck in folder with the kit's start-up file and one thread, and returns the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = kit.root() / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as stream:
        stream.write("\nset num_threads=1\nset numdgt=10\n")
    deck = folder / f"{name}.sp"
    deck.write_text(text.rstrip() + "\n.end\n")
    environment = os.environ | {"PDK": kit.KIT, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=minutes * 60)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise FigureError(f"ngspice exited with {done.returncode}; see {folder / name}.log")
    if problems := failures(log):
        raise FigureError(f"ngspice: {problems[0]}")
    return log
