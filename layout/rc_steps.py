# ---------------------------------------------------------------------------
# rc_steps.py  steps of the C-only and the RC extraction side by side
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

LIMIT_DB = 0.05
STEP = re.compile(r"^step_(\w+)_db\s*=\s*([-+0-9.eE]+)\s*$")


def read_steps(folder):
    logs = sorted(Path(folder).glob("spec/function/tt/run.log"))
    if not logs:
        raise SystemExit(f"rc_steps: no function run log under {folder}")
    steps = {}
    for line in logs[0].read_text().splitlines():
        match = STEP.match(line.strip())
        if match:
            steps[match.group(1)] = float(match.group(2))
    if not steps:
        raise SystemExit(f"rc_steps: {logs[0]} holds no step")
    return steps


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: rc_steps.py C_FOLDER RC_FOLDER")
    c_steps, rc_steps = read_steps(sys.argv[1]), read_steps(sys.argv[2])
    if set(c_steps) != set(rc_steps):
        raise SystemExit("rc_steps: the two runs print different states")
    worst = 0.0
    print(f"{'state':<8} {'C only, dB':>11} {'RC, dB':>9} {'diff, dB':>9}")
    for state in c_steps:
        diff = rc_steps[state] - c_steps[state]
        worst = max(worst, abs(diff))
        print(f"{state:<8} {c_steps[state]:>11.4f} {rc_steps[state]:>9.4f} {diff:>+9.4f}")
    print(f"largest difference {worst:.4f} dB, limit {LIMIT_DB} dB")
    if worst > LIMIT_DB:
        raise SystemExit(1)


if __name__ == "__main__":
    main()
