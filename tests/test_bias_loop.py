import math

import numpy as np
import pytest

from heslopecells.analysis import bias_loop
from heslopecells.sim import ngspice
from heslopecells.sim.figures import FigureError

SWEEP = np.logspace(0, 10, 401)

CELL = """.subckt equalizer VCC VSS
XMPB lob lgp vrefh VCC sg13_lv_pmos w=20u l=2u ng=4 m=2
XMO lod lob VCC VCC sg13_lv_pmos w=40u l=0.5u ng=8 m=2
XCC lod lob cap_cmim w={cc_side} l={cc_side} m=2
XRDO lod bias VSS rppd w=1u l={rdo_l}
.ends equalizer
"""

KNOWN_LOOP = """* double injection on a known loop
.subckt amplifier in out VSS
Rin in VSS 5k
Cin in VSS 3p
Gout out VSS in VSS 10m
.ends amplifier
.subckt toy VSS
Xamplifier lod lod VSS amplifier
Rsource lod VSS 10k
Csource lod VSS 1p
.ends toy
Xdut 0 toy
"""


def poles(gain, *corners_hz):
    return gain / np.prod([1 + 1j * SWEEP / corner for corner in corners_hz], axis=0)


def test_two_poles_with_the_second_at_unity():
    # |T| is exactly 1 at the second pole, 1 MHz, where the phase is -atan(1000) - 45 deg
    found = bias_loop.margins(SWEEP, poles(math.sqrt(2 * (1 + 1e6)), 1e3, 1e6))
    assert found["unity_hz"] == pytest.approx(1e6, rel=2e-3)
    assert found["phase_margin_deg"] == pytest.approx(135 - math.degrees(math.atan(1000)), abs=0.1)
    assert found["dc_db"] == pytest.approx(20 * math.log10(math.sqrt(2 * (1 + 1e6))), abs=0.01)
    assert math.isinf(found["gain_margin_db"])


