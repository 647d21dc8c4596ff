# ---------------------------------------------------------------------------
# test_states_table.py  Table of every state from make states runs
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

DOC = Path(__file__).resolve().parent.parent / "doc"
spec = importlib.util.spec_from_file_location("states_table", DOC / "states_table.py")
states_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(states_table)

LOG = ("iip3 tt: ...\n"
       "Not a sign-off. Schematic of selector_in, selector_out, gate_drv; runs in build/states/x/spec\n"
       "signoff exit status 1\n")


def write_run(runs, kind, state, corner, figures, log=LOG):
    name = states_table.run_name(kind, state, corner)
    (runs / f"{name}.log").write_text(log)
    bench = states_table.RUNS[kind][0]
    folder = runs / name / "spec" / bench / f"{corner}_path_{state}.0"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))


def iip3_figures(state, corner_index, f1=1, f2=1.03, shift=0.0):
    figures = {"state_db": state, "f1_ghz": f1, "f2_ghz": f2, "pin_dbm": -15,
               "gain_db": -state - 1.25 - 0.01 * corner_index,
               f"iip3_m{state}_dbm": 30 + state / 10 + corner_index + shift}
    if state:
        figures["trim_code"] = 8
    return figures


def p1db_figures(state, corner_index):
    figures = {"state_db": state, "freq_ghz": 1, "gain_db": -state - 1.25,
               f"ip1db_m{state}_dbm": 10 + state / 100 - corner_index,
               f"ip01db_m{state}_dbm": 3 + state / 100 - corner_index}
    if state:
        figures["trim_code"] = 8
    return figures


@pytest.fixture
def runs(tmp_path):
    (tmp_path / "tree.txt").write_text("abc1234\n")
    for index, corner in enumerate(states_table.CORNERS):
        for state in states_table.STATES:
            write_run(tmp_path, "iip3", state, corner, iip3_figures(state, index))
            write_run(tmp_path, "p1db", state, corner, p1db_figures(state, index))
            write_run(tmp_path, "iip3_2g4", state, corner,
                      iip3_figures(state, index, f1=2.4, f2=2.43, shift=-1.5))
    return tmp_path


def table_rows(text, title):
    lines = text.splitlines()
    header = next(number for number in range(lines.index(title), len(lines))
                  if lines[number].lstrip().startswith("state"))
    start = header + 1
    rows = {line[:10].strip(): line[10:].split() for line in lines[start:start + 5]}
    assert len(rows) == 5, f"no table under {title!r}"
    return rows


def test_every_state_at_every_corner(runs, tmp_path):
    output = tmp_path / "states_table.txt"
    assert states_table.main(["--runs", str(runs), "--output", str(output)]) == 0
    text = output.read_text()
    assert "commit: abc1234 (clean working tree)" in text
    assert "two tones of -15 dBm at 1.00 and 1.03 GHz" in text
    assert "two tones of -15 dBm at 2.40 and 2.43 GHz" in text

    iip3 = table_rows(text, IIP3_TITLE)
    assert iip3["through"] == ["30.00", "31.00", "32.00", "33.00", "met"]
    assert iip3["-18 dB"] == ["31.80", "32.80", "33.80", "34.80", "met"]
    p1db = table_rows(text, "3. Input 1 dB compression point in dBm")
    assert p1db["-24 dB"] == ["10.24", "9.24", "8.24", "7.24"]
    p01db = table_rows(text, "4. Input 0.1 dB compression point in dBm, from the same sweeps")
    assert p01db["-24 dB"] == ["3.24", "2.24", "1.24", "0.24"]
    high = table_rows(text, "5. Two-tone IIP3 in dBm at 2.40 and 2.43 GHz")
    assert high["-6 dB"] == ["29.10", "30.10", "31.10", "32.10"]
    gain = table_rows(text, "1. Gain at f1 in dB, from the iip3 runs at 1 GHz")
    assert gain["-6 dB"][0] == "-7.250"
    assert "All 60 runs gave their figures." in text


IIP3_TITLE = ("2. Two-tone IIP3 in dBm at 1.00 and 1.03 GHz. The goal column holds each state")


@pytest.mark.parametrize("low_corner", ["tt", "slow_hot"])
def test_goal_is_missed_by_one_corner(runs, tmp_path, low_corner):
    # one corner 0.01 dB under +28 dBm, at either end of the row, misses the
    # goal for that state alone; a state exactly at +28 dBm meets it
    index = states_table.CORNERS.index(low_corner)
    for state, value in ((24, 27.99), (18, 28.0)):
        figures = iip3_figures(state, index)
        figures[f"iip3_m{state}_dbm"] = value
        run = runs / states_table.run_name("iip3", state, low_corner)
        for item in sorted(run.rglob("*"), reverse=True):
            item.unlink() if item.is_file() else item.rmdir()
        run.rmdir()
        write_run(runs, "iip3", state, low_corner, figures)
    output = tmp_path / "out.txt"
    assert states_table.main(["--runs", str(runs), "--output", str(output)]) == 0
    iip3 = table_rows(output.read_text(), IIP3_TITLE)
    assert iip3["-24 dB"][-1] == "missed"
    assert iip3["-18 dB"][-1] == "met"
    assert iip3["-12 dB"][-1] == "met"


