import math
import re

import pytest

from conftest import swap
from heslopecells import kit
from heslopecells.analysis import amplifier
from heslopecells.sim import ngspice
from heslopecells.sim.figures import FigureError, figure

UNIT_FF = 27.8
PROBE = [".control", "op", "let q2_vbc_v = v(b2) - v(x)", "let q2_vcs_v = v(x)", "print q2_vbc_v q2_vcs_v", ".endc"]
LOG = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nic1_ma = 12.0\nvce1_v = 1.12\nvce2_v = 1.38\n"


def npn13g2(nx):
    """The kit's npn13G2 model values at Nx under hbt_typ, with the subckt's substrate network."""
    folder = kit.root() / "libs.tech" / "ngspice" / "models"
    corner = re.search(r"(?ms)^\.LIB hbt_typ\s*$(.*?)^\.ENDL hbt_typ", (folder / "cornerHBT.lib").read_text())[1]
    names = {name: float(value) for name, value in re.findall(r"(?m)^\.param (\w+) = (\S+)$", corner)} | {"Nx": nx}
    models = (folder / "sg13g2_hbt_mod.lib").read_text("latin-1")
    subckt = re.search(r"(?ms)^\.subckt npn13G2 .*?^\.ends npn13G2", models)[0]
    texts = dict(re.findall(r"(?m)^\+ (\w+) = (\S+)\s*$", subckt))
    texts |= dict(re.findall(r"(?m)^([RC]sub) s1 bn [RC] = (\S+)", subckt))
    assert texts["level"] == "9"

    wanted = ["cbco", "cjc", "cjep", "pc", "mc", "ajc", "cjcp", "ps", "ms", "ajs", "fc", "rs", "Rsub", "Csub"]
    return {name: eval(texts[name].strip("'"), {"__builtins__": {}}, names) for name in wanted}


def depletion(cj, p, m, fc, v):
    """VBIC junction capacitance for aj <= 0: the power law up to fc * p, its tangent above."""
    if v < fc * p:
        return cj * (1 - v / p) ** -m
    return cj * (1 - fc) ** -(1 + m) * (1 - fc * (1 + m) + m * v / p)


def collector_ff(model, v_bc, v_cs, frequency):
    assert model["ajc"] <= 0 and model["ajs"] <= 0, "the fc rule holds only for aj <= 0"
    omega = 2 * math.pi * frequency

    # counted: cbco, cjc and cjep at V_BC, and cjcp at V_SC reaching ground through rs and Rsub || Csub
    base = model["cbco"] + sum(depletion(model[cj], model["pc"], model["mc"], model["fc"], v_bc)
                               for cj in ("cjc", "cjep"))
    junction = depletion(model["cjcp"], model["ps"], model["ms"], model["fc"], -v_cs)
    substrate = model["rs"] + 1 / (1 / model["Rsub"] + 1j * omega * model["Csub"])
    y = 1 / (1 / (1j * omega * junction) + substrate)
    return 1e15 * (base + y.imag / omega)


# 3 % leaves room for Q2's self-heating (about 24 K) and the drops in rcx and rci, near 1 % together, and still
# catches the smallest term (cjc, 15 %) going missing
@pytest.mark.parametrize("emitter", [
    pytest.param("bench", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "deck 23.90 fF against 22.32 fF by hand (+7.0 %): Q2's emitter works into Q1's collector, not AC ground, "
        "and the loop through Q2's base resistance adds 1.4 fF; choked (22.53 fF) or with rbx and rbi at 1 % "
        "(22.59 fF) the deck agrees"))),
    "choked",
])
def test_q2_collector_capacitance_by_hand(tmp_path, emitter):
    text = amplifier.deck()
    if emitter == "choked":
        text = swap(text, "XQ2 x b2 c1 0 npn13G2 Nx=10", "XQ2 x b2 e2 0 npn13G2 Nx=10\nLchoke c1 e2 1u")
    nx = int(re.search(r"(?m)^XQ2 .*\bNx=(\d+)", text)[1])

    log = ngspice.run("\n".join([text, *PROBE]), tmp_path, "port")
    port = amplifier.read(tmp_path, log)
    ten = port.at(10e9)
    simulated = 1e15 * amplifier.capacitance(port.y_q2[ten], port.frequency[ten])
    by_hand = collector_ff(npn13g2(nx), figure(log, "q2_vbc_v"), figure(log, "q2_vcs_v"), port.frequency[ten])
    assert simulated == pytest.approx(by_hand, rel=0.03)


def test_norton_model_predicts_loaded_node(tmp_path):
    port = amplifier.simulate(tmp_path / "port")
    twelve = port.at(12e9)

    body, found = re.subn(r"(?ms)^\.control$.*?^\.endc$", "", ngspice.body(amplifier.BENCH))
    assert found == 1
    body = swap(body, "Vx vcc x dc 0 ac 0", "Lfeed vcc x 1u\nCblock x load 1n\nRload load 0 50")
    control = [".control", "ac lin 1 12e9 12e9", "let vx_re = real(v(x))", "let vx_im = imag(v(x))",
               "print vx_re vx_im", ".endc"]
    log = ngspice.run("\n".join([*amplifier.header(), body, *control]), tmp_path / "loaded", "loaded")

    measured = figure(log, "vx_re") + 1j * figure(log, "vx_im")
    feed = 1 / (2j * math.pi * port.frequency[twelve] * 1e-6)
    predicted = port.gm[twelve] / (port.y_q2[twelve] + 1 / 50 + feed)
    assert abs(measured / predicted - 1) < 0.01


