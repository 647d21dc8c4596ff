# ---------------------------------------------------------------------------
# flow_run.py  Decoder through the stock OpenROAD flow
# ---------------------------------------------------------------------------
import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

PLATFORM = "ihp-sg13g2"
THREADS = 1
FLOW_TIMEOUT_S = 900
STA_TIMEOUT_S = 300
SCENES = ("slow", "fast")

TIME_NS = {"1ns": 1.0, "1ps": 1e-3}

# Flow settings, constraints and default work folder of each decoder
DESIGNS = {
    "eldstep_dec":   ("flow/config.mk", "flow/eldstep_dec.sdc", "build/flow"),
    "eldstep_t_dec": ("flow/eldstep_t_config.mk", "flow/eldstep_t_dec.sdc", "build/flow_t"),
}


# ---------------------------------------------------------------------------
# Report readers
# ---------------------------------------------------------------------------

def route_counts(text):
    """Violations after detailed routing and antenna nets, from the route step's metrics."""
    metrics = json.loads(text)
    counts = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ValueError(f"metric {key} is missing or not a count: {value!r}")
        counts.append(value)
    return tuple(counts)


def time_scale_ns(text):
    """Scale of the timer's time unit to ns, from report_units."""
    units = dict(line.split() for line in text.splitlines() if len(line.split()) == 2)
    if units.get("time") not in TIME_NS:
        raise ValueError(f"time unit not known: {units.get('time')!r}")
    return TIME_NS[units["time"]]


def worst_group_slack(text):
    """Least slack over the path groups of a slack_only report, in its time unit."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 3 or lines[0].split() != ["Group", "Slack"] or set(lines[1]) != {"-"}:
        raise ValueError("not a slack_only report with at least one path group")
    slacks = []
    for line in lines[2:]:
        group, _, value = line.rpartition(" ")
        if not group or not re.fullmatch(r"-?\d+\.\d+", value):
            raise ValueError(f"unreadable slack line: {line!r}")
        slacks.append(float(value))
    return min(slacks)


def derate_percent(text):
    """Smallest early or late derate on cell and net delays, as write_sdc leaves them."""
    slots = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {word for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) != 1:
            raise ValueError(f"derate on named objects or unreadable: {line!r}")
        if "-cell_check" in flags:
            continue
        value = float(values[0])
        types = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in flags] \
            or ["cell_delay", "net_delay"]
        edges = [edge for edge in ("early", "late") if f"-{edge}" in flags]
        paths = [path for path in ("clock", "data") if f"-{path}" in flags] or ["clock", "data"]
        transitions = [move for move in ("rise", "fall") if f"-{move}" in flags] or ["rise", "fall"]
        if len(edges) != 1:
            raise ValueError(f"derate without exactly one of -early and -late: {line!r}")
        for kind in types:
            for path in paths:
                for move in transitions:
                    slots[(kind, edges[0], path, move)] = value
    percents = []
    for kind in ("cell_delay", "net_delay"):
        for edge in ("early", "late"):
            for path in ("clock", "data"):
                for move in ("rise", "fall"):
                    if (kind, edge, path, move) not in slots:
                        raise ValueError(f"no {edge} derate on {path} {kind} ({move})")
                    value = slots[(kind, edge, path, move)]
                    percents.append(100 * (1 - value) if edge == "early" else 100 * (value - 1))
    return round(min(percents), 6)


def net_capacitance_ff(text, net):
    """Total capacitance of one net in a SPEF file (wire and coupling), in fF."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(PF|FF)\s*$", text, re.M)
    if not unit:
        raise ValueError("SPEF has no *C_UNIT in PF or FF")
    scale = float(unit.group(1)) * (1e3 if unit.group(2) == "PF" else 1.0)
    names = {net}
    mapped = re.search(rf"^(\*\d+)\s+{re.escape(net)}\s*$", text, re.M)
    if mapped:
        names.add(mapped.group(1))
    totals = [float(value) for name, value
              in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)\s*$", text, re.M) if name in names]
    if len(totals) != 1:
        raise ValueError(f"SPEF holds {len(totals)} *D_NET records of net {net}")
    return totals[0] * scale


