import argparse
import re
import sys
from pathlib import Path

# The extraction lists every finger of a multi-finger device as a device of its own, with drain and
# source in either order. Fingers that share all four nets, the model and the length are one
# device with ng fingers: the widths, areas and perimeters add up, and the kit's model takes the
# finger width as w/ng. Every other line, capacitors included, is kept as it is.

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\S+)\s+(.*)$", re.IGNORECASE)
SUMMED = ("w", "ad", "as", "pd", "ps")
KEPT = ("l", "pre_layout")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise MergeError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(text):
    values = {}
    for item in text.split():
        if "=" not in item:
            raise MergeError(f"unreadable parameter {item!r}")
        key, value = item.split("=", 1)
        values[key.lower()] = value
    return values


def merge(lines):
    """The netlist with parallel fingers merged, and the device counts before and after."""
    groups, order, out = {}, [], []
    for line in lines:
        match = DEVICE.match(line.strip())
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        unknown = set(values) - set(SUMMED) - set(KEPT)
        if unknown or "l" not in values or "w" not in values:
            raise MergeError(f"{name}: parameters {sorted(unknown) or sorted(values)} are not handled")
        flipped = source < drain
        if flipped:
            drain, source = source, drain
            values = {SWAPPED.get(key, key): value for key, value in values.items()}
        kept = tuple(values.get(item) for item in KEPT)
        key = (model.lower(), drain, gate, source, bulk, kept)
        if key not in groups:
            groups[key] = {"name": name, "ng": 0, **{item: 0.0 for item in SUMMED}}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["ng"] += 1
        for item in SUMMED:
            group[item] += number(values.get(item, "0"))
    merged = []
    for entry in out:
        if isinstance(entry, str):
            merged.append(entry)
            continue
        model, drain, gate, source, bulk, kept = entry
        group = groups[entry]
        sizes = " ".join(f"{item}={group[item]:.6g}" for item in SUMMED)
        fixed = " ".join(f"{item}={value}" for item, value in zip(KEPT, kept) if value is not None)
        merged.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {sizes} {fixed} ng={group['ng']}\n")
    return merged, sum(groups[key]["ng"] for key in order), len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted netlist")
    parser.add_argument("extracted")
    parser.add_argument("merged")
    args = parser.parse_args(argv)
    source = Path(args.extracted)
    if not source.is_file():
        print(f"{source}: no such file", file=sys.stderr)
        return 1
    try:
        merged, before, after = merge(source.read_text().splitlines(keepends=True))
    except MergeError as error:
        print(f"{source}: {error}", file=sys.stderr)
        return 1
    if after == 0:
        print(f"{source}: no devices", file=sys.stderr)
        return 1
    Path(args.merged).write_text("".join(merged))
    print(f"{source}: {before} devices merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
