# ---------------------------------------------------------------------------
# crossings_table.py  crossing tables of the datasheet from signoff's runs
# ---------------------------------------------------------------------------
import csv
import hashlib
import re
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "crossings/eldstep_crossings.toml"
MISMATCH_CORNERS = ("tt", "slow_cold")
REQUIRED = ("function", "step_error", "step_error_untrimmed", "iip3_m12", "iip3_m12_stretch",
            "return_loss", "through_il", "settling", "iddq", "ip1db_m12", "recovery_through")
BEGIN = ".. begin: written by crossings/crossings_table.py, do not edit by hand"
END = ".. end: written by crossings/crossings_table.py"
COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

def load(path):
    """own corners of the file, and the spec rows of it and its includes"""
    data = tomllib.loads(path.read_text())
    includes = data.get("include", [])
    rows = []
    for name in [includes] if isinstance(includes, str) else includes:
        rows += load(ROOT / name)[1]
    return data.get("corner", []), rows + data.get("spec", [])


def row_names(rows):
    """row name of each about text, which is how table.md names a row"""
    names = {}
    for row in rows:
        about = row.get("about", row["name"])
        if about in names:
            raise ValueError(f"rows {names[about]} and {row['name']} share their about text")
        names[about] = row["name"]
    return names


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def read_table(path, names):
    """rows of signoff's spec/table.md, by row name"""
    lines = path.read_text().splitlines()
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip("|").split("|")] != list(COLUMNS):
        raise ValueError(f"{path}: not a sign-off table")
    table = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: unparsed line")
        entry = dict(zip(COLUMNS, cells))
        if entry["Row"] not in names:
            raise ValueError(f"{path}:{number}: no row of the configuration reads {entry['Row']!r}")
        table[names[entry["Row"]]] = entry
    return table


def read_values(path):
    """points of each row and the netlists behind them, from spec/values.csv"""
    points, netlists = {}, set()
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            if None in record.values() or None in record:
                raise ValueError(f"{path}: garbled record {record}")
            points.setdefault(record["row"], []).append(record["where"])
            netlists.add(record["netlist"])
    return points, netlists


def read_run(folder, names):
    spec = folder / "spec"
    for name in ("table.md", "values.csv"):
        if not (spec / name).is_file():
            raise FileNotFoundError(f"{spec / name} is missing")
    return read_table(spec / "table.md", names), *read_values(spec / "values.csv")


def netlist_digests(folder):
    """digest of each cell netlist that a run simulated"""
    files = sorted((folder / "netlists").glob("*.spice"))
    if not files:
        raise FileNotFoundError(f"{folder / 'netlists'} holds no netlist")
    return {path.name: hashlib.sha256(path.read_bytes()).hexdigest() for path in files}


# ---------------------------------------------------------------------------
# Text
# ---------------------------------------------------------------------------

def point(where):
    """'corner temp=85.0 vdd=1.08 sample 3' as '85 C, 1.08 V, sample 3'"""
    words = []
    for match in re.finditer(r"(temp|vdd)=(\S+)|sample (\d+)", where):
        if match.group(1) == "temp":
            words.append(f"{float(match.group(2)):g} C")
        elif match.group(1) == "vdd":
            words.append(f"{float(match.group(2)):g} V")
        else:
            words.append(f"sample {match.group(3)}")
    return ", ".join(words)


def status(entry):
    text = entry["Status"]
    short = text.split(" on the ")[0]
    return short + " (stretch)" if "(stretch)" in text and "(stretch)" not in short else short


def list_table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def corner_table(corners):
    body = [[f"``{c['name']}``", c["process"], c.get("res", ""), c.get("cap", ""),
             f"{c['temp']:g}", f"{c['vdd']:g}"] for c in corners]
    return list_table(["Crossing", "MOS", "Resistors", "Capacitors", "Temperature (C)", "Supply (V)"], body)


def crossing_table(corners, runs, order):
    body = []
    for name in [name for name in order if name in REQUIRED]:
        first = next((run[0][name] for run in runs.values() if name in run[0]), None)
        if first is None:
            body.append([f"``{name}``", "", ""] + ["no figure"] * len(corners))
            continue
        cells = [f"``{name}``", first["Limit"], first["Unit"]]
        for corner in corners:
            table, points, _ = runs[corner["name"]]
            if name not in table:
                cells.append("no figure")
                continue
            entry = table[name]
            several = len(points.get(name, [])) > 1
            if several and entry["Limit"] == "no limit":
                # a row with no limit has no worst point, so its range is given
                text = f"{entry['Least']} to {entry['Greatest']} {status(entry)}"
            elif several:
                text = f"{entry['Worst']} {status(entry)} at {point(entry['Where'])}"
            else:
                text = f"{entry['Worst']} {status(entry)}".strip()
            cells.append(text)
        body.append(cells)
    header = ["Row", "Limit", "Unit"] + [f"``{c['name']}``" for c in corners]
    return list_table(header, body)


