import math

import numpy as np
import pytest

from heslopecells.sim import varactor
from heslopecells.sim.figures import FigureError, figures

OMEGA = 2 * math.pi * varactor.FREQUENCY


def run(capsys, folder, *options):
    code = varactor.main(["--run", str(folder), *options])
    out, err = capsys.readouterr()
    assert code == 0, err
    return {name: values[0] for name, values in figures(out).items()}


def test_ac_against_sp(capsys, tmp_path):
    by_ac = run(capsys, tmp_path, "--method", "ac")
    by_sp = run(capsys, tmp_path, "--method", "sp")
    assert by_ac["c_ff"] == pytest.approx(by_sp["c_ff"], rel=0.01)
    assert by_ac["q"] == pytest.approx(by_sp["q"], rel=0.05)


# the architecture's probe of one unit at 12 GHz (heslopecells architecture, Slope trim)
@pytest.mark.parametrize("vgs, c_ff", [(0, 27.8), (-0.7, 39.0)])
def test_unit_against_the_architecture_probe(capsys, tmp_path, vgs, c_ff):
    found = run(capsys, tmp_path, f"--vgs={vgs}")
    assert found["c_ff"] == pytest.approx(c_ff, rel=0.02)
    assert 7 <= found["q"] <= 9


def test_unit_by_hand():
    c_ff, q = varactor.unit(complex(3e-4, OMEGA * 30e-15))
    assert c_ff == pytest.approx(30.0)
    assert q == pytest.approx(OMEGA * 30e-15 / 3e-4)


@pytest.mark.parametrize("y", [complex(-1e-6, 2e-3), complex(1e-4, -2e-3), 0j, complex(math.nan, 2e-3),
                               complex(1e-4, math.inf)], ids=["gain", "inductor", "zero", "nan", "inf"])
def test_no_lossy_capacitor_fails(y):
    with pytest.raises(FigureError):
        varactor.unit(y)


def sp_log(y):
    """A print of the S matrix of the two-port y as the sp deck writes it."""
    s = (np.eye(2) - varactor.PORT_OHM * y) @ np.linalg.inv(np.eye(2) + varactor.PORT_OHM * y)
    return "\n".join(f"{name}_{part} = {getattr(value, part):.10e}"
                     for name, value in zip(varactor.S_NAMES, s.flatten()) for part in ("real", "imag"))


def test_y11_from_s_by_hand():
    # shunt g1 + jb1 at port 1, series g12 + jb12 to port 2 and a transconductance from port 1 into port 2
    shunt, series = complex(2e-4, 1.5e-3), complex(1e-4, 0.9e-3)
    y = np.array([[shunt + series, -series], [-series + 3e-3, series + 1e-3]])
    assert varactor.admittance(sp_log(y), "sp") == pytest.approx(shunt + series, rel=1e-8)


AC_LOG = "y_re = 3.2250503503e-04\ny_im = 2.4370870063e-03"


@pytest.mark.parametrize("log, method", [
    (AC_LOG.replace("y_im", "y_imag"), "ac"),
    (AC_LOG.replace("2.4370870063e-03", "2.43708700.63e-03"), "ac"),
    (AC_LOG.replace("2.4370870063e-03", "nan"), "ac"),
    (AC_LOG + "\n" + AC_LOG, "ac"),
    (AC_LOG + "\nError: unknown subckt: xunit x g x vcc nokit_pmos", "ac"),
    ("", "ac"),
    (sp_log(np.eye(2) * complex(3e-4, 2e-3)).replace("s_2_2_imag", "s_2_2_im"), "sp"),
], ids=["missing", "garbled", "nan", "twice", "error", "empty", "sp-missing"])
def test_bad_log_fails(log, method):
    with pytest.raises(FigureError):
        varactor.admittance(log, method)


def test_ngspice_failure_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(varactor, "UNIT", varactor.UNIT.replace("sg13_lv_pmos", "nokit_pmos"))
    assert varactor.main(["--run", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert err.startswith("error:") and "c_ff" not in out


def test_unknown_method_fails():
    with pytest.raises(FigureError, match="no method tran"):
        varactor.deck("tran")
