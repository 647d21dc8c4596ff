# ---------------------------------------------------------------------------
# trim_run.py  eldstep_t trim at 27 C and 1.2 V, step error at the point
# ---------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from eldstep.trim import (CODES, T_NOMINAL_DB, choose_codes, parse_s21_chosen, parse_s21_lines,
                          step_errors, worst_error)

TRIM_TEMP = 27.0
TRIM_VDD = 1.2
MID_CODE = 8
BRANCHES = tuple(T_NOMINAL_DB)
HELD = ("path", *(f"c{branch}" for branch in BRANCHES), "vdd")
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_TEMP_LINE = re.compile(rf"^Doing analysis at TEMP = ({_NUMBER})")
_HELD_LINE = re.compile(r"^held\s*=\s*(\S+)\s*$")
_ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class Measurement:
    name: str        # s21_thru or s21_bN_cK, as eldstep.trim reads it
    path: int
    codes: dict
    temp: float
    vdd: float

    def held(self):
        return (self.path, *(self.codes[branch] for branch in BRANCHES), self.vdd)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"trim_run: {name} is not set")
    return value


# ---------------------------------------------------------------------------
# Plans
# ---------------------------------------------------------------------------

def through(codes, temp, vdd):
    return Measurement("s21_thru", 0, dict(codes), temp, vdd)


def branch(name, codes, temp, vdd):
    return Measurement(f"s21_b{name}_c{codes[name]}", int(name), dict(codes), temp, vdd)


def trim_plan():
    """Through state, then every code of each branch with the others at mid code."""
    mid = {name: MID_CODE for name in BRANCHES}
    plan = [through(mid, TRIM_TEMP, TRIM_VDD)]
    for name in BRANCHES:
        for code in range(CODES):
            plan.append(branch(name, {**mid, name: code}, TRIM_TEMP, TRIM_VDD))
    return plan


def check_plan(codes, temp, vdd):
    """Through state and every branch, every bank held at codes."""
    return [through(codes, temp, vdd)] + [branch(name, codes, temp, vdd) for name in BRANCHES]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def control_lines(plan):
    lines = []
    for item in plan:
        lines.append(f"alterparam vdd={item.vdd:g}")
        lines.append(f"alterparam path={item.path}")
        lines += [f"alterparam c{name}={item.codes[name]}" for name in BRANCHES]

        # reset drops an option temp given before it
        lines += ["reset",
                  f"option temp={item.temp:g}",
                  "ac lin 1 1e9 1e9",
                  "let s21re = real(v(out))",
                  "let s21im = imag(v(out))"]
        readback = ",".join(f"$&{name}" for name in HELD)
        lines.append(f'echo "held = {readback}"')

        # the source EMF is 2 V, so S21 is v(out) itself
        lines.append(f'echo "{item.name} = $&s21re,$&s21im"')
        lines.append("destroy all")
    return lines


def deck_text(title, sections, header, netlist):
    control = []
    for label, plan in sections:
        control.append(f"echo pass {label}")
        control += control_lines(plan)
    codes = " ".join(f"c{name}={MID_CODE}" for name in BRANCHES)
    trims = " ".join(f"trim{name}={{c{name}}}" for name in BRANCHES)
    deck = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/cells/eldstep_t.spice",
        f".include {ROOT}/benches/t/static_inputs.inc",
        "",
        "* ---- state and trim codes, moved by alterparam ----",
        f".param path=0 {codes}",
        *(f".csparam {name}={{{name}}}" for name in HELD),
        "",
        f"XSTATE in out eldstep_t_state state={{path}} {trims}",
        "",
        "* ---- 50 ohm ports with pads ----",
        "VS  src 0   dc 0 ac 2",
        "RS  src in  50",
        "CPI in  0   100f",
        "CPO out 0   100f",
        "RL  out 0   50",
        "",
        ".control",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(deck) + "\n"


