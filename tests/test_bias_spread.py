import pytest

from heslopecells.analysis import bias_spread
from heslopecells.sim import ngspice
from heslopecells.sim.figures import FigureError, figures

NETLIST = """* small cell
.param rl=2u
.subckt other a b
XQ1A a b 0 0 npn13G2 Nx=1
.ends other
.subckt equalizer a b VSS
XQ1A a b e VSS npn13G2 Nx=1
XQ1B a b e VSS npn13G2
+ Nx=1
XL1 e VSS VSS inductor2 w=6u s=2.1u d=40u nr_r=1
XR1 a b VSS rppd w=1u l={rl}
R2 a b 1k
XM1 a b VSS VSS sg13_lv_nmos w=1u l=0.13u ; switch
.ends equalizer
"""


def line(text, start):
    found = [each for each in text.splitlines() if each.startswith(start)]
    assert len(found) == 1
    return found[0]


def cell_line(text, start):
    body = text.split(".subckt equalizer")[1]
    return line(body, start)


def test_patch_marks_every_kit_device_outside_the_group():
    text = bias_spread.patched(NETLIST, ["XQ1A", "xr1"])
    assert cell_line(text, "XQ1A") == "XQ1A a b e VSS npn13G2 Nx=1"
    assert cell_line(text, "XR1") == "XR1 a b VSS rppd w=1u l={rl}"
    assert cell_line(text, "XQ1B") == "XQ1B a b e VSS npn13G2"
    assert cell_line(text, "+ Nx") == "+ Nx=1 mm_ok=0"
    assert cell_line(text, "XM1") == "XM1 a b VSS VSS sg13_lv_nmos w=1u l=0.13u mm_ok=0 ; switch"


def test_patch_leaves_other_lines_alone():
    text = bias_spread.patched(NETLIST, [])
    assert cell_line(text, "XL1") == "XL1 e VSS VSS inductor2 w=6u s=2.1u d=40u nr_r=1"
    assert cell_line(text, "R2") == "R2 a b 1k"
    assert line(text.split(".subckt equalizer")[0], "XQ1A") == "XQ1A a b 0 0 npn13G2 Nx=1"
    assert text.count("mm_ok=0") == 4


def test_the_whole_cell_leaves_the_netlist_as_it_is():
    assert bias_spread.patched(NETLIST, bias_spread.kit_devices(NETLIST)) == NETLIST


@pytest.mark.parametrize("group", [["XQ1A", "XQ9"], ["XL1"], ["R2"]], ids=["missing", "inductor", "plain"])
def test_an_unknown_instance_fails(group):
    with pytest.raises(FigureError, match="holds no kit-device instance"):
        bias_spread.patched(NETLIST, group)


def test_an_unknown_subckt_fails():
    with pytest.raises(FigureError, match="XD1 is a dantenna"):
        bias_spread.kit_devices(NETLIST.replace("R2 a b 1k", "XD1 a b dantenna"))


def write(tmp_path, text):
    path = tmp_path / "groups.toml"
    path.write_text(text)
    return path


def test_groups_file_adds_the_reference(tmp_path):
    path = write(tmp_path, '[groups]\nq = ["xq1a", "XQ1B"]\nrest = ["XR1", "XM1"]\n')
    groups = bias_spread.read_groups(path, NETLIST)
    assert groups == {"all": ["XQ1A", "XQ1B", "XR1", "XM1"], "q": ["XQ1A", "XQ1B"], "rest": ["XR1", "XM1"]}


@pytest.mark.parametrize("text, message", [
    ("", "no \\[groups\\] table"),
    ("[groups]\n", "no \\[groups\\] table"),
    ('[groups]\nq = []\n', "not a list"),
    ('[groups]\nall = ["XQ1A"]\n', "reference group"),
    ('[groups]\nq = ["XQ1A"]\nr = ["XQ1A"]\n', "in both q and r"),
    ('[groups]\nq = ["XQ7"]\n', "names XQ7"),
    ('[groups\n', "no readable groups"),
], ids=["empty", "empty-table", "empty-group", "all", "twice", "unknown", "garbled"])
def test_a_bad_groups_file_fails(tmp_path, text, message):
    with pytest.raises(FigureError, match=message):
        bias_spread.read_groups(write(tmp_path, text), NETLIST)


def test_an_empty_groups_file_fails_the_command(tmp_path, capsys):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST)
    assert bias_spread.main([str(netlist), "--groups", str(write(tmp_path, "")), "--out", str(tmp_path)]) == 1
    assert "no [groups] table" in capsys.readouterr().err


