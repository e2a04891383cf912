import functools
import math

import klayout.db as db
import numpy as np
import pytest
from conftest import swap

from heslopecells import kit
from heslopecells.models import inductor
from heslopecells.models.inductor import GeometryError, Segment, Spiral, Via
from heslopecells.primitives import catalogue
from heslopecells.primitives import inductor as primitive
from heslopecells.sim import ngspice
from heslopecells.sim.figures import FigureError, figure

SETS = [(6.0, 2.1, 120.0, 1), (6.0, 2.5, 80.0, 2), (8.0, 2.5, 100.0, 2), (5.0, 2.5, 100.0, 3)]
ONE_TURN, TWO_TURNS = SETS[0], SETS[1]
MU0 = 4e-7 * math.pi
LAYERS = ("TopMetal1", "TopMetal2", "TopVia2", "IND.pin", "IND.drawing")


def agrees(value, hand, tolerance):
    return abs(value / hand - 1) <= tolerance


def mohan(w, s, d, nr_r):
    """Octagon inductance (H) by the modified Wheeler and current-sheet forms of Mohan et al., "Simple Accurate
    Expressions for Planar Spiral Inductances", IEEE JSSC 1999, Sections II and III, with d the inner diameter."""
    outer = (d + 2 * nr_r * w + 2 * (nr_r - 1) * s) * 1e-6
    inner = d * 1e-6
    average, fill = (outer + inner) / 2, (outer - inner) / (outer + inner)
    wheeler = 2.25 * MU0 * nr_r ** 2 * average / (1 + 3.55 * fill)
    sheet = MU0 * nr_r ** 2 * average * 1.07 / 2 * (math.log(2.29 / fill) + 0.19 * fill ** 2)
    return wheeler, sheet


@functools.cache
def drawn_regions(sizes):
    w, s, d, nr_r = sizes
    layout = kit.new_layout()
    device = kit.pcell(layout, "inductor2", w=f"{w}u", s=f"{s}u", d=f"{d}u", nr_r=nr_r)
    # a region read from a layout keeps reading it, so the layout is kept with the regions
    return layout, {name: db.Region(device.begin_shapes_rec(layout.layer(*kit.layer(name)))) for name in LAYERS}


def drawing(sizes=TWO_TURNS, edit=None):
    """A flat copy of the PCell's layers, changed by edit(regions) first, in a layout of its own."""
    regions = {name: region.dup() for name, region in drawn_regions(sizes)[1].items()}
    if edit:
        edit(regions)
    layout = kit.new_layout()
    cell = layout.create_cell("inductor")
    for name, region in regions.items():
        cell.shapes(layout.layer(*kit.layer(name))).insert(region)
    return layout, cell


def read(edit=None, sizes=TWO_TURNS, reader=Spiral.from_cell):
    # the cell is read while its layout is still held here
    layout, cell = drawing(sizes, edit)
    return reader(cell)


def box(x1, y1, x2, y2):
    return db.Region(db.Box(kit.um(x1), kit.um(y1), kit.um(x2), kit.um(y2)))


# geometry

@pytest.mark.parametrize("sizes", SETS, ids=str)
def test_sizes_as_the_lvs_deck_reads_them(sizes):
    w, s, d, nr_r = sizes
    spiral = Spiral.of(*sizes)
    assert spiral.nr_r == nr_r
    assert spiral.w == pytest.approx(w, abs=0.01)
    # the 45 degree gaps come out up to 4 nm narrow on the grid, so d grows by twice that per gap
    assert spiral.s == pytest.approx(s, abs=0.01)
    assert spiral.d == pytest.approx(d, abs=0.1)


@pytest.mark.parametrize("sizes", SETS, ids=str)
def test_path_runs_unbroken_from_la_to_lb(sizes):
    spiral = Spiral.of(*sizes)
    first, last = spiral.segments[0], spiral.segments[-1]
    assert first.start[0] < 0 < last.end[0] and first.start[1] == last.end[1] == pytest.approx(-1.0)
    lead = "TopMetal2" if sizes[3] == 1 else "TopMetal1"
    assert first.layer == last.layer == lead

    previous = None
    for item in spiral.path:
        if isinstance(item, Via):
            assert previous.end == pytest.approx(item.centre, abs=0.03)
        elif previous is not None:
            assert item.start == pytest.approx(previous.end, abs=1e-6)
            changed = isinstance(spiral.path[spiral.path.index(item) - 1], Via)
            assert (item.layer != previous.layer) == changed
        previous = item if isinstance(item, Segment) else previous
    assert len(spiral.vias) == {1: 0, 2: 4, 3: 6}[sizes[3]]
    assert len(spiral.crossings) == {1: 0, 2: 3, 3: 6}[sizes[3]]


