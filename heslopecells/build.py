import argparse
import sys
from pathlib import Path

from . import kit
from .primitives import hbt_pair, rppd_array

# sizes signed off in signoff/primitives.toml
PRIMITIVES = [
    (rppd_array, {"n": 4, "w": 1.0, "l": 4.0, "connection": "series"}),
    (rppd_array, {"n": 4, "w": 1.0, "l": 2.0, "connection": "parallel"}),
    (hbt_pair, {"nx": 1}),
    (hbt_pair, {"nx": 4}),
]


def drawing(module):
    return getattr(module, module.__name__.rsplit(".", 1)[1])


def schematic(module, sizes):
    return getattr(module, drawing(module).__name__ + "_schematic")(**sizes)


def build(out):
    out = Path(out)
    written = []
    for module, sizes in PRIMITIVES:
        cell = drawing(module)(**sizes)
        kit.write_gds(cell, out / "gds" / f"{cell.name}.gds")
        text = schematic(module, sizes)
        spice = out / "spice" / f"{cell.name}.spice"
        spice.parent.mkdir(parents=True, exist_ok=True)
        spice.write_text(f"* {cell.name}, written by heslopecells.build from the same sizes as its layout\n{text}")
        written.append(cell.name)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the primitives and write their schematics")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        for name in build(args.out):
            print(f"wrote {name}")
    except (kit.KitError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
