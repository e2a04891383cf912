import subprocess
import sys

import klayout.db as db
import pytest
from conftest import pcell_label_ohm

from heslopecells import kit
from heslopecells.primitives import catalogue, guard_ring, hbt_pair, rppd_array


def device_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_rppd_design_value_matches_the_pcell_estimate():
    assert rppd_array.segment_ohm(1.0, 4.0) == pytest.approx(pcell_label_ohm(1.0, 4.0), rel=1e-3)


def test_rppd_design_value_by_connection():
    segment = rppd_array.segment_ohm(1.0, 2.0)
    assert rppd_array.design_ohm(4, 1.0, 2.0, "series") == pytest.approx(4 * segment)
    assert rppd_array.design_ohm(4, 1.0, 2.0, "parallel") == pytest.approx(segment / 4)


@pytest.mark.parametrize("sizes", [
    {"n": 0}, {"n": 2.5}, {"w": 0.49}, {"l": 0.4}, {"connection": "diagonal"},
])
def test_rppd_sizes_out_of_range(sizes):
    with pytest.raises(ValueError):
        rppd_array.rppd_array(**sizes, layout=kit.new_layout())
    with pytest.raises(ValueError):
        rppd_array.rppd_array_schematic(**sizes)


def test_rppd_schematic_has_the_segments_and_two_dummies():
    series = rppd_array.rppd_array_schematic(3, 1.0, 2.0, "series")
    assert len(device_lines(series)) == 5
    assert "XR1 PLUS n1" in series and "XR3 n2 MINUS" in series
    assert series.count("XD") == 2
    parallel = rppd_array.rppd_array_schematic(3, 1.0, 2.0, "parallel")
    assert all(" PLUS MINUS " in line for line in device_lines(parallel) if line.startswith("XR"))


def test_rppd_layout_draws_segments_and_dummies():
    layout = kit.new_layout()
    cell = rppd_array.rppd_array(3, 1.0, 2.0, "series", layout=layout)
    bodies = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("PolyRes")))).merged()
    assert bodies.count() == 5
    assert rppd_array.rppd_array(3, 1.0, 2.0, "series", layout=layout).cell_index() == cell.cell_index()


@pytest.mark.parametrize("nx", [0, 11, 1.5])
def test_hbt_pair_nx_out_of_range(nx):
    with pytest.raises(ValueError):
        hbt_pair.hbt_pair(nx, layout=kit.new_layout())


def test_hbt_pair_is_abba_with_dummies():
    text = hbt_pair.hbt_pair_schematic(2)
    roles = [line.split()[1] for line in device_lines(text)]
    assert roles == ["VSS", "CA", "CB", "CB", "CA", "VSS"]
    layout = kit.new_layout()
    cell = hbt_pair.hbt_pair(2, layout=layout)
    devices = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("TRANS")))).merged()
    assert devices.count() == 6


def test_ring_is_closed_and_labelled():
    layout = kit.new_layout()
    cell = guard_ring.substrate_ring(5.0, 3.0, layout=layout)
    active = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("Activ")))).merged()
    assert active.count() == 1
    assert active.holes().count() == 1
    assert active.holes().bbox() == db.Box(0, 0, kit.um(5.0), kit.um(3.0))
    texts = db.Texts(cell.begin_shapes_rec(layout.layer(*kit.pin_layer("Metal1"))))
    assert [t.string for t in texts.each()] == ["VSS"]


@pytest.mark.parametrize("box, width", [((0, 0, 0, 5), 0.78), ((0, 0, 5, 5), 0.2)])
def test_ring_rejects_empty_box_and_thin_ring(box, width):
    cell = kit.new_layout().create_cell("ring")
    with pytest.raises(ValueError):
        guard_ring.draw_substrate_ring(cell, *box, width=width)


def test_catalogue_finds_each_signed_off_cell_by_name():
    for module, sizes in catalogue.SIGNED_OFF:
        assert catalogue.find(module.name(**sizes)) == (module, sizes)
    with pytest.raises(catalogue.CatalogueError):
        catalogue.find("rppd_array_s4_w1_l4", hbt_pair)
    with pytest.raises(catalogue.CatalogueError):
        catalogue.find("nokit_cell")


def test_sim_does_not_import_the_build():
    code = "import sys, heslopecells.sim.resistance; print('heslopecells.build' in sys.modules)"
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True)
    assert done.stdout.strip() == "False"