def gate_path_cells(text):
    """Cells between the clock port and the clock gate's CLK pin."""
    match = re.fullmatch(r"cells from port clk to sg13g2_lgcp_1/CLK: (\d+)", text.strip())
    if not match:
        raise ValueError(f"clock gate path not found: {text.strip()!r}")
    return int(match.group(1))


def clean_log(text):
    """The slack session warns of nothing, such as a constraint that names no object."""
    for line in text.splitlines():
        if line.startswith(("[WARNING", "[ERROR", "Warning:", "Error:")):
            raise ValueError(f"slack session: {line.strip()}")


def clean_setup(text):
    """check_setup -verbose prints nothing for a fully constrained design."""
    if text.strip():
        raise ValueError(f"check_setup reports: {text.strip().splitlines()[0]}")


# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

def run(command, log, timeout, environment=None):
    # The tools run in a session of their own, so that a time-out stops make
    # together with the yosys or openroad process that it started.
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT,
                                   env=environment, start_new_session=True)
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise SystemExit(f"flow_run: {command[0]} timed out after {timeout} s, see {log}")
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise SystemExit(f"flow_run: {command[0]} exited with {status}, see {log}")


def read(path):
    if not path.is_file():
        raise SystemExit(f"flow_run: report {path} is missing")
    return path.read_text()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--design", choices=sorted(DESIGNS), default="eldstep_dec")
    parser.add_argument("--work")
    arguments = parser.parse_args()
    design = arguments.design
    config, constraints, own_work = DESIGNS[design]
    work = Path(arguments.work or own_work).resolve()
    root = Path.cwd()
    if (root / "build").resolve() not in work.parents:
        raise SystemExit(f"flow_run: the work folder {work} must lie under {root / 'build'}")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise SystemExit("flow_run: FLOW_HOME does not hold the OpenROAD flow")

    # ---- place and route ----
    start = time.monotonic()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={root / config}",
         f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish"],
        work / "flow.log", FLOW_TIMEOUT_S)
    flow_s = time.monotonic() - start

    # ---- derated slack ----
    design_path = f"{PLATFORM}/{design}/base"
    reports = work / "slack"
    reports.mkdir()
    environment = dict(os.environ, FLOW_RESULTS=str(work / "results" / design_path),
                       FLOW_REPORTS=str(reports), FLOW_SDC=str(root / constraints))
    run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit",
         str(root / "flow/slack.tcl")], reports / "slack.log", STA_TIMEOUT_S, environment)

    # ---- figures ----
    try:
        route_violations, antenna_violations = route_counts(
            read(work / "logs" / design_path / "5_2_route.json"))
        clean_log(read(reports / "slack.log"))
        to_ns = time_scale_ns(read(reports / "units.rpt"))
        clean_setup(read(reports / "check_setup.rpt"))
        slacks = [worst_group_slack(read(reports / f"{check}_{scene}.rpt"))
                  for check in ("setup", "hold") for scene in SCENES]
        derate = derate_percent(read(reports / "derated.sdc"))
        gate_cells = gate_path_cells(read(reports / "clock_gate_path.rpt"))
        wire_ff = net_capacitance_ff(read(work / "results" / design_path / "6_final.spef"), "clk")
    except ValueError as error:
        raise SystemExit(f"flow_run: {error}")

    print(f"route_violations = {route_violations}")
    print(f"antenna_violations = {antenna_violations}")
    print(f"worst_slack_ns = {min(slacks) * to_ns:.4f}")
    print(f"derate_pct = {derate:g}")
    print(f"clock_cells_before_gate = {gate_cells}")
    print(f"clock_wire_ff = {wire_ff:.3f}")
    print(f"flow_run: place and route took {flow_s:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