def test_one_turn_centre_line_by_hand():
    # an octagon of 126 um between centre-line flats, opened 8.1 um at the bottom, and two 34 um leads
    spiral = Spiral.of(*ONE_TURN)
    assert spiral.length == pytest.approx(8 * 126 * math.tan(math.pi / 8) - 2 * 4.05 + 2 * 34.0, abs=0.05)


def test_two_turn_crossings_by_hand():
    # each lead passes under the outer turn (6 x 6 um) and the underpass crosses the bridge at right angles
    spiral = Spiral.of(*TWO_TURNS)
    assert sorted(crossing.area for crossing in spiral.crossings) == pytest.approx([36.0, 36.0, 36.0], abs=0.2)
    assert spiral.overlap == pytest.approx(108, abs=0.5)


def test_mitred_bend_centre_line():
    points = [(0, 0), (0, 20), (10, 30), (30, 30), (30, 24), (12.485, 24), (6, 17.515), (6, 0)]
    segments = inductor.centre_line(points, "TopMetal2")
    assert [segment.width for segment in segments] == pytest.approx([6, 6, 6], abs=0.01)
    corners = [segments[0].start] + [segment.end for segment in segments]
    if corners[0][1] > 0:
        corners.reverse()
    assert [value for corner in corners for value in corner] == pytest.approx([3, 0, 3, 18.7575, 11.2425, 27, 30, 27])


@pytest.mark.parametrize("width, single", [(6.04, True), (6.06, False)])
def test_bend_of_two_widths(width, single):
    points = [(0, 0), (0, 30), (30, 30), (30, 30 - width), (6, 30 - width), (6, 0)]
    if single:
        assert len(inductor.centre_line(points, "TopMetal2")) == 2
        return
    with pytest.raises(GeometryError, match="no single track"):
        inductor.centre_line(points, "TopMetal2")


def test_mirrored_drawing_starts_at_the_other_lead():
    def mirror(regions):
        for name, region in regions.items():
            regions[name] = region.transformed(db.Trans(db.Trans.M90))

    plain, mirrored = read(), read(mirror)
    assert mirrored.segments[0].start[0] < 0
    assert mirrored.segments[0].start == pytest.approx((-plain.segments[-1].end[0], plain.segments[-1].end[1]))
    assert mirrored.length == pytest.approx(plain.length)
    assert inductor.inductance(mirrored) == pytest.approx(inductor.inductance(plain), rel=1e-6)


@pytest.mark.parametrize("wide", ["left", "right"])
def test_lvs_width_is_the_narrower_arm(wide):
    def arms(regions):
        widths = (6, 4) if wide == "left" else (4, 6)
        regions["TopMetal2"] = (box(-20, 0, -20 + widths[0], 60) + box(20 - widths[1], 0, 20, 60)
                                + box(-20, 60, 20, 66)).merged()
        regions["TopMetal1"] = db.Region()
        regions["TopVia2"] = db.Region()
        regions["IND.pin"] = box(-20, -1, -20 + widths[0], 1) + box(20 - widths[1], -1, 20, 1)

    w, _, _, nr_r = read(arms, ONE_TURN, inductor.measure)
    assert (w, nr_r) == (pytest.approx(4.0), 1)


@pytest.mark.parametrize("gaps", [(3.0, 2.5), (2.5, 3.0)], ids=["narrow_right", "narrow_left"])
def test_lvs_space_is_the_narrower_gap(gaps):
    def meander(regions):
        left, right = -20 + 4 + gaps[0], -20 + 4 + gaps[0] + 4 + 3.0
        last = right + 4 + gaps[1]
        arms = [box(x, 10, x + 4, 70) for x in (-20, left, right, last)]
        bars = [box(-20, 70, left + 4, 74), box(left, 6, right + 4, 10), box(right, 70, last + 4, 74)]
        regions["TopMetal2"] = db.Region()
        for shape in arms + bars:
            regions["TopMetal2"] += shape
        regions["TopMetal2"] = regions["TopMetal2"].merged()
        regions["TopMetal1"] = db.Region()
        regions["TopVia2"] = db.Region()
        regions["IND.pin"] = box(-20, 10, -16, 12) + box(last, 10, last + 4, 12)

    w, s, _, _ = read(meander, ONE_TURN, inductor.measure)
    assert (w, s) == (pytest.approx(4.0), pytest.approx(2.5))


