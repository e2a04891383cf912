import dataclasses
import math

import numpy as np
import pytest

from heslopecells import kit
from heslopecells.analysis import inductor_loss as loss
from heslopecells.models import inductor as model
from heslopecells.models.inductor import Segment

EPSILON0 = 8.8541878128e-12
MU0 = 4e-7 * math.pi
D140 = (6, 2.1, 140, 2)

MAGIC_TEXT = """\
variants ()
 defaultoverlap     allm6 metal6 pwell well  5.649
 defaultsideoverlap allm6 metal6 pwell well  37.383
 defaultoverlap     allm7 metal7 pwell well  3.233
 defaultsideoverlap allm7 metal7 pwell well  31.175
variants (hrhc),(lrhc)
 defaultoverlap     allm7 metal7 pwell well  3.543
"""


def track(x, length=100.0, width=6.0, layer="TopMetal2"):
    return Segment(layer, width, (x, 0.0), (x, length))


# kit values

def test_magic_values_are_the_nominal_ones():
    values = loss.magic()
    assert values["TopMetal2"] == (3.233, 31.175)
    assert values["TopMetal1"] == (5.649, 37.383)
    assert loss.read_magic(MAGIC_TEXT)["TopMetal2"] == (3.233, 31.175)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(" defaultoverlap     allm7 metal7 pwell well  3.233\n", ""),
    lambda text: text.replace("3.233", "3,233"),
    lambda text: text.replace("5.649", "-5.649"),
    lambda text: text.replace("5.649", "5.649 extra"),
    lambda text: text.replace("variants (hrhc),(lrhc)", "variants (),(hrhc)"),
    lambda text: "",
], ids=["missing", "comma", "negative", "extra word", "twice", "empty"])
def test_garbled_magic_file_fails(edit):
    with pytest.raises(kit.KitError):
        loss.read_magic(edit(MAGIC_TEXT))


# hand sum

def test_lone_plate_over_substrate_by_hand():
    segment = track(0.0)
    [edge] = loss.exposed_edges([segment])
    assert edge == pytest.approx(200.0)
    spiral = type("Path", (), {"segments": [segment], "length": 100.0})()
    [piece] = loss.pieces(spiral, {"TopMetal2": (3.233, 31.175)})
    assert piece.capacitance == pytest.approx((3.233 * 600 + 31.175 * 200) * 1e-18, rel=1e-12)


def test_neighbour_across_the_space_screens_one_edge():
    near = loss.exposed_edges([track(0.0), track(8.1)])
    assert near == pytest.approx([100.0, 100.0])
    far = loss.exposed_edges([track(0.0), track(14.1)])
    assert far == pytest.approx([200.0, 200.0])
    other_layer = loss.exposed_edges([track(0.0), track(8.1, layer="TopMetal1")])
    assert other_layer == pytest.approx([200.0, 200.0])


def test_shorter_neighbour_screens_its_overlap_only():
    short = Segment("TopMetal2", 6.0, (8.1, 20.0), (8.1, 60.0))
    assert loss.exposed_edges([track(0.0), short]) == pytest.approx([160.0, 40.0])
    assert loss.exposed_edges([short, track(0.0)]) == pytest.approx([40.0, 160.0])


def test_covered_length_in_either_order():
    assert loss._covered([(10, 30), (20, 50)], 100) == pytest.approx(40)
    assert loss._covered([(20, 50), (10, 30)], 100) == pytest.approx(40)
    assert loss._covered([(-5, 10), (90, 120)], 100) == pytest.approx(20)


def test_even_line_is_seen_at_a_third():
    pieces = [loss.Piece("TopMetal2", step / 10, (step + 1) / 10, 10.0, 0.0, 1e-15) for step in range(10)]
    total, seen = loss.weighted(pieces)
    assert seen / total == pytest.approx(1 / 3, rel=1e-12)
    assert loss.Piece("TopMetal2", 0.0, 1.0, 1.0, 0.0, 1e-15).weight == pytest.approx(1 / 3)
    with pytest.raises(ValueError):
        loss.weighted(pieces, ("TopMetal1",))


def test_distributed_line_shows_a_third_of_its_capacitance_at_la():
    inductance, resistance, capacitance, frequency, sections = 1.2e-9, 5.0, 60e-15, 1e9, 400
    omega = 2 * math.pi * frequency
    series = (resistance + 1j * omega * inductance) / sections
    shunt = 1j * omega * capacitance / sections
    chain = np.eye(2, dtype=complex)
    for _ in range(sections):
        chain = chain @ np.array([[1, 0], [shunt, 1]]) @ np.array([[1, series], [0, 1]])
    seen = chain[1, 1] / chain[0, 1] - 1 / (resistance + 1j * omega * inductance)
    assert seen.imag / (omega * capacitance) == pytest.approx(1 / 3, rel=0.01)


