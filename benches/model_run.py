# ---------------------------------------------------------------------------
# model_run.py  model of every setting against the transistors
# ---------------------------------------------------------------------------
import os

# one thread for numpy, as for ngspice
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from eldstep import model
from eldstep.sizing import SweepError, write_spiceinit
from iip3_post import measure_record

AC_FREQUENCY = 1e9
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_S21 = re.compile(rf"^s21_(\w+)\s*=\s*({_NUMBER})\s*,\s*({_NUMBER})\s*$")


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


# ---------------------------------------------------------------------------
# Transistor runs
# ---------------------------------------------------------------------------

def deck_with_cells(source, header, netlist):
    """A bench deck with the corner's models and cells after its title line."""
    lines = source.read_text().replace("$ROOT", str(ROOT)).splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


def run_ngspice(folder, name, deck):
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {folder / name}.sp (exit {result.returncode})")
    return (folder / f"{name}.log").read_text()


def two_tone_iip3(folder, bench, header, netlist):
    """IIP3 of a two-tone deck, which the model's -12 dB figures are held to."""
    run_ngspice(folder, bench, deck_with_cells(ROOT / f"benches/{bench}.sp", header, netlist))
    figures = measure_record(folder / "iip3.txt")
    if (figures["state"], figures["code"]) != (12, model.MID_CODE):
        raise BenchError(f"benches/{bench}.sp ran the -{figures['state']} dB state at trim code "
                         f"{figures['code']}, not -12 dB at {model.MID_CODE}")
    ran = (figures["f1"], figures["f2"], figures["pin_dbm"])
    if not all(math.isclose(value, own, rel_tol=1e-9)
               for value, own in zip(ran, (model.F1, model.F2, model.PIN_DBM))):
        raise BenchError(f"benches/{bench}.sp ran tones of {ran[2]:g} dBm at {ran[0]:g} and "
                         f"{ran[1]:g} Hz, not the model's")
    return figures["iip3_dbm"]


def s21_deck(title, header, netlist, states):
    """AC deck of S21 at 1 GHz in each state, given as (label, ((parameter, value), ...))."""
    lines = [f"* {title}",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT}/cells/eldstep.spice",
             f".include {ROOT}/benches/static_inputs.inc",
             "VS  src 0 dc 0 ac 2",
             "RS  src in  50",
             "CPI in  0 100f",
             "CPO out 0 100f",
             "RL  out 0 50",
             ".control"]
    for label, settings in states:
        # the source EMF is 2 V, so S21 is v(out) itself
        lines += [f"alterparam {name}={value}" for name, value in settings]
        lines += ["reset", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                  "let s21re = real(v(out))", "let s21im = imag(v(out))",
                  f'echo "s21_{label} = $&s21re,$&s21im"', "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_deck(header, netlist):
    states = [(f"p{setting}", (("path", setting),)) for setting in model.SETTINGS]
    return s21_deck("eldstep S21 at 1 GHz of every setting, trim code 8", header, netlist, states)


def parse_labels(log, labels):
    """S21 of each state that s21_deck printed, by its label."""
    found = {}
    for line in log.splitlines():
        match = _S21.match(line.strip())
        if match:
            label = match.group(1)
            if label in found:
                raise BenchError(f"S21 of {label} given twice")
            found[label] = complex(float(match.group(2)), float(match.group(3)))
    missing = [label for label in labels if label not in found]
    if missing:
        raise BenchError(f"no S21 line for {', '.join(missing)}")
    if any(found[label] == 0 for label in labels):
        raise BenchError("an S21 of zero")
    return found


def parse_s21(log):
    found = parse_labels(log, [f"p{setting}" for setting in model.SETTINGS])
    return {setting: found[f"p{setting}"] for setting in model.SETTINGS}


def transistor_steps(s21):
    through = abs(s21[0])
    return {step: 20 * math.log10(through / abs(s21[step])) for step in model.STEPS}


# ---------------------------------------------------------------------------
# Model and report
# ---------------------------------------------------------------------------

def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    cells = model.read_subckts(netlist, ROOT / "cells/eldstep.spice")
    elements, _ = model.macro_elements(cells)
    model.run_model_sweeps(f".include {header}", model.strip_geometries(elements),
                           folder / "sweeps")
    parameters = model.load_parameters(folder / "sweeps")

    iip3_macro = two_tone_iip3(folder / "macro", "iip3", header, netlist)
    iip3_core = two_tone_iip3(folder / "core", "core_iip3", header, netlist)
    s21 = parse_s21(run_ngspice(folder / "ac", "ac", ac_deck(header, netlist)))
    steps = transistor_steps(s21)

    rows = model.macro_table(cells, parameters, [model.MID_CODE])
    by_setting = {setting: (row, error) for setting, _, row, error in rows}
    core = model.figures(model.branch_circuit(cells, parameters, 12))
    model_steps = {step: by_setting[step][1] + step for step in model.STEPS}
    m12 = by_setting[12][0]

    print(f"iip3_agreement_db = {abs(m12.iip3_dbm - iip3_macro):.3f}")
    print(f"core_agreement_db = {abs(core.iip3_dbm - iip3_core):.3f}")
    print(f"step_agreement_db = {model.worst_step_gap(model_steps, steps):.4f}")
    print(f"transistor_iip3_12_dbm = {iip3_macro:.2f}")
    print(f"transistor_core_iip3_12_dbm = {iip3_core:.2f}")
    print(f"core_iip3_12_dbm = {core.iip3_dbm:.2f}")
    for step in model.STEPS:
        print(f"transistor_step_{step}_db = {steps[step]:.4f}")
        print(f"step_{step}_db = {model_steps[step]:.4f}")
    for setting in model.SETTINGS:
        row, error = by_setting[setting]
        if setting:
            print(f"error_{setting}_db = {error:.4f}")
        print(f"iip3_{setting}_dbm = {row.iip3_dbm:.2f}")
        print(f"nf_{setting}_db = {row.noise_figure_db:.3f}")
    for group, value in sorted(m12.parts_dbm.items()):
        print(f"iip3_12_{group.replace(' ', '_')}_dbm = {value:.2f}")
    for group, value in sorted(core.parts_dbm.items()):
        print(f"core_iip3_12_{group.replace(' ', '_')}_dbm = {value:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SweepError, model.ModelError, ValueError) as error:
        sys.stderr.write(f"model_run: {error}\n")
        sys.exit(1)