def mismatch_table(runs, order):
    body = []
    for corner, (table, points, _) in runs.items():
        for name in order:
            sampled = [where for where in points.get(name, []) if "sample" in where]
            if name in table and sampled:
                entry = table[name]
                worst = "" if entry["Limit"] == "no limit" else f"{entry['Worst']} at {point(entry['Where'])}"
                body.append([f"``{name}``", f"``{corner}``", str(len(sampled)), entry["Limit"],
                             worst, entry["Least"],
                             entry["Greatest"], entry["Unit"], status(entry)])
    header = ["Row", "Corner", "Samples", "Limit", "Worst", "Least", "Greatest", "Unit", "Status"]
    return list_table(header, body)


def tree_text(folder):
    lines = (folder / "tree.txt").read_text().splitlines()
    if not lines or not re.fullmatch(r"[0-9a-f]{7,40}", lines[0]):
        raise ValueError(f"{folder / 'tree.txt'} holds no commit")
    changed = [line[3:] for line in lines[1:] if line.strip()]
    text = f"The run started at commit {lines[0]}"
    if changed:
        return text + (", and the working tree held uncommitted changes to "
                       + ", ".join(f"``{path}``" for path in changed) + ".")
    return text + ", with a clean working tree."


def sameness_text(folders):
    """whether the runs that simulated a cell all simulated the same netlist of it"""
    digests = {folder.name: netlist_digests(folder) for folder in folders}
    cells = sorted({cell for table in digests.values() for cell in table})
    differing = [cell for cell in cells
                 if len({table[cell] for table in digests.values() if cell in table}) > 1]
    partial = [cell for cell in cells if any(cell not in table for table in digests.values())]
    text = []
    if differing:
        text.append("The runs did not all simulate the same netlists of "
                    + ", ".join(f"``{cell}``" for cell in differing)
                    + ", which changed in the working tree while they ran.")
    else:
        text.append("Every run that simulated a cell simulated the same netlist of it.")
    if partial:
        text.append("Only some runs simulated "
                    + ", ".join(f"``{cell}``" for cell in partial)
                    + ", because their benches need them.")
    return " ".join(text)


def netlist_text(netlists, folder):
    if not netlists:
        raise ValueError("the runs hold no figure")
    files = sorted((folder / "netlists").glob("*.spice"))
    if not files:
        raise FileNotFoundError(f"{folder / 'netlists'} holds no netlist")
    schematic = [p.name.split(".")[0] for p in files if p.name.endswith(".schematic.spice")]
    drawn = [p.name.split(".")[0] for p in files if not p.name.endswith(".schematic.spice")]
    text = ""
    if drawn:
        text = ("The runs simulated the extraction of " + ", ".join(f"``{c}``" for c in drawn)
                + " and the schematics of " + ", ".join(f"``{c}``" for c in schematic)
                + " (the netlists folder of each run).")
    else:
        text = "Every cell was simulated as its schematic (the netlists folder of each run)."
    return text + " Sign-off's netlist column of spec/values.csv reads " + ", ".join(sorted(netlists)) + "."


def generated(folder, corners, rows):
    names = row_names(rows)
    order = [row["name"] for row in rows]
    runs = {c["name"]: read_run(folder / c["name"], names) for c in corners}
    mismatch = {corner: read_run(folder / f"mismatch_{corner}", names) for corner in MISMATCH_CORNERS}
    netlists = set().union(*(run[2] for run in list(runs.values()) + list(mismatch.values())))
    missing = [f"{name} at {corner}" for corner, run in runs.items()
               for name in REQUIRED if name not in run[0]]

    folders = [folder / c["name"] for c in corners] + [folder / f"mismatch_{c}" for c in MISMATCH_CORNERS]
    run = (f"The figures below were made by ``make crossings``, which runs ``signoff sim`` on "
           f"``{CONFIG.relative_to(ROOT)}`` into ``{folder}``. {tree_text(folder)} "
           f"{netlist_text(netlists, folders[0])} {sameness_text(folders)}")
    lines = [BEGIN, "",
             "2. Run", "======", "",
             *textwrap.wrap(run, 79, break_on_hyphens=False), "",
             "The crossings are defined as follows.", "",
             *corner_table(corners), "",
             "3. Figures at the crossings", "===========================", "",
             "The table below gives each row's worst figure at each crossing with sign-off's",
             "verdict on it. Where a bench ran at several points of a crossing, the point of the",
             "worst figure follows it, and a row with no limit gives the range of its figures.",
             "The runs also judge the rows that repeat these figures",
             "(``function_tt`` and the rows pinned to one supply), which are left out here and",
             "stand in each run folder's spec/table.md.", "",
             *crossing_table(corners, runs, order), "",
             "4. IIP3 mismatch run", "====================", "",
             "The fixed-seed mismatch run of the two-tone bench was made at the typical and the",
             "slow cold corner, with the same seeds at both.", "",
             *mismatch_table(mismatch, order), "",
             END]
    return lines, missing


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: crossings_table.py RUN_FOLDER DOCUMENT")
    folder, document = Path(sys.argv[1]), Path(sys.argv[2])
    corners, rows = load(CONFIG)
    lines, missing = generated(folder, corners, rows)

    text = document.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise SystemExit(f"{document} has no single generated region")
    head, rest = text.split(BEGIN)
    tail = rest.split(END)[1]
    document.write_text(head + "\n".join(lines) + tail)

    if missing:
        raise SystemExit("no figure for " + ", ".join(missing))


if __name__ == "__main__":
    main()
