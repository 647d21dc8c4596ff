# ---------------------------------------------------------------------------
# characteristics.py  results tables from one sign-off run
# ---------------------------------------------------------------------------
import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("eldstep", "eldstep_core")
NOMINAL = ("tt", "tt temp=27 vdd=1.2", "tt temp=27.0 vdd=1.2")
WORST = re.compile(r"^([-+0-9.eE]+)\s*\S*\s*\((?:at most|at least)[^)]*\)\s+at\s+([^;]+)")
RST_BEGIN, RST_END = ".. begin characteristics", ".. end characteristics"
MD_BEGIN, MD_END = "<!-- begin results -->", "<!-- end results -->"

# The T variant: its own configuration, document and README section
VARIANT_CONFIGS = ("eldstep_t",)
VARIANT_RST_BEGIN, VARIANT_RST_END = ".. begin variant results", ".. end variant results"
VARIANT_MD_BEGIN, VARIANT_MD_END = "<!-- begin variant results -->", "<!-- end variant results -->"


# ---------------------------------------------------------------------------
# Rows and figures
# ---------------------------------------------------------------------------

def load_rows(config, folder="signoff"):
    """Every [[spec]] row of a configuration and of the files it includes, in order."""
    rows, seen = [], set()

    def read(path):
        data = tomllib.loads((ROOT / path).read_text())
        for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
            read(include)
        for row in data.get("spec", []):
            if row["name"] not in seen:
                seen.add(row["name"])
                rows.append(row)

    read(f"{folder}/{config}.toml")
    return rows


def source_of(name, variant=False):
    if variant and name == "iddq":
        return "schematic, decoder cells"
    if variant and not name.startswith(("decoder", "flow")):
        return "schematic, estimated wire loads"
    if name.startswith("model"):
        return "model against transistors"
    if name.startswith("decoder"):
        return "decoder RTL in Icarus"
    if name.startswith("flow"):
        return "routed decoder"
    if name.startswith("core_"):
        return "extracted core"
    if name == "iddq":
        return "extracted core, schematic selectors, decoder cells"
    return "extracted core, schematic selectors"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "max" in row:
        return f"<= {row['max']:g}{unit}"
    if "min" in row:
        return f">= {row['min']:g}{unit}"
    return "reported"


def read_run(folder):
    report = folder / "report.json"
    values = folder / "spec" / "values.csv"
    for path in (report, values):
        if not path.is_file():
            raise SystemExit(f"characteristics: no {path}")
    data = json.loads(report.read_text())
    items = {item["name"]: item for item in data["checks"]["spec"]["items"]}
    table = {}
    with values.open() as handle:
        for line in csv.DictReader(handle):
            table.setdefault(line["row"], []).append((line["where"], float(line["value"])))
    return data["verdict"], items, table


def figures_of(row, items, table):
    values = table.get(row["name"], [])
    typical = next((value for where, value in values if where in NOMINAL), None)
    item = items.get(row["name"])
    status = "stretch" if row.get("stretch") else "open"
    worst = where = None
    if item is not None:
        if item["status"] == "pass":
            status = "met"
        elif item.get("pending"):
            status = "open"
        else:
            status = "missed"
        match = WORST.match(item["text"])
        if match:
            worst, where = float(match.group(1)), match.group(2).strip()
    if worst is None and values:
        if "max" not in row and "min" not in row:
            low, high = min(v for _, v in values), max(v for _, v in values)
            return typical, f"{low:.4g} to {high:.4g}", "", "reported"
        pick = max if "max" in row else min
        where, worst = pick(values, key=lambda pair: pair[1])
        if row.get("stretch"):
            met = worst <= row["max"] if "max" in row else worst >= row["min"]
            status = "stretch, met" if met else "stretch, missed"
    return typical, worst, where or "", status


def number(value):
    if value is None:
        return ""
    if isinstance(value, str):
        return value
    return f"{value:.4g}"


def rows_of_run(folder, variant=False):
    lines = []
    for config in VARIANT_CONFIGS if variant else CONFIGS:
        verdict, items, table = read_run(folder / config)
        for row in load_rows(config, "variants" if variant else "signoff"):
            typical, worst, where, status = figures_of(row, items, table)
            lines.append({"name": row["name"], "about": row.get("about", ""), "limit": limit_text(row),
                          "typical": number(typical), "worst": number(worst), "where": where,
                          "source": source_of(row["name"], variant), "status": status})
    return lines


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def rst_table(lines, run, begin=RST_BEGIN, end=RST_END):
    text = [begin, "", f"Generated by ``doc/characteristics.py`` from the {run}.", "",
            ".. list-table::", "   :header-rows: 1", "   :widths: 16 30 10 9 9 14 12 8", "",
            "   * - Row", "     - Parameter", "     - Limit", "     - Typical", "     - Worst",
            "     - Worst at", "     - Source", "     - Status"]
    for line in lines:
        text += [f"   * - {line['name']}", f"     - {line['about']}", f"     - {line['limit']}",
                 f"     - {line['typical']}", f"     - {line['worst']}", f"     - {line['where']}",
                 f"     - {line['source']}", f"     - {line['status']}"]
    return text + ["", end]


def md_table(lines, run, begin=MD_BEGIN, end=MD_END):
    text = [begin, f"Generated by `doc/characteristics.py` from the {run}.", "",
            "| row | limit | typical | worst | worst at | source | status |",
            "|-----|-------|---------|-------|----------|--------|--------|"]
    for line in lines:
        text.append(f"| {line['name']} | {line['limit']} | {line['typical']} | {line['worst']} | "
                    f"{line['where']} | {line['source']} | {line['status']} |")
    return text + [end]


def replace_between(path, begin, end, block):
    text = path.read_text()
    if begin not in text or end not in text:
        raise SystemExit(f"characteristics: {path} has no {begin} ... {end} block")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(head + "\n".join(block) + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="characteristics.py")
    parser.add_argument("run", help="signoff's folder of the run, holding eldstep/ and eldstep_core/")
    parser.add_argument("label", help="the run's name, e.g. 'CI run of commit 1234567'")
    parser.add_argument("--variant", action="store_true",
                        help="the T variant's run (holding eldstep_t/), into doc/variant_t.rst")
    args = parser.parse_args(argv)
    if args.variant:
        lines = rows_of_run(Path(args.run), variant=True)
        replace_between(ROOT / "doc" / "variant_t.rst", VARIANT_RST_BEGIN, VARIANT_RST_END,
                        rst_table(lines, args.label, VARIANT_RST_BEGIN, VARIANT_RST_END))
        replace_between(ROOT / "README.md", VARIANT_MD_BEGIN, VARIANT_MD_END,
                        md_table(lines, args.label, VARIANT_MD_BEGIN, VARIANT_MD_END))
        return 0
    lines = rows_of_run(Path(args.run))
    replace_between(ROOT / "doc" / "datasheet.rst", RST_BEGIN, RST_END, rst_table(lines, args.label))
    replace_between(ROOT / "README.md", MD_BEGIN, MD_END, md_table(lines, args.label))
    return 0


if __name__ == "__main__":
    sys.exit(main())
