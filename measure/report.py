"""Writes the results table of the README, or with --rst of the datasheet, from a sign-off run.

usage: python3 -m measure.report [VALUES_CSV] [--rst]
"""

import csv
import sys
import tomllib

CONFIG = "signoff/rx60.toml"
VALUES = "build/signoff/rx60/spec/values.csv"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
SOURCES = {"schematic": "schematic", "extracted": "extracted", "model": "model"}
DRAWN_SOURCE = "extracted core"


def rows(config=CONFIG):
    with open(config, "rb") as handle:
        own = tomllib.load(handle)
    with open(own["include"], "rb") as handle:
        locked = tomllib.load(handle)
    return locked.get("spec", []) + own.get("spec", [])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f">= {row['min']:g}{unit}"
    return f"<= {row['max']:g}{unit}"


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def margin(row, value):
    """Distance to the nearer limit, negative past it."""
    return min(value - row.get("min", -float("inf")), row.get("max", float("inf")) - value)


def drawn_cells(config=CONFIG):
    with open(config, "rb") as handle:
        own = tomllib.load(handle)
    return [cell["name"] for cell in own.get("cell", []) if cell.get("layout")]


def table(values_path=VALUES, config=CONFIG):
    drawn = drawn_cells(config)
    figures = {row["name"]: row["figure"] for row in rows(config)}
    values = {}
    sources = {}
    with open(values_path) as handle:
        for record in csv.DictReader(handle):
            where = record["where"]
            corner = where.split(" ")[0]
            value = float(record["value"])
            key = (record["row"], corner)
            values.setdefault(key, []).append(value)
            source = SOURCES.get(record["netlist"], record["netlist"])
            if source == "schematic" and drawn:
                source = DRAWN_SOURCE
            # the model testbench also runs the chain itself, whose figures are the transistors'
            figure = figures.get(record["row"], "")
            if figure.startswith("model.") and not figure.startswith("model.chain_"):
                source = f"model ({source})"
            sources.setdefault(record["row"], set()).add(source)

    lines = [
        "| row | limit | " + " | ".join(CORNERS) + " | from | status |",
        "|---|---|" + "---|" * len(CORNERS) + "---|---|",
    ]
    for row in rows(config):
        name = row["name"]
        cells = []
        missed = False
        measured = False
        for corner in CORNERS:
            found = values.get((name, corner))
            if not found:
                cells.append("")
                continue
            measured = True
            worst = min(found, key=lambda value: margin(row, value))
            if len(found) > 1:
                cells.append(f"{worst:.4g} (worst of {len(found)})")
            else:
                cells.append(f"{worst:.4g}")
            missed = missed or not all(meets(row, value) for value in found)
        if not measured:
            status = "no figure"
        elif row.get("stretch"):
            status = "stretch, missed" if missed else "stretch, met"
        else:
            status = "missed" if missed else "met"
        source = ", ".join(sorted(sources.get(name, []))) or "none"
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells) + f" | {source} | {status} |")
    return "\n".join(lines)


def rst_table(markdown):
    """The same table as an reStructuredText list-table, for the datasheet."""
    rows_ = [[cell.strip() for cell in line.strip().strip("|").split("|")]
             for line in markdown.splitlines() if not line.startswith("|---")]
    width = len(rows_[0])
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 18 12 " + " ".join(["9"] * (width - 4)) + " 14 11", ""]
    for row in rows_:
        if len(row) != width:
            raise ValueError(f"a table line has {len(row)} cells, not {width}: {row}")
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" if cell else "     -  " for cell in row[1:])
    return "\n".join(lines)


if __name__ == "__main__":
    args = [arg for arg in sys.argv[1:] if arg != "--rst"]
    text = table(*args[:1])
    print(rst_table(text) if "--rst" in sys.argv[1:] else text)