def cut_track(regions):
    regions["TopMetal2"] -= box(48, 80, 60, 80.5)


def drop_pins(regions):
    regions["IND.pin"] = db.Region()


def drop_one_pin(regions):
    regions["IND.pin"] = regions["IND.pin"] & box(-100, -5, 0, 5)


def stray_track(regions):
    regions["TopMetal2"] += box(-40, 180, 0, 186)


def drop_lead_vias(regions):
    regions["TopVia2"] -= box(-8, 38, -1, 45)


def short_crossing(regions):
    regions["TopVia2"] += box(-4.7, 32.5, -3.8, 33.4)


def pin_below_lead(regions, gap):
    regions["IND.pin"] = regions["IND.pin"].moved(0, kit.um(-2 - gap))


@pytest.mark.parametrize("edit, message", [
    (cut_track, "on neither a pin nor a TopVia2 array"),
    (drop_pins, "0 IND.pin shapes"),
    (drop_one_pin, "1 IND.pin shapes"),
    (stray_track, "on neither a pin nor a TopVia2 array"),
    (drop_lead_vias, "on neither a pin nor a TopVia2 array"),
    (short_crossing, "joins 0 track ends"),
], ids=["gap", "no_pins", "one_pin", "stray", "no_lead_vias", "via_in_crossing"])
def test_garbled_geometry_fails(edit, message):
    with pytest.raises(GeometryError, match=message):
        read(edit)


def test_pin_just_off_the_lead():
    path, _ = read(lambda regions: pin_below_lead(regions, 0.015), reader=inductor.trace)
    assert path == Spiral.of(*TWO_TURNS).path
    with pytest.raises(GeometryError, match="0 track ends lie on the IND.pin"):
        read(lambda regions: pin_below_lead(regions, 0.025), reader=inductor.trace)
    with pytest.raises(GeometryError, match="touch both pins"):
        read(lambda regions: pin_below_lead(regions, 0.015), reader=inductor.measure)


def test_set_the_pcell_would_clamp_is_refused():
    with pytest.raises(ValueError, match="least d"):
        Spiral.of(6, 2.5, 20, 2)


# formulas

def test_neumann_quadrature_meets_grover_at_a_bend():
    angle = math.pi / 4
    first = (np.zeros(3), np.array([1.0, 0, 0]), 40e-6)
    second = (np.zeros(3), np.array([math.cos(angle), math.sin(angle), 0]), 25e-6)
    assert inductor.inclined_mutual(first, second) == pytest.approx(inductor.meeting_mutual(40e-6, 25e-6, angle),
                                                                    rel=1e-7)


def test_parallel_mutual_is_greenhouse_q_for_equal_filaments():
    length, distance = 50e-6, 8.5e-6
    q = (math.log(length / distance + math.sqrt(1 + (length / distance) ** 2)) - math.sqrt(1 + (distance / length) ** 2)
         + distance / length)
    assert inductor.parallel_mutual((0, length), (0, length), distance) == pytest.approx(2e-7 * length * q, rel=1e-12)


@pytest.mark.parametrize("ratio", [1.42, 2.0, 4.0])
def test_mean_distance_meets_greenhouse_series_for_thin_strips(ratio):
    width = 6e-6
    centre = ratio * width
    series = math.log(centre) - sum(1 / (k * ratio ** (2 * n)) for k, n in ((12, 1), (60, 2), (168, 3), (360, 4),
                                                                               (660, 5)))
    found = inductor.mean_distance((0, 0, width, 1e-12), (centre, 0, width, 1e-12))
    assert math.log(found) == pytest.approx(series, abs=2e-4)


def test_stack_heights_from_the_itf():
    layers = inductor.stack()
    assert layers.bottom("TopMetal2") == pytest.approx(11.63)
    assert layers.bottom("TopMetal1") == pytest.approx(6.83)
    assert layers.bottom("TopMetal2") - layers.top("TopMetal1") == pytest.approx(2.8)
    assert layers.vias["TopVia2"] == 1.1


