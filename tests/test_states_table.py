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


def write_run(runs, bench, state, corner, figures, log=LOG):
    name = states_table.run_name(bench, state, corner)
    (runs / f"{name}.log").write_text(log)
    folder = runs / name / "spec" / bench / f"{corner}_path_{state}.0"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))


def iip3_figures(state, corner_index):
    figures = {"state_db": state, "f1_ghz": 1, "f2_ghz": 1.03, "pin_dbm": -15,
               "gain_db": -state - 1.25 - 0.01 * corner_index,
               f"iip3_m{state}_dbm": 30 + state / 10 + corner_index}
    if state:
        figures["trim_code"] = 8
    return figures


def p1db_figures(state, corner_index):
    figures = {"state_db": state, "freq_ghz": 1, "gain_db": -state - 1.25,
               f"ip1db_m{state}_dbm": 10 + state / 100 - corner_index}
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
    return tmp_path


def table_rows(text, title):
    lines = text.splitlines()
    start = lines.index(title) + 3
    return {line[:10].strip(): line[10:].split() for line in lines[start:start + 5]}


def test_every_state_at_every_corner(runs, tmp_path):
    output = tmp_path / "states_table.txt"
    assert states_table.main(["--runs", str(runs), "--output", str(output)]) == 0
    text = output.read_text()
    assert "commit: abc1234 (clean working tree)" in text
    assert "two tones of -15 dBm at 1.00 and 1.03 GHz" in text

    iip3 = table_rows(text, "2. Two-tone IIP3 in dBm")
    assert iip3["through"] == ["30.00", "31.00", "32.00", "33.00"]
    assert iip3["-18 dB"] == ["31.80", "32.80", "33.80", "34.80"]
    p1db = table_rows(text, "3. Input 1 dB compression point in dBm")
    assert p1db["-24 dB"] == ["10.24", "9.24", "8.24", "7.24"]
    gain = table_rows(text, "1. Gain at f1 in dB, from the iip3 runs")
    assert gain["-6 dB"][0] == "-7.250"
    assert "All 40 runs gave their figures." in text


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
    iip3 = table_rows(text, "2. Two-tone IIP3 in dBm")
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
