import math
import os
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from conftest import ROOT
from heslopecells.sim import ngspice, noise, soa, sparameters
from heslopecells.sim.figures import FigureError, figures

CASES = ROOT / "tests" / "cases"
GRID = np.linspace(0.1e9, 40e9, 400)
BOLTZMANN = 1.380649e-23


def limit(row):
    rows = tomllib.loads((ROOT / "signoff" / "equalizer.limits.toml").read_text())["spec"]
    return next(entry for entry in rows if entry["name"] == row)["max"]


def touchstone(path, s, grid=GRID):
    """S (points x 2 x 2) as wrs2p writes it: real and imaginary parts, S11 S21 S12 S22, six decimals."""
    lines = ["!2-port S-parameter file", "# Hz S RI R 50", "!freq ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22"]
    for frequency, matrix in zip(grid, s):
        values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        parts = [part for value in values for part in (value.real, value.imag)]
        lines.append(" ".join(f"{number:e}" for number in (frequency, *parts)))
    path.write_text("\n".join(lines) + "\n")
    return path


def constant(s11=0.1, s12=0.05, s21=2.0, s22=0.2j):
    s = np.zeros((GRID.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    return s


def at(frequency):
    return int(np.argmin(np.abs(GRID - frequency)))


def post(capsys, path):
    code = sparameters.main(["--file", str(path)])
    out, err = capsys.readouterr()
    assert code == 0, err
    return {name: values[0] for name, values in figures(out).items()}


def mu_by_hand(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * s11.conjugate()) + abs(s12 * s21))


def test_mu_and_band_worst_by_hand(capsys, tmp_path):
    s = constant()
    low = (0.1, 0.05, 2.0, 0.6 * np.exp(0.7j))
    s[at(17.3e9)] = [[low[0], low[1]], [low[2], low[3]]]
    s[at(9.1e9), 0, 0] = 0.25 * np.exp(-1j)
    found = post(capsys, touchstone(tmp_path / "hand.s2p", s))
    assert found["mu_min"] == pytest.approx(mu_by_hand(*map(complex, low)), rel=1e-5)
    assert found["mu_0g1"] == pytest.approx(mu_by_hand(0.1 + 0j, 0.05 + 0j, 2 + 0j, 0.2j), rel=1e-5)
    assert found["s11_max_db"] == pytest.approx(20 * math.log10(0.25), abs=1e-4)
    assert found["s22_0g1_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-4)
    assert found["s21_12g_db"] == pytest.approx(20 * math.log10(2.0), abs=1e-4)


@pytest.mark.parametrize("first, second", [(0.1, 0.3), (0.3, 0.1)])
def test_worst_picks_in_both_orders(capsys, tmp_path, first, second):
    s = constant(s11=0.01, s22=0.01)
    for port in (0, 1):
        s[at(9e9), port, port], s[at(11e9), port, port] = first, second
        s[at(7.9e9), port, port] = s[at(12.1e9), port, port] = 0.45
    s[at(3e9), 1, 1], s[at(30e9), 1, 1] = 0.6 + 0.5 * first, 0.6 + 0.5 * second
    found = post(capsys, touchstone(tmp_path / "worst.s2p", s))
    assert found["s11_max_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-4)
    assert found["s22_max_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-4)
    least = min(mu_by_hand(0.01 + 0j, 0.05 + 0j, 2 + 0j, complex(0.6 + 0.5 * value)) for value in (first, second))
    assert found["mu_min"] == pytest.approx(least, rel=1e-5)


def test_slope_with_8_and_12_ghz_swapped(capsys, tmp_path):
    rising = constant(s21=1.0)
    rising[at(8e9), 1, 0], rising[at(12e9), 1, 0] = 10 ** (4 / 20), 10 ** (8 / 20)
    falling = rising.copy()
    falling[[at(8e9), at(12e9)]] = rising[[at(12e9), at(8e9)]]
    for s, slope in ((rising, 1.0), (falling, -1.0)):
        assert post(capsys, touchstone(tmp_path / "slope.s2p", s))["slope_db_per_ghz"] == pytest.approx(slope, abs=1e-5)


def test_pad_through_ngspice_sp_and_wrs2p(capsys, tmp_path):
    """A pi pad (ga in, gb out, gc across) with a VCCS gm from in to out, so that S21 differs from S12."""
    ga, gb, gc, gm = 1 / 150, 1 / 300, 1 / 40, 4e-3
    deck = ["* pad", "V1 rfin 0 dc 0 ac 1 portnum 1 z0 50", "V2 rfout 0 dc 0 ac 1 portnum 2 z0 50",
            f"Ra rfin 0 {1 / ga}", f"Rb rfout 0 {1 / gb}", f"Rc rfin rfout {1 / gc}", f"G1 rfout 0 rfin 0 {gm}",
            ".control", "sp lin 400 0.1e9 40e9", "let Rbase = 50", "wrs2p equalizer.s2p", ".endc"]
    ngspice.run("\n".join(deck), tmp_path)
    assert sparameters.main(["--file", str(tmp_path / "equalizer.s2p")]) == 0
    found = {name: values[0] for name, values in figures(capsys.readouterr().out).items()}
    y = 50 * np.array([[ga + gc, -gc], [gm - gc, gb + gc]])
    s = (np.eye(2) - y) @ np.linalg.inv(np.eye(2) + y)
    assert found["s21_12g_db"] == pytest.approx(20 * math.log10(abs(s[1, 0])), abs=1e-5)
    assert found["s11_max_db"] == pytest.approx(20 * math.log10(abs(s[0, 0])), abs=1e-4)
    assert found["s22_max_db"] == pytest.approx(20 * math.log10(abs(s[1, 1])), abs=1e-4)
    assert found["mu_0g1"] == pytest.approx(mu_by_hand(*map(complex, s.flatten())), rel=1e-5)


def pad_noise_log(folder, temp):
    """ngspice noise of a tee pad from a 50 ohm source into a noiseless 50 ohm load, and the pad's loss."""
    r1, r2, r3 = 8.55, 141.9, 20.0
    deck = ["* pad noise", f".temp {temp}", "Vs src 0 dc 0 ac 1", "Rs src rfin 50", f"R1 rfin mid {r1}",
            f"R2 mid 0 {r2}", f"R3 mid rfout {r3}", "Rload rfout 0 50 noisy=0", ".control",
            "noise v(rfout) vs lin 3 8e9 12e9", "setplot noise1",
            *(f"let inoise_{point}_v2hz = inoise_spectrum[{index}]^2" for index, point in enumerate(noise.POINTS)),
            "print " + " ".join(f"inoise_{point}_v2hz" for point in noise.POINTS), ".endc"]
    log = ngspice.run("\n".join(deck), folder / str(temp))
    available = (r2 / (50 + r1 + r2)) ** 2 * 50 / (r3 + r2 * (50 + r1) / (50 + r1 + r2))
    return log, 1 / available


@pytest.mark.parametrize("temp", [85, -40])
def test_nf_of_a_resistive_pad(capsys, tmp_path, monkeypatch, temp):
    log, loss = pad_noise_log(tmp_path, temp)
    (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if temp > 0:
        assert noise.main(["--temp", str(temp)]) == 0
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", str(temp))
        assert noise.main([]) == 0
    found = figures(capsys.readouterr().out)
    expected = 10 * math.log10(1 + (loss - 1) * (temp + 273.15) / 290)
    for point in noise.POINTS:
        assert found[f"nf_{point}_db"] == [pytest.approx(expected, abs=1e-4)]


NOISE_LOG = "\n".join(f"inoise_{point}_v2hz = {4 * BOLTZMANN * 300.15 * 50 * 2:.10e}" for point in noise.POINTS)


@pytest.mark.parametrize("text", [
    NOISE_LOG.replace("inoise_12g_v2hz", "inoise_13g_v2hz"),
    NOISE_LOG.replace("e-18", "x-18", 1),
    NOISE_LOG.replace(NOISE_LOG.splitlines()[0].split()[-1], "nan"),
    NOISE_LOG.replace(NOISE_LOG.splitlines()[0].split()[-1], "1e-19"),
    NOISE_LOG + "\nError: no such vector inoise_spectrum",
    "",
], ids=["missing", "garbled", "nan", "below-source", "error", "empty"])
def test_bad_noise_log_fails(tmp_path, capsys, text):
    (tmp_path / "run.log").write_text(text)
    assert noise.main(["--log", str(tmp_path / "run.log"), "--temp", "27"]) == 1
    assert capsys.readouterr().err.startswith("error:")


def test_noise_needs_a_temperature(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(NOISE_LOG)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert noise.main(["--log", str(tmp_path / "run.log")]) == 1
    assert noise.main(["--log", str(tmp_path / "run.log"), "--temp", "warm"]) == 1
    by_hand = 10 * math.log10(1 + (2 - 1) * 300.15 / 290)
    assert noise.results(NOISE_LOG, 27)["nf_12g_db"] == pytest.approx(by_hand, abs=1e-6)


def damaged(text):
    lines = text.splitlines(keepends=True)
    return {"cut-mid-line": text[:-30], "no-40-ghz": "".join(lines[:-1]),
            "no-10-ghz": "".join(lines[:102] + lines[103:]),
            "garbled": text.replace("2.000000e+00", "2.0O0000e+00", 1), "nan": text.replace("2.000000e+00", "nan", 1),
            "no-option-line": text.replace("# Hz S RI R 50\n", ""), "75-ohm": text.replace("R 50", "R 75"),
            "empty": "", "missing": None}


@pytest.mark.parametrize("case", damaged("").keys())
def test_bad_touchstone_fails(capsys, tmp_path, case):
    text = damaged(touchstone(tmp_path / "good.s2p", constant()).read_text())[case]
    if text is not None:
        (tmp_path / "bad.s2p").write_text(text)
    assert sparameters.main(["--file", str(tmp_path / "bad.s2p")]) == 1
    assert capsys.readouterr().err.startswith("error:")


def hbt(path, collector, emitter):
    return soa.Device(path, "npn13g2", {"c": collector, "b": "b", "e": emitter, "bn": "0"})


def mos(path, kind, drain, gate, source, bulk):
    return soa.Device(path, kind, {"d": drain, "g": gate, "s": source, "b": bulk})


@pytest.mark.parametrize("order", [1, -1])
def test_vce_worst_in_both_orders(order):
    bar = limit("vce")
    volts = {"0": 0.0, "b": 0.8, "c1": bar + 0.001, "c2": bar + 0.3, "e2": 0.3 + 0.002}
    found = [hbt("xover", "c1", "0"), hbt("xunder", "c2", "e2")][::order]
    lv = [mos("xm", "sg13_lv_nmos", "0", "0", "0", "0")]
    value, path, _ = soa.worst(found + lv, volts)["vce_max_v"]
    assert (path, value) == ("xover", pytest.approx(bar + 0.001)) and value > bar


@pytest.mark.parametrize("pair", soa.LV_PAIRS)
@pytest.mark.parametrize("order", [1, -1])
def test_lv_worst_in_both_orders(order, pair):
    bar = limit("lv_voltage")
    one, other = soa.LV_PAIRS[pair]
    over = {terminal: "mid" for terminal in "dgsb"} | {one: "low", other: "high"}
    under = {terminal: "mid" for terminal in "dgsb"} | {other: "below"}
    volts = {"0": 0.0, "mid": 1.0, "low": 1.0 - (bar + 0.001) / 2, "high": 1.0 + (bar + 0.001) / 2,
             "below": 1.0 - (bar - 0.001)}
    found = [mos("xover", "sg13_lv_pmos", *(over[t] for t in "dgsb")),
             mos("xunder", "sg13_lv_nmos", *(under[t] for t in "dgsb"))][::order]
    value, path, what = soa.worst(found + [hbt("xq", "0", "0")], volts)["lv_max_v"]
    assert (path, what, value) == ("xover", pair, pytest.approx(bar + 0.001)) and value > bar


CELL = (CASES / "soa_tiny.spice").read_text()


@pytest.mark.parametrize("text, says", [
    (CELL.replace("XC RFIN RFOUT cap_cmim", "XC RFIN RFOUT cap_rfcmim"), "unknown subcircuit cap_rfcmim"),
    (CELL.replace("R3 TAP8 VSS 10k", "D3 TAP8 VSS dantenna"), "unknown element d3"),
    (CELL.replace("XQ1 mid VSS VSS VSS npn13G2 Nx=1", "R9 mid VSS 1meg"), "no npn13G2"),
    (CELL.replace("XM1 mid VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1", "").replace(
        "XP TAP8 VCC VCC VCC sg13_lv_pmos", "XP TAP8 VCC cap_cmim"), "no sg13_lv"),
    (CELL.replace(".ends soa_half", ""), "nested"),
    (CELL.replace("XB TAP12 VSS soa_half", "XB TAP12 soa_half"), "ports"),
], ids=["unknown-subcircuit", "unknown-letter", "no-npn", "no-lv", "no-ends", "port-count"])
def test_bad_netlist_fails(text, says):
    with pytest.raises(FigureError, match=says):
        soa.devices(text)


def soa_run(folder, parts=("MOSlv", "HBT", "RES", "CAP"), netlist=CASES / "soa_tiny.spice"):
    """The command as signoff runs it, with a header like signoff's."""
    folder.mkdir()
    header = ["* tt", *ngspice.models(list(parts)), ".option seed=1", ".temp 27", ".param vdd=2.5",
              f'.include "{ROOT / "models" / "inductor2.spice"}"']
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    environment = os.environ | {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_DIR": str(folder),
                                "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "2.5"}
    return subprocess.run([sys.executable, "-m", "heslopecells.sim.soa"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_soa_command_on_a_tiny_cell(tmp_path):
    done = soa_run(tmp_path / "good")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["vce_max_v"] == [pytest.approx(1.25, abs=1e-3)]
    # the command ties TAP8 to ground through 1 Mohm, in parallel with its 10 kohm
    low = 1 / (1 / 10e3 + 1 / 1e6)
    assert found["lv_max_v"] == [pytest.approx(2.5 * 40e3 / (40e3 + low), abs=1e-3)]
    assert "* vce_max: xa.xq1 V_CE" in done.stdout and "* lv_max: xp " in done.stdout
    assert "cap_cmim 1, inductor2 1, rppd 1" in done.stdout
    assert "at code" not in done.stdout


def test_soa_command_fails_when_ngspice_fails(tmp_path):
    done = soa_run(tmp_path / "no_hbt_models", parts=("MOSlv", "RES", "CAP"))
    assert done.returncode != 0 and done.stderr.startswith("error:")
    assert "vce_max_v" not in done.stdout


def at_code(vce, lv):
    return {"vce_max_v": (vce, "xq", "V_CE"), "lv_max_v": (lv, "xm", "V_GS")}


@pytest.mark.parametrize("last", [False, True])
def test_worst_over_codes_at_first_and_last_code(last):
    vce_bar, lv_bar = limit("vce"), limit("lv_voltage")
    per_code = [at_code(vce_bar + 0.001, lv_bar - 0.2)] + [at_code(vce_bar - 0.1, lv_bar - 0.1)] * 2 + [
        at_code(vce_bar - 0.001, lv_bar + 0.001)]
    if last:
        per_code = per_code[::-1]
    found = soa.worst_over_codes(per_code)
    vce_code, lv_code = (3, 0) if last else (0, 3)
    assert found["vce_max_v"] == (pytest.approx(vce_bar + 0.001), "xq", "V_CE", vce_code)
    assert found["lv_max_v"] == (pytest.approx(lv_bar + 0.001), "xm", "V_GS", lv_code)


def test_worst_over_no_codes_fails():
    with pytest.raises(FigureError):
        soa.worst_over_codes([])


@pytest.mark.parametrize("ports, bits", [
    (["rfin", "trim1", "trim0", "tap8", "vcc"], ["trim0", "trim1"]),
    (["trim3", "trim2", "trim1", "trim0"], ["trim0", "trim1", "trim2", "trim3"]),
    (["rfin", "rfout", "tap8", "trimx", "vcc", "vss"], []),
])
def test_trim_bits_in_bit_order(ports, bits):
    assert soa.trim_bits(ports) == bits


@pytest.mark.parametrize("ports, says", [
    (["trim0", "trim2"], "lack TRIM1"),
    (["trim1", "trim2"], "lack TRIM0"),
    (["trim0", "trim1", "trim01"], "both trim bit 1"),
], ids=["gap", "no-bit-0", "repeated"])
def test_bad_trim_bits_fail(ports, says):
    with pytest.raises(FigureError, match=says):
        soa.trim_bits(ports)


def code_log(codes, plots=None, value="1.000000e+00"):
    plots = plots or [f"op{index + 1}" for index in range(len(codes))]
    return "\n".join(f"soa code {code} {plot}\nv(a) = {value}\nv(b) = 2.0e+00" for code, plot in zip(codes, plots))


@pytest.mark.parametrize("log, says", [
    (code_log([0, 1, 3]), "printed codes 0 1 3"),
    (code_log([0, 2, 1, 3]), "printed codes 0 2 1 3"),
    (code_log([0, 1, 2, 3, 3]), "printed codes"),
    (code_log([0, 1, 2, 3], ["op1", "op2", "op2", "op3"]), "plots"),
    (code_log([0, 1, 2, 3], ["op1", "op2", "const", "op3"]), "plots"),
    (code_log([0, 1, 2, 3]).replace("v(b) = 2.0e+00\nsoa code 3", "soa code 3"), "code 2: ngspice printed no "
                                                                                  "voltage for b"),
    (code_log([0, 1, 2, 3], value="1.0O0000e+00"), "code 0: ngspice printed no voltage for a"),
    (code_log([0, 1, 2, 3], value="nan"), "not finite"),
    ("", "printed codes none"),
], ids=["missing", "out-of-order", "repeated", "same-plot", "no-op", "missing-net", "garbled", "nan", "empty"])
def test_bad_code_log_fails(log, says):
    with pytest.raises(FigureError, match=says):
        soa.code_voltages(log, ["a", "b"], 4)


def test_code_log_read_in_code_order():
    log = code_log([0, 1]).replace("v(a) = 1.000000e+00", "v(a) = 3.5e-01", 1)
    assert [volts["a"] for volts in soa.code_voltages(log, ["a", "b"], 2)] == [0.35, 1.0]


TRIM_CELL = CASES / "soa_trim.spice"


def test_soa_command_over_trim_codes(tmp_path):
    done = soa_run(tmp_path / "good", netlist=TRIM_CELL)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    # code 1 raises xq1's collector, code 2 raises xm1's gate
    vce = (2.5 / 30e3 + 1.2 / 10e3) / (1 / 30e3 + 2 / 10e3)
    assert found["vce_max_v"] == [pytest.approx(vce, abs=1e-4)]
    assert found["lv_max_v"] == [pytest.approx(0.625 + 0.25 * 1.2, abs=1e-4)]
    assert "* vce_max: xq1 V_CE 0.8714 V at code 1" in done.stdout
    assert "* lv_max: xm1 V_GS 0.925 V at code 2" in done.stdout
    assert "* code 3: vce -0.02857 V xq1 V_CE, lv 0.325 V xm1 V_GS" in done.stdout


def test_soa_command_fails_on_a_gap_in_the_trim_bits(tmp_path):
    netlist = tmp_path / "gap.spice"
    netlist.write_text(TRIM_CELL.read_text().replace("TRIM1", "TRIM2"))
    done = soa_run(tmp_path / "gap", netlist=netlist)
    assert done.returncode == 1 and "lack TRIM1" in done.stderr
    assert "vce_max_v" not in done.stdout


def test_soa_command_over_trim_codes_fails_when_ngspice_fails(tmp_path):
    done = soa_run(tmp_path / "no_hbt_models", parts=("MOSlv", "RES", "CAP"), netlist=TRIM_CELL)
    assert done.returncode != 0 and done.stderr.startswith("error:")
    assert "vce_max_v" not in done.stdout
