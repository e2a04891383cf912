import pytest

from conftest import ROOT
from heslopecells import drawable

CELL = """.param side=5u
.subckt top A B VSS
{line}
.ends top
"""


def problems(line):
    return drawable.problems(CELL.format(line=line))


def test_equalizer_cell_is_drawable():
    assert drawable.problems((ROOT / "cells" / "equalizer.spice").read_text()) == []


@pytest.mark.parametrize("line", [
    "XC1 A B cap_cmim w={side} l={side} m=2",
    "XC1 A B cap_cmim w=2.4u l=2.4u m=2",
    "XC1 A B cap_cmim w=75u l=75u m=2",
    "XR1 A B VSS rppd w=0.5u l=0.5u",
    "XR1 A B VSS rppd w=4u l=0.5u m=3",
    "XQ1 A B VSS VSS npn13G2 Nx=10",
    "XL1 A B VSS inductor2 w=6u s=2.1u d=80u nr_r=1",
    "XM1 A B A VSS sg13_lv_pmos w=20u l=0.13u ng=10 m=10 rfmode=1",
])
def test_drawable_sizes_pass(line):
    assert problems(line) == []


@pytest.mark.parametrize("line, says", [
    ("R1 A B 50", "ideal element"),
    ("C1 A B 1p", "ideal element"),
    ("XC1 A B cap_cmim w={side} l={side}", "at least two units"),
    ("XC1 A B cap_cmim w=2.39u l=2.39u m=2", "too small for its TopVia2 tracks"),
    ("XC1 A B cap_cmim w=75.01u l=75u m=2", "outside the kit's cmim range"),
    ("XR1 A B VSS rppd w=0.49u l=0.5u", "under the kit's minimum"),
    ("XR1 A B VSS rppd w=1u l=1u m=1.5", "no whole count"),
    ("XQ1 A B VSS VSS npn13G2 Nx=11", "outside the kit's npn13G2 range"),
    ("XL1 A B VSS inductor2 w=6u s=2.1u d=81u nr_r=1", "no signed-off set"),
    ("XM1 A B A VSS sg13_hv_pmos w=1u l=0.45u", "no kit device"),
    ("XC1 A B cap_cmim w={width} l=5u m=2", "names no .param"),
    ("XC1 A B cap_cmim w=5x l=5u m=2", "is no number"),
])
def test_undrawable_elements_fail(line, says):
    found = problems(line)
    assert len(found) == 1 and says in found[0]


def test_a_netlist_without_a_cell_fails():
    with pytest.raises(drawable.NetlistError, match="no .subckt"):
        drawable.problems("* nothing here\n")


def test_the_command_fails_on_a_garbled_file(tmp_path, capsys):
    path = tmp_path / "bad.spice"
    path.write_text(CELL.format(line="R1 A B 50"))
    assert drawable.main([str(path)]) == 1
    assert drawable.main([str(tmp_path / "missing.spice")]) == 1
    assert drawable.main([str(ROOT / "tests" / "cases" / "garbled_text.bin")]) == 1
    assert drawable.main([str(ROOT / "tests" / "cases" / "truncated_stream.bin")]) == 1
