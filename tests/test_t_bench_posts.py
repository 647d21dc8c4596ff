# ---------------------------------------------------------------------------
# test_t_bench_posts.py  Known answers for the T variant's post scripts
# ---------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches" / "t"
TONE_HZ = 1e9


def load(name):
    spec = importlib.util.spec_from_file_location(f"bench_t_{name}", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


function_post = load("function_post")
settle_post = load("settle_post")


def printed(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def write_columns(path, *columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


# ---------------------------------------------------------------------------
# function_post
# ---------------------------------------------------------------------------

# Code moves of function.sp, and the decoder latency seen at the output
FUNCTION_ENDS_NS = {
    "reset": 85, "code0": 232, "code1": 332, "code2": 432, "code3": 532,
    "code4": 632, "code5": 732, "code6": 832, "code7": 932,
}
FUNCTION_LATENCY_S = 40e-9
THROUGH_V = 0.05

DEVIATION_DB = {
    "reset": 0.12, "code0": 0.0, "code1": -0.31, "code2": 0.07, "code3": 0.22,
    "code4": -0.05, "code5": 0.18, "code6": -0.27, "code7": 0.09,
}
NOMINAL_DB = {
    "reset": -21.0, "code0": 0.0, "code1": -3.0, "code2": -6.0, "code3": -9.0,
    "code4": -12.0, "code5": -15.0, "code6": -18.0, "code7": -21.0,
}


def function_record(start_s=0.0, stop_s=932e-9):
    t = np.arange(start_s, stop_s + 1e-12, 20e-12)
    amplitude = np.zeros_like(t)
    begin = 0.0
    for state, end_ns in FUNCTION_ENDS_NS.items():
        level_db = NOMINAL_DB[state] + DEVIATION_DB[state]
        amplitude[t >= begin] = THROUGH_V * 10 ** (level_db / 20)
        begin = end_ns * 1e-9 + FUNCTION_LATENCY_S
    return t, 0.01 + amplitude * np.cos(2 * np.pi * TONE_HZ * t + 0.4)


def test_function_nominal_steps():
    assert function_post.NOMINAL_DB == NOMINAL_DB


def test_function_steps_and_largest_deviation(tmp_path, monkeypatch, capsys):
    write_columns(tmp_path / "function.txt", *function_record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    function_post.main()
    figures = printed(capsys.readouterr().out)

    assert figures["through_amplitude_mv"] == pytest.approx(50.0, abs=0.01)
    for state, nominal in NOMINAL_DB.items():
        assert figures[f"step_{state}_db"] == pytest.approx(nominal + DEVIATION_DB[state],
                                                             abs=2e-3)
    assert figures["max_step_dev_db"] == pytest.approx(0.31, abs=2e-3)


def test_function_reads_the_reset_state_before_release(tmp_path, monkeypatch, capsys):
    # The reset window closes 2 ns before the release at 85 ns. An output that
    # leaves the reset state at 60 ns is read as the through state there.
    t, v = function_record()
    through = THROUGH_V * 10 ** ((NOMINAL_DB["code0"] + DEVIATION_DB["code0"]) / 20)
    early = (t >= 60e-9) & (t < 85e-9 + FUNCTION_LATENCY_S)
    v = np.where(early, 0.01 + through * np.cos(2 * np.pi * TONE_HZ * t + 0.4), v)
    write_columns(tmp_path / "function.txt", t, v)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    function_post.main()
    figures = printed(capsys.readouterr().out)
    assert figures["step_reset_db"] == pytest.approx(0.0, abs=2e-3)
    assert figures["max_step_dev_db"] == pytest.approx(21.0, abs=2e-3)


@pytest.mark.parametrize("first, second", [(0.40, -0.25), (-0.40, 0.25),
                                           (0.25, -0.40), (-0.25, 0.40)])
def test_function_largest_deviation_either_order(first, second):
    steps = dict(NOMINAL_DB)
    steps["code3"] += first
    steps["code6"] += second
    assert function_post.largest_deviation_db(steps) == pytest.approx(0.40)


def test_function_state_without_step_fails():
    steps = dict(NOMINAL_DB)
    del steps["code5"]
    with pytest.raises(ValueError, match="no step for code5"):
        function_post.largest_deviation_db(steps)


@pytest.mark.parametrize("start_s, stop_s, state", [(70e-9, 932e-9, "reset"),
                                                    (0.0, 900e-9, "code7")])
def test_function_short_record_fails(start_s, stop_s, state):
    t, v = function_record(start_s, stop_s)
    with pytest.raises(ValueError, match=f"does not cover the {state} window"):
        function_post.state_amplitudes(t, v)


# ---------------------------------------------------------------------------
# settle_post
# ---------------------------------------------------------------------------

# Code moves of settle.sp, half a nanosecond after a rising clock edge, and
# the sampling edge that follows each one
SETTLE_CODES = [7, 0, 7, 1, 6, 3]
SETTLE_MOVES_S = [150.55e-9 + 240e-9 * index for index in range(5)]
SAMPLING_LATENCY_S = 19.5e-9
SETTLE_STOP_S = 1350.5e-9
SETTLE_VDD = 1.08
SOURCE_EMF = 0.1125
CODE_GAIN_DB = {0: -0.9, 1: -3.8, 3: -9.9, 6: -18.8, 7: -21.9}

# Each change: delay after the sampling edge, bump over the new level, hold,
# time constant
CHANGES = [
    (20e-9, -1.5, 4e-9, 5e-9),
    (20e-9, 0.6, 3e-9, 6e-9),
    (22e-9, 7.0, 5e-9, 4e-9),
    (20e-9, -0.8, 3e-9, 3e-9),
    (21e-9, 0.3, 4e-9, 5e-9),
]

# The two-period envelope window and the linear crossing put the measured
# settling up to 0.2 ns after the exact time, so SETTLE_TOLERANCE_NS allows it.
SETTLE_TOLERANCE_NS = 0.25


def after_edge_s(delay, bump, hold, tau):
    return delay + hold + tau * math.log(abs(bump) / 0.1)


def settle_time_s(change, latency=SAMPLING_LATENCY_S):
    return latency + after_edge_s(*change)


def code_bits(t, moves):
    """code2, code1, code0 with 100 ps edges centred on each move."""
    bits = np.zeros((3, t.size))
    for index, move in enumerate(moves):
        old, new = SETTLE_CODES[index], SETTLE_CODES[index + 1]
        ramp = np.clip((t - move) / 100e-12 + 0.5, 0.0, 1.0)
        for row, weight in enumerate((4, 2, 1)):
            was, will = bool(old & weight), bool(new & weight)
            if index == 0:
                bits[row] = SETTLE_VDD * was
            if was != will:
                level = ramp if will else 1.0 - ramp
                bits[row] = np.where(t >= move - 50e-12, SETTLE_VDD * level, bits[row])
    return bits


def settle_record(changes, stop_s=SETTLE_STOP_S, moves=SETTLE_MOVES_S,
                  latency=SAMPLING_LATENCY_S):
    t = np.arange(0.0, stop_s + 1e-12, 20e-12)
    gain = np.full_like(t, CODE_GAIN_DB[SETTLE_CODES[0]])
    for index, (delay, bump, hold, tau) in enumerate(changes):
        final = CODE_GAIN_DB[SETTLE_CODES[index + 1]]
        start = SETTLE_MOVES_S[index] + latency + delay
        after = t >= start
        decay = np.exp(-np.clip(t[after] - start - hold, 0.0, None) / tau)
        gain[after] = final + bump * decay
    amplitude = SOURCE_EMF / 2 * 10 ** (gain / 20)
    return (t, amplitude * np.cos(2 * np.pi * TONE_HZ * t - 1.1), *code_bits(t, moves))


def run_settle(tmp_path, monkeypatch, capsys, changes, **record):
    write_columns(tmp_path / "settle.txt", *settle_record(changes, **record))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SETTLE_VDD))
    settle_post.main()
    return printed(capsys.readouterr().out)


def test_settle_codes_and_run_length():
    assert settle_post.CODES == SETTLE_CODES
    # No longer than the Pi bench, whose code moves end at 1430.5 ns
    assert settle_post.FIRST_S + 5 * settle_post.SLOT_S <= 1430.5e-9 + 1e-15


def test_settle_times_peaks_and_overshoots(tmp_path, monkeypatch, capsys):
    figures = run_settle(tmp_path, monkeypatch, capsys, CHANGES)

    expected_peak = {"7to0": 0.0, "0to7": 21.0, "7to1": 7.0, "1to6": 15.0, "6to3": 0.3}
    expected_overshoot = {"7to0": 0.0, "0to7": 0.0, "7to1": 7.0, "1to6": 0.0, "6to3": 0.3}
    for index, change in enumerate(CHANGES):
        name = f"{SETTLE_CODES[index]}to{SETTLE_CODES[index + 1]}"
        assert figures[f"settle_{name}_ns"] == pytest.approx(
            1e9 * settle_time_s(change), abs=SETTLE_TOLERANCE_NS)
        assert figures[f"peak_gain_{name}_db"] == pytest.approx(expected_peak[name], abs=0.01)
        assert figures[f"overshoot_{name}_db"] == pytest.approx(expected_overshoot[name],
                                                                abs=0.01)
    assert figures["settle_ns"] == pytest.approx(1e9 * settle_time_s(CHANGES[2]),
                                                 abs=SETTLE_TOLERANCE_NS)


def test_settle_counts_from_the_code_change(tmp_path, monkeypatch, capsys):
    # Same output, code moved 4 ns earlier: every time grows by exactly that.
    on_time = run_settle(tmp_path, monkeypatch, capsys, CHANGES)
    earlier = [move - 4e-9 for move in SETTLE_MOVES_S]
    early = run_settle(tmp_path, monkeypatch, capsys, CHANGES, moves=earlier)
    for index, change in enumerate(CHANGES):
        name = f"{SETTLE_CODES[index]}to{SETTLE_CODES[index + 1]}"
        assert early[f"settle_{name}_ns"] - on_time[f"settle_{name}_ns"] == pytest.approx(
            4.0, abs=0.05)


@pytest.mark.parametrize("slow", [0, 4])
def test_settle_worst_change_either_order(tmp_path, monkeypatch, capsys, slow):
    changes = list(CHANGES)
    delay, bump, hold, tau = changes[slow]
    changes[slow] = (delay + 40e-9 + 5e-9 * slow, bump, hold, tau)
    figures = run_settle(tmp_path, monkeypatch, capsys, changes)
    assert figures["settle_ns"] == pytest.approx(1e9 * settle_time_s(changes[slow]),
                                                 abs=SETTLE_TOLERANCE_NS)


def test_settle_short_record_fails():
    t, v, *bits = settle_record(CHANGES, stop_s=1280e-9)
    with pytest.raises(ValueError, match="does not cover the window"):
        settle_post.changes(t, v, bits, SETTLE_VDD)


def test_settle_wrong_or_missing_code_move_fails():
    t, v, *bits = settle_record(CHANGES)
    inverted = [SETTLE_VDD - bits[0], bits[1], bits[2]]
    with pytest.raises(ValueError, match="not from 7 to 0"):
        settle_post.changes(t, v, inverted, SETTLE_VDD)
    flat = [np.zeros_like(t)] * 3
    with pytest.raises(ValueError, match="no code bit crosses"):
        settle_post.changes(t, v, flat, SETTLE_VDD)


@pytest.mark.parametrize("script, record, name, columns", [
    (lambda: function_post, lambda: function_record(), "function.txt", 2),
    (lambda: settle_post, lambda: settle_record(CHANGES), "settle.txt", 5),
])
def test_record_missing_or_garbled_file_fails(tmp_path, monkeypatch, script, record, name,
                                              columns):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SETTLE_VDD))
    with pytest.raises(ValueError, match="missing"):
        script().main()

    t, v, *_ = record()
    write_columns(tmp_path / name, t, v, v)
    with pytest.raises(ValueError, match=f"expected {columns} columns, got 3"):
        script().main()

    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        script().main()


def test_settle_needs_the_supply(tmp_path, monkeypatch):
    write_columns(tmp_path / "settle.txt", *settle_record(CHANGES))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_VDD"):
        settle_post.main()