def test_chain_limits():
    omega = 2 * math.pi * loss.FREQUENCY
    assert loss.chain(50e-15, 1e-3, 30e-15).imag == pytest.approx(omega * 50e-15, rel=1e-6)
    assert loss.chain(50e-15, 1e12, 30e-15).imag == pytest.approx(omega * 50 * 30 / 80 * 1e-15, rel=1e-6)
    assert loss.chain(50e-15, 1500.0, 30e-15).real > 0


# field solve

def plate(radius=300.0, height=11.63, **changes):
    layers = model.stack()
    fields = dict(electrodes=((1.0, radius),), bottom=height, top=height + 3.0, ring=(radius + 10, radius + 10.8),
                  dielectrics=layers.dielectrics, mesh=1.0)
    fields.update(changes)
    return loss.Geometry(**fields), layers.permittivity(0.0, height)


def test_field_solve_plate_over_conducting_silicon():
    shape, permittivity = plate()
    capacitance = loss.field_admittance(shape, 1e6)[0, 0].imag / (2 * math.pi * 1e6)
    by_hand = EPSILON0 * permittivity * math.pi * (300e-6 ** 2 - 1e-6 ** 2) / 11.63e-6
    assert 1.0 < capacitance / by_hand < 1.15


def test_field_solve_disk_contact_against_spreading_resistance():
    shape = loss.Geometry(electrodes=((0.5, 20.0),), bottom=0.0, top=0.0, ring=(400.0, 401.0),
                          dielectrics=model.stack().dielectrics, silicon=((2.0, 2000.0),), mesh=2.0)
    resistance = 1 / loss.field_admittance(shape, 1e3)[0, 0].real
    contact = 0.5 / (2 * 40e-6)
    ring = 0.5 / (2 * math.pi * 400e-6)
    assert resistance == pytest.approx(contact - ring, rel=0.1)


def test_field_solve_refuses_a_bad_geometry():
    shape, _ = plate()
    with pytest.raises(ValueError, match="ring"):
        loss.field_admittance(dataclasses.replace(shape, ring=(200.0, 201.0)), 1e6)
    with pytest.raises(ValueError, match="backside"):
        loss.field_admittance(dataclasses.replace(shape, backside="open"), 1e6)
    with pytest.raises(ValueError, match="overlap"):
        loss.field_admittance(dataclasses.replace(shape, electrodes=((1.0, 100.0), (50.0, 150.0))), 1e6)


def test_eddy_loss_of_a_small_loop_against_the_dipole_form():
    loop, height, conductivity = 2.0, 100.0, 2.0
    found = loss.eddy_resistance([loop], height, silicon=((conductivity, 6000.0),), reach=6000.0,
                                 points=(3000, 60))
    omega = 2 * math.pi * loss.FREQUENCY
    by_hand = conductivity * omega ** 2 * MU0 ** 2 * (loop * 1e-6) ** 4 * math.pi / (32 * height * 1e-6)
    assert found == pytest.approx(by_hand, rel=0.05)


# the set

def test_quality_with_the_model_shunt_is_the_model_q():
    pi = model.model(*D140)
    shunt = loss.chain(pi.c_oxide / 2, 2 * pi.r_substrate, pi.c_substrate / 2)
    assert loss.model_shunt(pi) == pytest.approx(shunt, rel=1e-12)
    assert loss.quality(pi, shunt) == pytest.approx(pi.quality(), rel=1e-9)
    assert loss.quality(pi, 0.0) > loss.quality(pi, shunt) > loss.quality(pi, shunt, added=0.5)
    hot = loss.at_temperature(pi, 85.0)
    assert hot.r_dc / pi.r_dc == pytest.approx(1 + 0.00353 * 58)


def test_adjacent_turns_differ_by_a_turn_of_the_path():
    spiral = model.Spiral.of(*D140)
    weights = loss.turn_weights(spiral, *D140)
    assert weights.shape == (2, 2)

    # from the inner turn to the outer one beside it, the path runs once round the outer turn
    w, s, d, _ = D140
    turn = 8 * math.tan(math.pi / 8) * (d + w + 2 * (w + s)) / spiral.length
    spread = weights[0, 0] + weights[1, 1] - 2 * weights[0, 1]
    assert spread == pytest.approx(turn ** 2, rel=0.05)


def test_undrawable_set_fails(capsys):
    assert loss.main(["--set", "1", "2.1", "140", "2"]) == 1
    assert "error:" in capsys.readouterr().err
