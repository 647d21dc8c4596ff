# ---------------------------------------------------------------------------
# decoder_tb.py  Icarus build and run of the decoder testbenches
# ---------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECODERS = ("eldstep_dec", "eldstep_t_dec")
SUMMARIES = {
    "decoder_tb":    ("checks", "failures"),
    "decoder_reset": ("reset_checks", "reset_unknowns"),
}
COUNTERS = {"checks", "reset_checks"}
RUN_SECONDS = 600
SUMMARY = re.compile(r"decoder_tb\.(\w+) = (\d+)")


class BenchError(Exception):
    pass


def parse_summary(text, names):
    """Counts printed as decoder_tb.NAME = N, each exactly once"""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("decoder_tb."):
            continue
        match = SUMMARY.fullmatch(line)
        if match is None:
            raise BenchError(f"unreadable summary line: {line!r}")
        name, value = match.group(1), int(match.group(2))
        if name in found:
            raise BenchError(f"decoder_tb.{name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("no summary line for " + ", ".join(missing))
    for name in names:
        if name in COUNTERS and found[name] == 0:
            raise BenchError(f"decoder_tb.{name} is 0, so nothing was checked")
    return {name: found[name] for name in names}


def testbenches(decoder):
    """Design file and, for each testbench, its top module and sources"""
    design = [f"rtl/{decoder}.sv"]
    benches = {
        "decoder_tb":    (f"{decoder}_tb", [f"rtl/{decoder}_model.sv", f"rtl/{decoder}_tb.sv"]),
        "decoder_reset": (f"{decoder}_reset_tb", [f"rtl/{decoder}_reset_tb.sv"]),
    }
    for _, sources in benches.values():
        for source in design + sources:
            if not (ROOT / source).is_file():
                raise BenchError(f"decoder {decoder} has no {source}")
    return design, benches


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(command, log, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} ran past {RUN_SECONDS} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--decoder", choices=DECODERS, default="eldstep_dec")
    decoder = parser.parse_args(arguments).decoder
    design, benches = testbenches(decoder)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    cells = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    for name in ("sg13g2_udp.v", "sg13g2_stdcell.v"):
        if not (cells / name).is_file():
            raise BenchError(f"no {name} under {cells}")
    iverilog = tool("iverilog")
    vvp = tool("vvp")

    own_folder = "build/decoder_tb" if decoder == "eldstep_dec" else f"build/decoder_tb_{decoder}"
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / own_folder)
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    for name, (top, sources) in benches.items():
        image = folder / f"{name}.vvp"
        # The kit's cell models print a "sorry" line for every ifnone edge
        # path, so the build messages go to a log shown only on failure.
        run([iverilog, "-g2012", "-s", top, "-o", str(image),
             *[str(ROOT / source) for source in design + sources],
             "-l", str(cells / "sg13g2_udp.v"), "-l", str(cells / "sg13g2_stdcell.v")],
            folder / f"{name}_build.log", folder)
        output = run([vvp, "-n", str(image)], folder / f"{name}.log", folder)
        for line in output.splitlines():
            if line.startswith(("FAIL", "UNKNOWN")):
                sys.stderr.write(line + "\n")
        figures.update(parse_summary(output, SUMMARIES[name]))

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"decoder_tb: {error}")
