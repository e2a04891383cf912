"""Checks that a schematic holds only kit devices at sizes the library's primitives draw, and no ideal element."""
import argparse
import re
import sys
from pathlib import Path

from . import kit
from .primitives import catalogue, cmim_array, hbt_pair, inductor, rppd_array
from .sim.figures import FigureError
from .sim.soa import cards

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.I)
PARAMETER = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")
ACTIVE = {"npn13g2", "sg13_lv_pmos", "sg13_lv_nmos"}


class NetlistError(ValueError):
    pass


def number(word, params):
    """A SPICE number with its suffix, or {name} of a .param."""
    word = word.strip().lower()
    if word.startswith("{") and word.endswith("}"):
        name = word[1:-1].strip()
        if name not in params:
            raise NetlistError(f"{word} names no .param")
        return params[name]
    match = NUMBER.fullmatch(word)
    if not match:
        raise NetlistError(f"{word!r} is no number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def parameters(lines):
    params = {}
    for line in lines:
        if line.startswith(".param"):
            for name, value in PARAMETER.findall(line[len(".param"):]):
                params[name] = number(value, params)
    return params


def inductor_sets():
    return {(sizes["w"], sizes["s"], sizes["d"], sizes["nr_r"]) for module, sizes in catalogue.SIGNED_OFF
            if module is inductor}


def _um(value):
    return round(value * 1e6, 6)


def device_problem(model, sizes):
    """Why a device at these sizes is no drawable one, or None."""
    count = sizes.get("m", 1)
    if count != int(count) or count < 1:
        return f"m = {count:g} is no whole count"
    if model == "inductor2":
        key = tuple(_um(sizes.get(name, 0)) for name in ("w", "s", "d")) + (sizes.get("nr_r", 0),)
        if key not in inductor_sets():
            return f"inductor2 w {key[0]:g} s {key[1]:g} d {key[2]:g} nr_r {key[3]:g} is no signed-off set"
        if count != 1:
            return "an inductor2 has no m"
        return None
    if model == "cap_cmim":
        if count < 2:
            return "a cmim array holds at least two units (two columns)"
        try:
            cmim_array._check(1, int(count), _um(sizes["w"]), _um(sizes["l"]), None)
        except (KeyError, ValueError) as error:
            return f"cap_cmim: {error}"
        return None
    if model == "rppd":
        try:
            rppd_array._check(int(count), _um(sizes["w"]), _um(sizes["l"]), "parallel")
        except (KeyError, ValueError) as error:
            return f"rppd: {error}"
        return None
    if model == "npn13g2":
        try:
            hbt_pair._check(sizes.get("nx", 1))
        except ValueError as error:
            return f"npn13G2: {error}"
        return None
    if model in ACTIVE:
        return None
    return f"{model} is no kit device that a primitive draws"


def problems(text):
    """Every element of every .subckt that is ideal, unknown or at a size no primitive draws."""
    try:
        lines = cards(text)
    except FigureError as error:
        raise NetlistError(str(error)) from None
    params = parameters(lines)
    found, inside, cells = [], None, 0
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            inside, cells = words[1], cells + 1
            continue
        if words[0] == ".ends":
            inside = None
            continue
        if inside is None or words[0].startswith("."):
            if inside is not None and words[0] != ".param":
                found.append(f"{inside}: the card {words[0]} is not read")
            continue
        name = words[0]
        if not name.startswith("x"):
            found.append(f"{inside}: {name} is an ideal element")
            continue
        plain = [word for word in words[1:] if "=" not in word]
        model = plain[-1] if plain else ""
        try:
            sizes = {key: number(value, params) for key, value in PARAMETER.findall(line)}
        except NetlistError as error:
            found.append(f"{inside}: {name}: {error}")
            continue
        if problem := device_problem(model, sizes):
            found.append(f"{inside}: {name}: {problem}")
    if not cells:
        raise NetlistError("the netlist holds no .subckt")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="kit devices at sizes the primitives draw, and no ideal element")
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args(argv)
    status = 0
    for path in args.netlists:
        try:
            found = problems(Path(path).read_text())
        except (OSError, ValueError, kit.KitError) as error:
            print(f"error: {path}: {error}", file=sys.stderr)
            status = 1
            continue
        for problem in found:
            print(f"{path}: {problem}")
        status = status or bool(found)
        if not found:
            print(f"{path}: every element is drawable")
    return status


if __name__ == "__main__":
    sys.exit(main())
