# ---------------------------------------------------------------------------
# test_flow_reports.py  Known answers for the flow's report readers
# ---------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "flow_run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def case(name):
    return (CASES / name).read_text()


# ---- route metrics ----
def test_route_counts_known():
    assert flow_run.route_counts(case("flow_route_metrics.json")) == (3, 1)


def test_route_counts_garbled():
    with pytest.raises(ValueError):
        flow_run.route_counts(case("flow_route_metrics_garbled.json"))


def test_route_counts_not_json():
    with pytest.raises(ValueError):
        flow_run.route_counts(case("flow_slack_setup.rpt"))


# ---- slack ----
def test_worst_slack_second_group():
    assert flow_run.worst_group_slack(case("flow_slack_setup.rpt")) == pytest.approx(3.3630, abs=1e-9)


def test_worst_slack_first_group_negative():
    assert flow_run.worst_group_slack(case("flow_slack_hold.rpt")) == pytest.approx(-0.0412, abs=1e-9)


@pytest.mark.parametrize("name", ["flow_slack_garbled.rpt", "flow_slack_empty.rpt", "flow_units.rpt"])
def test_worst_slack_unreadable(name):
    with pytest.raises(ValueError):
        flow_run.worst_group_slack(case(name))


def test_time_scale():
    assert flow_run.time_scale_ns(case("flow_units.rpt")) == 1.0
    assert flow_run.time_scale_ns(case("flow_units_ps.rpt")) == pytest.approx(1e-3)


def test_time_scale_missing():
    with pytest.raises(ValueError):
        flow_run.time_scale_ns(case("flow_slack_setup.rpt"))


# ---- derate ----
def test_derate_uniform():
    assert flow_run.derate_percent(case("flow_derated.sdc")) == pytest.approx(5.0, abs=1e-6)


def test_derate_split_takes_least():
    assert flow_run.derate_percent(case("flow_derated_split.sdc")) == pytest.approx(3.0, abs=1e-6)


def test_derate_without_net_delay():
    with pytest.raises(ValueError):
        flow_run.derate_percent(case("flow_derated_partial.sdc"))


def test_derate_none():
    with pytest.raises(ValueError):
        flow_run.derate_percent(case("flow_units.rpt"))


# ---- clock path ----
def test_gate_path_cells():
    assert flow_run.gate_path_cells(case("flow_gate_path.rpt")) == 2


def test_gate_not_reached():
    with pytest.raises(ValueError):
        flow_run.gate_path_cells(case("flow_gate_path_missing.rpt"))


# ---- clock wire from the parasitics ----
# Two nets of a routed decoder, typed in small: the clock port net to the
# clock gate and the gated clock net.
CLOCK_NETS = """\
*SPEF "ieee 1481-1999"
*DESIGN "eldstep_dec"
*DIVIDER /
*DELIMITER :
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*64 gclk
*65 clk
*264 clock_gate

*PORTS
clk I

*D_NET *64 0.00069
*CONN
*I *264:GCLK O *D sg13g2_lgcp_1
*I *265:A I *D sg13g2_buf_4
*CAP
1 *264:GCLK 0.00035
2 *265:A 0.00034
*END

*D_NET *65 0.00691175
*CONN
*P clk I
*I *264:CLK I *D sg13g2_lgcp_1
*CAP
1 clk 0.00326377
2 *65:11 0.00326377
3 *200:A2 *65:11 0.00012874
*END
"""


def test_clock_wire_pf():
    assert flow_run.net_capacitance_ff(CLOCK_NETS, "clk") == pytest.approx(6.91175, rel=1e-9)


def test_clock_wire_ff():
    text = CLOCK_NETS.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    assert flow_run.net_capacitance_ff(text, "clk") == pytest.approx(0.00691175, rel=1e-9)


def test_gated_clock_wire():
    assert flow_run.net_capacitance_ff(CLOCK_NETS, "gclk") == pytest.approx(0.69, rel=1e-9)


def test_clock_wire_garbled():
    with pytest.raises(ValueError):
        flow_run.net_capacitance_ff(CLOCK_NETS.replace("*C_UNIT 1 PF\n", ""), "clk")


def test_clock_wire_missing_net():
    with pytest.raises(ValueError):
        flow_run.net_capacitance_ff(CLOCK_NETS, "rst_n")


# ---- constraints ----
def test_check_setup():
    flow_run.clean_setup("\n")
    with pytest.raises(ValueError):
        flow_run.clean_setup(case("flow_check_setup.rpt"))


def test_slack_log():
    flow_run.clean_log("")
    with pytest.raises(ValueError):
        flow_run.clean_log(case("flow_slack_session.log"))


# ---- clock gate walk ----
def gate_walk_levels():
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lef"
    script = "\n".join([
        f"read_lef {platform / 'sg13g2_tech.lef'}",
        f"read_lef {platform / 'sg13g2_stdcell.lef'}",
        f"read_verilog {CASES / 'flow_clock_paths.v'}",
        "link_design flow_clock_paths",
        f"source {ROOT / 'flow' / 'clock_gate_path.tcl'}",
        "foreach port {clk_direct clk_buffered clk_data} {",
        "    puts \"levels $port [cells_before_clock_gate $port]\"",
        "}",
    ])
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                             "/dev/stdin"], input=script, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return {words[1]: int(words[2]) for words in map(str.split, result.stdout.splitlines())
            if len(words) == 3 and words[0] == "levels"}


def test_gate_walk():
    assert gate_walk_levels() == {"clk_direct": 0, "clk_buffered": 3, "clk_data": -1}


# ---- design choice ----
@pytest.mark.parametrize("design", sorted(flow_run.DESIGNS))
def test_design_settings_name_their_design(design):
    config, constraints, _ = flow_run.DESIGNS[design]
    settings = (ROOT / config).read_text()
    assert f"export DESIGN_NAME        = {design}\n" in settings
    assert f"export VERILOG_FILES      = $(DECODER_ROOT)/rtl/{design}.sv\n" in settings
    assert f"export SDC_FILE           = $(DECODER_ROOT)/{constraints}\n" in settings


def test_pi_design_keeps_its_settings():
    assert flow_run.DESIGNS["eldstep_dec"] == ("flow/config.mk", "flow/eldstep_dec.sdc",
                                               "build/flow")


def test_unknown_design_exits_non_zero():
    command = [sys.executable, str(ROOT / "flow" / "flow_run.py"), "--design", "eldstep_x"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "eldstep_x" in result.stderr
