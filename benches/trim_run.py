# ---------------------------------------------------------------------------
# trim_run.py  trim at 27 C and 1.2 V, then step error at the point
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from eldstep.trim import NOMINAL_DB, choose_codes, parse_s21_lines, step_db

TRIM_TEMP = 27.0
TRIM_VDD = 1.2
MID_CODE = 8
BRANCHES = tuple(NOMINAL_DB)
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"trim_run: {name} is not set")
    return value


def drive_lines(path, codes, vdd):
    """alter lines that set every gate-buffer input for one state"""
    lines = [f"alter VDD dc={vdd}"]
    for state in (0, 6, 12, 18, 24):
        lines.append(f"alter VEN{state} dc={vdd if state == path else 0}")
    for branch in BRANCHES:
        on = int(branch) == path
        for bit in range(4):
            level = vdd if on and (codes[branch] >> bit) & 1 else 0
            lines.append(f"alter VTG{branch}_{bit} dc={level}")
    return lines


def measure_pass(label, temp, vdd):
    """ngspice lines that measure S21 at 1 GHz in every state and code"""
    lines = [f"option temp={temp}", f"echo pass {label}"]
    states = [(0, None, None)] + [(int(b), b, c) for b in BRANCHES for c in range(16)]
    for path, branch, code in states:
        codes = {b: MID_CODE for b in BRANCHES}
        if branch is not None:
            codes[branch] = code
        lines += drive_lines(path, codes, vdd)
        # the source EMF is 2 V, so S21 is v(out) itself
        lines += ["ac lin 1 1e9 1e9",
                  "let s21re = real(v(out))",
                  "let s21im = imag(v(out))"]
        name = "s21_thru" if branch is None else f"s21_b{branch}_c{code}"
        lines.append(f'echo "{name} = $&s21re,$&s21im"')
        lines.append("destroy all")
    return lines


def write_deck(folder, temp, vdd):
    control = measure_pass("trim", TRIM_TEMP, TRIM_VDD) + measure_pass("check", temp, vdd)
    deck = [
        "* eldstep trim search at 27 C and 1.2 V, then check at the point",
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {ROOT}/cells/eldstep.spice",
        f".include {ROOT}/benches/static_inputs.inc",
        "VS  src 0 dc 0 ac 2",
        "RS  src in  50",
        "CPI in  0 100f",
        "CPO out 0 100f",
        "RL  out 0 50",
        ".control",
        *control,
        ".endc",
        ".end",
    ]
    (folder / "trim.sp").write_text("\n".join(deck) + "\n")
    kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    init = ["set num_threads=1"] + [f"osdi '{kit / name}'" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")


def read_passes(log):
    """through and branch S21 of the trim pass and of the check pass"""
    if "pass check" not in log:
        raise ValueError("trim log has no check pass")
    trim_text, check_text = log.split("pass check", 1)
    return parse_s21_lines(trim_text), parse_s21_lines(check_text)


def run(folder):
    result = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "trim.log").write_text(log)
    if result.returncode != 0:
        raise SystemExit(f"trim_run: ngspice failed (exit {result.returncode}), see trim.log")
    return read_passes(log)


def step_errors(trim_pass, check_pass):
    """chosen code, trimmed and untrimmed error of each branch at the check point"""
    trim_through, trim_codes = trim_pass
    check_through, check_codes = check_pass
    codes = choose_codes(trim_through, trim_codes)
    rows = []
    for branch in BRANCHES:
        error = step_db(check_through, check_codes[branch][codes[branch]]) - NOMINAL_DB[branch]
        raw = step_db(check_through, check_codes[branch][MID_CODE]) - NOMINAL_DB[branch]
        rows.append((branch, codes[branch], error, raw))
    return rows


def worst_errors(rows):
    """largest trimmed and untrimmed error magnitude over the branches"""
    trimmed = untrimmed = 0.0
    for _, _, error, raw in rows:
        trimmed = max(trimmed, abs(error))
        untrimmed = max(untrimmed, abs(raw))
    return trimmed, untrimmed


def report(rows):
    for branch, code, error, raw in rows:
        print(f"code_{branch} = {code}")
        print(f"error_{branch}_db = {error:.4f}")
        print(f"untrimmed_{branch}_db = {raw:.4f}")
    trimmed, untrimmed = worst_errors(rows)
    print(f"step_error_db = {trimmed:.4f}")
    print(f"untrimmed_error_db = {untrimmed:.4f}")


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    temp = float(environment("SIGNOFF_TEMP"))
    vdd = float(environment("SIGNOFF_VDD"))
    write_deck(folder, temp, vdd)
    trim_pass, check_pass = run(folder)

    report(step_errors(trim_pass, check_pass))


if __name__ == "__main__":
    main()
