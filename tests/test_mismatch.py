import importlib.util
import tomllib
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "mismatch.py"
spec = importlib.util.spec_from_file_location("mismatch", SCRIPT)
mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch)

NETLIST = """\
.subckt stage y x vdd vss
xm1 y g vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 x g vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xq1 a a y vss npn13G2 nx=1 selft=0
.ends
.subckt block a b vdd vss
xs1 a b vdd vss stage
xs2 b a vdd vss stage
xmk k g vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
xtop a b vdd 0 block
"""


def edit(text):
    return mismatch.edit_netlist(NETLIST, tomllib.loads(text)).splitlines()


def test_no_variant_keeps_the_netlist():
    assert mismatch.edit_netlist(NETLIST, {}) == NETLIST


def test_where_selects_by_size_and_junctions_follow_the_width():
    lines = edit('[[rule]]\nmodel = "sg13_hv_*"\nwhere = { w = "1u", l = "2u" }\nset = { w = "0.5u", l = "8u" }')
    assert "xm1 y g vss vss sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u" in lines
    assert "xm2 x g vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u" in lines


def test_copies_are_separate_instances():
    lines = edit('[[rule]]\ncell = "stage"\nmodel = "npn13G2"\ncopies = 2')
    assert lines.count("xq1_0 a a y vss npn13G2 nx=1 selft=0") == 1
    assert lines.count("xq1_1 a a y vss npn13G2 nx=1 selft=0") == 1
    assert not any(line.startswith("xq1 ") for line in lines)


def test_clone_is_used_by_the_listed_instances_only():
    lines = edit('[[clone]]\ncell = "stage"\nname = "stage_d"\nusers = ["block/xs2"]\n'
                 '[[rule]]\ncell = "stage_d"\nmodel = "npn13G2"\nset = { mm_ok = 0 }')
    assert ".subckt stage_d y x vdd vss" in lines
    assert "xs1 a b vdd vss stage" in lines
    assert "xs2 b a vdd vss stage_d" in lines
    assert lines.count("xq1 a a y vss npn13G2 nx=1 selft=0") == 1
    assert lines.count("xq1 a a y vss npn13G2 nx=1 selft=0 mm_ok=0") == 1


def test_exclude_cell_leaves_that_cell():
    lines = edit('[[rule]]\nmodel = "sg13_hv_*"\nexclude_cell = "block"\nset = { mm_ok = 0 }')
    assert any(line.startswith("xm1 ") and line.endswith("mm_ok=0") for line in lines)
    assert any(line.startswith("xmk ") and "mm_ok" not in line for line in lines)


@pytest.mark.parametrize("text, seeds", [("nominal,1-3", [None, 1, 2, 3]), ("2,5", [2, 5])])
def test_seed_lists(text, seeds):
    assert mismatch.parse_seeds(text) == seeds


def test_measure_takes_q_and_supply_from_the_pulse_runs(tmp_path):
    from test_measure import pulse_file
    pulse_file(tmp_path / "quality_q1.txt", "q1", 9e6, 1.1)
    pulse_file(tmp_path / "quality_q4.txt", "q4", 9e6, 4.3)
    (tmp_path / "run.log").write_text("isup_ua = 85.0\n")
    figures = mismatch.measure(tmp_path, 3)
    assert figures["q1"] == pytest.approx(1.1, rel=0.005)
    assert figures["q4"] == pytest.approx(4.3, rel=0.005)
    assert figures["f0_q4_mhz"] == pytest.approx(9.0, rel=0.005)
    assert figures["isup_ua"] == 85.0
    assert "error" not in figures


def test_measure_keeps_q1_when_the_q4_run_is_missing(tmp_path):
    from test_measure import pulse_file
    pulse_file(tmp_path / "quality_q1.txt", "q1", 9e6, 1.0)
    (tmp_path / "run.log").write_text("")
    figures = mismatch.measure(tmp_path, None)
    assert figures["q1"] == pytest.approx(1.0, rel=0.005)
    assert "q4" not in figures
    assert "no quality_q4.txt" in figures["error"]
