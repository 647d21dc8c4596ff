# ---------------------------------------------------------------------------
# ground_sweep.py  -24 dB step error against common ground inductance
# ---------------------------------------------------------------------------
import argparse
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
from states_table import RunFailed, post_figures
CONFIG = "signoff/eldstep.toml"
CORNER = "tt"
LIMIT_2G5_DB = 0.1
ROW_1G_DB = 0.2
PACKAGE = ("lcommon", "lpin", "lvss", "lreturn")
WANTED = tuple(f"{name}_nh" for name in PACKAGE) + (
    "step_ideal_1g_db", "step_ideal_2g5_db", "step_shift_signed_1g_db",
    "step_shift_signed_2g5_db", "step_shift_1g_db", "step_shift_2g5_db")

# ---- points, in henry ----
# The split pins at 0.5 nH each over the common inductance, the pins alone,
# the split pins at a low inductance over the common inductance, one common
# path as a single ground pin would give, and each kind of pin alone at 0.5 nH.
PIN = 0.5e-9
LOW_PIN = 0.15e-9
SPLIT = [0.0, 25e-12, 50e-12, 75e-12, 100e-12, 150e-12, 200e-12, 300e-12, 400e-12, 500e-12]
LOW = [0.0, 10e-12, 20e-12, 30e-12, 50e-12, 100e-12, 200e-12]
PINS = [0.0, 50e-12, 100e-12, 150e-12, 200e-12, 300e-12, 400e-12, 500e-12]
SINGLE = [0.25e-9, 0.5e-9, 1.0e-9]
ALONE = [{"lvss": PIN, "lreturn": 0.0}, {"lvss": 0.0, "lreturn": PIN}]


def sections():
    """Every point as the parameters that it sets."""
    return {
        "split": [{"lcommon": lcommon, "lpin": PIN} for lcommon in SPLIT],
        "pins": [{"lcommon": 0.0, "lpin": lpin} for lpin in PINS],
        "low": [{"lcommon": lcommon, "lpin": LOW_PIN} for lcommon in LOW],
        "single": [{"lcommon": lcommon, "lpin": 0.0} for lcommon in SINGLE],
        "alone": [{"lcommon": 0.0, "lpin": PIN, **pins} for pins in ALONE],
    }


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def expected(point):
    """Every inductance that a run of these parameters must hold."""
    return {"lcommon": point["lcommon"], "lpin": point["lpin"],
            "lvss": point.get("lvss", point["lpin"]),
            "lreturn": point.get("lreturn", point["lpin"])}


def run_name(point):
    return "_".join(f"{name}_{value * 1e12:.0f}p" for name, value in point.items())


def simulate(workdir, point, schematic):
    """One signoff sim of the ground bench. Its figures are judged by read_run."""
    out = workdir / run_name(point)
    command = ["signoff", "sim", CONFIG, "ground", "--corner", CORNER]
    for name, value in point.items():
        command += ["--at", f"{name}={value * 1e12:.0f}p"]
    command += ["--samples", "0", "-j", "1", "--out", str(out)]
    if schematic:
        command.append("--schematic")
    with open(workdir / f"{out.name}.log", "w") as log:
        return subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode


def read_run(out, point):
    """Figures of one run, which must hold the inductances that it was given."""
    posts = sorted((Path(out) / "spec" / "ground").glob(f"{CORNER}_*/post.log"))
    if len(posts) != 1:
        raise RunFailed(f"{out}: {len(posts)} post outputs, expected 1")
    figures = post_figures(posts[0])
    missing = [name for name in WANTED if name not in figures]
    if missing:
        raise RunFailed(f"{posts[0]}: no {', '.join(missing)}")
    for name, value in expected(point).items():
        if abs(figures[f"{name}_nh"] - value * 1e9) > 1e-4:
            raise RunFailed(f"{posts[0]}: ran {name} = {figures[f'{name}_nh']:g} nH, "
                            f"asked for {value * 1e9:g}")
    return figures


def netlist_line(log):
    """signoff's own account of the netlists that it simulated."""
    text = Path(log).read_text() if Path(log).is_file() else ""
    for line in text.splitlines():
        if line.startswith("Not a sign-off.") and "chematic of" in line:
            return line.split("Not a sign-off.", 1)[1].split("; runs in")[0].strip()
    raise RunFailed(f"{log}: names no netlists")


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

def crossing(low, below, high, above, limit):
    return low + (limit - below) / (above - below) * (high - low)


def within_intervals(points, limit):
    """Spans of inductance over which the error stays within limit, interpolated.

    Each span is (start, end). A span that holds at the first point starts
    there, and one that holds at the last point ends at infinity.
    """
    if not points:
        raise ValueError("no points")
    points = sorted(points)
    spans = []
    start = points[0][0] if points[0][1] <= limit else None
    for (low, below), (high, above) in zip(points, points[1:]):
        if start is None and above <= limit:
            start = crossing(low, below, high, above, limit)
        elif start is not None and above > limit:
            spans.append((start, crossing(low, below, high, above, limit)))
            start = None
    if start is not None:
        spans.append((start, math.inf))
    return spans