@pytest.mark.parametrize("text, message", [
    ("DIELECTRIC ox {THICKNESS=1.0 ER=4.1}\nCONDUCTOR TopMetal2 {THICKNESS=3.0 RPSQ=0.011}\nDIELECTRIC sub "
     "{THICKNESS=1 ER=4}\n", "no TopMetal1"),
    ("DIELECTRIC ox {THICKNESS=1.0 ER=4.1}\nCONDUCTOR TopMetal2 {THICKNESS=3.O RPSQ=0.011}\n", "THICKNESS"),
    ("DIELECTRIC ox {THICKNESS=1.0 ER=4.1\n", "no layer"),
    ("", "no TopMetal1"),
    ("CONDUCTOR TopMetal2 {THICKNESS=3.0 RPSQ=0.011}\nDIELECTRIC ox {THICKNESS=1.0 ER=4.1}\n", "no dielectric over"),
    ("DIELECTRIC ox {THICKNESS=1.0 ER=4.1}\nCONDUCTOR TopMetal2 {THICKNESS=3.0 RPSQ=0.011}\n"
     "CONDUCTOR TopMetal1 {THICKNESS=2.0 RPSQ=0.018}\nDIELECTRIC sub {THICKNESS=1 ER=4}\n", "no dielectric between"),
], ids=["missing_layer", "garbled_number", "garbled_line", "empty", "bare_top", "stacked_conductors"])
def test_garbled_itf_fails(text, message):
    with pytest.raises(kit.KitError, match=message):
        inductor.read_stack(text)


# the model against second methods and hand figures

# Mohan's forms leave out the leads and underpass, which add 4 to 5 % here, and are fits to field solutions good to a
# few percent. The sum over the drawn path comes out below them by 0.3 and 7.4 % at 6/2.1/120/1, 1.6 and 5.1 % at
# 6/2.1/80/1, 6.1 and 5.6 % at 6/2.5/80/2, 5.2 and 4.7 % at 8/2.5/100/2, 7.3 and 6.8 % at 5/2.5/100/3, 8.1 and
# 7.5 % at 4/2.1/80/3, 0.1 and 7.5 % at 6/2.1/124/1, 5.7 and 6.7 % at 6/2.1/130/2, 5.4 and 6.7 % at 6/2.1/140/2,
# 0.1 and 7.5 % at 6/2.1/123/1, 5.6 and 6.7 % at 6/2.1/132/2 and 5.2 and 6.8 % at 6/2.1/145/2 (Wheeler, current
# sheet). At 6/2.1/40/1 the leads are a fifth of the whole, and the sum comes out 4.9 and 5.2 % above them. Concentric
# rings of the same turns without leads come out 5 to 11 % below them too.
@pytest.mark.parametrize("sizes, low, high", [
    (ONE_TURN, -0.09, 0.02), (TWO_TURNS, -0.08, -0.03), (SETS[2], -0.07, -0.03), (SETS[3], -0.09, -0.05),
    ((6.0, 2.1, 80.0, 1), -0.07, 0.0), ((4.0, 2.1, 80.0, 3), -0.10, -0.06), ((6.0, 2.1, 40.0, 1), 0.03, 0.07),
    ((6.0, 2.1, 124.0, 1), -0.09, 0.02), ((6.0, 2.1, 130.0, 2), -0.09, -0.04), ((6.0, 2.1, 140.0, 2), -0.09, -0.04),
    ((6.0, 2.1, 123.0, 1), -0.09, 0.02), ((6.0, 2.1, 132.0, 2), -0.09, -0.04), ((6.0, 2.1, 145.0, 2), -0.09, -0.04),
], ids=str)
def test_greenhouse_against_mohan(sizes, low, high):
    found = inductor.inductance(Spiral.of(*sizes))
    for hand in mohan(*sizes):
        assert low <= found / hand - 1 <= high


def test_inductance_against_a_ring_by_hand():
    # one turn as a ring of the octagon's area, 126 um between flats, section 6 x 3 um (GMD 0.2235 (w + t)), plus
    # the two leads, 34 um long 8.1 um apart, as a pair carrying opposite currents
    radius = 63e-6 * math.sqrt(8 * math.tan(math.pi / 8) / math.pi)
    ring = MU0 * radius * (math.log(8 * radius / (0.2235 * 9e-6)) - 2)
    leads = MU0 / math.pi * 34e-6 * math.log(8.1 / (0.2235 * 9))
    hand = ring + leads
    found = inductor.inductance(Spiral.of(*ONE_TURN))
    assert agrees(found, hand, 0.03)
    assert not agrees(2 * found, hand, 0.03) and not agrees(found / 2, hand, 0.03)


