# ---------------------------------------------------------------------------
# states_table.py  IIP3 and compression of every state, make states
# ---------------------------------------------------------------------------
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/eldstep.limits.toml"
STATES = (0, 6, 12, 18, 24)

# run kinds: signoff bench, the figures each run must print, and the tones
# (GHz) that an iip3 run must read back from its own state record
RUNS = {
    "iip3":     ("iip3", ("iip3_m{state}_dbm",), (1.00, 1.03)),
    "p1db":     ("p1db", ("ip1db_m{state}_dbm", "ip01db_m{state}_dbm"), None),
    "iip3_2g4": ("iip3", ("iip3_m{state}_dbm",), (2.40, 2.43)),
}
IIP3_GOAL_DBM = 28.0
NETLISTS = "Schematic of selector_in, selector_out, gate_drv;"
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
WIDTH = 11


class RunFailed(Exception):
    pass


# ---------------------------------------------------------------------------
# Locked corners
# ---------------------------------------------------------------------------

def locked_corners(path=LIMITS):
    """Corners of the locked limits file, in its order."""
    with open(path, "rb") as file:
        corners = tomllib.load(file).get("corner", [])
    if not corners or any("name" not in corner for corner in corners):
        raise SystemExit(f"states_table.py: {path} holds no named corners")
    return corners


def corner_text(corner):
    parts = [corner["process"], *(corner[key] for key in ("res", "cap") if key in corner)]
    return f"{corner['name']} ({', '.join(parts)}, {corner['temp']:g} C, {corner['vdd']:g} V)"


LOCKED = locked_corners()
CORNERS = tuple(corner["name"] for corner in LOCKED)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_name(bench, state, corner):
    return f"{bench}_m{state}_{corner}"


def post_figures(path):
    """Every line that a post script printed, as name and number."""
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise RunFailed(f"{path.name}:{number}: unparsed line {line.strip()!r}")
        figures[match.group(1)] = value
    return figures


def read_run(runs, kind, state, corner):
    """Figures of one run. Anything short of a whole post output fails it."""
    bench, wanted_figures, tones = RUNS[kind]
    name = run_name(kind, state, corner)
    log = runs / f"{name}.log"
    if not log.is_file():
        raise RunFailed("no log")
    text = log.read_text()
    if NETLISTS not in text:
        raise RunFailed("the log does not name the schematic selectors and gate buffers")

    posts = sorted((runs / name / "spec" / bench).glob(f"{corner}_*/post.log"))
    if len(posts) != 1:
        raise RunFailed(f"{len(posts)} post outputs, expected 1")
    figures = post_figures(posts[0])

    wanted = ("state_db", "gain_db", *(figure.format(state=state) for figure in wanted_figures))
    missing = [figure for figure in wanted if figure not in figures]
    if missing:
        raise RunFailed(f"no {', '.join(missing)}")
    if figures["state_db"] != state:
        raise RunFailed(f"ran the -{figures['state_db']:g} dB state")
    if state and figures.get("trim_code") != 8:
        raise RunFailed(f"ran trim code {figures.get('trim_code')}")
    if bench == "p1db" and figures.get("freq_ghz") != 1:
        raise RunFailed(f"ran at {figures.get('freq_ghz')} GHz")
    if tones is not None:
        read = (figures.get("f1_ghz"), figures.get("f2_ghz"))
        if any(value is None or abs(value - tone) > 1e-6 for value, tone in zip(read, tones)):
            raise RunFailed(f"ran tones at {read[0]} and {read[1]} GHz, "
                            f"not {tones[0]:.2f} and {tones[1]:.2f}")
    return figures


def read_runs(runs):
    found, failures = {}, []
    for kind in RUNS:
        for corner in CORNERS:
            for state in STATES:
                try:
                    found[kind, state, corner] = read_run(runs, kind, state, corner)
                except (RunFailed, OSError) as error:
                    failures.append((run_name(kind, state, corner), str(error)))
    return found, failures


