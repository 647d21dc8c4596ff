# ---------------------------------------------------------------------------
# ground_sweep.py  -24 dB step error against common ground inductance
# ---------------------------------------------------------------------------
import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/eldstep.toml"
CORNER = "tt"
LIMIT_DB = 0.1
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
WANTED = ("lcommon_nh", "lpin_nh", "step_ideal_1g_db", "step_ideal_2g5_db",
          "step_shift_signed_1g_db", "step_shift_signed_2g5_db",
          "step_shift_1g_db", "step_shift_2g5_db")

# ---- points, in henry ----
# The split pins at 0.5 nH each over the common inductance, then one common
# path alone as a single ground pin would give.
PIN = 0.5e-9
SPLIT = [0.0, 25e-12, 50e-12, 75e-12, 100e-12, 150e-12, 200e-12, 300e-12, 400e-12, 500e-12]
SINGLE = [0.25e-9, 0.5e-9, 1.0e-9]


class RunFailed(Exception):
    pass


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_name(lcommon, lpin):
    return f"common_{lcommon * 1e12:.0f}p_pin_{lpin * 1e12:.0f}p"


def simulate(workdir, lcommon, lpin, schematic):
    """One signoff sim of the ground bench. Its status is judged by read_run."""
    out = workdir / run_name(lcommon, lpin)
    command = ["signoff", "sim", CONFIG, "ground", "--corner", CORNER,
               "--at", f"lcommon={lcommon * 1e12:.0f}p", "--at", f"lpin={lpin * 1e12:.0f}p",
               "--samples", "0", "-j", "1", "--out", str(out)]
    if schematic:
        command.append("--schematic")
    with open(workdir / f"{out.name}.log", "w") as log:
        status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    return status


def post_figures(path):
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
            raise RunFailed(f"{path}:{number}: unparsed line {line.strip()!r}")
        figures[match.group(1)] = value
    return figures


def read_run(out, lcommon, lpin):
    """Figures of one run, which must hold the inductances that it was given."""
    posts = sorted((Path(out) / "spec" / "ground").glob(f"{CORNER}_*/post.log"))
    if len(posts) != 1:
        raise RunFailed(f"{out}: {len(posts)} post outputs, expected 1")
    figures = post_figures(posts[0])
    missing = [name for name in WANTED if name not in figures]
    if missing:
        raise RunFailed(f"{posts[0]}: no {', '.join(missing)}")
    for name, value in (("lcommon_nh", lcommon), ("lpin_nh", lpin)):
        if abs(figures[name] - value * 1e9) > 1e-4:
            raise RunFailed(f"{posts[0]}: ran {name} = {figures[name]:g}, "
                            f"asked for {value * 1e9:g}")
    return figures


def netlist_line(log):
    """signoff's own account of which cells were extracted."""
    text = Path(log).read_text() if Path(log).is_file() else ""
    for line in text.splitlines():
        if "att_core" in line and ("xtract" in line or "chematic" in line):
            return line.strip()
    raise RunFailed(f"{log}: names no netlist for att_core")


# ---------------------------------------------------------------------------
# Limit
# ---------------------------------------------------------------------------

def largest_within(points, limit):
    """Largest inductance below the first crossing of limit, interpolated.

    None when the first point is already beyond the limit, infinity when no
    point is.
    """
    if not points:
        raise ValueError("no points")
    points = sorted(points)
    if points[0][1] > limit:
        return None
    for (low, below), (high, above) in zip(points, points[1:]):
        if above > limit:
            return low + (limit - below) / (above - below) * (high - low)
    return math.inf


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def tree_text():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.split("\n")
    changed = [line[3:] for line in changed if line.strip()]
    if changed:
        return f"{commit} (working tree differs in {', '.join(changed)})"
    return f"{commit} (clean working tree)"


def limit_text(limit):
    if limit is None:
        return f"none: the step is beyond {LIMIT_DB} dB at 0 nH common"
    if math.isinf(limit):
        return f"above {SPLIT[-1] * 1e9:.2f} nH, the end of the sweep"
    return f"{limit * 1e9:.3f} nH"


def table(split, single, tree, netlist, schematic):
    core = "schematic (--schematic)" if schematic else "extracted"
    lines = [
        "-24 dB step error against the package ground's common inductance",
        "",
        "Generated by benches/ground_sweep.py (make ground-sweep) from the ground",
        f"bench at {CORNER}, trim code 8, commit {tree}. att_core: {core}.",
        f"signoff: {netlist}",
        "",
        "The error is the -24 dB step with the package ground model less the",
        "same step with ideal grounds, in the same run.",
        "",
        f"Split returns, {PIN * 1e9:.1f} nH on each of VSSI, VSSO and VSS:",
        "",
        f"  {'common nH':>10}{'1 GHz dB':>11}{'2.5 GHz dB':>12}",
    ]
    for lcommon, figures in split:
        lines.append(f"  {lcommon * 1e9:>10.3f}{figures['step_shift_signed_1g_db']:>+11.4f}"
                     f"{figures['step_shift_signed_2g5_db']:>+12.4f}")
    limit = largest_within([(lcommon, figures["step_shift_2g5_db"]) for lcommon, figures in split],
                           LIMIT_DB)
    ideal = split[0][1]
    lines += [
        "",
        f"Largest common inductance with the step within {LIMIT_DB} dB at 2.5 GHz: "
        f"{limit_text(limit)}",
        "",
        "Steps with ideal grounds: "
        f"{ideal['step_ideal_1g_db']:.3f} dB at 1 GHz, {ideal['step_ideal_2g5_db']:.3f} dB at 2.5 GHz.",
        "",
        "One common path alone, every pin at 0 nH:",
        "",
        f"  {'common nH':>10}{'1 GHz dB':>11}{'2.5 GHz dB':>12}",
    ]
    for lcommon, figures in single:
        lines.append(f"  {lcommon * 1e9:>10.3f}{figures['step_shift_signed_1g_db']:>+11.4f}"
                     f"{figures['step_shift_signed_2g5_db']:>+12.4f}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workdir", type=Path, required=True)
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("-j", type=int, default=2)
    args = parser.parse_args()

    tree = tree_text()
    args.workdir.mkdir(parents=True, exist_ok=True)
    points = [(lcommon, PIN) for lcommon in SPLIT] + [(lcommon, 0.0) for lcommon in SINGLE]
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        list(pool.map(lambda point: simulate(args.workdir, *point, args.schematic), points))

    found, failures = {}, []
    for lcommon, lpin in points:
        name = run_name(lcommon, lpin)
        try:
            found[lcommon, lpin] = read_run(args.workdir / name, lcommon, lpin)
        except (RunFailed, OSError) as error:
            failures.append(f"{name}: {error}")
    if failures:
        sys.exit("ground_sweep.py: failed runs\n  " + "\n  ".join(failures))

    netlist = netlist_line(args.workdir / f"{run_name(*points[0])}.log")
    split = [(lcommon, found[lcommon, PIN]) for lcommon in SPLIT]
    single = [(lcommon, found[lcommon, 0.0]) for lcommon in SINGLE]
    args.output.write_text(table(split, single, tree, netlist, args.schematic))
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