def test_goal_mark_of_a_state_with_a_failed_run():
    found = {("iip3", 6, corner): {"iip3_m6_dbm": 30.0} for corner in states_table.CORNERS[1:]}
    assert states_table.goal_mark(found, "iip3", "iip3_m{state}_dbm", 6, 28.0) == "unknown"
    found["iip3", 6, states_table.CORNERS[2]] = {"iip3_m6_dbm": 20.0}
    assert states_table.goal_mark(found, "iip3", "iip3_m{state}_dbm", 6, 28.0) == "missed"


def test_tones_that_did_not_move_fail_the_run(runs, tmp_path):
    # a 2.4 GHz run that read back the default 1 GHz tones, and a 1 GHz run
    # that ran at 2.4 GHz
    post = runs / "iip3_2g4_m12_slow_cold" / "spec" / "iip3" / "slow_cold_path_12.0" / "post.log"
    post.write_text(post.read_text().replace("f1_ghz = 2.4", "f1_ghz = 1")
                    .replace("f2_ghz = 2.43", "f2_ghz = 1.03"))
    post = runs / "iip3_m6_tt" / "spec" / "iip3" / "tt_path_6.0" / "post.log"
    post.write_text(post.read_text().replace("f1_ghz = 1\n", "f1_ghz = 2.4\n"))
    output = tmp_path / "out.txt"
    assert states_table.main(["--runs", str(runs), "--output", str(output)]) == 1
    text = output.read_text()
    assert table_rows(text, "5. Two-tone IIP3 in dBm at 2.40 and 2.43 GHz")["-12 dB"][1] == "failed"
    assert table_rows(text, IIP3_TITLE)["-6 dB"][0] == "failed"
    assert "iip3_2g4_m12_slow_cold: ran tones at 1.0 and 1.03 GHz, not 2.40 and 2.43" in text
    assert "iip3_m6_tt: ran tones at 2.4 and 1.03 GHz, not 1.00 and 1.03" in text


def test_missing_compression_point_fails_the_run(runs, tmp_path):
    post = runs / "p1db_m18_fast_hot" / "spec" / "p1db" / "fast_hot_path_18.0" / "post.log"
    post.write_text("".join(line + "\n" for line in post.read_text().splitlines()
                            if not line.startswith("ip01db")))
    output = tmp_path / "out.txt"
    assert states_table.main(["--runs", str(runs), "--output", str(output)]) == 1
    text = output.read_text()
    assert table_rows(text, "4. Input 0.1 dB compression point in dBm, from the same sweeps"
                      )["-18 dB"][2] == "failed"
    assert "p1db_m18_fast_hot: no ip01db_m18_dbm" in text


def test_failed_runs_are_marked_failed(runs, tmp_path):
    # no post output, a garbled figure, the wrong state, and a run that
    # never started
    post = runs / "iip3_m6_fast_hot" / "spec" / "iip3" / "fast_hot_path_6.0" / "post.log"
    post.unlink()
    post = runs / "p1db_m0_slow_hot" / "spec" / "p1db" / "slow_hot_path_0.0" / "post.log"
    post.write_text(post.read_text().replace("ip1db_m0_dbm = ", "ip1db_m0_dbm = x"))
    post = runs / "iip3_m18_tt" / "spec" / "iip3" / "tt_path_18.0" / "post.log"
    post.write_text(post.read_text().replace("state_db = 18", "state_db = 12"))
    (runs / "p1db_m24_slow_cold.log").unlink()

    output = tmp_path / "states_table.txt"
    assert states_table.main(["--runs", str(runs), "--output", str(output)]) == 1
    text = output.read_text()
    iip3 = table_rows(text, IIP3_TITLE)
    assert iip3["-6 dB"][2] == "failed"
    assert iip3["-18 dB"][0] == "failed"
    p1db = table_rows(text, "3. Input 1 dB compression point in dBm")
    assert p1db["through"][3] == "failed"
    assert p1db["-24 dB"][1] == "failed"
    assert "iip3_m6_fast_hot: 0 post outputs, expected 1" in text
    assert "p1db_m0_slow_hot: post.log:" in text and "unparsed line" in text
    assert "iip3_m18_tt: ran the -12 dB state" in text
    assert "p1db_m24_slow_cold: no log" in text


def test_missing_tree_record_fails(runs, tmp_path):
    (runs / "tree.txt").unlink()
    with pytest.raises(SystemExit, match="tree.txt is missing"):
        states_table.main(["--runs", str(runs), "--output", str(tmp_path / "out.txt")])


def test_corners_come_from_the_locked_limits(tmp_path, capsys):
    assert states_table.CORNERS == ("tt", "slow_cold", "fast_hot", "slow_hot")
    assert states_table.main(["--corners"]) == 0
    assert capsys.readouterr().out == "tt slow_cold fast_hot slow_hot\n"

    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "models"\n')
    with pytest.raises(SystemExit, match="holds no named corners"):
        states_table.locked_corners(limits)
