# ---------------------------------------------------------------------------
# test_characteristics.py  results tables from a sign-off run
# ---------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import characteristics


def write_run(folder, items, values):
    folder.mkdir(parents=True)
    report = {"verdict": "OPEN", "checks": {"spec": {"items": items}}}
    (folder / "report.json").write_text(json.dumps(report))
    (folder / "spec").mkdir()
    lines = ["row,where,value,unit,netlist"] + [f"{r},{w},{v},dB,schematic" for r, w, v in values]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


ROW_MIN = {"name": "iip3_m12", "min": 20, "unit": "dBm"}
ROW_STRETCH = {"name": "ip1db_m12", "min": 0, "unit": "dBm", "stretch": True}
ROW_REPORTED = {"name": "step_error_untrimmed", "stretch": True, "unit": "dB"}


def test_worst_and_typical_from_the_report(tmp_path):
    item = {"name": "iip3_m12", "status": "pass",
            "text": "28.83 dBm (at least 20) at slow_cold; 3 values from 28.83 to 32.75"}
    write_run(tmp_path / "run", [item], [("iip3_m12", "tt", 32.75), ("iip3_m12", "slow_cold", 28.83)])
    _, items, table = characteristics.read_run(tmp_path / "run")
    assert characteristics.figures_of(ROW_MIN, items, table) == (32.75, 28.83, "slow_cold", "met")


@pytest.mark.parametrize("order", [1, -1])
def test_stretch_row_takes_its_worst_in_either_order(tmp_path, order):
    values = [("ip1db_m12", "tt", 11.5), ("ip1db_m12", "fast_hot", -0.2)][::order]
    write_run(tmp_path / "run", [], values)
    _, items, table = characteristics.read_run(tmp_path / "run")
    assert characteristics.figures_of(ROW_STRETCH, items, table) == (11.5, -0.2, "fast_hot", "stretch, missed")


def test_reported_row_gives_its_range(tmp_path):
    write_run(tmp_path / "run", [], [("step_error_untrimmed", "tt", 0.09), ("step_error_untrimmed", "fast_hot", 0.19)])
    _, items, table = characteristics.read_run(tmp_path / "run")
    assert characteristics.figures_of(ROW_REPORTED, items, table) == (0.09, "0.09 to 0.19", "", "reported")


def test_missed_row(tmp_path):
    item = {"name": "iip3_m12", "status": "fail", "text": "18.2 dBm (at least 20) at slow_cold"}
    write_run(tmp_path / "run", [item], [("iip3_m12", "slow_cold", 18.2)])
    _, items, table = characteristics.read_run(tmp_path / "run")
    assert characteristics.figures_of(ROW_MIN, items, table)[3] == "missed"


def test_missing_report_fails(tmp_path):
    (tmp_path / "run").mkdir()
    with pytest.raises(SystemExit, match="no"):
        characteristics.read_run(tmp_path / "run")


def test_variant_rows_come_from_its_own_configuration(tmp_path):
    item = {"name": "iip3_t12", "status": "pass",
            "text": "27.2 dBm (at least 20) at slow_hot; 4 values from 27.2 to 32.0"}
    write_run(tmp_path / "run" / "eldstep_t", [item],
              [("iip3_t12", "tt", 32.0), ("iip3_t12", "slow_hot", 27.2)])
    lines = characteristics.rows_of_run(tmp_path / "run", variant=True)
    row = next(line for line in lines if line["name"] == "iip3_t12")
    assert (row["typical"], row["worst"], row["where"], row["status"]) == ("32", "27.2", "slow_hot", "met")
    assert row["source"] == "schematic, estimated wire loads"
    assert not any(line["name"] == "iip3_m12" for line in lines)