def test_three_equal_poles_give_the_gain_margin():
    # the phase is -180 deg at sqrt(3) MHz, where |T| is 4/8
    found = bias_loop.margins(SWEEP, poles(4.0, 1e6, 1e6, 1e6))
    unity = math.sqrt(4 ** (2 / 3) - 1)
    assert found["unity_hz"] == pytest.approx(unity * 1e6, rel=2e-3)
    assert found["phase_margin_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(unity)), abs=0.1)
    assert found["gain_margin_db"] == pytest.approx(20 * math.log10(2), abs=0.02)


@pytest.mark.parametrize("gain", [poles(0.5, 1e3), poles(1e9, 1e3), -poles(1e3, 1e3, 1e6),
                                  np.where(SWEEP > 1e5, np.nan, poles(1e3, 1e3, 1e6))],
                         ids=["below-one", "never-falls", "positive-feedback", "nan"])
def test_a_transfer_without_one_clean_crossing_fails(gain):
    with pytest.raises(FigureError):
        bias_loop.margins(SWEEP, gain)


TABLE = """ frequency  v(xdut.lod)  v(xdut.lod)  v(xdut.lod_break) v(xdut.lod_break) i(v.xdut.vbreak) i(v.xdut.vbreak)
 1.0e+00 -1.0e+00 2.0e-07 2.0e-04 2.0e-07 -2.0e-08 -2.0e-11
 1.1e+00 -1.0e+00 2.1e-07 2.0e-04 2.1e-07 -2.0e-08 -2.1e-11
"""
NAMES = ("frequency", "v(xdut.lod)", "v(xdut.lod_break)", "i(v.xdut.vbreak)")


@pytest.mark.parametrize("text", [TABLE.replace("v(xdut.lod_break)", "v(xdut.lob_break)"),
                                  TABLE.replace("2.1e-07 2.0e-04", "2.1e-07 2.0e-0x4"),
                                  TABLE.replace(" -2.1e-11", ""), TABLE.replace("-2.0e-11", "nan")],
                         ids=["missing", "garbled", "short-row", "nan"])
def test_a_garbled_or_missing_column_fails(tmp_path, text):
    (tmp_path / "voltage.dat").write_text(text)
    with pytest.raises(FigureError):
        bias_loop.columns(tmp_path / "voltage.dat", NAMES)


def test_columns_read_complex_pairs(tmp_path):
    (tmp_path / "voltage.dat").write_text(TABLE)
    found = bias_loop.columns(tmp_path / "voltage.dat", NAMES)
    assert found["frequency"].tolist() == [1.0, 1.1]
    assert found["v(xdut.lod)"][1] == pytest.approx(-1.0 + 2.1e-7j)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_corner_in_both_orders(order):
    margins = {"a": {"phase_margin_deg": 62.0}, "b": {"phase_margin_deg": 41.5}, "c": "no crossing"}
    assert bias_loop.worst({name: margins[name] for name in (*order, "c")}) == ("b", 41.5)


def test_break_at_the_gate_leaves_other_lines():
    text = bias_loop.broken(CELL, *bias_loop.SITES["gate"])
    lines = text.splitlines()
    assert "XMO lod lob_break VCC VCC sg13_lv_pmos w=40u l=0.5u ng=8 m=2" in lines
    assert "Vbreak lob_break lob dc 0 ac 1" in lines
    assert "Ibreak 0 lob dc 0 ac 0" in lines
    assert [line for line in lines if not line.startswith(("XMO", "Vbreak", "Ibreak"))] == \
        [line for line in CELL.splitlines() if not line.startswith("XMO")]


def test_break_at_rdo():
    lines = bias_loop.broken(CELL, *bias_loop.SITES["rdo"]).splitlines()
    assert "XRDO lod_break bias VSS rppd w=1u l={rdo_l}" in lines
    assert "Vbreak lod_break lod dc 0 ac 1" in lines


@pytest.mark.parametrize("text", [CELL.replace("XMO lod lob", "XMX lod lob"), CELL.replace("lob", "lox")],
                         ids=["no-xmo", "no-lob"])
def test_break_without_xmo_or_lob_fails(text):
    with pytest.raises(FigureError, match="XMO|lob"):
        bias_loop.broken(text, *bias_loop.SITES["gate"])


def test_double_injection_finds_a_known_return_ratio(tmp_path):
    # gm of 10 mS into 10 kohm || 1 pF on one side of the break and 5 kohm || 3 pF on the other
    deck = bias_loop.broken(KNOWN_LOOP, "Xamplifier", 0, "lod")
    ngspice.run("\n".join([deck, ".control", "set wr_singlescale", "set wr_vecnames", *bias_loop.injection("lod"),
                           ".endc"]), tmp_path, "loop")
    frequency, gain = bias_loop.loop_gain(tmp_path, "lod")
    omega = 2 * np.pi * frequency
    source, load = 1 / (1e-4 + 1j * omega * 1e-12), 1 / (2e-4 + 3j * omega * 1e-12)
    assert np.max(np.abs(gain / (10e-3 * source * load / (source + load)) - 1)) < 1e-5


def test_transient_events_of_first_order_steps(tmp_path):
    time = np.arange(0, 20e-6 + 1e-12, 2e-9)
    settle = 100e-9
    current = 10e-3 * (1 - np.exp(-time / settle))
    current += np.where(time > 5e-6, 40e-6 * (1 - np.exp(-(time - 5e-6) / settle)), 0)
    rows = "\n".join(f"{moment:.10e} 2.5 {value:.10e}" for moment, value in zip(time, current))
    (tmp_path / "transient.dat").write_text(f" time v(vcc) ic1_a\n{rows}\n")
    table = bias_loop.columns(tmp_path / "transient.dat", ("time", "ic1_a"))
    found = bias_loop.events(table["time"], table["ic1_a"])
    for event, change in (("start-up", 10e-3), ("supply step", 40e-6)):
        assert found[event]["change_a"] == pytest.approx(change, rel=1e-4)
        assert found[event]["settling_s"] == pytest.approx(settle * math.log(1 / bias_loop.BAND), abs=3e-9)
        assert found[event]["peak_pct"] == pytest.approx(0, abs=1e-6)
        assert found[event]["crossings"] == 0


def test_surroundings_are_the_op_bench_without_its_supply():
    circuit = bias_loop.surroundings()
    assert "Xdut rfin rfout tap8 tap12 trim3 trim2 trim1 trim0 vcc 0 equalizer" in circuit
    assert "Vtrim3 trim3 0 1.2" in circuit and "Ctap12 tap12 0 13.5f" in circuit
    assert "vsupply" not in circuit.lower() and ".control" not in circuit.lower()


@pytest.mark.parametrize("text, message", [("title\nRin rfin 0 50\n.control\nop\n.endc\n.end\n", "0 Vsupply lines"),
                                           ("title\nVsupply vcc 0 2.5\nRin rfin 0 50\n.end\n", "no .control")])
def test_surroundings_of_a_bench_without_one_supply_or_control_fail(tmp_path, text, message):
    bench = tmp_path / "bench.sp"
    bench.write_text(text)
    with pytest.raises(FigureError, match=message):
        bias_loop.surroundings(bench)