def test_resistance_of_one_turn_by_hand():
    # all TopMetal2, no vias: 477.43 um of centre line at 6 um, 0.011 ohm/sq, 3 um thick
    r_dc = 0.011 * 477.43 / 6
    depth = math.sqrt(0.011 * 3e-6 / (math.pi * 10e9 * MU0))
    thickness = 2 * depth * (1 - math.exp(-3e-6 / (2 * depth)))
    r_10ghz = r_dc * 3e-6 / thickness
    assert (r_dc, depth, thickness, r_10ghz) == pytest.approx((0.8753, 0.914e-6, 1.474e-6, 1.781), rel=1e-3)

    found = inductor.model(*ONE_TURN)
    # the diagonals are drawn 6.007 um wide
    assert found.r_dc == pytest.approx(r_dc, rel=2e-3)
    assert found.r_10ghz == pytest.approx(r_10ghz, rel=2e-3)


def test_resistance_of_two_turns_by_hand():
    # turns of 103 and 86 um between centre-line flats, 107.6 um of TopMetal1 leads and underpass, four arrays of 9 cuts
    hand = 0.011 * 8 * math.tan(math.pi / 8) * (103 + 86) / 6 + 0.018 * 107.6 / 6 + 4 * 1.1 / 9
    found = inductor.model(*TWO_TURNS).r_dc
    assert agrees(found, hand, 0.05)
    assert not agrees(2 * found, hand, 0.05) and not agrees(found / 2, hand, 0.05)


def test_oxide_capacitance_of_one_turn_by_hand():
    # ITF dielectrics under TopMetal2 (um, er): 4.8 and 1.34 and 3 x 1.03 and 0.92 and 0.64 at 4.1, 0.04 at 6.5,
    # 0.4 at 3.95, 0.4 at 8.85
    height = 4.8 + 1.34 + 3 * 1.03 + 0.92 + 0.64 + 0.04 + 0.4 + 0.4
    permittivity = height / ((4.8 + 1.34 + 3 * 1.03 + 0.92 + 0.64) / 4.1 + 0.04 / 6.5 + 0.4 / 3.95 + 0.4 / 8.85)

    # 477.43 um of centre line at 6 um; outline of the outer (132 um) and inner (120 um) octagons and the two sides of
    # the leads, 31 um long, whose 2.1 um gap is closed
    area = 477.43 * 6
    outline = 8 * math.tan(math.pi / 8) * (132 + 120) + 2 * 31
    hand = 8.854e-12 * permittivity * (1.15 * area / height + 1.40 * (3 / height) ** 0.222 * outline) * 1e-6
    found = inductor.model(*ONE_TURN).c_oxide
    assert agrees(found, hand, 0.01)
    assert not agrees(2 * found, hand, 0.01) and not agrees(found / 2, hand, 0.01)


def test_turn_capacitance_of_one_turn_by_hand():
    # only the leads face each other: 34 um of 3 um walls 2.1 um apart in oxide of 4.1, the whole path but 34 um
    # between their middles
    share = (477.43 - 34) / 477.43
    hand = 8.854e-12 * 4.1 * 3 * 34 / 2.1 * 1e-6 * share ** 2
    found = inductor.model(*ONE_TURN).c_turns
    assert agrees(found, hand, 0.01)
    assert not agrees(2 * found, hand, 0.01) and not agrees(found / 2, hand, 0.01)


def test_substrate_by_hand():
    # 132 um outer diameter on 50 ohm cm silicon of er 11.9
    found = inductor.model(*ONE_TURN)
    assert found.r_substrate == pytest.approx(0.5 / (2 * 132e-6), rel=1e-6)
    assert found.c_substrate == pytest.approx(11.9 * 8.8541878128e-12 * 0.5 / found.r_substrate, rel=1e-6)