def write_spiceinit(folder):
    kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    init = ["set num_threads=1"] + [f"osdi '{kit / name}'" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")


# ---------------------------------------------------------------------------
# Log
# ---------------------------------------------------------------------------

def split_passes(stdout, labels):
    """Text of each pass, in the order that the deck runs them."""
    parts = {label: [] for label in labels}
    current = None
    seen = []
    for line in stdout.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "pass":
            if words[1] not in parts or words[1] in seen:
                raise ValueError(f"unexpected marker '{line.strip()}'")
            current = words[1]
            seen.append(current)
            continue
        if current is not None:
            parts[current].append(line)
    if seen != list(labels):
        raise ValueError(f"log holds passes {seen}, expected {list(labels)}")
    return {label: "\n".join(lines) + "\n" for label, lines in parts.items()}


def checked_lines(text, plan):
    """The S21 lines of one pass, each checked against the state it was asked for.

    Every S21 line must follow a readback of the state that ngspice held and
    an analysis at the asked temperature, in the order of the plan.
    """
    temp = held = None
    kept = []
    for raw in text.splitlines():
        line = raw.strip()
        match = _TEMP_LINE.match(line)
        if match:
            temp = float(match.group(1))
            continue
        match = _HELD_LINE.match(line)
        if match:
            held = match.group(1)
            continue
        if not line.lower().startswith("s21_"):
            continue
        if len(kept) == len(plan):
            raise ValueError(f"more S21 lines than the {len(plan)} measurements asked for")
        item = plan[len(kept)]
        name = line.split("=", 1)[0].strip()
        if name != item.name:
            raise ValueError(f"measurement {len(kept) + 1} is {name}, expected {item.name}")
        if temp is None or not math.isclose(temp, item.temp, abs_tol=1e-6):
            raise ValueError(f"{item.name} ran at {temp} C, expected {item.temp:g} C")
        if held is None:
            raise ValueError(f"{item.name} has no readback of its state")
        try:
            values = [float(field) for field in held.split(",")]
        except ValueError:
            raise ValueError(f"{item.name}: garbled readback {held!r}") from None
        asked = item.held()
        if len(values) != len(asked) or not all(
                math.isclose(value, target, rel_tol=1e-9, abs_tol=1e-9)
                for value, target in zip(values, asked)):
            raise ValueError(f"{item.name} held {held}, asked for "
                             f"{','.join(f'{value:g}' for value in asked)}")
        kept.append(line)
        temp = held = None
    if len(kept) != len(plan):
        raise ValueError(f"{len(kept)} S21 lines of the {len(plan)} measurements asked for")
    return "\n".join(kept) + "\n"


def run(folder, stem, text):
    """Run one deck, and return its standard output once it ran cleanly."""
    (folder / f"{stem}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / f"{stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"trim_run: ngspice failed (exit {result.returncode}), see {stem}.log")

    # A skipped alterparam prints an error and leaves the exit status at 0
    if _ERROR_LINE.search(result.stdout + "\n" + result.stderr):
        raise SystemExit(f"trim_run: ngspice reported an error, see {stem}.log")
    return result.stdout


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def trim_codes(stdout):
    """Codes chosen from the trim pass at 27 C and 1.2 V."""
    plan = trim_plan()
    lines = checked_lines(split_passes(stdout, ["trim"])["trim"], plan)
    s21_through, s21_codes = parse_s21_lines(lines, BRANCHES)
    return choose_codes(s21_through, s21_codes, T_NOMINAL_DB)


def check_errors(stdout, plans):
    """Step errors of the trimmed and untrimmed passes, as {label: {branch: dB}}."""
    passes = split_passes(stdout, list(plans))
    errors = {}
    for label, plan in plans.items():
        lines = checked_lines(passes[label], plan)
        s21_through, s21_branches = parse_s21_chosen(lines, plan[0].codes)
        errors[label] = step_errors(s21_through, s21_branches, T_NOMINAL_DB)
    return errors


def report(codes, errors):
    for name in BRANCHES:
        print(f"code_{name} = {codes[name]}")
        print(f"error_{name}_db = {errors['trimmed'][name]:.4f}")
        print(f"untrimmed_{name}_db = {errors['untrimmed'][name]:.4f}")
    _, trimmed = worst_error(errors["trimmed"])
    _, untrimmed = worst_error(errors["untrimmed"])
    print(f"step_error_db = {abs(trimmed):.4f}")
    print(f"untrimmed_error_db = {abs(untrimmed):.4f}")


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    temp = float(environment("SIGNOFF_TEMP"))
    vdd = float(environment("SIGNOFF_VDD"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    write_spiceinit(folder)

    # ---- trim at 27 C and 1.2 V ----
    text = deck_text("eldstep_t trim search at 27 C and 1.2 V", [("trim", trim_plan())],
                     header, netlist)
    try:
        codes = trim_codes(run(folder, "trim", text))
    except ValueError as error:
        raise SystemExit(f"trim_run: trim.log: {error}")

    # ---- steps at the point, trimmed and at mid code ----
    plans = {"trimmed": check_plan(codes, temp, vdd),
             "untrimmed": check_plan({name: MID_CODE for name in BRANCHES}, temp, vdd)}
    text = deck_text(f"eldstep_t steps at {temp:g} C and {vdd:g} V", list(plans.items()),
                     header, netlist)
    try:
        errors = check_errors(run(folder, "check", text), plans)
    except ValueError as error:
        raise SystemExit(f"trim_run: check.log: {error}")

    report(codes, errors)


if __name__ == "__main__":
    main()