def largest_within(points, limit):
    """Largest inductance up to which the error stays within limit from the first point.

    None when the first point is already beyond the limit, infinity when no
    point is.
    """
    spans = within_intervals(points, limit)
    first = min(points)[0]
    if not spans or spans[0][0] != first:
        return None
    return spans[0][1]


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


def limit_text(points, limit, name):
    largest = largest_within(points, limit)
    end = max(points)[0]
    if largest is None:
        spans = within_intervals(points, limit)
        text = f"none, the error at {min(points)[0] * 1e9:g} nH is beyond {limit:g} dB"
        if spans:
            text += " (within it from " + ", ".join(
                f"{low * 1e9:.3f} to " + ("the end" if math.isinf(high) else f"{high * 1e9:.3f} nH")
                for low, high in spans) + ")"
        return text
    if math.isinf(largest):
        return f"above {end * 1e9:g} nH, the end of the {name} sweep"
    return f"{largest * 1e9:.3f} nH"


def grid(title, column, rows):
    lines = [title, "", f"  {column:>12}{'1 GHz dB':>11}{'2.5 GHz dB':>12}"]
    for value, figures in rows:
        lines.append(f"  {value * 1e9:>12.3f}{figures['step_shift_signed_1g_db']:>+11.4f}"
                     f"{figures['step_shift_signed_2g5_db']:>+12.4f}")
    return lines + [""]


def table(found, tree, netlist):
    split = [(point["lcommon"], found[run_name(point)]) for point in sections()["split"]]
    pins = [(point["lpin"], found[run_name(point)]) for point in sections()["pins"]]
    low = [(point["lcommon"], found[run_name(point)]) for point in sections()["low"]]
    single = [(point["lcommon"], found[run_name(point)]) for point in sections()["single"]]
    alone = [found[run_name(point)] for point in sections()["alone"]]
    core = "extracted" if "att_core" not in netlist else "schematic"
    ideal = split[0][1]

    def errors(rows, key):
        return [(value, figures[key]) for value, figures in rows]

    lines = [
        "-24 dB step error against the package ground inductance",
        "",
        "Generated by benches/ground_sweep.py (make ground-sweep) from the ground",
        f"bench at {CORNER}, trim code 8, commit {tree}.",
        f"att_core {core}. signoff: {netlist}.",
        "",
        "The error is the -24 dB step with the package ground model less the",
        "same step with ideal grounds, in the same run. Ports and pads are on",
        "the ideal ground. Steps with ideal grounds: "
        f"{ideal['step_ideal_1g_db']:.3f} dB at 1 GHz,",
        f"{ideal['step_ideal_2g5_db']:.3f} dB at 2.5 GHz.",
        "",
    ]
    lines += grid(f"Split returns, {PIN * 1e9:.1f} nH on each of VSSI, VSSO and VSS, "
                  "against the common inductance:", "common nH", split)
    lines += [
        f"Largest common inductance with the step within {LIMIT_2G5_DB:g} dB at 2.5 GHz: "
        f"{limit_text(errors(split, 'step_shift_2g5_db'), LIMIT_2G5_DB, 'common')}.",
        f"Largest common inductance with the step within {ROW_1G_DB:g} dB at 1 GHz: "
        f"{limit_text(errors(split, 'step_shift_1g_db'), ROW_1G_DB, 'common')}.",
        "",
    ]
    lines += grid("Every pin at the same inductance, no common inductance:", "pin nH", pins)
    lines += [
        f"Largest pin inductance with the step within {LIMIT_2G5_DB:g} dB at 2.5 GHz: "
        f"{limit_text(errors(pins, 'step_shift_2g5_db'), LIMIT_2G5_DB, 'pin')}.",
        "",
    ]
    lines += grid(f"Split returns, {LOW_PIN * 1e9:.2f} nH on each pin, against the common "
                  "inductance:", "common nH", low)
    lines += [
        f"Largest common inductance with the step within {LIMIT_2G5_DB:g} dB at 2.5 GHz: "
        f"{limit_text(errors(low, 'step_shift_2g5_db'), LIMIT_2G5_DB, 'common')}.",
        "",
    ]
    lines += grid("One common path alone, every pin at 0 nH (a single ground pin):",
                  "common nH", single)
    lines += [
        f"One kind of pin alone at {PIN * 1e9:.1f} nH, the others and the common path at 0 nH:",
        "",
        f"  {'pin':>12}{'1 GHz dB':>11}{'2.5 GHz dB':>12}",
    ]
    for label, figures in zip(("VSS", "VSSI, VSSO"), alone):
        lines.append(f"  {label:>12}{figures['step_shift_signed_1g_db']:>+11.4f}"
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
    # The split sweep and the pin sweep share their 0.5 nH point
    points = list({run_name(point): point
                   for group in sections().values() for point in group}.values())
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        list(pool.map(lambda point: simulate(args.workdir, point, args.schematic), points))

    found, failures = {}, []
    for point in points:
        name = run_name(point)
        try:
            found[name] = read_run(args.workdir / name, point)
        except (RunFailed, OSError) as error:
            failures.append(f"{name}: {error}")
    if failures:
        sys.exit("ground_sweep.py: failed runs\n  " + "\n  ".join(failures))

    netlist = netlist_line(args.workdir / f"{run_name(points[0])}.log")
    args.output.write_text(table(found, tree, netlist))
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