def test_bank_capacitance_and_trim_sense(tmp_path):
    biased = amplifier.simulate(tmp_path / "biased")
    log = ngspice.run(swap(amplifier.deck(), "Vgate gate 0 {vb2}", "Vgate gate 0 {vdd}"), tmp_path / "zero", "port")
    zero = amplifier.read(tmp_path / "zero", log)
    twelve = zero.at(12e9)

    at_zero = amplifier.capacitance(zero.y_bank[twelve], zero.frequency[twelve])
    assert 1e15 * at_zero == pytest.approx(10 * UNIT_FF, rel=0.02)
    assert amplifier.capacitance(biased.y_bank[twelve], biased.frequency[twelve]) > at_zero


def row(frequency, value="1.0e-03"):
    return f" {frequency:.10e} {value} -2.0e-03 3.0e-01 -4.0e-01"


def write(folder, change=None):
    """Three rows of each table as ngspice writes them; change edits one file's lines (None deletes it)."""
    files = {name: [" " + " ".join(columns)] for name, columns in amplifier.COLUMNS.items()}
    for lines in files.values():
        lines += [row(frequency) for frequency in (1e8, 2e8, 3e8)]
    if change:
        name, edit = change
        files[name] = edit(files[name])
    for name, lines in files.items():
        if lines is not None:
            (folder / name).write_text("\n".join(lines) + "\n")


def test_clean_tables_read(tmp_path):
    write(tmp_path)
    port = amplifier.read(tmp_path, LOG)
    assert list(port.frequency) == [1e8, 2e8, 3e8] and port.temp == 27 and port.vce2_v == 1.38
    assert port.y_bank[1] == pytest.approx(0.3 - 0.4j)
    assert amplifier.capacitance(2j * math.pi * 1e9 * 1e-15, 1e9) == pytest.approx(1e-15)


@pytest.mark.parametrize("change, where", [
    (("gm.dat", lambda lines: None), "gm.dat"),
    (("gm.dat", lambda lines: [*lines[:2], row(2e8, "1.0e-O3"), lines[3]]), "gm.dat line 3"),
    (("gm.dat", lambda lines: [*lines[:2], row(2e8, "amps"), lines[3]]), "gm.dat line 3"),
    (("port.dat", lambda lines: [*lines[:3], row(3e8, "nan")]), "port.dat line 4"),
    (("port.dat", lambda lines: [*lines[:3], row(3e8, "inf")]), "port.dat line 4"),
    (("port.dat", lambda lines: [*lines[:3], row(3e8).rsplit(" ", 1)[0]]), "port.dat line 4"),
    (("port.dat", lambda lines: [*lines[:2], "", *lines[2:]]), "port.dat line 3"),
    (("gm.dat", lambda lines: [" frequency gm_mag gm_im s11_re s11_im", *lines[1:]]), "gm.dat line 1"),
    (("port.dat", lambda lines: [" frequency yq2_re yq2_im", *lines[1:]]), "port.dat line 1"),
    (("gm.dat", lambda lines: lines[:2]), "gm.dat"),
    (("port.dat", lambda lines: [*lines[:3], row(1.5e8)]), "port.dat line 4"),
    (("gm.dat", lambda lines: [*lines[:2], row(2.5e8), lines[3]]), "line 3"),
    (("port.dat", lambda lines: [*lines[:2], row(2.5e8), lines[3]]), "line 3"),
    (("gm.dat", lambda lines: lines[:3]), "rows"),
    (("port.dat", lambda lines: lines[:3]), "rows"),
], ids=["missing", "garbled", "word", "nan", "inf", "short_row", "blank_line", "header_name", "header_columns",
        "one_row", "falling", "gm_higher", "port_higher", "gm_shorter", "port_shorter"])
def test_bad_tables_fail(tmp_path, change, where):
    write(tmp_path, change)
    with pytest.raises(FigureError, match=where):
        amplifier.read(tmp_path, LOG)


@pytest.mark.parametrize("log", [LOG.replace("ic1_ma = 12.0\n", ""), LOG.replace("vce1_v = 1.12", "vce1_v = nan"),
                                 LOG.split("\n", 1)[1], LOG + "Doing analysis at TEMP = 85.000000 and TNOM = 27\n"],
                         ids=["no_ic1", "nan_vce1", "no_temp", "two_temps"])
def test_bad_log_fails(tmp_path, log):
    write(tmp_path)
    with pytest.raises(FigureError):
        amplifier.read(tmp_path, log)


@pytest.mark.parametrize("offset", [-2, 2])
def test_off_grid_frequency_fails(tmp_path, offset):
    write(tmp_path)
    port = amplifier.read(tmp_path, LOG)
    assert port.at(2e8 + offset / 4) == 1
    with pytest.raises(FigureError):
        port.at(2e8 + offset)
    with pytest.raises(FigureError):
        port.at(3e8 + offset)


def test_main_prints_figures_and_fails_cleanly(tmp_path, capsys):
    assert amplifier.main(["--out", str(tmp_path / "good")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["ic1_ma", "vce1_v", "vce2_v", "c_q2_ff", "g_q2_ms", "c_bank_ff", "q_bank", "gm_8g_ms",
                             "gm_12g_ms", "gm_slope_db_per_ghz"]
    assert all(math.isfinite(float(value)) for value in printed.values())

    assert amplifier.main(["--out", str(tmp_path / "bad"), "--hbt", "none"]) == 1
    assert capsys.readouterr().err.startswith("error: ")
