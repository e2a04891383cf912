import math
import re

import pytest

from conftest import ROOT, pcell_label_ohm, swap
from heslopecells.primitives import cmim_array, mos_mirror, rppd_array
from heslopecells.sim import capacitance, mirror, ngspice, resistance
from heslopecells.sim.figures import FigureError, figure

THERMAL_VOLTAGE = 8.617333e-5 * (27 + 273.15)
RPPD = {"tt": (260, 27), "ss_www_m40": (286, -40), "ss_www_85": (286, 85), "ff_bbb_m40": (234, -40), "ff_bbb_85": (234, 85)}
CELLS = ["rppd_array_s4_w1_l4", "rppd_array_p4_w1_l2"]
CMIM = {"tt": ("typ", 27), "ss_www_m40": ("wcs", -40), "ss_www_85": ("wcs", 85), "ff_bbb_m40": ("bcs", -40),
        "ff_bbb_85": ("bcs", 85)}
CMIM_CELLS = ["cmim_array_3x3_w4p4_l4p4", "cmim_array_4x4_w6p5_l6p5_s8_8"]
AREA = re.compile(r"(?m)^@q\.xnx(\d)\.xq(\d)\.qnpn13g2\[area\] = (\S+)$")
MIRROR = "benches/mirror.sp"
LOAD, TAIL, BIAS = "nmos_mirror_2_2_w2_l1_ng1", "pmos_mirror_2_4_w4_l1_ng1", "pmos_mirror_1_4_w40_l0p5_ng8_cas"
CORNERS = {"tt": ("tt", 27), "ss_www_m40": ("ss", -40), "ss_www_85": ("ss", 85), "ff_bbb_m40": ("ff", -40),
           "ff_bbb_85": ("ff", 85)}
SHIFT = re.compile(r"(?m)^@n\.(x\w+)\.xm(\d+)\.nsg13_lv_[np]mos\[(\w+)\] = (\S+)$")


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


def mirror_deck(tmp_path, *swaps):
    """The mirror bench with some of its lines replaced."""
    text = (ROOT / MIRROR).read_text()
    for old, new in swaps:
        text = swap(text, old, new)
    path = tmp_path / "mirror.sp"
    path.write_text(text)
    return path


def test_comparator_load_sits_at_its_square_law_vgs(simulate):
    log = simulate(MIRROR, ["MOSlv"], extra=[".control", "op", "let vgs_load = v(in_load)", "print vgs_load", ".endc"])
    vth, k_prime, unit_ua = 0.220, 258.8e-6, 10.0
    assert figure(log, "vgs_load") == pytest.approx(vth + math.sqrt(2 * unit_ua * 1e-6 / (k_prime * 2)), abs=0.005)
    assert figure(log, f"{LOAD}_out1_ua") == pytest.approx(20.0, rel=0.005)


def test_tail_exchanged_gives_the_reciprocal_ratio(simulate, tmp_path):
    held = ("Vtail1 out1_tail 0 0.8", "Vtail1 out1_tail held_tail 0\nEtail1 held_tail 0 in_tail 0 1")
    forward = 2 * (1 + mirror.errors(simulate(mirror_deck(tmp_path, held), ["MOSlv"]), [TAIL])[f"{TAIL}_out1"] / 100)
    exchanged_cell = mos_mirror.pmos_mirror_schematic((4, 2), 4.0, 1.0, 1)
    extra = [exchanged_cell, "Iswap in_swap 0 40u", "Vswap1 out1_swap held_swap 0", "Eswap held_swap 0 in_swap 0 1",
             "Xswap in_swap out1_swap vdd12 0 pmos_mirror_4_2_w4_l1_ng1",
             ".control", "op", "let swap_ratio = i(vswap1)/@iswap[dc]", "print swap_ratio", ".endc"]
    exchanged = figure(simulate(MIRROR, ["MOSlv"], extra=extra, name="exchanged"), "swap_ratio")
    assert forward == pytest.approx(2.0, rel=0.005)
    assert exchanged == pytest.approx(0.5, rel=0.005)
    assert forward * exchanged == pytest.approx(1.0, abs=0.005)


@pytest.mark.parametrize("corner", CORNERS)
def test_bias_cascode_stays_within_the_lv_rating(simulate, corner):
    process, temp = CORNERS[corner]
    probes = ["let cascode_vsd = v(xbias.m_out1)-v(out1_bias)", "let cascode_vgd = v(vb_bias)-v(out1_bias)",
              "let mirror_vsd = v(vdd)-v(xbias.m_out1)", "print cascode_vsd cascode_vgd mirror_vsd"]
    log = simulate(MIRROR, ["MOSlv"], temp=temp, process=process, extra=[".control", "op", *probes, ".endc"])
    assert figure(log, "cascode_vsd") < 1.32
    assert figure(log, "cascode_vgd") < 1.32
    assert 0.3 < figure(log, "mirror_vsd") < 0.36


