# ---------------------------------------------------------------------------
# test_bench_posts.py  Known answers for the benches' post scripts
# ---------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
TONE_HZ = 1e9


def load(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


function_post = load("function_post")
iip3_post = load("iip3_post")
p1db_post = load("p1db_post")
settle_post = load("settle_post")
sparam_post = load("sparam_post")
trim_run = load("trim_run")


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
    "reset": 70, "code0": 232, "code1": 332, "code2": 432, "code3": 532,
    "code4": 632, "code5": 732, "code6": 832, "code7": 932,
}
FUNCTION_LATENCY_S = 40e-9
THROUGH_V = 0.05

DEVIATION_DB = {
    "reset": 0.12, "code0": 0.0, "code1": -0.31, "code2": 0.07, "code3": 0.22,
    "code4": -0.05, "code5": 0.18, "code6": -0.27, "code7": 0.09,
}
NOMINAL_DB = {
    "reset": -24.0, "code0": 0.0, "code1": -6.0, "code2": -12.0, "code3": -18.0,
    "code4": -24.0, "code5": -24.0, "code6": -24.0, "code7": -24.0,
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


@pytest.mark.parametrize("start_s, stop_s, state", [(60e-9, 932e-9, "reset"),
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
SETTLE_CODES = [0, 4, 0, 1, 3, 2]
SETTLE_MOVES_S = [230.55e-9 + 240e-9 * index for index in range(5)]
SAMPLING_LATENCY_S = 19.5e-9
SETTLE_STOP_S = 1430.5e-9
SETTLE_VDD = 1.08
SOURCE_EMF = 0.1125
CODE_GAIN_DB = {0: -0.8, 1: -6.9, 2: -12.7, 3: -18.6, 4: -24.9}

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


def test_settle_times_peaks_and_overshoots(tmp_path, monkeypatch, capsys):
    figures = run_settle(tmp_path, monkeypatch, capsys, CHANGES)

    expected_peak = {"0to4": 24.1, "4to0": 0.6, "0to1": 7.0, "1to3": 11.7, "3to2": 0.3}
    expected_overshoot = {"0to4": 0.0, "4to0": 0.6, "0to1": 0.9, "1to3": 0.0, "3to2": 0.3}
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
    # Same output, code moved 4 ns earlier: every time grows by exactly that,
    # and the sampling edge alone would have given 19.5 ns less than the total.
    on_time = run_settle(tmp_path, monkeypatch, capsys, CHANGES)
    earlier = [move - 4e-9 for move in SETTLE_MOVES_S]
    early = run_settle(tmp_path, monkeypatch, capsys, CHANGES, moves=earlier)
    for index, change in enumerate(CHANGES):
        name = f"{SETTLE_CODES[index]}to{SETTLE_CODES[index + 1]}"
        assert early[f"settle_{name}_ns"] - on_time[f"settle_{name}_ns"] == pytest.approx(
            4.0, abs=0.05)
        assert on_time[f"settle_{name}_ns"] - 1e9 * after_edge_s(*change) == pytest.approx(
            1e9 * SAMPLING_LATENCY_S, abs=SETTLE_TOLERANCE_NS)


@pytest.mark.parametrize("slow", [0, 4])
def test_settle_worst_change_either_order(tmp_path, monkeypatch, capsys, slow):
    changes = list(CHANGES)
    delay, bump, hold, tau = changes[slow]
    changes[slow] = (delay + 40e-9 + 5e-9 * slow, bump, hold, tau)
    figures = run_settle(tmp_path, monkeypatch, capsys, changes)
    assert figures["settle_ns"] == pytest.approx(1e9 * settle_time_s(changes[slow]),
                                                 abs=SETTLE_TOLERANCE_NS)


def test_settle_short_record_fails():
    t, v, *bits = settle_record(CHANGES, stop_s=1360e-9)
    with pytest.raises(ValueError, match="does not cover the window"):
        settle_post.changes(t, v, bits, SETTLE_VDD)


def test_settle_wrong_or_missing_code_move_fails():
    t, v, *bits = settle_record(CHANGES)
    swapped = [bits[1], bits[0], bits[2]]
    with pytest.raises(ValueError, match="not from 0 to 4"):
        settle_post.changes(t, v, swapped, SETTLE_VDD)
    flat = [np.zeros_like(t)] * 3
    with pytest.raises(ValueError, match="no code bit crosses"):
        settle_post.changes(t, v, flat, SETTLE_VDD)


def test_settle_needs_the_supply(tmp_path, monkeypatch):
    write_columns(tmp_path / "settle.txt", *settle_record(CHANGES))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_VDD"):
        settle_post.main()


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


# ---------------------------------------------------------------------------
# iip3_post and p1db_post
# ---------------------------------------------------------------------------

# Trim codes of a run, c12 moved off the middle code
RUN_CODES = {"c6": 8, "c12": 5, "c18": 8, "c24": 11}


def peak_volts(dbm):
    return math.sqrt(2 * 50.0 * 1e-3 * 10 ** (dbm / 10))


def write_state_record(destination, **values):
    """State record as the deck prints it with numdgt=12"""
    destination.write_text("".join(f"{name} = {value:.12e}\n" for name, value in values.items()))


def two_tone_run(folder, path, f1, f2, pin_dbm, gain_db, iip3_low, iip3_high, record="iip3"):
    """Two-tone record with 0.4 dB less gain at f2, each IM3 sideband set by
    its own IIP3 against its neighbouring tone, and the state record beside it"""
    t = np.arange(44.9e-9, 78.334e-9, 4e-12)
    tone_low = pin_dbm + gain_db
    tone_high = tone_low - 0.4
    im3_low = tone_low - 2 * (iip3_low - pin_dbm)
    im3_high = tone_high - 2 * (iip3_high - pin_dbm)
    v = (peak_volts(tone_low) * np.cos(2 * np.pi * f1 * t + 0.3)
         + peak_volts(tone_high) * np.cos(2 * np.pi * f2 * t - 1.1)
         + peak_volts(im3_low) * np.cos(2 * np.pi * (2 * f1 - f2) * t + 2.0)
         + peak_volts(im3_high) * np.cos(2 * np.pi * (2 * f2 - f1) * t)
         + 1e-3 * peak_volts(tone_low) * np.cos(2 * np.pi * 2 * f1 * t) + 1e-6)
    write_columns(folder / f"{record}.txt", t, v)
    write_state_record(folder / f"{record}_state.txt", path=path, **RUN_CODES,
                       f1=f1, f2=f2, pin_dbm=pin_dbm)
    return folder / f"{record}.txt"


def run_iip3_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr("sys.argv", ["iip3_post.py"])
    iip3_post.main()
    return printed(capsys.readouterr().out)


def test_iip3_reads_tones_and_power_of_its_run(tmp_path, monkeypatch, capsys):
    # Tones at 1.5 GHz and a power of -10 dBm: read at 1 GHz or -15 dBm, the
    # same record gives a wrong gain, and swapped tones pair each IM3 with
    # the other tone.
    two_tone_run(tmp_path, 6, 1.5e9, 1.53e9, -10.0, -6.8, 31.0, 29.5)
    figures = run_iip3_post(tmp_path, monkeypatch, capsys)

    assert figures["state_db"] == 6
    assert figures["trim_code"] == 8
    assert figures["f1_ghz"] == pytest.approx(1.5)
    assert figures["pin_dbm"] == -10
    assert figures["gain_db"] == pytest.approx(-6.8, abs=0.01)
    assert figures["iip3_m6_dbm"] == pytest.approx(29.5, abs=0.02)
    assert figures["im3_m6_dbc"] == pytest.approx(-2 * (29.5 + 10.0), abs=0.02)
    assert not any("m12" in name for name in figures)


@pytest.mark.parametrize("path, code, gain_db", [(0, None, -0.9), (24, 11, -25.1)])
def test_iip3_names_figures_by_state(tmp_path, monkeypatch, capsys, path, code, gain_db):
    two_tone_run(tmp_path, path, 1.0e9, 1.03e9, -15.0, gain_db, 33.0, 34.0)
    figures = run_iip3_post(tmp_path, monkeypatch, capsys)

    assert figures["state_db"] == path
    assert figures.get("trim_code") == code
    assert figures["gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert figures[f"iip3_m{path}_dbm"] == pytest.approx(33.0, abs=0.02)
    assert set(figures) - {"state_db", "trim_code"} == {
        "f1_ghz", "f2_ghz", "pin_dbm", "gain_db", f"im3_m{path}_dbc", f"iip3_m{path}_dbm",
        "iip3_dbm"}


@pytest.mark.parametrize("path, gain_db", [(6, -7.2), (12, -13.2), (18, -19.2), (24, -25.1)])
def test_iip3_prints_one_name_in_every_state(tmp_path, monkeypatch, capsys, path, gain_db):
    # IIP3 set by the lower sideband in one run and by the upper in the
    # next, so a figure taken from the better sideband reads 1 dB high
    low, high = (26.4, 27.4) if path % 12 else (27.4, 26.4)
    two_tone_run(tmp_path, path, 1.0e9, 1.03e9, -15.0, gain_db, low, high)
    figures = run_iip3_post(tmp_path, monkeypatch, capsys)
    assert figures["iip3_dbm"] == pytest.approx(26.4, abs=0.02)
    assert figures["iip3_dbm"] == figures[f"iip3_m{path}_dbm"]


def test_iip3_state_must_match_the_gain(tmp_path):
    # a record labelled -12 dB whose tones came through the -6 dB state
    record = two_tone_run(tmp_path, 12, 1.0e9, 1.03e9, -15.0, -6.9, 30.0, 30.0)
    with pytest.raises(ValueError, match="outside -17 to -9 dB for the -12 dB state"):
        iip3_post.measure_record(record)


def test_iip3_state_must_match_signoff(tmp_path, monkeypatch):
    record = two_tone_run(tmp_path, 12, 1.0e9, 1.03e9, -15.0, -13.0, 30.0, 30.0)
    monkeypatch.setenv("SIGNOFF_C12", "5")
    assert iip3_post.measure_record(record)["code"] == 5
    monkeypatch.setenv("SIGNOFF_PATH", "6")
    with pytest.raises(ValueError, match="the run holds path = 12, but signoff set 6"):
        iip3_post.measure_record(record)
    monkeypatch.setenv("SIGNOFF_PATH", "12")
    monkeypatch.setenv("SIGNOFF_F1", "1.5g")
    with pytest.raises(ValueError, match="f1 = 1e\\+09, but signoff set 1.5g"):
        iip3_post.measure_record(record)


@pytest.mark.parametrize("change, message", [
    (lambda text: None, "state record .* is missing"),
    (lambda text: text.replace("f2 = ", "f2 = ;"), "garbled state line"),
    (lambda text: text.replace("pin_dbm = ", "pin_dbm: "), "garbled state line"),
    (lambda text: text.replace("c12 = 5.0", "c12 = nan"), "garbled state line"),
    (lambda text: "".join(line + "\n" for line in text.splitlines() if "f1" not in line),
     "no value for f1"),
    (lambda text: text + text.splitlines()[0] + "\n", "path is given twice"),
    (lambda text: text.replace("path = 1.2", "path = 1.3"), "path = 13 is not one of"),
    (lambda text: text.replace("c12 = 5.0", "c12 = 5.5"), "c12 = 5.5 is not one of"),
])
def test_iip3_missing_or_garbled_state_fails(tmp_path, change, message):
    record = two_tone_run(tmp_path, 12, 1.0e9, 1.03e9, -15.0, -13.0, 30.0, 30.0)
    state = tmp_path / "iip3_state.txt"
    text = change(state.read_text())
    if text is None:
        state.unlink()
    else:
        state.write_text(text)
    with pytest.raises(ValueError, match=message):
        iip3_post.measure_record(record)


def test_iip3_floor_record_keeps_its_label(tmp_path, monkeypatch, capsys):
    record = two_tone_run(tmp_path, 12, 1.0e9, 1.03e9, -15.0, -13.0, 60.0, 61.0,
                          record="iip3_floor")
    monkeypatch.setattr("sys.argv", ["iip3_post.py", str(record), "floor"])
    iip3_post.main()
    figures = printed(capsys.readouterr().out)
    assert figures["iip3_floor_dbm"] == pytest.approx(60.0, abs=0.02)
    assert figures["state_db"] == 12
    assert "iip3_dbm" not in figures


# Gain of the sweep: flat up to +3 dBm, then 0.12 dB of compression a dB,
# so 1 dB is reached between the +10 and +12 dBm points, at +11.33 dBm
def compression_db(pin_dbm):
    return max(0.0, 0.12 * (pin_dbm - 3.0))


def p1db_sweep(folder, path, frequency, gain_db, state=None, start_s=19.9e-9):
    t = np.arange(start_s, 20e-9 + 2 / frequency + 1e-13, 10e-12)
    for pin in p1db_post.PIN_DBM:
        amplitude = peak_volts(pin + gain_db - compression_db(pin))
        v = (amplitude * np.cos(2 * np.pi * frequency * t + 0.7)
             + 0.05 * amplitude * np.cos(2 * np.pi * 3 * frequency * t)
             + 0.02 * amplitude * np.cos(2 * np.pi * 2 * frequency * t - 0.2))
        write_columns(folder / f"p1db_{pin}.txt", t, v)
    write_state_record(folder / "p1db_state.txt", path=path, **RUN_CODES,
                       freq=frequency if state is None else state)


def run_p1db_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    p1db_post.main()
    return printed(capsys.readouterr().out)


@pytest.mark.parametrize("path, gain_db", [(0, -0.9), (18, -19.2)])
def test_p1db_reads_state_and_tone_of_its_run(tmp_path, monkeypatch, capsys, path, gain_db):
    p1db_sweep(tmp_path, path, 2.0e9, gain_db)
    figures = run_p1db_post(tmp_path, monkeypatch, capsys)

    assert figures["state_db"] == path
    assert figures.get("trim_code") == (8 if path else None)
    assert figures["freq_ghz"] == pytest.approx(2.0)
    assert figures["gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert figures[f"gain_top_m{path}_db"] == pytest.approx(gain_db - compression_db(20),
                                                          abs=0.01)
    assert figures[f"ip1db_m{path}_dbm"] == pytest.approx(10 + 2 * 0.16 / 0.24, abs=0.01)
    # 0.1 dB between the +2 and +4 dBm points: 0.12 dB a dB from +3 dBm
    assert figures[f"ip01db_m{path}_dbm"] == pytest.approx(2 + 2 * 0.1 / 0.12, abs=0.01)


def test_p1db_wrong_tone_or_state_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    # the sweep ran at 2 GHz, its record says half of it
    p1db_sweep(tmp_path, 12, 2.0e9, -13.0, state=1.0e9, start_s=17.9e-9)
    with pytest.raises(ValueError, match="outside"):
        p1db_post.main()

    p1db_sweep(tmp_path, 6, 2.0e9, -13.0)
    with pytest.raises(ValueError, match="for the -6 dB state"):
        p1db_post.main()


def test_p1db_missing_or_garbled_state_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    p1db_sweep(tmp_path, 12, 1.0e9, -13.0)
    state = tmp_path / "p1db_state.txt"
    text = state.read_text()

    state.write_text(text.replace("freq = ", "freq = 1 GHz "))
    with pytest.raises(ValueError, match="garbled state line"):
        p1db_post.main()
    state.write_text(text.replace("freq", "f1"))
    with pytest.raises(ValueError, match="no value for freq"):
        p1db_post.main()
    state.unlink()
    with pytest.raises(ValueError, match="p1db_state.txt is missing"):
        p1db_post.main()

    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        p1db_post.main()


# ---------------------------------------------------------------------------
# sparam_post
# ---------------------------------------------------------------------------

SPARAM_EMF = 2.0
SPARAM_STATES = [(0, 8)] + [(path, code) for path in (6, 12, 18, 24) for code in (0, 8, 15)]


def series_impedance(freq, ohm, henry=0.0, farad=None):
    omega = 2 * np.pi * freq
    impedance = ohm + 1j * omega * henry
    if farad is not None:
        impedance = impedance + 1 / (1j * omega * farad)
    return impedance


def write_state(folder, path, code, freq, impedance):
    """Series impedance between 50-ohm ports, driven by 2 V behind 50 ohm"""
    v_in = SPARAM_EMF * (impedance + 50) / (impedance + 100)
    v_out = SPARAM_EMF * 50 / (impedance + 100)
    write_columns(folder / f"sp_{path}_{code}.txt",
                  freq, v_in.real, v_in.imag, v_out.real, v_out.imag)


def sparam_states(folder, worst, freq=None):
    """Through has 10 ohm and 2 nH, 6/8 a 20 pF series capacitor, the rest flat"""
    freq = np.linspace(0.1e9, 3.0e9, 59) if freq is None else freq
    for index, (path, code) in enumerate(SPARAM_STATES):
        if (path, code) == (0, 8):
            impedance = series_impedance(freq, 10.0, henry=2e-9)
        elif (path, code) == (6, 8):
            impedance = series_impedance(freq, 5.0, farad=20e-12)
        elif (path, code) == worst[0]:
            impedance = series_impedance(freq, 60.0)
        elif (path, code) == worst[1]:
            impedance = series_impedance(freq, 45.0)
        else:
            impedance = series_impedance(freq, 3.0 + index)
        write_state(folder, path, code, freq, impedance)


def return_loss(impedance):
    load = impedance + 50
    return -20 * math.log10(abs((load - 50) / (load + 50)))


@pytest.mark.parametrize("worst", [((6, 0), (24, 15)), ((24, 15), (6, 0))])
def test_sparam_return_and_through_loss(tmp_path, monkeypatch, capsys, worst):
    sparam_states(tmp_path, worst)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sparam_post.main()
    figures = printed(capsys.readouterr().out)

    # Through loss of 10 ohm and 2 nH in series
    assert figures["il_thru_1g_db"] == pytest.approx(
        20 * math.log10(abs(110 + 2j * math.pi * 1e9 * 2e-9) / 100), abs=1e-3)
    assert figures["il_thru_2g5_db"] == pytest.approx(
        20 * math.log10(abs(110 + 2j * math.pi * 2.5e9 * 2e-9) / 100), abs=1e-3)
    assert figures["il_thru_1g_db"] == pytest.approx(0.884, abs=1e-3)

    # Band edges: the inductor is worst at 2.5 GHz, the capacitor at 0.4 GHz
    assert figures["rl_0_c8_db"] == pytest.approx(
        return_loss(series_impedance(2.5e9, 10.0, henry=2e-9)), abs=1e-3)
    assert figures["rl_6_c8_db"] == pytest.approx(
        return_loss(series_impedance(0.4e9, 5.0, farad=20e-12)), abs=1e-3)

    assert figures[f"rl_{worst[0][0]}_c{worst[0][1]}_db"] == pytest.approx(8.519, abs=1e-3)
    assert figures[f"rl_{worst[1][0]}_c{worst[1][1]}_db"] == pytest.approx(10.163, abs=1e-3)
    assert figures["rl_min_db"] == pytest.approx(8.519, abs=1e-3)
    assert len(figures) == len(SPARAM_STATES) + 3


def test_sparam_missing_state_fails(tmp_path, monkeypatch):
    sparam_states(tmp_path, ((6, 0), (24, 15)))
    (tmp_path / "sp_18_15.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="sp_18_15.txt is missing"):
        sparam_post.main()

    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        sparam_post.main()


def test_sparam_garbled_state_fails(tmp_path, monkeypatch):
    sparam_states(tmp_path, ((6, 0), (24, 15)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    freq = np.linspace(0.1e9, 3.0e9, 59)
    write_columns(tmp_path / "sp_12_8.txt", freq, freq, freq, freq)
    with pytest.raises(ValueError, match="sp_12_8.txt: expected 5 columns, got 4"):
        sparam_post.main()

    (tmp_path / "sp_12_8.txt").write_text("1.0e8 0.5 0.0 0.4 0.0\n1.5e8 0.5 nan? 0.4 0.0\n")
    with pytest.raises(ValueError, match="not a row of numbers"):
        sparam_post.main()


def test_sparam_sweep_without_2g5_fails(tmp_path, monkeypatch):
    sparam_states(tmp_path, ((6, 0), (24, 15)), freq=np.linspace(0.1e9, 2.45e9, 48))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="no AC point at 2.5e\\+09 Hz"):
        sparam_post.main()


# ---------------------------------------------------------------------------
# trim_run
# ---------------------------------------------------------------------------

BRANCH_NOMINAL_DB = {"6": 6.0, "12": 12.0, "18": 18.0, "24": 24.0}
LSB_DB = 0.1

# Untrimmed error at 27 C and 1.2 V, and its drift to the check point
UNTRIMMED_DB = {"6": 0.23, "12": -0.41, "18": 0.12, "24": 0.56}
DRIFT_DB = {"6": 0.05, "12": -0.30, "18": 0.10, "24": 0.02}
CHOSEN = {"6": 10, "12": 4, "18": 9, "24": 14}


def s21_lines(through, offset_db):
    lines = [f"s21_thru = {through.real:.6e},{through.imag:.6e}"]
    for branch, nominal in BRANCH_NOMINAL_DB.items():
        for code in range(16):
            step = nominal + offset_db[branch] - LSB_DB * (code - 8)
            value = through * 10 ** (-step / 20) * np.exp(-0.3j * code / 16)
            lines.append(f"s21_b{branch}_c{code} = {value.real:.6e},{value.imag:.6e}")
    return lines


def trim_log(sign=1.0):
    untrimmed = {branch: sign * value for branch, value in UNTRIMMED_DB.items()}
    checked = {branch: untrimmed[branch] + sign * DRIFT_DB[branch] for branch in untrimmed}
    lines = ["Circuit: * eldstep trim search", "pass trim",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += s21_lines(1.86 * np.exp(-0.21j), untrimmed)
    lines += ["pass check", "No. of Data Rows : 1"]
    lines += s21_lines(1.80 * np.exp(-0.25j), checked)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_trim_codes_and_step_errors(capsys, sign):
    rows = trim_run.step_errors(*trim_run.read_passes(trim_log(sign)))
    trim_run.report(rows)
    figures = printed(capsys.readouterr().out)

    codes = CHOSEN if sign > 0 else {branch: 16 - code for branch, code in CHOSEN.items()}
    for branch in BRANCH_NOMINAL_DB:
        residual = sign * UNTRIMMED_DB[branch] - LSB_DB * (codes[branch] - 8)
        assert figures[f"code_{branch}"] == codes[branch]
        assert figures[f"error_{branch}_db"] == pytest.approx(
            residual + sign * DRIFT_DB[branch], abs=2e-4)
        assert figures[f"untrimmed_{branch}_db"] == pytest.approx(
            sign * (UNTRIMMED_DB[branch] + DRIFT_DB[branch]), abs=2e-4)
    assert figures["step_error_db"] == pytest.approx(0.31, abs=2e-4)
    assert figures["untrimmed_error_db"] == pytest.approx(0.71, abs=2e-4)


@pytest.mark.parametrize("errors, raws", [((0.3, -0.1), (-0.2, 0.6)),
                                          ((-0.1, 0.3), (0.6, -0.2)),
                                          ((-0.3, 0.1), (0.2, -0.6))])
def test_trim_worst_errors_either_order(errors, raws):
    rows = [("6", 8, errors[0], raws[0]), ("12", 8, errors[1], raws[1])]
    assert trim_run.worst_errors(rows) == pytest.approx((0.3, 0.6))


def test_trim_garbled_or_short_log_fails():
    log = trim_log()
    with pytest.raises(ValueError, match="garbled S21 line"):
        trim_run.read_passes(log.replace("s21_b12_c7 = ", "s21_b12_c7 = ;", 1))
    with pytest.raises(ValueError, match="no check pass"):
        trim_run.read_passes(log.split("pass check")[0])

    check = log.rindex("s21_b24_c15")
    with pytest.raises(ValueError, match=r"branch b24 lacks codes \[15\]"):
        trim_run.read_passes(log[:check])


def test_trim_drive_lines_set_code_bits():
    lines = trim_run.drive_lines(12, {"6": 8, "12": 5, "18": 8, "24": 8}, 1.2)
    assert "alter VEN12 dc=1.2" in lines
    assert "alter VEN0 dc=0" in lines
    assert [line for line in lines if line.startswith("alter VTG12_")] == [
        "alter VTG12_0 dc=1.2", "alter VTG12_1 dc=0",
        "alter VTG12_2 dc=1.2", "alter VTG12_3 dc=0"]
    assert "alter VTG6_3 dc=0" in lines


def test_trim_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR is not set"):
        trim_run.main()


# ---------------------------------------------------------------------------
# eldstep_t: the same posts on the T variant's records
# ---------------------------------------------------------------------------

sparam_t_post = load("t/sparam_post")

# Trim codes of a T run, c12 moved off the middle code
T_RUN_CODES = {"c3": 8, "c6": 9, "c9": 8, "c12": 5, "c15": 8, "c18": 7, "c21": 11}


def t_record(destination, path, **values):
    write_state_record(destination, variant_t=1, path=path, **T_RUN_CODES, **values)


def t_two_tone_run(folder, path, gain_db, iip3_dbm):
    record = two_tone_run(folder, path, 1.0e9, 1.03e9, -15.0, gain_db, iip3_dbm, iip3_dbm + 1)
    t_record(folder / "iip3_state.txt", path, f1=1.0e9, f2=1.03e9, pin_dbm=-15.0)
    return record


@pytest.mark.parametrize("path, code, gain_db", [(12, 5, -12.8), (21, 11, -21.9),
                                                 (3, 8, -3.7), (0, None, -0.8)])
def test_iip3_names_t_figures_by_state(tmp_path, monkeypatch, capsys, path, code, gain_db):
    t_two_tone_run(tmp_path, path, gain_db, 27.0)
    figures = run_iip3_post(tmp_path, monkeypatch, capsys)

    assert figures["state_db"] == path
    assert figures.get("trim_code") == code
    assert figures["gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert figures[f"iip3_t{path}_dbm"] == pytest.approx(27.0, abs=0.02)
    assert figures[f"im3_t{path}_dbc"] == pytest.approx(-2 * (27.0 + 15.0), abs=0.02)
    assert not any(name.startswith(("iip3_m", "im3_m")) for name in figures)


def test_iip3_t_state_must_be_a_t_state(tmp_path):
    # 9 dB is a T state, never a Pi state, and 24 dB the other way round
    record = t_two_tone_run(tmp_path, 9, -9.8, 30.0)
    assert iip3_post.measure_record(record)["label"] == "t9"
    two_tone_run(tmp_path, 9, 1.0e9, 1.03e9, -15.0, -9.8, 30.0, 30.0)
    with pytest.raises(ValueError, match="path = 9 is not one of 0, 6, 12, 18, 24"):
        iip3_post.measure_record(record)

    record = two_tone_run(tmp_path, 24, 1.0e9, 1.03e9, -15.0, -24.8, 30.0, 30.0)
    assert iip3_post.measure_record(record)["label"] == "m24"
    t_two_tone_run(tmp_path, 24, -24.8, 30.0)
    with pytest.raises(ValueError, match="path = 24 is not one of 0, 3, 6, 9, 12, 15, 18, 21"):
        iip3_post.measure_record(record)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("variant_t = 1.0", "variant_t = 0.5"), "neither 0 nor 1"),
    (lambda text: text.replace("variant_t = 1.0", "variant_t = x"), "garbled state line"),
    (lambda text: "".join(line + "\n" for line in text.splitlines() if "c21" not in line),
     "no value for c21"),
])
def test_iip3_t_garbled_record_fails(tmp_path, change, message):
    record = t_two_tone_run(tmp_path, 12, -12.8, 30.0)
    state = tmp_path / "iip3_state.txt"
    state.write_text(change(state.read_text()))
    with pytest.raises(ValueError, match=message):
        iip3_post.measure_record(record)


def test_p1db_names_t_figures(tmp_path, monkeypatch, capsys):
    p1db_sweep(tmp_path, 12, 1.0e9, -12.8)
    t_record(tmp_path / "p1db_state.txt", 12, freq=1.0e9)
    figures = run_p1db_post(tmp_path, monkeypatch, capsys)

    assert figures["state_db"] == 12
    assert figures["trim_code"] == 5
    assert figures["gain_db"] == pytest.approx(-12.8, abs=0.01)
    assert figures["gain_top_t12_db"] == pytest.approx(-12.8 - compression_db(20), abs=0.01)
    assert figures["ip1db_t12_dbm"] == pytest.approx(10 + 2 * 0.16 / 0.24, abs=0.01)
    assert not any("m12" in name for name in figures)

    t_record(tmp_path / "p1db_state.txt", 21, freq=1.0e9)
    with pytest.raises(ValueError, match="for the -21 dB state"):
        p1db_post.main()


T_SPARAM_STATES = [(0, 8)] + [(path, code) for path in range(3, 22, 3) for code in (0, 8, 15)]


def sparam_t_states(folder, worst):
    """Through has 10 ohm and 2 nH, two states a mismatch, the rest flat"""
    freq = np.linspace(0.1e9, 3.0e9, 59)
    for index, (path, code) in enumerate(T_SPARAM_STATES):
        if (path, code) == (0, 8):
            impedance = series_impedance(freq, 10.0, henry=2e-9)
        elif (path, code) == worst[0]:
            impedance = series_impedance(freq, 60.0)
        elif (path, code) == worst[1]:
            impedance = series_impedance(freq, 45.0)
        else:
            impedance = series_impedance(freq, 2.0 + index)
        write_state(folder, path, code, freq, impedance)


@pytest.mark.parametrize("worst", [((3, 0), (21, 15)), ((21, 15), (3, 0))])
def test_sparam_t_every_state_and_code(tmp_path, monkeypatch, capsys, worst):
    sparam_t_states(tmp_path, worst)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sparam_t_post.main()
    figures = printed(capsys.readouterr().out)

    assert sparam_t_post.STATES == T_SPARAM_STATES
    assert figures["il_thru_2g5_db"] == pytest.approx(
        20 * math.log10(abs(110 + 2j * math.pi * 2.5e9 * 2e-9) / 100), abs=1e-3)
    assert figures[f"rl_{worst[0][0]}_c{worst[0][1]}_db"] == pytest.approx(8.519, abs=1e-3)
    assert figures[f"rl_{worst[1][0]}_c{worst[1][1]}_db"] == pytest.approx(10.163, abs=1e-3)
    assert figures["rl_min_db"] == pytest.approx(8.519, abs=1e-3)
    assert len(figures) == len(T_SPARAM_STATES) + 3


def test_sparam_t_missing_state_fails(tmp_path, monkeypatch):
    sparam_t_states(tmp_path, ((3, 0), (21, 15)))
    (tmp_path / "sp_9_15.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="sp_9_15.txt is missing"):
        sparam_t_post.main()

    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        sparam_t_post.main()
