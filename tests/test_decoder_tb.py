# ---------------------------------------------------------------------------
# test_decoder_tb.py  Summary parsing of the decoder bench
# ---------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "decoder_tb.py"

spec = importlib.util.spec_from_file_location("bench_decoder_tb", SCRIPT)
decoder_tb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(decoder_tb)

BENCH_NAMES = ("checks", "failures")
RESET_NAMES = ("reset_checks", "reset_unknowns")

BENCH_LOG = """\
FAIL     339.0 ns  code 0  series enable high in the break cycle, en 00001
FAIL     339.0 ns  code 0  en 00001 sh 0000 tg 0000, model en 00000 sh 1000 tg 0000
decoder_tb.checks = 3292
decoder_tb.failures = 17
rtl/eldstep_dec_tb.sv:316: $finish called at 65841000 (1ps)
"""


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_bench_summary():
    assert decoder_tb.parse_summary(BENCH_LOG, BENCH_NAMES) == {"checks": 3292, "failures": 17}


def test_reset_summary_in_either_order():
    first = "decoder_tb.reset_unknowns = 4\ndecoder_tb.reset_checks = 50\n"
    second = "decoder_tb.reset_checks = 50\ndecoder_tb.reset_unknowns = 4\n"
    expected = {"reset_checks": 50, "reset_unknowns": 4}
    assert decoder_tb.parse_summary(first, RESET_NAMES) == expected
    assert decoder_tb.parse_summary(second, RESET_NAMES) == expected


def test_clean_run_reads_zero_failures():
    text = "decoder_tb.checks = 12\ndecoder_tb.failures = 0\n"
    assert decoder_tb.parse_summary(text, BENCH_NAMES)["failures"] == 0


# ---------------------------------------------------------------------------
# Missing or garbled input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    "decoder_tb.checks = 3292\n",
    "decoder_tb.checks = 3292\ndecoder_tb.failures = 1x\n",
    "decoder_tb.checks = 3292\ndecoder_tb.failures = -1\n",
    "decoder_tb.checks = 3292\ndecoder_tb.failures =\n",
    "decoder_tb.checks = 3292\ndecoder_tb.failures = 0\ndecoder_tb.failures = 5\n",
    "decoder_tb.checks = 0\ndecoder_tb.failures = 0\n",
], ids=["empty", "no_failures", "garbled", "negative", "no_value", "twice", "nothing_checked"])
def test_bad_summary_fails(text):
    with pytest.raises(decoder_tb.BenchError):
        decoder_tb.parse_summary(text, BENCH_NAMES)


@pytest.mark.parametrize("decoder", [[], ["--decoder", "eldstep_t_dec"]], ids=["pi", "t"])
@pytest.mark.parametrize("missing", ["kit", "iverilog"])
def test_missing_input_exits_non_zero(tmp_path, missing, decoder):
    cells = tmp_path / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    cells.mkdir(parents=True)
    if missing != "kit":
        for name in ("sg13g2_udp.v", "sg13g2_stdcell.v"):
            (cells / name).write_text("")
    environment = dict(os.environ, PATH=str(tmp_path), PDK_ROOT=str(tmp_path),
                       SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT), *decoder], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert ("sg13g2_udp.v" if missing == "kit" else "iverilog") in result.stderr
    assert " = " not in result.stdout


# ---------------------------------------------------------------------------
# Decoder choice
# ---------------------------------------------------------------------------

def test_pi_decoder_sources():
    design, benches = decoder_tb.testbenches("eldstep_dec")
    assert design == ["rtl/eldstep_dec.sv"]
    assert benches == {
        "decoder_tb":    ("eldstep_dec_tb", ["rtl/eldstep_dec_model.sv", "rtl/eldstep_dec_tb.sv"]),
        "decoder_reset": ("eldstep_dec_reset_tb", ["rtl/eldstep_dec_reset_tb.sv"]),
    }


def test_t_decoder_sources():
    design, benches = decoder_tb.testbenches("eldstep_t_dec")
    assert design == ["rtl/eldstep_t_dec.sv"]
    assert benches == {
        "decoder_tb":    ("eldstep_t_dec_tb",
                          ["rtl/eldstep_t_dec_model.sv", "rtl/eldstep_t_dec_tb.sv"]),
        "decoder_reset": ("eldstep_t_dec_reset_tb", ["rtl/eldstep_t_dec_reset_tb.sv"]),
    }


def test_decoder_without_its_files_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(decoder_tb, "ROOT", tmp_path)
    with pytest.raises(decoder_tb.BenchError, match="has no rtl/eldstep_t_dec.sv"):
        decoder_tb.testbenches("eldstep_t_dec")


def test_unknown_decoder_exits_non_zero(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT), "--decoder", "eldstep_x_dec"],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "eldstep_x_dec" in result.stderr
    assert " = " not in result.stdout