def printed_shifts(log, instance, count):
    shifts = {}
    for name, unit, parameter, value in SHIFT.findall(log):
        if name == instance:
            shifts.setdefault(int(unit), {})[parameter] = float(value)
    assert sorted(shifts) == list(range(1, count + 1))
    return shifts


def by_shifts(log, instance, branches, gm_over_i, w, l, diode_gds_over_i=0.0):
    """Ratio error of OUT1 in percent, less the nominal, as the plain sum of the printed shifts of each unit. The input
    side's share shrinks by the diode's own output conductance, because a falling gate voltage also lowers its drain."""
    shifts = printed_shifts(log, instance, len(branches))
    change = {unit: -gm_over_i * values["delvto"] + (values["factuo"] - 1) + (values["w"] / w - 1)
              - (values["l"] / l - 1) for unit, values in shifts.items()}
    mean = [sum(change[unit] for unit, branch in enumerate(branches, 1) if branch == side) / branches.count(side)
            for side in (0, 1)]
    return 100 * (mean[1] - mean[0] * gm_over_i / (gm_over_i + diode_gds_over_i))


def sample_log(simulate, seed, cell, instance, count):
    device = "nsg13_lv_nmos" if cell.startswith("nmos") else "nsg13_lv_pmos"
    probes = " ".join(f"@n.{instance}.xm{unit}.{device}[{parameter}]"
                      for unit in range(1, count + 1) for parameter in ("delvto", "factuo", "w", "l"))
    return simulate(MIRROR, ["MOSlv"], seed=seed, mismatch=True, extra=[".control", "op", f"print {probes}", ".endc"],
                    name="sample")


def sample_against_shifts(simulate, seed, cell, instance, branches, gm_over_i, w, l, diode_gds_over_i=0.0):
    nominal = mirror.errors(simulate(MIRROR, ["MOSlv"]), [cell])[f"{cell}_out1"]
    log = sample_log(simulate, seed, cell, instance, len(branches))
    expected = by_shifts(log, instance, branches, gm_over_i, w, l, diode_gds_over_i)
    assert abs(expected) > 0.5
    assert mirror.errors(log, [cell])[f"{cell}_out1"] - nominal == pytest.approx(expected, abs=0.15)


LOAD_UNITS = (LOAD, "xload", [0, 0, 1, 1], 10.19, 2e-6, 1e-6)
TAIL_UNITS = (TAIL, "xtail", [0, 0, 1, 1, 1, 1], 7.64, 4e-6, 1e-6)


@pytest.mark.parametrize("units", [
    pytest.param(LOAD_UNITS, id="load", marks=pytest.mark.xfail(strict=True, reason=(
        "at seed 11 the plain sum gives -2.18 % against -2.01 % simulated, because it weighs the w and l shifts at 1 "
        "where the kit gives 1.12 and 0.57 in this unit and leaves out the input diode's own g_ds/I (0.39 /V)"))),
    pytest.param(TAIL_UNITS, id="tail", marks=pytest.mark.xfail(strict=True, reason=(
        "seed 11 moves the tail's ratio by only 0.22 %, under the 0.5 % this case asks for"))),
])
def test_mismatch_sample_against_printed_shifts(simulate, units):
    sample_against_shifts(simulate, 11, *units)


@pytest.mark.parametrize("seed, units, diode_gds_over_i", [
    pytest.param(11, LOAD_UNITS, 0.39, id="load-11"),
    pytest.param(12, LOAD_UNITS, 0.39, id="load-12", marks=pytest.mark.xfail(strict=True, reason=(
        "at seed 12 the sum gives +1.05 % against +1.20 % simulated, because it weighs the w and l shifts at 1 "
        "where the kit gives 1.12 and 0.57 in this unit"))),
    pytest.param(11, TAIL_UNITS, 0.07, id="tail-11", marks=pytest.mark.xfail(strict=True, reason=(
        "seed 11 moves the tail's ratio by only 0.22 %, under the 0.5 % this case asks for"))),
    pytest.param(12, TAIL_UNITS, 0.07, id="tail-12", marks=pytest.mark.xfail(strict=True, reason=(
        "seed 12 moves the tail's ratio by only 0.20 %, under the 0.5 % this case asks for"))),
])
def test_mismatch_sample_against_shifts_and_diode_conductance(simulate, seed, units, diode_gds_over_i):
    sample_against_shifts(simulate, seed, *units, diode_gds_over_i)


STEP = {"delvto": 1e-3, "factuo": 0.01, "w": 0.01, "l": 0.01}


