import math
import re

import pytest

from conftest import pcell_label_ohm
from heslopecells.primitives import cmim_array, rppd_array
from heslopecells.sim import capacitance, resistance
from heslopecells.sim.figures import figure

THERMAL_VOLTAGE = 8.617333e-5 * (27 + 273.15)
RPPD = {"tt": (260, 27), "ss_www_m40": (286, -40), "ss_www_85": (286, 85), "ff_bbb_m40": (234, -40), "ff_bbb_85": (234, 85)}
CELLS = ["rppd_array_s4_w1_l4", "rppd_array_p4_w1_l2"]
CMIM = {"tt": ("typ", 27), "ss_www_m40": ("wcs", -40), "ss_www_85": ("wcs", 85), "ff_bbb_m40": ("bcs", -40),
        "ff_bbb_85": ("bcs", 85)}
CMIM_CELLS = ["cmim_array_3x3_w4p4_l4p4", "cmim_array_4x4_w6p5_l6p5_s8_8"]
AREA = re.compile(r"(?m)^@q\.xnx(\d)\.xq(\d)\.qnpn13g2\[area\] = (\S+)$")


def by_hand(cell, sheet, temp):
    """The kit's rppd model: body at w + 0.012 um (0.006 in the instance and again as xw), heads at their own tc."""
    sizes = resistance.sizes(cell)
    n, w, l = sizes["n"], sizes["w"], sizes["l"]
    change = temp - 27
    segment = sheet * (1 + 170e-6 * change + 0.4e-6 * change**2) * l / (w + 0.012) + 2 * 35 / w * (1 - 950e-6 * change)
    return segment * n if sizes["connection"] == "series" else segment / n


def pcell_label(cell):
    """The PCell's printed segment resistance, combined as the array is."""
    sizes = resistance.sizes(cell)
    ohm = pcell_label_ohm(sizes["w"], sizes["l"])
    return ohm * sizes["n"] if sizes["connection"] == "series" else ohm / sizes["n"]


@pytest.mark.parametrize("cell", CELLS)
def test_rppd_typical_against_design_and_pcell(simulate, cell):
    log = simulate("benches/rppd.sp", ["RES"])
    ohm = figure(log, f"{cell}_ohm")
    assert ohm == pytest.approx(rppd_array.design_ohm(**resistance.sizes(cell)), rel=0.01)
    assert ohm == pytest.approx(pcell_label(cell), rel=0.01)
    assert ohm == pytest.approx(by_hand(cell, 260, 27), rel=1e-4)


@pytest.mark.parametrize("corner", RPPD)
def test_rppd_error_by_hand_at_each_corner(simulate, corner):
    sheet, temp = RPPD[corner]
    level = {260: "typ", 286: "wcs", 234: "bcs"}[sheet]
    log = simulate("benches/rppd.sp", ["RES"], temp=temp, res=level)
    for cell, error in resistance.errors(log, CELLS).items():
        expected = 100 * (by_hand(cell, sheet, temp) / rppd_array.design_ohm(**resistance.sizes(cell)) - 1)
        assert error == pytest.approx(expected, abs=0.02), cell


@pytest.mark.parametrize("skew", [2.0, 0.5])
def test_hbt_sign_and_size_from_current_ratio(simulate, skew):
    log = simulate("benches/hbt.sp", ["HBT"], extra=[f".param skew={skew}"])
    expected = 1000 * THERMAL_VOLTAGE * math.log(skew)
    for nx in (1, 4):
        assert figure(log, f"dvbe_nx{nx}_mv") == pytest.approx(expected, rel=0.05)


def test_hbt_sample_against_drawn_areas(simulate):
    probes = " ".join(f"@q.xnx{nx}.xq{index}.qnpn13g2[area]" for nx in (1, 4) for index in (2, 3, 4, 5))
    log = simulate("benches/hbt.sp", ["HBT"], seed=11, mismatch=True, extra=[".control", "op", f"print {probes}", ".endc"])
    areas = {(int(nx), int(index)): float(value) for nx, index, value in AREA.findall(log)}
    assert len(areas) == 8 and len(set(areas.values())) == 8
    for nx in (1, 4):
        half_a, half_b = areas[nx, 2] + areas[nx, 5], areas[nx, 3] + areas[nx, 4]
        expected = 1000 * 1.018 * THERMAL_VOLTAGE * math.log(half_b / half_a)
        assert abs(expected) > 0.5
        assert figure(log, f"dvbe_nx{nx}_mv") == pytest.approx(expected, rel=0.03)


def cmim_by_hand(cell, level, temp):
    """The kit's cmim_core per port in fF: 1.5 fF/um2 scaled by the corner, 40 aF/um of perimeter at every corner,
    tc1 3.6e-6 and tc2 2e-9 about 27 C."""
    sizes = capacitance.sizes(cell)
    w, l = sizes["w"], sizes["l"]
    area = 1.5 * {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}[level]
    change = temp - 27
    unit = (w * l * area + 2 * (w + l) * 0.04) * (1 + 3.6e-6 * change + 2e-9 * change**2)
    split = sizes.get("split")
    if split is None:
        return {f"{cell}_plus": sizes["rows"] * sizes["columns"] * unit}
    return {f"{cell}_plusa": split[0] * unit, f"{cell}_plusb": split[1] * unit}


def test_cmim_typical_against_area_and_perimeter(simulate):
    log = simulate("benches/cmim.sp", ["CAP"])
    for cell in CMIM_CELLS:
        for key, value in cmim_by_hand(cell, "typ", 27).items():
            assert figure(log, f"{key}_ff") == pytest.approx(value, rel=2e-4), key


@pytest.mark.parametrize("corner", CMIM)
def test_cmim_error_by_hand_at_each_corner(simulate, corner):
    level, temp = CMIM[corner]
    log = simulate("benches/cmim.sp", ["CAP"], temp=temp, cap=level)
    found = capacitance.errors(log, CMIM_CELLS)
    for cell in CMIM_CELLS:
        design = cmim_array.design_ff(**capacitance.sizes(cell))
        for port, value in cmim_by_hand(cell, level, temp).items():
            expected = 100 * (value / design[port.rsplit("_", 1)[1].upper()] - 1)
            assert found[port] == pytest.approx(expected, abs=0.01), port


def test_cmim_split_ratio_of_one_sample(simulate):
    log = simulate("benches/cmim.sp", ["CAP"], seed=5, mismatch=True)
    cell = CMIM_CELLS[1]
    a, b = figure(log, f"{cell}_plusa_ff"), figure(log, f"{cell}_plusb_ff")
    assert a != pytest.approx(b, rel=1e-5)
    assert figure(log, f"{cell}_ratio_pct") == pytest.approx(100 * (a / b - 1), rel=1e-6)
