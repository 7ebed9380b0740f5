#!/usr/bin/env python3
"""Retention current against trim code from a retention_sweep run, and c_min, the lowest code from which the
fast corner meets the retention-current limit at every higher code."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "baril.toml"
COLUMNS = ["code", "i_retention_ua", "i_array_ua", "i_bitline_ua", "i_regulator_ua", "i_ladder_ua", "i_selector_ua",
           "i_footer_ua", "i_vdd_ua", "vvss_error_mv", "errors"]
LIMIT_UA = 3.0  # retention current at the fast corner, the specification's limit
CODES = range(16)


class TableError(RuntimeError):
    pass


def figures(text, where):
    """{name: value} from the 'name = value' lines that the bench printed; every column must be there once."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        if name in found:
            raise TableError(f"{where}: {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise TableError(f"{where}: {name} = {value!r} is no number") from None
    missing = [name for name in COLUMNS if name not in found]
    if missing:
        raise TableError(f"{where}: no {', '.join(missing)}")
    return found


def collect(folder):
    """[row in COLUMNS order] for codes 0 to 15, sorted by code, from the command logs under folder."""
    rows = {}
    for log in sorted(Path(folder).rglob("command.log")):
        found = figures(log.read_text(), log)
        code = int(found["code"])
        if code in rows:
            raise TableError(f"{log}: code {code} twice")
        rows[code] = [found[name] for name in COLUMNS]
    missing = [code for code in CODES if code not in rows]
    if missing:
        raise TableError(f"{folder}: no run for code {', '.join(map(str, missing))}")
    return [rows[code] for code in CODES]


def drawn_cells(config=CONFIG):
    """The cells that the sweep's configuration simulates from their extracted layout."""
    with open(config, "rb") as handle:
        cells = tomllib.load(handle).get("cell", [])
    return [cell["name"] for cell in cells if "layout" in cell]


def write(path, corner, rows, run, drawn):
    netlist = f"{', '.join(drawn)} extracted, the other cells schematic" if drawn else "schematic"
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by tools/retention_table.py from {run}, {netlist}, retention path at {corner}, "
                     "VDD off in the hold\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([int(row[0]), *(f"{value:.5g}" for value in row[1:-1]), int(row[-1])])


def read(path):
    """{code: {column: value}} from a committed table; a missing, short or garbled table raises."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no table")
    with open(path, newline="") as handle:
        rows = list(csv.reader(line for line in handle if not line.startswith("#")))
    if not rows or rows[0] != COLUMNS:
        raise TableError(f"{path}: the first row must be {','.join(COLUMNS)}")
    table = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(row)} fields")
        try:
            values = dict(zip(COLUMNS, map(float, row)))
        except ValueError:
            raise TableError(f"{path}:{number}: {row} holds no numbers") from None
        table[int(values["code"])] = values
    if sorted(table) != list(CODES):
        raise TableError(f"{path}: codes {sorted(table)}, not 0 to 15")
    return table


def c_min(table, limit=LIMIT_UA):
    """Lowest code from which every higher code meets the limit; None when code 15 misses it."""
    lowest = None
    for code in sorted(table, reverse=True):
        if table[code]["i_retention_ua"] > limit:
            break
        lowest = code
    return lowest


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--run", required=True, help="the signoff sim output folder of the sweep")
    args = parser.parse_args()
    try:
        rows = collect(Path(args.run))
    except TableError as error:
        print(f"retention table: {error}", file=sys.stderr)
        return 1
    path = ROOT / "tables" / f"retention_code_{args.corner}.csv"
    write(path, args.corner, rows, f"make retention_sweep CORNER={args.corner}", drawn_cells())
    table = read(path)
    print(f"{path.relative_to(ROOT)}: c_min {c_min(table)} at {LIMIT_UA} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