# reference: mean 0, variance 40/4 = 10; a: variance 10/4 = 2.5; b: variance 18/4 = 4.5
@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_shares_of_known_samples(order):
    values = {"all": [-4, -2, 0, 2, 4][::order], "a": [-2, -1, 0, 1, 2][::order], "b": [-3, 0, 0, 0, 3][::order]}
    rows, total = bias_spread.summary(values)
    assert rows["all"]["sigma"] == pytest.approx(10 ** 0.5)
    assert rows["a"]["share"] == pytest.approx(0.25)
    assert rows["b"]["share"] == pytest.approx(0.45)
    assert rows["all"]["share"] == pytest.approx(1)
    assert total == pytest.approx(0.7)
    assert (rows["a"]["least"], rows["a"]["greatest"]) == (-2, 2)
    assert (rows["b"]["least"], rows["b"]["greatest"]) == (-3, 3)


@pytest.mark.parametrize("values, message", [
    ({"a": [1, 2]}, "no all group"),
    ({"all": [1, 1, 1], "a": [1, 2]}, "no spread"),
    ({"all": [1, 2], "a": [1]}, "group a has 1 samples"),
    ({"all": [1, 2], "a": [1, float("nan")]}, "not finite"),
])
def test_summary_refuses_what_gives_no_share(values, message):
    with pytest.raises(FigureError, match=message):
        bias_spread.summary(values)


@pytest.mark.parametrize("log", ["ivcc_ma = 11.6\n", "ic1_error_pct = -1.2x\nivcc_ma = 11.6\n",
                                 "ic1_error_pct = nan\nivcc_ma = 11.6\n"], ids=["missing", "garbled", "nan"])
def test_a_log_without_the_figure_fails(log):
    with pytest.raises(FigureError, match="ic1_error_pct"):
        bias_spread.sample(log)


def test_a_failed_run_names_its_corner_group_and_seed(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "run", lambda text, folder, name: "ic1_error_pct = -1.2\n")
    with pytest.raises(FigureError, match="tt, group q1, seed 7: no line 'ivcc_ma"):
        bias_spread.run_one(("tt", "q1", 7, "", tmp_path))


PROBE = """.subckt probe qc qb ra rb na nb pa pb ng pg ca cb VSS
XQA qc qb VSS VSS npn13G2 Nx=1
XQB qc qb VSS VSS npn13G2 Nx=1
XRA ra VSS VSS rppd w=1u l=10u
XRB rb VSS VSS rppd w=1u l=10u
XNA na ng VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
XNB nb ng VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
XPA pa pg VSS VSS sg13_lv_pmos w=40u l=0.5u ng=8 m=1
XPB pb pg VSS VSS sg13_lv_pmos w=40u l=0.5u ng=8 m=1
XCA ca VSS cap_cmim w=10u l=10u m=1
XCB cb VSS cap_cmim w=10u l=10u m=1
.ends probe
"""
SOURCES = {"qc": "1", "qb": "0.85", "ra": "1", "rb": "1", "na": "0.6", "nb": "0.6", "pa": "-0.6", "pb": "-0.6",
           "ng": "0.6", "pg": "-0.6", "ca": "dc 0 ac 1", "cb": "dc 0 ac 1"}


def probe_deck(seed):
    """Two of each kit device, biased alike, the first with its mismatch drawn and the second with mm_ok=0."""
    cell = bias_spread.patched(PROBE, ["XQA", "XRA", "XNA", "XPA", "XCA"], cell="probe")
    lines = ["* mm_ok probe", *ngspice.models(["MOSlv", "RES", "CAP", "HBT"], mismatch=True), ".temp 27",
             f".option seed={seed}", cell, f"xprobe {' '.join(SOURCES)} 0 probe",
             *(f"v{node} {node} 0 {value}" for node, value in SOURCES.items()), ".control", "op"]
    lines += ["let q_a = @q.xprobe.xqa.qnpn13g2[ic]", "let q_b = @q.xprobe.xqb.qnpn13g2[ic]",
              *(f"let {device}_{tag} = i(v{device}{tag})" for device in "rnp" for tag in "ab"),
              "print q_a q_b r_a r_b n_a n_b p_a p_b", "ac lin 1 1g 1g", "let c_a = imag(i(vca))",
              "let c_b = imag(i(vcb))", "print c_a c_b", ".endc"]
    return "\n".join(lines)


def test_mm_ok_switches_off_one_instance(tmp_path):
    found = [{name: values[0] for name, values in figures(ngspice.run(probe_deck(seed), tmp_path / f"seed{seed}",
                                                                       "probe")).items()}
             for seed in (1, 2)]
    for device in ("q", "r", "n", "p", "c"):
        assert found[0][f"{device}_a"] != found[1][f"{device}_a"], f"{device}: the drawn instance did not move"
        assert found[0][f"{device}_b"] == found[1][f"{device}_b"], f"{device}: the instance with mm_ok=0 moved"