@pytest.mark.parametrize("sizes", SETS, ids=str)
def test_skin_branch_meets_r_and_l_at_10ghz(sizes):
    found = inductor.model(*sizes)
    omega = 2 * math.pi * 10e9
    skin = 1 / (1 / found.r_skin + 1 / (1j * omega * found.l_skin))
    branch = 1j * omega * found.l_series + found.r_dc + skin
    assert branch.real == pytest.approx(found.r_10ghz, rel=1e-9)
    assert branch.imag / omega == pytest.approx(found.l_greenhouse, rel=1e-9)
    assert found.r_skin / (2 * math.pi * found.l_skin) == pytest.approx(inductor.skin_corner(), rel=1e-9)


def test_resonance_of_a_bare_tank():
    bare = inductor.PiModel(6, 2.5, 80, 2, 1e-9, 1e-9, 1e-6, 1e-6, 1e-18, 1e-6, 1e-30, 1e-12, 1e12, 1e-30)
    assert bare.resonance() == pytest.approx(1 / (2 * math.pi * math.sqrt(1e-9 * 1e-12)), rel=1e-5)
    with pytest.raises(ValueError, match="no self-resonance"):
        inductor.PiModel(6, 2.5, 80, 2, 1e-15, 1e-15, 1e-6, 1e-6, 1e-18, 1e-6, 1e-30, 1e-18, 1e12, 1e-30).resonance()


# the ngspice library

def ac_deck(text, lines, name="run"):
    return "\n".join([f"* {name}", text, *lines])


def port_reactances(text, folder, sizes=TWO_TURNS):
    """Reactance (ohm) at 1 GHz from p to m with sub floating, and from p to sub with m floating."""
    w, s, d, nr_r = sizes
    device = f"inductor2 w={w:g}u s={s:g}u d={d:g}u nr_r={nr_r}"
    lines = [f"X1 a 0 f1 {device}", "Rf1 f1 0 1e12", "V1 a 0 dc 0 ac 1",
             f"X2 b f2 0 {device}", "Rf2 f2 0 1e12", "V2 b 0 dc 0 ac 1",
             ".control", "ac lin 1 1e9 1e9", "let pm = imag(-1/i(V1))", "let psub = imag(-1/i(V2))",
             "print pm psub", ".endc"]
    log = ngspice.run(ac_deck(text, lines), folder, "ports")
    return figure(log, "pm"), figure(log, "psub")


def check_ports(text, folder):
    pm, psub = port_reactances(text, folder)
    assert pm > 0, "p to m is not inductive"
    assert psub < 0, "p to sub is not capacitive"


@pytest.fixture(scope="module")
def text():
    return inductor.library(SETS)


def test_library_text(text):
    lines = text.splitlines()
    assert lines[0].startswith("* generated by python -m heslopecells.models.inductor --write")
    assert ".subckt inductor2 p m sub w=0 s=0 d=0 nr_r=0 oxide=1" in lines
    assert sum(line.startswith(".if (abs(w-") for line in lines) == 1
    assert sum(line.startswith(".elseif (abs(w-") for line in lines) == len(SETS) - 1
    assert lines.count(".if (oxide > 0.5)") == len(SETS)
    assert "Lnot_a_characterised_set p m {1/0}" in lines and lines[-1] == ".ends inductor2"


def test_ports_are_in_kit_order(text, tmp_path):
    check_ports(text, tmp_path / "kit")
    swapped = swap(text, ".subckt inductor2 p m sub", ".subckt inductor2 p sub m")
    with pytest.raises(AssertionError, match="not inductive"):
        check_ports(swapped, tmp_path / "swapped")


@pytest.mark.parametrize("sizes", SETS, ids=str)
def test_library_simulates_to_the_model(text, tmp_path, sizes):
    w, s, d, nr_r = sizes
    lines = [f"X1 a 0 0 inductor2 w={w:g}u s={s:g}u d={d:g}u nr_r={nr_r}", "V1 a 0 dc 0 ac 1",
             ".control", "ac lin 1 10e9 10e9", "let z = -1/i(V1)", "let x = imag(z)", "let r = real(z)",
             "print x r", ".endc"]
    log = ngspice.run(ac_deck(text, lines), tmp_path, "y11")
    impedance = 1 / inductor.model(*sizes).y11(10e9)
    assert figure(log, "x") == pytest.approx(impedance.imag, rel=1e-5)
    assert figure(log, "r") == pytest.approx(impedance.real, rel=1e-5)


