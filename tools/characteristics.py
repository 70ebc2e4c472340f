#!/usr/bin/env python3
"""Print the datasheet's electrical characteristics from a signoff run's values.

usage: characteristics.py VALUES_CSV CONFIG_TOML ROW[=SOURCE]...

For each row: the least and the greatest value over every corner, point and
mismatch sample of the run, and the typical value, which is the worst value at
the typical corner without mismatch. SOURCE names the netlist that the row's
figures come from (default: the extracted core with the other cells'
schematics). A row with no value stops the script.
"""
import csv
import sys

from record_table import limit_text, limits, worst


DEFAULT_SOURCE = "core extracted, other cells schematic"


def bound(row):
    """The row's limit without its unit, which has a column of its own."""
    return limit_text({key: row[key] for key in ("min", "max") if key in row})


def main():
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    values_csv, config, names = sys.argv[1], sys.argv[2], sys.argv[3:]
    rows = limits(config)
    values = {}
    with open(values_csv) as handle:
        for record in csv.DictReader(handle):
            if record["value"].strip():
                values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - parameter\n     - min\n     - typ\n     - max\n     - unit\n     - limit\n     - netlist")
    for argument in names:
        name, _, source = argument.partition("=")
        if name not in rows or name not in values:
            sys.exit(f"characteristics: no row or no value for {name}")
        row, found = rows[name], values[name]
        typical = [value for where, value in found if where.split()[0] == "tt" and "sample" not in where]
        numbers = [value for _, value in found]
        typ = f"{worst(row, typical):.4g}" if typical else "n/a"
        print(f"   * - {row.get('about', name)} ({name})\n     - {min(numbers):.4g}\n     - {typ}"
              f"\n     - {max(numbers):.4g}\n     - {row.get('unit', '')}\n     - {bound(row)}"
              f"\n     - {source or DEFAULT_SOURCE}")


if __name__ == "__main__":
    main()
