# ---------------------------------------------------------------------------
# run_times.py  bench times of one sign-off run
# ---------------------------------------------------------------------------
import json
import sys
from pathlib import Path

CONFIGS = ("eldstep", "eldstep_core")
CORNERS = ("tt", "slow_cold", "fast_hot", "slow_hot")


def folder_seconds(folder):
    """Life of a run folder, from the first to the last file written in it."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if not times:
        raise SystemExit(f"run_times: {folder} holds no file")
    return max(times) - min(times)


def corner_of(where):
    for corner in CORNERS:
        if where == corner or where.startswith(corner + "_"):
            return corner
    return None


def bench_times(spec):
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            corner = corner_of(run.name)
            column = "samples" if "sample" in run.name else (corner or "other")
            row = table.setdefault(bench.name, {})
            row[column] = row.get(column, 0.0) + folder_seconds(run)
    return table


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        raise SystemExit("usage: run_times.py SIGNOFF_FOLDER")
    root = Path(argv[0])
    columns = list(CORNERS) + ["samples", "other"]
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Bench", *[f"     - {c}" for c in columns], "     - Sum"]
    total = 0.0
    faults = []
    for config in CONFIGS:
        spec = root / config / "spec"
        if not spec.is_dir():
            raise SystemExit(f"run_times: no {spec}")
        for bench, row in bench_times(spec).items():
            name = bench if config == "eldstep" else f"{bench} ({config})"
            cells = [f"{row[c]:.0f}" if c in row else "" for c in columns]
            total += sum(row.values())
            lines += [f"   * - {name}", *[f"     - {c}" for c in cells], f"     - {sum(row.values()):.0f}"]
        report = json.loads((root / config / "report.json").read_text())
        for check, data in report["checks"].items():
            faults.append((config, check, data.get("seconds", 0.0)))
    print("\n".join(lines))
    print()
    print(f"benches in all: {total:.0f} s")
    for config, check, seconds in faults:
        if seconds:
            print(f"{config} check {check}: {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
