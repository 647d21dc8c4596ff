# ---------------------------------------------------------------------------
# test_vss_return.py  Known answers for the ground metal count
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "vss_return.py"
spec = importlib.util.spec_from_file_location("vss_return", SCRIPT)
vss_return = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vss_return)


def drawn(returns=4, taps=8):
    return [{"VSSI"}] * returns + [{"VSSO"}] * returns + [{"VSS"}] * taps


def test_one_return_and_tap_net_a_leg_passes():
    assert vss_return.check(drawn(), 8) == []


@pytest.mark.parametrize("shared", [{"VSSI", "VSS"}, {"VSS", "VSSO"}, {"VSSI", "VSSO"}])
def test_shared_metal_fails(shared):
    nets = drawn()[1:] + [shared]
    failures = vss_return.check(nets, 8)
    assert any("one metal net carries" in f for f in failures)


def test_two_legs_on_one_strap_fail():
    nets = [{"VSSI"}] * 3 + [{"VSSO"}] * 4 + [{"VSS"}] * 8
    assert vss_return.check(nets, 8) == ["3 metal nets carry VSSI alone, 4 expected"]


def test_extra_strap_fails():
    nets = drawn() + [{"VSSO"}]
    assert vss_return.check(nets, 8) == ["5 metal nets carry VSSO alone, 4 expected"]


def test_missing_layout_fails(tmp_path):
    with pytest.raises(SystemExit, match="no layout"):
        vss_return.ground_nets(str(tmp_path / "att_core.gds"))


def test_wrong_arguments_fail(monkeypatch):
    monkeypatch.setattr("sys.argv", ["vss_return.py"])
    with pytest.raises(SystemExit, match="usage"):
        vss_return.main()
