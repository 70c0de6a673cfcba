"""Results table of the datasheet, from the limits file and a sign-off run's values.csv."""
import argparse
import csv
import math
import sys
import tomllib

# Where each bench's figure comes from. The drawn core is extracted in every amplifier bench;
# the other analog blocks are schematics.
SOURCES = {
    "model": "model and extracted core",
    "logic": "RTL in Icarus",
    "flow": "routed logic",
}
AMPLIFIER = "transistors, extracted core"


class DatasheetError(Exception):
    pass


def read_rows(limits_path):
    with open(limits_path, "rb") as handle:
        limits = tomllib.load(handle)
    rows = limits.get("spec")
    if not rows:
        raise DatasheetError(f"{limits_path} holds no [[spec]] rows")
    for row in rows:
        if "name" not in row or "figure" not in row or ("min" not in row and "max" not in row):
            raise DatasheetError(f"row {row.get('name', '?')} lacks a name, figure or limit")
    return rows


def read_values(values_path):
    """Values by row name, as lists of (where, value)."""
    values = {}
    with open(values_path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{values_path} has no row, where and value columns")
        for line in reader:
            if line["value"] in ("", None):
                continue
            try:
                number = float(line["value"])
            except ValueError:
                raise DatasheetError(f"{values_path}: {line['value']!r} is not a number") from None
            if not math.isfinite(number):
                raise DatasheetError(f"{values_path}: {line['value']!r} is not finite")
            values.setdefault(line["row"], []).append((line["where"], number))
    return values


def worst(row, points):
    """The point farthest on the failing side of the row's limit: the least for a min, else the greatest."""
    if "min" in row:
        return min(points, key=lambda point: point[1])
    return max(points, key=lambda point: point[1])


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " ".join(parts + ([unit] if unit else []))


def table(rows, values):
    lines = ["| Row | Limit | Typ | Worst | At | Source |", "|---|---|---|---|---|---|"]
    for row in rows:
        points = values.get(row["name"], [])
        bench = row["figure"].split(".")[0]
        source = SOURCES.get(bench, AMPLIFIER)
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        if not points:
            lines.append(f"| {name} | {limit_text(row)} | not measured | not measured | | {source} |")
            continue
        typical = [point for point in points if point[0].split()[0] == "typ"]
        typ_text = f"{worst(row, typical)[1]:.4g}" if typical else ""
        where, value = worst(row, points)
        lines.append(f"| {name} | {limit_text(row)} | {typ_text} | {value:.4g} | {where} | {source} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("--limits", default="signoff/hebrailamp.limits.toml")
    args = parser.parse_args(argv)
    print(table(read_rows(args.limits), read_values(args.values)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
