"""Oxide and substrate loss of an inductor2 set with LB grounded: a hand sum over the drawn path and an
axisymmetric field solve of the winding over the silicon, each set beside the pi-model's own branch."""
import argparse
import dataclasses
import functools
import math
import sys

import numpy as np
from scipy import sparse, special
from scipy.sparse import linalg

from .. import kit
from ..models import inductor as model
from ..models.inductor import EPSILON0, FREQUENCY, MU0, UM
from ..primitives import inductor as primitive
from ..primitives.common import shapes_of
from ..primitives.guard_ring import WIDTH as RING_WIDTH

MAGIC = ("libs.tech", "magic", "ihp-sg13g2-extract.tech")
MAGIC_TYPES = {"TopMetal1": "allm6", "TopMetal2": "allm7"}
AF = 1e-18
STATIC = 1e6
TEMPERATURE = 85.0
SETS = ((6, 2.1, 140, 2), (6, 2.1, 132, 2), (6, 2.1, 145, 2))

# silicon of the kit's openEMS example stack: conductivity (S/m) and thickness (um)
SILICON = 11.9
EPI = (5.0, 3.75)
BULK = (2.0, 280.0)


# kit values

def read_magic(text):
    """Area (aF/um2) and edge (aF/um) capacitance of TopMetal1 and TopMetal2 to the substrate, from the nominal
    variant of the Magic extraction style."""
    found = {}
    nominal = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "variants":
            names = "".join(words[1:]).split(",")
            nominal = "()" in names or "*" in names
            continue
        if not nominal or words[0] not in ("defaultoverlap", "defaultsideoverlap") or words[3:5] != ["pwell", "well"]:
            continue
        layer = next((layer for layer, types in MAGIC_TYPES.items() if words[1] == types), None)
        if layer is None:
            continue
        if len(words) != 6:
            raise kit.KitError(f"Magic's extraction file line {number} is not '{words[0]} TYPES PLANE pwell well "
                               f"VALUE': {line.strip()!r}")
        try:
            value = float(words[5])
        except ValueError:
            raise kit.KitError(f"Magic's extraction file line {number} gives no number: {line.strip()!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise kit.KitError(f"Magic's extraction file line {number} gives {value}")
        if (layer, words[0]) in found:
            raise kit.KitError(f"Magic's extraction file gives {words[0]} of {layer} to the substrate twice in the "
                               f"nominal variant (line {number})")
        found[(layer, words[0])] = value
    missing = [f"{kind} of {layer}" for layer in MAGIC_TYPES for kind in ("defaultoverlap", "defaultsideoverlap")
               if (layer, kind) not in found]
    if missing:
        raise kit.KitError(f"Magic's extraction file has no nominal {', '.join(missing)} to the substrate")
    return {layer: (found[(layer, "defaultoverlap")], found[(layer, "defaultsideoverlap")]) for layer in MAGIC_TYPES}


@functools.cache
def magic():
    return read_magic(kit.root().joinpath(*MAGIC).read_text())


# hand sum

@dataclasses.dataclass(frozen=True)
class Piece:
    """One segment of the path: its layer, the path fraction at its two ends from LA, its length and exposed side
    wall (um) and its capacitance to the substrate (F). Its weight is the mean square of the voltage along it with
    LA at 1 and LB at 0."""
    layer: str
    start: float
    end: float
    length: float
    exposed: float
    capacitance: float

    @property
    def weight(self):
        high, low = 1 - self.start, 1 - self.end
        return (high * high + high * low + low * low) / 3


def _covered(intervals, length):
    total, reach = 0.0, 0.0
    for low, high in sorted(intervals):
        low, high = max(low, reach), min(high, length)
        if high > low:
            total += high - low
            reach = high
    return total


def exposed_edges(segments):
    """Each segment's side-wall length (um) that no parallel track of its layer faces across a gap narrower than
    the tracks, so that its fringe field reaches the substrate."""
    found = []
    for first in segments:
        start = np.array(first.start)
        along = np.array(first.direction)
        normal = np.array((-along[1], along[0]))
        sides = {1: [], -1: []}
        for second in segments:
            if second is first or second.layer != first.layer:
                continue
            if abs(abs(float(along @ np.array(second.direction))) - 1) > 1e-9:
                continue
            offset = float(normal @ (np.array(second.start) - start))
            gap = abs(offset) - (first.width + second.width) / 2
            if not 0 < gap < min(first.width, second.width):
                continue
            ends = sorted(float(along @ (np.array(point) - start)) for point in (second.start, second.end))
            sides[1 if offset > 0 else -1].append((max(ends[0], 0.0), ends[1]))
        found.append(sum(first.length - _covered(sides[side], first.length) for side in (1, -1)))
    return found


def pieces(spiral, values=None):
    """The path's segments with their capacitance to the substrate from Magic's area and edge values."""
    values = values or magic()
    segments = spiral.segments
    edges = exposed_edges(segments)
    placed, position = [], 0.0
    for segment, edge in zip(segments, edges):
        area, fringe = values[segment.layer]
        capacitance = (area * segment.width * segment.length + fringe * edge) * AF
        placed.append(Piece(segment.layer, position / spiral.length, (position + segment.length) / spiral.length,
                            segment.length, edge, capacitance))
        position += segment.length
    return placed


def weighted(found, layers=model.METALS):
    """Total capacitance to the substrate and its share seen at LA, the voltage-squared mean over the path (F)."""
    chosen = [piece for piece in found if piece.layer in layers]
    if not chosen:
        raise ValueError("no path segment on the given layers")
    return sum(piece.capacitance for piece in chosen), sum(piece.capacitance * piece.weight for piece in chosen)


def chain(capacitance, resistance, substrate_capacitance, frequency=FREQUENCY):
    """Admittance of an oxide capacitance in series with a substrate R parallel to C (S)."""
    omega = 2 * math.pi * frequency
    return 1 / (1 / (1j * omega * capacitance) + 1 / (1 / resistance + 1j * omega * substrate_capacitance))


# field solve

def _axis(breaks, steps):
    points = [breaks[0]]
    for (low, high), step in zip(zip(breaks, breaks[1:]), steps):
        if high <= low:
            raise ValueError(f"grid breaks {low} and {high} um are not in order")
        count = max(1, math.ceil((high - low) / step))
        points += list(np.linspace(low, high, count + 1)[1:])
    return np.array(points)


@dataclasses.dataclass(frozen=True)
class Geometry:
    """Axisymmetric cross-section (um): annular electrodes as (inner, outer) radius at one height, a surface ring
    contact as (inner, outer) radius, the dielectrics over the silicon as (bottom, top, relative permittivity), and
    the silicon's layers from the surface down as (conductivity S/m, thickness). mesh scales every step of the
    grid; from 0.5 to 0.25 the shunt of the d 140 set moves by 2 % or less."""
    electrodes: tuple
    bottom: float
    top: float
    ring: tuple
    dielectrics: tuple
    silicon: tuple = (EPI, BULK)
    backside: str = "floating"
    reach: float = 4.0
    air: float = 200.0
    mesh: float = 0.5


def _mesh(geometry):
    edges = sorted({value for pair in geometry.electrodes for value in pair})
    low, high = edges[0], edges[-1]
    ring_in, ring_out = geometry.ring
    if not high < ring_in < ring_out:
        raise ValueError(f"the ring ({ring_in} to {ring_out} um) must lie outside the electrodes (to {high} um)")
    outer = geometry.reach * ring_out
    breaks = [0.0] + ([low - 20] if low > 25 else []) + edges + [high + 20, ring_in - 5, ring_in, ring_out,
                                                                  ring_out + 30, outer]
    breaks = sorted(set(round(value, 6) for value in breaks if 0 <= value <= outer))
    steps = []
    for first, second in zip(breaks, breaks[1:]):
        if first >= low and second <= high:
            steps.append(0.35)
        elif first >= ring_in - 5 and second <= ring_out + 30:
            steps.append(0.4 if second <= ring_out else 1.0)
        elif second <= high + 20 or first >= ring_out + 30 and second <= 2 * ring_out:
            steps.append(2.0)
        else:
            steps.append(8.0 if second <= 2 * ring_out else 20.0)
    radius = _axis(breaks, [step * geometry.mesh for step in steps])

    interfaces = list(np.cumsum([thickness for _, thickness in geometry.silicon]))
    depth = interfaces[-1]
    oxide_top = max(top for _, top, _ in geometry.dielectrics)
    surface = -min(interfaces[0], 5.0)
    breaks = sorted(set(round(value, 6) for value in [-depth, max(-depth, -60.0), max(-depth, -20.0), surface, 0.0,
                                                      geometry.bottom, geometry.top, oxide_top,
                                                      max(oxide_top, 60.0), oxide_top + geometry.air]
                        + [-value for value in interfaces]))
    steps = []
    for first, second in zip(breaks, breaks[1:]):
        if first >= surface and second <= oxide_top:
            steps.append(0.5)
        elif second <= surface:
            steps.append(20.0 if second <= -60 else 5.0 if second <= -20 else 2.0)
        else:
            steps.append(2.0 if second <= 60 else 10.0)
    return radius, _axis(breaks, [step * geometry.mesh for step in steps])


def _conductivity(geometry, height, omega):
    if height < 0:
        depth = 0.0
        for conductivity, thickness in geometry.silicon:
            depth += thickness
            if -height <= depth:
                return conductivity + 1j * omega * EPSILON0 * SILICON
        raise ValueError(f"{height} um is below the silicon")
    for bottom, top, permittivity in geometry.dielectrics:
        if bottom <= height < top:
            return 1j * omega * EPSILON0 * permittivity
    return 1j * omega * EPSILON0


def field_admittance(geometry, frequency):
    """Admittance matrix (S) of the electrodes with the ring and, where asked, the backside at ground, from
    div((sigma + j omega epsilon) grad phi) = 0 on a finite-volume mesh in r and z. The far side wall and the air
    above end in no flux."""
    omega = 2 * math.pi * frequency
    radius, height = _mesh(geometry)
    rows, columns = len(radius), len(height)
    middle = (height[:-1] + height[1:]) / 2
    medium = np.array([_conductivity(geometry, value, omega) for value in middle])

    # each cell's four edges, each with its half of the cell
    inner, outer = radius[:-1] * UM, radius[1:] * UM
    centre = (inner + outer) / 2
    width = outer - inner
    thick = np.diff(height) * UM
    kappa = medium[None, :]
    radial = kappa * (2 * math.pi * centre[:, None]) * (thick[None, :] / 2) / width[:, None]
    axial_in = kappa * (math.pi * (centre ** 2 - inner ** 2))[:, None] / thick[None, :]
    axial_out = kappa * (math.pi * (outer ** 2 - centre ** 2))[:, None] / thick[None, :]
    index = np.arange(rows * columns).reshape(rows, columns)
    pairs = [(index[:-1, :-1], index[1:, :-1], radial), (index[:-1, 1:], index[1:, 1:], radial),
             (index[:-1, :-1], index[:-1, 1:], axial_in), (index[1:, :-1], index[1:, 1:], axial_out)]
    first = np.concatenate([a.ravel() for a, _, _ in pairs])
    second = np.concatenate([b.ravel() for _, b, _ in pairs])
    value = np.concatenate([g.ravel() for _, _, g in pairs])
    matrix = sparse.coo_matrix((np.concatenate([value, value, -value, -value]),
                                (np.concatenate([first, second, first, second]),
                                 np.concatenate([first, second, second, first]))),
                               shape=(rows * columns, rows * columns)).tocsr()

    grid_r, grid_z = np.meshgrid(radius, height, indexing="ij")
    tolerance = 1e-6
    masks = [((grid_r >= low - tolerance) & (grid_r <= high + tolerance) & (grid_z >= geometry.bottom - tolerance)
              & (grid_z <= geometry.top + tolerance)).ravel() for low, high in geometry.electrodes]
    ground = ((grid_r >= geometry.ring[0] - tolerance) & (grid_r <= geometry.ring[1] + tolerance)
              & (np.abs(grid_z) < tolerance)).ravel()
    if geometry.backside == "grounded":
        ground |= (np.abs(grid_z - height[0]) < tolerance).ravel()
    elif geometry.backside != "floating":
        raise ValueError(f"backside {geometry.backside!r} is neither floating nor grounded")
    if not ground.any() or any(not mask.any() for mask in masks):
        raise ValueError("an electrode or the ring holds no mesh node")
    fixed = ground.copy()
    for mask in masks:
        if (mask & fixed).any():
            raise ValueError("two electrodes or an electrode and the ring overlap")
        fixed |= mask
    free = ~fixed
    solver = linalg.splu(matrix[free][:, free].tocsc())
    coupling = matrix[free][:, fixed]
    found = np.zeros((len(masks), len(masks)), complex)
    for column, mask in enumerate(masks):
        potential = np.zeros(rows * columns, complex)
        potential[mask] = 1
        potential[free] = solver.solve(-(coupling @ potential[fixed]))
        current = matrix @ potential
        for row, other in enumerate(masks):
            found[row, column] = current[other].sum()
    return found


@functools.cache
def _centre_and_ring(w, s, d, nr_r):
    """The winding's centre (um) and the distance from it to the nearest inner edge of the primitive's ring."""
    layout = kit.new_layout()
    device = kit.pcell(layout, "inductor2", w=f"{w}u", s=f"{s}u", d=f"{d}u", nr_r=nr_r)
    winding = shapes_of(device, "TopMetal2").bbox()
    marker = shapes_of(device, "IND").bbox()
    middle = (winding.left + winding.right) / 2 * kit.DBU, (winding.bottom + winding.top) / 2 * kit.DBU
    left, bottom, right, top = (value * kit.DBU for value in (marker.left, marker.bottom, marker.right, marker.top))
    gap = primitive.RING_GAP
    distance = min(middle[0] - (left - gap), right + gap - middle[0], middle[1] - (bottom - primitive.LEAD_ROOM - gap),
                   top + gap - middle[1])
    return middle, distance


def turn_radii(w, s, d, nr_r):
    """Each turn's annulus (um), innermost first: an octagon's centre line taken as the circle of the same
    perimeter, each track at its drawn width."""
    found = []
    for turn in range(nr_r):
        across = d + w + 2 * turn * (w + s)
        middle = 8 * math.tan(math.pi / 8) * across / (2 * math.pi)
        found.append((middle - w / 2, middle + w / 2))
    return tuple(found)


def geometry(w, s, d, nr_r, **changes):
    layers = model.stack()
    _, distance = _centre_and_ring(w, s, d, nr_r)
    fields = dict(electrodes=turn_radii(w, s, d, nr_r), bottom=layers.bottom("TopMetal2"),
                  top=layers.top("TopMetal2"), ring=(distance, distance + RING_WIDTH),
                  dielectrics=layers.dielectrics)
    fields.update(changes)
    return Geometry(**fields)


def turn_weights(spiral, w, s, d, nr_r, bins=180):
    """The mean over the azimuth of v_j v_k for every pair of turns on TopMetal2, v being the voltage along the path
    with LA at 1 and LB at 0; azimuths where a turn runs on TopMetal1 are left out."""
    centre, _ = _centre_and_ring(w, s, d, nr_r)
    flats = [(d + w) / 2 + turn * (w + s) for turn in range(nr_r)]
    sums = np.zeros((nr_r, bins))
    counts = np.zeros((nr_r, bins))
    position = 0.0
    for segment in spiral.segments:
        count = max(2, math.ceil(4 * segment.length))
        for step in (np.arange(count) + 0.5) / count:
            if segment.layer == "TopMetal2":
                x = segment.start[0] + step * (segment.end[0] - segment.start[0]) - centre[0]
                y = segment.start[1] + step * (segment.end[1] - segment.start[1]) - centre[1]
                # distance to the centre across the octagon's nearest flat
                across = max(abs(x), abs(y), (abs(x) + abs(y)) / math.sqrt(2))
                turn = int(np.argmin([abs(across - flat) for flat in flats]))
                angle = int((math.atan2(y, x) + math.pi) / (2 * math.pi) * bins) % bins
                sums[turn, angle] += 1 - (position + step * segment.length) / spiral.length
                counts[turn, angle] += 1
        position += segment.length
    kept = (counts > 0).all(axis=0)
    if kept.sum() < bins / 2:
        raise ValueError("fewer than half of the azimuths hold every turn on TopMetal2")
    voltage = sums[:, kept] / counts[:, kept]
    return voltage @ voltage.T / kept.sum()


# eddy currents

def loop_potential(loop, radius, height):
    """Vector potential (Wb/m per A) of a circular filament of radius loop at radius and height from its centre
    (m), in complete elliptic integrals."""
    square = np.clip(4 * loop * radius / ((loop + radius) ** 2 + height ** 2), 1e-12, 1 - 1e-12)
    modulus = np.sqrt(square)
    return MU0 / (math.pi * modulus) * np.sqrt(loop / radius) * ((1 - square / 2) * special.ellipk(square)
                                                                - special.ellipe(square))


def eddy_resistance(loops, height, silicon=(EPI, BULK), frequency=FREQUENCY, reach=1500.0, points=(3000, 600)):
    """Series resistance (ohm) of the currents that the winding's magnetic field drives in the silicon: the turns
    as circular filaments at a height (um) over it, sigma omega^2 |A|^2 integrated over its depth. The silicon is
    taken not to screen the field, which holds while its skin depth is well over the winding's size."""
    omega = 2 * math.pi * frequency
    radius = np.linspace(reach * UM / points[0], reach * UM, points[0])
    total, top = 0.0, 0.0
    for conductivity, thickness in silicon:
        depth = np.linspace(top, top + thickness, max(3, round(points[1] * thickness / 300))) * UM
        grid_r, grid_z = np.meshgrid(radius, depth, indexing="ij")
        potential = sum(loop_potential(loop * UM, grid_r, grid_z + height * UM) for loop in loops)
        square = np.trapezoid(potential ** 2 * 2 * math.pi * grid_r, radius, axis=0)
        total += conductivity * omega ** 2 * float(np.trapezoid(square, depth))
        top += thickness
    return total


# the set

def at_temperature(pi, temperature):
    """The pi-model's series branch at a temperature, as the ngspice subcircuit's tc1 makes it."""
    rise = temperature - 27.0
    return dataclasses.replace(pi, r_dc=pi.r_dc * (1 + model.TC1 * rise),
                               r_skin=pi.r_skin * (1 + model.TC1 / 2 * rise))


def model_shunt(pi):
    """The pi-model's own oxide and substrate branch at LA (S)."""
    return chain(pi.c_oxide / 2, 2 * pi.r_substrate, pi.c_substrate / 2)


def quality(pi, shunt, added=0.0, frequency=FREQUENCY):
    """Q with LB grounded of the pi-model with an added series resistance and a given shunt at LA (S) in place of
    its own."""
    found = dataclasses.replace(pi, r_dc=pi.r_dc + added)
    impedance = 1 / (found.y11(frequency) - model_shunt(pi) + shunt)
    return impedance.imag / impedance.real


def field_shunt(shape, weights, scale=1.0):
    """The turns' weighted admittance at LA (S), scaled to the whole path, and the static capacitance matrix (F).
    The direct coupling between turns, which the static matrix holds off its diagonal, is taken out, because the
    pi-model keeps it in its turn capacitance."""
    admittance = field_admittance(shape, FREQUENCY)
    static = field_admittance(shape, STATIC).imag / (2 * math.pi * STATIC)
    shunt = complex((weights * admittance).sum())
    for first in range(len(weights)):
        for second in range(first + 1, len(weights)):
            spread = weights[first, first] + weights[second, second] - 2 * weights[first, second]
            shunt += 1j * 2 * math.pi * FREQUENCY * static[first, second] * spread
    return shunt * scale, static


@dataclasses.dataclass(frozen=True)
class Loss:
    """One set's figures at a temperature: oxide capacitance by the model, Magic's values and the field solve (F),
    the weight of the hand sum, the shunt at LA of each method (S) and the eddy-current resistance (ohm)."""
    sizes: tuple
    temperature: float
    c_model: float
    c_magic: float
    c_field: float
    weight: float
    shunts: dict
    eddy: float

    def q(self, shunt, added=0.0):
        return quality(at_temperature(model.model(*self.sizes), self.temperature), shunt, added)

    def share(self, shunt, added=0.0):
        return 1 - self.q(shunt, added) / self.q(0.0)


def loss(w, s, d, nr_r, temperature=TEMPERATURE, hot=1.5):
    """One set's shunt at LA by the pi-model, the hand sum and the field solve, the last also with the silicon's
    conductivity divided by hot."""
    sizes = (w, s, d, nr_r)
    spiral = model.Spiral.of(*sizes)
    pi = model.model(*sizes)
    found = pieces(spiral)
    total, seen = weighted(found)
    _, top_seen = weighted(found, ("TopMetal2",))
    resistance, substrate = model.substrate(spiral)

    shape = geometry(*sizes)
    weights = turn_weights(spiral, *sizes)
    field, static = field_shunt(shape, weights, seen / top_seen)
    warm = dataclasses.replace(shape, silicon=tuple((conductivity / hot, thickness)
                                                    for conductivity, thickness in shape.silicon))
    field_hot, _ = field_shunt(warm, weights, seen / top_seen)
    loops = [sum(pair) / 2 for pair in shape.electrodes]
    eddy = eddy_resistance(loops, (shape.bottom + shape.top) / 2)
    shunts = {"pi-model": model_shunt(pi),
              "hand sum": seen / total * chain(total, resistance, substrate),
              "field": field,
              f"field, Si rho x{hot:g}": field_hot}
    return Loss(sizes, temperature, pi.c_oxide, total, float(static.sum()), seen / total, shunts, eddy)


def report(results):
    lines = [f"oxide and substrate at LA with LB grounded, 10 GHz, {results[0].temperature:g} C; Q with the "
             f"pi-model's series branch and turn capacitance",
             f"{'set':15s} {'C_ox (fF) model/Magic/field':28s} {'weight':>6s}  {'shunt':18s} {'G (uS)':>7s} "
             f"{'B (uS)':>7s} {'share %':>7s} {'Q':>6s}"]
    for result in results:
        name = "w{:g} s{:g} d{:g} n{:d}".format(*result.sizes)
        head = (f"{name:15s} {result.c_model * 1e15:6.1f} / {result.c_magic * 1e15:5.1f} / "
                f"{result.c_field * 1e15:5.1f}      {result.weight:6.3f}")
        for method, shunt in result.shunts.items():
            lines.append(f"{head:57s} {method:18s} {shunt.real * 1e6:7.1f} {shunt.imag * 1e6:7.1f} "
                         f"{result.share(shunt) * 100:7.1f} {result.q(shunt):6.2f}")
            head = ""
        lines.append(f"{'':57s} {'none':18s} {0:7.1f} {0:7.1f} {0:7.1f} {result.q(0.0):6.2f}")
        lines.append(f"{'':57s} eddy currents in the silicon {result.eddy * 1e3:.1f} mohm, "
                     f"{result.share(0.0, result.eddy) * 100:.2f} % of Q")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="oxide and substrate loss of inductor2 sets with LB grounded, by a "
                                                 "hand sum and a field solve, beside the pi-model's branch")
    parser.add_argument("--set", nargs=4, type=float, action="append", metavar=("W", "S", "D", "NR_R"),
                        help="a set in um and turns (default: the two-turn sets of d 140, 132 and 145 um)")
    parser.add_argument("--temperature", type=float, default=TEMPERATURE)
    args = parser.parse_args(argv)
    sets = [(w, s, d, int(nr_r)) for w, s, d, nr_r in args.set] if args.set else SETS
    try:
        results = [loss(*sizes, temperature=args.temperature) for sizes in sets]
    except (model.GeometryError, kit.KitError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
