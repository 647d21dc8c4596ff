# ---------------------------------------------------------------------------
# test_merge_parallel.py  Known answers for the finger and strip merge
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "merge_parallel.py"
spec = importlib.util.spec_from_file_location("merge_parallel", SCRIPT)
merge_parallel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_parallel)

NETLIST = """\
* core, extracted
.subckt core A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=2u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.4p pd=2u as=0.3p ps=1.5u w=2u l=0.13u pre_layout=0
X2 A G VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=2u l=0.13u pre_layout=0
X3 A n1 VSS rppd l=1.3u w=0.5u b=0
X4 n1 A VSS rppd l=1.3u w=0.5u b=0
X5 n1 B VSS rppd l=1.3u w=0.6u b=0
C0 A B 1.5e-16
.ends core
"""


def merged_lines():
    lines, counts = merge_parallel.merge(NETLIST.splitlines())
    return lines, counts


def test_fingers_merge_with_areas_per_net():
    lines, counts = merged_lines()
    assert counts == {"fingers": 3, "strips": 3, "devices": 2, "resistors": 2}
    pair = next(line for line in lines if line.startswith("X0 "))
    # A carries 0.5p of X0's drain and 0.3p of X1's source
    assert "w=4u" in pair and "ng=2" in pair
    assert "ad=0.8p pd=4.5u" in pair and "as=0.8p ps=4u" in pair
    assert any(line.startswith("X2 ") and "ng=1" in line for line in lines)


def test_strips_merge_in_either_orientation_and_keep_others():
    lines, _ = merged_lines()
    assert any(line.startswith("X3 ") and line.endswith("m=2") for line in lines)
    assert any(line.startswith("X5 ") and "m=" not in line for line in lines)
    assert "C0 A B 1.5e-16" in lines
    assert lines[-1] == ".ends core"


@pytest.mark.parametrize("broken, message", [
    ("X0 A G B VSS sg13_lv_nmos pd=3u as=0.4p ps=2u w=2u l=0.13u", "without ad"),
    ("X0 A G B VSS sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=2x l=0.13u", "cannot read"),
    ("X3 A n1 VSS rppd l=1.3u w=0.5u b=0 m=2", "with m"),
])
def test_garbled_device_fails(broken, message):
    lines = NETLIST.splitlines()
    lines[2 if broken.startswith("X0") else 5] = broken
    with pytest.raises(merge_parallel.NetlistError, match=message):
        merge_parallel.merge(lines)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        merge_parallel.main(["merge_parallel.py", str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")])


CHAINS = """\
* core, extracted
.subckt core A B G VSS
X0 A G B VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.5p pd=3u as=0.4p ps=2u pre_layout=0
X1 A n1 VSS rppd l=1.3u w=0.5u b=0
X2 n1 B VSS rppd l=1.3u w=0.6u b=0
X3 B n2 VSS rppd l=1.3u w=0.6u b=0
X4 n2 A VSS rppd l=1.3u w=0.5u b=0
X5 A n3 VSS rppd l=1.3u w=0.6u b=0
X6 n3 B VSS rppd l=1.3u w=0.5u b=0
Rfloat0 n1 0 1e15
Rfloat1 n2 0 1e15
C0 n1 VSS 1e-15
C1 n2 VSS 2e-15
C2 n1 n2 5e-16
C3 n3 VSS 1e-15
.ends core
"""


def test_identical_chains_join_and_keep_their_capacitance():
    lines, counts = merge_parallel.merge_chains(CHAINS.splitlines())
    # A-n1-B and B-n2-A are the same chain read in opposite directions;
    # A-n3-B has its strips in the other order and stays apart.
    assert counts["chains"] == 3 and counts["chain_groups"] == 2 and counts["joined"] == 1
    assert "X1 A n1 VSS rppd l=1.3u w=0.5u b=0 m=2" in lines
    assert "X2 n1 B VSS rppd l=1.3u w=0.6u b=0 m=2" in lines
    assert "C0 n1 VSS 3e-15" in lines
    assert not any(line.startswith("C2 ") for line in lines)
    assert "C3 n3 VSS 1e-15" in lines
    assert sum(line.startswith("Rfloat") for line in lines) == 1
    assert not any(" n2 " in line for line in lines)
    assert lines[-1] == ".ends core"