def unit_steps(simulate, cell, instance, branches, w, l, output):
    """Change of OUT1's current in percent for a step in each parameter of one input and one output unit, each
    altered alone in the nominal bench. The input steps carry the diode's own response."""
    device = "nsg13_lv_nmos" if cell.startswith("nmos") else "nsg13_lv_pmos"
    nominal = {"delvto": 0.0, "factuo": 1.0, "w": w, "l": l}
    lines = [".control"]
    for side in (0, 1):
        path = f"@n.{instance}.xm{branches.index(side) + 1}.{device}"
        for parameter, step in STEP.items():
            value = nominal[parameter] + step if parameter in ("delvto", "factuo") else nominal[parameter] * (1 + step)
            lines += [f"alter {path}[{parameter}] = {value}", "op", f"let step_{side}_{parameter} = {output}",
                      f"print step_{side}_{parameter}", f"alter {path}[{parameter}] = {nominal[parameter]}"]
    log = simulate(MIRROR, ["MOSlv"], extra=[*lines, ".endc"], name="steps")
    current = figure(log, f"{cell}_out1_ua")
    return mirror.errors(log, [cell])[f"{cell}_out1"], {
        (side, parameter): 100 * (figure(log, f"step_{side}_{parameter}") / current - 1)
        for side in (0, 1) for parameter in STEP}


@pytest.mark.parametrize("seed", [11, 12])
@pytest.mark.parametrize("units, output", [(LOAD_UNITS, "-1e6*i(vload1)"), (TAIL_UNITS, "1e6*i(vtail1)")],
                         ids=["load", "tail"])
def test_mismatch_sample_against_shifts_weighed_by_the_kit(simulate, seed, units, output):
    cell, instance, branches, gm_over_i, w, l = units
    nominal, steps = unit_steps(simulate, cell, instance, branches, w, l, output)
    assert -steps[1, "delvto"] * branches.count(1) == pytest.approx(gm_over_i * 0.1, rel=0.03)

    log = sample_log(simulate, seed, cell, instance, len(branches))
    relative = {"delvto": lambda value: value, "factuo": lambda value: value - 1, "w": lambda value: value / w - 1,
                "l": lambda value: value / l - 1}
    expected = sum(steps[branches[unit - 1], parameter] * relative[parameter](value) / STEP[parameter]
                   for unit, values in printed_shifts(log, instance, len(branches)).items()
                   for parameter, value in values.items())
    assert abs(expected) > 0.15
    assert mirror.errors(log, [cell])[f"{cell}_out1"] - nominal == pytest.approx(expected, abs=0.05)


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


INDUCTORS = ["inductor_w6_s2p1_d80_n1", "inductor_w6_s2p5_d80_n2", "inductor_w8_s2p5_d100_n2", "inductor_w4_s2p1_d80_n3",
             "inductor_w6_s2p1_d40_n1", "inductor_w6_s2p1_d124_n1", "inductor_w6_s2p1_d130_n2", "inductor_w6_s2p1_d140_n2",
             "inductor_w6_s2p1_d123_n1", "inductor_w6_s2p1_d132_n2", "inductor_w6_s2p1_d145_n2"]


def test_inductor_bench_on_known_networks(tmp_path):
    """Each cell stood in by L and R in series from LA to LB and C from LA to VSS, whose L, Q and resonance the
    deck must give as the textbook does."""
    networks = {cell: (0.5e-9 * (1 + index), 1.0 + index, 10e-15 * (1 + index)) for index, cell in enumerate(INDUCTORS)}
    stand_ins = []
    for cell, (inductance, resistance, capacitance) in networks.items():
        stand_ins += [f".subckt {cell} LA LB VSS", f"L1 LA mid {inductance}", f"R1 mid LB {resistance}",
                      f"C1 LA VSS {capacitance}", f".ends {cell}"]
    log = ngspice.run("\n".join(["* inductor bench", *stand_ins, ngspice.body(ROOT / "benches/inductor.sp")]), tmp_path)
    omega = 2 * math.pi * 10e9
    for cell, (inductance, resistance, capacitance) in networks.items():
        impedance = 1 / (1 / complex(resistance, omega * inductance) + 1j * omega * capacitance)
        assert figure(log, f"{cell}_l_nh") == pytest.approx(1e9 * impedance.imag / omega, rel=1e-4)
        assert figure(log, f"{cell}_q") == pytest.approx(impedance.imag / impedance.real, rel=1e-4)
        # Im Y11 = 0 where omega^2 = 1/(LC) - (R/L)^2
        resonance = math.sqrt(1 / (inductance * capacitance) - (resistance / inductance) ** 2) / (2 * math.pi)
        assert figure(log, f"{cell}_srf_ghz") == pytest.approx(resonance / 1e9, rel=2e-3)


def test_inductor_bench_fails_without_a_resonance(tmp_path):
    stand_ins = []
    for cell in INDUCTORS:
        stand_ins += [f".subckt {cell} LA LB VSS", "L1 LA mid 1n", "R1 mid LB 1", "C1 LA VSS 0.01f", f".ends {cell}"]
    with pytest.raises(FigureError):
        log = ngspice.run("\n".join(["* inductor bench", *stand_ins, ngspice.body(ROOT / "benches/inductor.sp")]),
                          tmp_path)
        figure(log, f"{INDUCTORS[0]}_srf_ghz")