def test_oxide_off_and_shunt_lines_rebuild_the_model(text, tmp_path):
    w, s, d, nr_r = TWO_TURNS
    device = f"inductor2 w={w:g}u s={s:g}u d={d:g}u nr_r={nr_r}"
    shunt = inductor.shunt_lines(inductor.model(*TWO_TURNS), "b", "0", "0", "xl2_")
    lines = [f"X1 a 0 0 {device}", "V1 a 0 dc 0 ac 1",
             f"X2 b 0 0 {device} oxide=0", *shunt, "V2 b 0 dc 0 ac 1",
             f"X3 c 0 0 {device} oxide=0", "V3 c 0 dc 0 ac 1",
             ".control", "ac lin 1 10e9 10e9", "let full = imag(1/i(V1))", "let rebuilt = imag(1/i(V2))",
             "let bare = imag(1/i(V3))", "print full rebuilt bare", ".endc"]
    log = ngspice.run(ac_deck(text, lines), tmp_path, "oxide")
    assert figure(log, "rebuilt") == pytest.approx(figure(log, "full"), rel=1e-6)
    assert abs(figure(log, "bare") / figure(log, "full") - 1) > 0.01
    assert len(shunt) == 6 and all("xl2_" in line.split()[0] for line in shunt)


@pytest.mark.parametrize("temperature", [27, 85])
def test_dc_resistance_follows_temperature(text, tmp_path, temperature):
    w, s, d, nr_r = TWO_TURNS
    lines = [f".temp {temperature}", f"X1 a 0 0 inductor2 w={w:g}u s={s:g}u d={d:g}u nr_r={nr_r}", "V1 a 0 dc 0 ac 1",
             ".control", "ac lin 1 1e6 1e6", "let r = real(-1/i(V1))", "print r", ".endc"]
    found = figure(ngspice.run(ac_deck(text, lines), tmp_path, "temperature"), "r")
    assert found == pytest.approx(inductor.model(*TWO_TURNS).r_dc * (1 + 0.00353 * (temperature - 27)), rel=1e-4)


# a set's branch takes w and s within 20 nm and d within 100 nm, as the LVS deck reads them off the drawing
@pytest.mark.parametrize("sizes, known", [
    ("w=6.019u s=2.5u d=80u", True), ("w=6.021u s=2.5u d=80u", False), ("w=5.981u s=2.5u d=80u", True),
    ("w=5.979u s=2.5u d=80u", False), ("w=6u s=2.481u d=80u", True), ("w=6u s=2.479u d=80u", False),
    ("w=6u s=2.496u d=80.099u", True), ("w=6u s=2.5u d=80.101u", False), ("w=6u s=2.5u d=79.899u", False),
    ("w=7u s=2.5u d=80u", False),
], ids=str)
def test_set_off_the_library_stops_ngspice(text, tmp_path, sizes, known):
    lines = [f"X1 a 0 0 inductor2 {sizes} nr_r=2", "V1 a 0 dc 0 ac 1",
             ".control", "ac lin 1 1e9 1e9", "let x = imag(-1/i(V1))", "print x", ".endc"]
    if known:
        assert figure(ngspice.run(ac_deck(text, lines), tmp_path, "known"), "x") > 0
        return
    with pytest.raises(FigureError):
        ngspice.run(ac_deck(text, lines), tmp_path, "unknown")
    assert "not_a_characterised_set" in (tmp_path / "unknown.log").read_text()


def test_library_needs_a_set():
    with pytest.raises(ValueError):
        inductor.library([])


def test_command_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(catalogue, "SIGNED_OFF", [(primitive, {"w": 6.0, "s": 2.5, "d": 80.0, "nr_r": 2})])
    path = tmp_path / "inductor2.spice"
    assert inductor.main(["--write", str(path), "--print"]) == 0
    assert path.read_text().startswith("* generated by make inductor-model (python -m heslopecells.models.inductor")
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].split()[0] == "w" and printed[1].split()[:4] == ["6", "2.5", "80", "2"]


def test_command_line_without_signed_off_sets_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(catalogue, "SIGNED_OFF", [entry for entry in catalogue.SIGNED_OFF if entry[0] is not primitive])
    assert inductor.main(["--write", str(tmp_path / "inductor2.spice")]) == 1
    assert not (tmp_path / "inductor2.spice").exists()
    assert "no inductor set" in capsys.readouterr().err
