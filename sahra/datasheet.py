# =====================================================================
#  datasheet.py -- characteristics table from a sign-off run
# =====================================================================
"""Write the datasheet's table of electrical characteristics.

It reads the rows of the configuration (the locked limits and the
project's own rows) and the values.csv that a signoff run leaves in its
spec folder, and writes an reStructuredText table with the worst figure
of every row at each corner. The file it writes is a generated file.
"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

SOURCES = {"model":   "model",
           "doublet": "model",
           "logic":   "logic bench",
           "flow":    "routed logic"}


class TableError(ValueError):
    pass


# ---------------------------------------------------------------------
#  Rows of the configuration
# ---------------------------------------------------------------------

def read_rows(config, seen=None):
    """Rows of a configuration, those of its included files first."""
    seen = set() if seen is None else seen
    path = Path(config)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    data = tomllib.loads(path.read_text())
    includes = data.get("include", [])
    rows = []
    for include in [includes] if isinstance(includes, str) else includes:
        rows += read_rows(include, seen)
    for row in data.get("spec", []):
        if row["name"] in seen:
            raise TableError(f"{path}: row {row['name']} given twice")
        seen.add(row["name"])
        rows.append(row)
    return rows


def read_values(path):
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, ValueError):
                raise TableError(f"{path}: unreadable record {record}")
            corner = record["where"].split()[0]
            values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return values


# ---------------------------------------------------------------------
#  Worst figure and its wording
# ---------------------------------------------------------------------

def worst(row, figures):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        middle = (low + high) / 2
        return max(figures, key=lambda value: abs(value - middle))
    if low is not None:
        return min(figures)
    return max(figures)


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    return f"<= {high:g}"


def holds(row, value):
    low, high = row.get("min"), row.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def number(value):
    if value == 0:
        return "0"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))) - 1)
    return f"{value:.{min(digits, 5)}f}"


def source(row):
    bench = row["figure"].split(".")[0]
    return SOURCES.get(bench, "extracted core")


def table(rows, values, markdown=False):
    header = ["Row", "Limit", "Unit", *CORNERS, "Source", "Status"]
    lines = []
    for row in rows:
        measured = values.get(row["name"], {})
        cells = []
        missed = False
        for corner in CORNERS:
            figures = measured.get(corner)
            if not figures:
                cells.append("")
                continue
            value = worst(row, figures)
            missed |= not holds(row, value)
            cells.append(number(value))
        if not measured:
            status = "not measured"
        else:
            status = "missed" if missed else "met"
        if row.get("stretch"):
            status += " (stretch)"
        lines.append([row["name"], limit_text(row), row.get("unit", ""), *cells,
                      source(row), status])
    widths = [max(len(str(item)) for item in column) for column in zip(header, *lines)]
    if markdown:
        def format_line(items):
            return "| " + " | ".join(str(item).ljust(width)
                                     for item, width in zip(items, widths)) + " |"
        rule = "|" + "|".join("-" * (width + 2) for width in widths) + "|"
        return "\n".join([format_line(header), rule, *map(format_line, lines)])

    rule = "  ".join("=" * width for width in widths)

    def format_line(items):
        return "  ".join(str(item).ljust(width) for item, width in zip(items, widths)).rstrip()

    return "\n".join([rule, format_line(header), rule, *map(format_line, lines), rule])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sahra.datasheet")
    parser.add_argument("run", type=Path, help="spec folder of a signoff run")
    parser.add_argument("--config", type=Path, default=Path("signoff/sahra.toml"))
    parser.add_argument("--name", required=True, help="the run's name in the datasheet")
    parser.add_argument("--out", type=Path, default=Path("doc/characteristics.rst"))
    parser.add_argument("--markdown", action="store_true", help="a Markdown table, for the README")
    args = parser.parse_args(argv)
    try:
        rows = read_rows(args.config)
        values = read_values(args.run / "values.csv")
    except (TableError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    if args.markdown:
        text = (f"<!-- generated by python -m sahra.datasheet --markdown from {args.name} -->\n"
                + table(rows, values, markdown=True) + "\n")
    else:
        text = (f".. Generated by python -m sahra.datasheet from {args.name}; do not edit.\n\n"
                + table(rows, values) + "\n")
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
