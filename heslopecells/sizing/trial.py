"""One trial of the sizing study at one corner: a single ngspice deck that loads the models once and runs, in one
.control block, the operating point and S-parameters at every trim code, the noise and supply current at code 8 and
a 12 GHz transient at the p1db row's level. Its figures come from the benches' own post-step code."""
import math
import tomllib
from pathlib import Path

from .. import kit
from ..models import inductor as inductor_model
from ..sim import ngspice, noise, soa, sparameters, trim, twoport
from ..sim.figures import FigureError, figure
from . import objective, space

LIMITS = objective.LIMITS
BENCH = space.ROOT / "benches" / "trial.sp"
CELL = "equalizer"
CODES = 16
ROW_CODE = 8
PORT_OHM = 50.0
MODEL_PARTS = ("MOSlv", "MOShv", "RES", "CAP", "HBT", "DIO")
SPLITS = ("typ", "wcs", "bcs")
MINUTES = 5
PROBES = "* soa probes"


def corners(path=LIMITS):
    """The specification's corners, by name."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FigureError(f"{path}: no readable corners ({error})") from None
    found = {}
    for corner in table.get("corner", []):
        found[corner["name"]] = {"process": corner["process"], "temp": float(corner["temp"]),
                                 "vdd": float(corner["vdd"]), "res": corner.get("res", "typ"),
                                 "cap": corner.get("cap", "typ"), "hbt": corner.get("hbt", "typ")}
    if not found:
        raise FigureError(f"{path} holds no [[corner]]")
    return found


def row_level(path=LIMITS):
    """The p1db row's input level in dBm, at which the trial's transient runs."""
    _, stretch = objective.rows(path)
    if "p1db" not in stretch or stretch["p1db"][1] != "min":
        raise FigureError(f"{path}: no p1db row with a min")
    return stretch["p1db"][2]


def header(corner, level=None, mismatch=False):
    """Model, temperature and supply lines of a corner, as signoff writes them, the kit's mismatch sections if asked
    for, and the transient's level if given."""
    if odd := [key for key in ("res", "cap", "hbt") if corner[key] not in SPLITS]:
        raise FigureError(f"{', '.join(odd)} corner is none of {', '.join(SPLITS)}")
    lines = ngspice.models(MODEL_PARTS, corner["process"], corner["res"], corner["cap"], corner["hbt"],
                           mismatch=mismatch)
    folder = kit.root() / "libs.tech" / "ngspice" / "models"
    lines += [f".include {folder}/sg13g2_bondpad.lib", f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    return lines + ([f".param prow={level:g}"] if level is not None else [])



def deck(corner, netlist, library, nets, level):
    """The trial bench under the corner's header, with a print of every soa net after each code's op."""
    bench = Path(BENCH).read_text().splitlines()
    if sum(line.strip() == PROBES for line in bench) != 1:
        raise FigureError(f"{BENCH} must hold the line '{PROBES}' once")
    probes = ["  print " + " ".join(f"v({net})" for net in nets[at:at + 8]) for at in range(0, len(nets), 8)]
    body = [added for line in bench[1:] if line.strip().lower() != ".end"
            for added in (probes if line.strip() == PROBES else [line])]
    lines = [f"* trial at {corner['process']}, {corner['temp']:g} C, res {corner['res']}, cap {corner['cap']}, "
             f"hbt {corner['hbt']}", *header(corner, level), f'.include "{library}"', f'.include "{netlist}"']
    return "\n".join(lines + body)


def write_cell(point_values, folder, source=space.NETLIST):
    """The cell netlist with the point's .param values (none: the netlist as it is), and the inductor library of its
    sets, in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = space.rewrite(Path(source).read_text(), point_values)
    netlist = folder / "equalizer.spice"
    netlist.write_text(text)
    library = folder / "inductor2.spice"
    library.write_text(inductor_model.library(inductor_sets(text), "python -m heslopecells.sizing"))
    return netlist, library


def inductor_sets(text):
    """The inductor sets (w, s, d, nr_r) that a netlist's .param lines give, L_E's among them."""
    written = space.netlist_values(text)
    found = set()
    for name in (*space.INDUCTORS, "le"):
        try:
            w, s, d = (round(written[f"{name}_{key}"] * 1e6, 3) for key in ("w", "s", "d"))
            found.add((w, s, d, int(written[f"{name}_n"])))
        except KeyError:
            raise FigureError(f"the netlist gives no {name}_w, {name}_s, {name}_d and {name}_n") from None
    return sorted(found)


def figures(log, folder, nets, found, temp, level, per_code=None):
    """Every figure of one corner's run, from the post steps of the sp, trim, noise, op and soa benches. The soa
    voltages of each code are read from the log unless given, code by code."""
    try:
        networks = sparameters.networks(folder, CODES)
    except OSError as error:
        raise FigureError(f"no code file {error.filename} ({error.strerror or error})") from None
    result = sparameters.code_results(networks, ROW_CODE)
    result |= trim.table_figures([twoport.slope_db_per_ghz(network) for network in networks])

    # the ports are noiseless, so the source's own noise is added before the noise bench's referral to 290 K
    source = 4 * noise.BOLTZMANN * (temp + noise.KELVIN) * PORT_OHM
    result |= {f"nf_{point}_db": noise.noise_figure_db(figure(log, f"dut_{point}_v2hz") + source, temp)
               for point in noise.POINTS}
    result["ivcc_ma"] = figure(log, "ivcc_ma")
    if per_code is None:
        per_code = soa.code_voltages(log, nets, CODES)
    worst = soa.worst_over_codes([soa.worst(found, volts) for volts in per_code])
    result |= {name: value for name, (value, *_) in worst.items()}
    result["compression_db"] = result["s21_12g_db"] - (figure(log, "pout_row_dbm") - level)
    return result


def run(point_values, corner, folder, minutes=MINUTES, level=None):
    """Runs one corner of a point in its own folder and returns its figures; a failed run raises FigureError. The
    transient runs at the p1db row's level unless another is given."""
    level = row_level() if level is None else level
    folder = Path(folder)
    netlist, library = write_cell(point_values, folder)
    _, _, found, _ = soa.devices(netlist.read_text(), CELL)
    nets = soa.probed(found)
    log = ngspice.run(deck(corner, netlist.resolve(), library.resolve(), nets, level), folder, "trial", minutes)
    result = figures(log, folder, nets, found, corner["temp"], level)
    if bad := [name for name, value in result.items() if not math.isfinite(value)]:
        raise FigureError(f"{', '.join(bad)} not finite")
    return result
