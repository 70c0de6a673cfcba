"""CPU minutes per bench of a sign-off run, from its run folders' file times."""
import argparse
import sys
from pathlib import Path


def run_seconds(folder):
    """Wall time of one run: first file written to last file written. Each run is one process."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if not times:
        raise SystemExit(f"error: run folder {folder} holds no files")
    return max(times) - min(times)


def bench_minutes(spec):
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [path for path in bench.iterdir() if path.is_dir()]
        if not runs:
            raise SystemExit(f"error: bench folder {bench} holds no runs")
        table[bench.name] = (len(runs), sum(run_seconds(run) for run in runs) / 60)
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of a sign-off run, e.g. build/signoff/hebrailamp/spec")
    arguments = parser.parse_args()
    if not arguments.spec.is_dir():
        sys.exit(f"error: {arguments.spec} is not a folder")
    table = bench_minutes(arguments.spec)
    print("| Bench | Runs | CPU minutes |")
    print("|---|---|---|")
    for name, (runs, minutes) in sorted(table.items(), key=lambda item: -item[1][1]):
        print(f"| {name} | {runs} | {minutes:.1f} |")
    print(f"| all | {sum(runs for runs, _ in table.values())} | {sum(minutes for _, minutes in table.values()):.1f} |")


if __name__ == "__main__":
    main()
