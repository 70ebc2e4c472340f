#!/usr/bin/env python3
"""Print reStructuredText tables of a signoff sim run: the worst value of each
row at each corner, against the row's limit.

Usage: record_table.py VALUES_CSV CONFIG_TOML [CORNER ...]

VALUES_CSV is the spec/values.csv that signoff sim leaves in its out folder,
CONFIG_TOML the configuration that was run (its includes are followed for the
limits). A corner with no value for a row prints 'no value', which is a miss.
"""
import csv
import os
import sys
import tomllib


def limits(config):
    """Every [[spec]] row of a configuration and the files it includes."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows = {}
    includes = data.get("include", [])
    for path in [includes] if isinstance(includes, str) else includes:
        rows.update(limits(path))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def worst(row, values):
    if "min" in row and "max" in row:
        middle = (row["min"] + row["max"]) / 2
        return max(values, key=lambda value: abs(value - middle))
    if "min" in row:
        return min(values)
    return max(values)


def met(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + f" {row.get('unit', '')}".rstrip()


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    if not os.path.isfile(argv[1]):
        print(f"record_table.py: {argv[1]}: missing", file=sys.stderr)
        return 1
    rows = limits(argv[2])
    found = {}
    with open(argv[1]) as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].rstrip(",")
            found.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    corners = argv[3:] or sorted({corner for by_corner in found.values() for corner in by_corner})
    names = [name for name in rows if name in found]

    # five rows a table, one line a corner
    for first in range(0, len(names), 5):
        group = names[first:first + 5]
        print(".. list-table::\n   :header-rows: 1\n\n   * - corner")
        for name in group:
            stretch = ", stretch" if rows[name].get("stretch") else ""
            print(f"     - {name} ({limit_text(rows[name])}{stretch})")
        for corner in corners:
            print(f"   * - {corner}")
            for name in group:
                values = found[name].get(corner)
                if not values:
                    print("     - no value (missed)")
                    continue
                value = worst(rows[name], values)
                print(f"     - {value:.3g}" + ("" if met(rows[name], value) else " (missed)"))
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