def tree_line(runs):
    path = runs / "tree.txt"
    if not path.is_file():
        raise SystemExit(f"states_table.py: {path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or not re.fullmatch(r"[0-9a-f]{7,40}", lines[0]):
        raise SystemExit(f"states_table.py: {path} does not start with a commit")
    changed = [line[3:] for line in lines[1:]]
    if changed:
        return f"{lines[0]} (working tree differs in {', '.join(changed)})"
    return f"{lines[0]} (clean working tree)"


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def tones(found, kind="iip3"):
    """The tones that every run of one kind read back, which must be one set."""
    names = ("pin_dbm", "f1_ghz", "f2_ghz")
    sets = {tuple(figures.get(name) for name in names)
            for (each, _, _), figures in found.items() if each == kind}
    if len(sets) != 1 or None in next(iter(sets)):
        return "two tones as each run recorded"
    pin, f1, f2 = sets.pop()
    return f"two tones of {pin:g} dBm at {f1:.2f} and {f2:.2f} GHz"


def goal_mark(found, kind, figure, state, goal):
    """met when every corner's figure reaches the goal, missed when one does
    not, and unknown when a run failed and every other corner met it."""
    values = [found.get((kind, state, corner)) for corner in CORNERS]
    known = [figures[figure.format(state=state)] for figures in values if figures is not None]
    if any(value < goal for value in known):
        return "missed"
    return "met" if len(known) == len(CORNERS) else "unknown"


def grid(found, kind, figure, digits, goal=None):
    header = f"  {'state':<8}" + "".join(f"{corner:>{WIDTH}}" for corner in CORNERS)
    lines = [header + (f"{'goal':>{WIDTH}}" if goal is not None else "")]
    for state in STATES:
        cells = []
        for corner in CORNERS:
            figures = found.get((kind, state, corner))
            name = figure.format(state=state)
            cells.append("failed" if figures is None else f"{figures[name]:.{digits}f}")
        if goal is not None:
            cells.append(goal_mark(found, kind, figure, state, goal))
        label = "through" if state == 0 else f"-{state} dB"
        lines.append(f"  {label:<8}" + "".join(f"{cell:>{WIDTH}}" for cell in cells))
    return lines


def format_table(command, tree, found, failures):
    lines = [f"generated by: {command}",
             "runs: make states, each one signoff sim signoff/eldstep.toml BENCH --corner CORNER "
             "--at path=STATE --samples 0 -j 1",
             f"commit: {tree}",
             "corners: " + "; ".join(corner_text(corner) for corner in LOCKED),
             "netlists: extracted att_core (build/extracted/att_core_merged.spice) with "
             "schematic selectors and gate buffers",
             ""]
    add = lines.append
    add("IIP3 and input compression of eldstep in every state at the locked corners, from")
    add("nominal runs at trim code 8 in every branch. The iip3 bench applies")
    add(f"{tones(found)}, and again {tones(found, 'iip3_2g4')}")
    add("(--at f1=2.40e9 --at f2=2.43e9). The p1db bench sweeps one 1 GHz tone from -10 to")
    add("+20 dBm. Each post script reads the state, trim code and tones back from its own")
    add("run. A run that gave no figure, or whose tones did not move, is marked failed.")
    add("")
    add("1. Gain at f1 in dB, from the iip3 runs at 1 GHz")
    add("")
    lines += grid(found, "iip3", "gain_db", 3)
    add("")
    add("2. Two-tone IIP3 in dBm at 1.00 and 1.03 GHz. The goal column holds each state")
    add(f"   to +{IIP3_GOAL_DBM:g} dBm at every corner.")
    add("")
    lines += grid(found, "iip3", RUNS["iip3"][1][0], 2, goal=IIP3_GOAL_DBM)
    add("")
    add("3. Input 1 dB compression point in dBm")
    add("")
    lines += grid(found, "p1db", RUNS["p1db"][1][0], 2)
    add("")
    add("4. Input 0.1 dB compression point in dBm, from the same sweeps")
    add("")
    lines += grid(found, "p1db", RUNS["p1db"][1][1], 2)
    add("")
    add("5. Two-tone IIP3 in dBm at 2.40 and 2.43 GHz")
    add("")
    lines += grid(found, "iip3_2g4", RUNS["iip3_2g4"][1][0], 2)
    add("")
    if failures:
        add("Failed runs:")
        lines += [f"  {name}: {reason}" for name, reason in failures]
    else:
        add(f"All {len(STATES) * len(CORNERS) * len(RUNS)} runs gave their figures.")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def relative(path):
    path = Path(path).absolute()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="states_table.py")
    parser.add_argument("--runs", default="build/states")
    parser.add_argument("--output", default="doc/states_table.txt")
    parser.add_argument("--corners", action="store_true",
                        help="print the locked corners and stop")
    args = parser.parse_args(argv)
    if args.corners:
        print(" ".join(CORNERS))
        return 0
    arguments = sys.argv[1:] if argv is None else argv
    command = " ".join([relative(sys.executable), "doc/states_table.py", *arguments])

    runs = Path(args.runs)
    tree = tree_line(runs)
    found, failures = read_runs(runs)
    table = format_table(command, tree, found, failures)
    sys.stdout.write(table)
    Path(args.output).write_text(table)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
