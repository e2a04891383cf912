import argparse
import sys
from pathlib import Path

from . import kit
from .primitives.catalogue import SIGNED_OFF, drawing, schematic


def build(out):
    out = Path(out)
    written = []
    for module, sizes in SIGNED_OFF:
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
