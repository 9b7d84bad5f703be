#!/usr/bin/env python3
"""README's results and bench time tables from the sign-off runs in a project's build folder"""

import argparse
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("wharfrect", "igr_core")
CORNERS = ("tt", "ss_cold", "ff_hot")
RUN_FOLDER = re.compile(r"^(tt|ss_cold|ff_hot)(_sample_\d+)?$")

# README markers between which the tables are written
MARKERS = {
    "results": ("<!-- results: written by tools/ci_tables.py -->", "<!-- end of results -->"),
    "times": ("<!-- bench times: written by tools/ci_tables.py -->", "<!-- end of bench times -->"),
}


def read_values(build):
    """Figure of every row at every corner, as the sign-off runs left them in spec/values.csv."""
    values = defaultdict(dict)
    for config in CONFIGS:
        path = build / "signoff" / config / "spec" / "values.csv"
        if not path.is_file():
            raise SystemExit(f"ci_tables: {path} is missing, so the run did not finish its spec group")
        with path.open() as handle:
            for row in csv.DictReader(handle):
                values[row["row"]].setdefault(row["where"], []).append((row["value"], row["unit"]))
    return values


def read_limits():
    """Limit of every row, from the project's sign-off configurations."""
    limits = {}
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            bounds = []
            if "min" in row:
                bounds.append(f"at least {row['min']:g}")
            if "max" in row:
                bounds.append(f"at most {row['max']:g}")
            unit = row.get("unit", "")
            limits[row["name"]] = (" and ".join(bounds) + f" {unit}").strip() + (" (stretch)" if row.get("stretch") else "")
    return limits


def span(entries):
    """One corner's figure, or the range over its samples."""
    numbers = sorted(float(value) for value, _ in entries)
    unit = entries[0][1]
    if len(numbers) == 1:
        return f"{numbers[0]:.4g} {unit}".strip()
    return f"{numbers[0]:.4g} to {numbers[-1]:.4g} {unit} ({len(numbers)} runs)".strip()


def results_table(build):
    """Markdown table of every row's figure at each corner."""
    values = read_values(build)
    limits = read_limits()
    lines = ["| Row | Limit | tt | ss_cold | ff_hot |", "|---|---|---|---|---|"]
    for name in sorted(values):
        corners = values[name]
        cells = []
        for corner in CORNERS:
            entries = [entry for where, found in corners.items() if where.split(" ")[0] == corner
                       for entry in found]
            cells.append(span(entries) if entries else "")
        lines.append(f"| {name} | {limits.get(name, 'not in the configurations')} | " + " | ".join(cells) + " |")
    return lines


def run_seconds(folder):
    """Seconds from a run's command file to its last output file."""
    starts = [path.stat().st_mtime for path in folder.glob("*.cmd")]
    ends = [path.stat().st_mtime for path in folder.iterdir() if path.suffix in (".log", ".raw")]
    if not starts or not ends:
        return None
    return max(ends) - min(starts)


def times_table(build):
    """Markdown table of each bench's run time per corner, summed over its samples."""
    seconds = defaultdict(lambda: defaultdict(float))
    counts = defaultdict(lambda: defaultdict(int))
    for config in CONFIGS:
        spec = build / "signoff" / config / "spec"
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for run in bench.iterdir():
                found = RUN_FOLDER.match(run.name)
                if not run.is_dir() or not found:
                    continue
                time = run_seconds(run)
                if time is None:
                    print(f"ci_tables: {run} has no command or output file", file=sys.stderr)
                    continue
                seconds[bench.name][found.group(1)] += time
                counts[bench.name][found.group(1)] += 1
    lines = ["| Bench | tt | ss_cold | ff_hot | Runs |", "|---|---|---|---|---|"]
    total = 0.0
    for bench in sorted(seconds):
        cells = [f"{seconds[bench][corner] / 60:.1f}" if corner in seconds[bench] else "" for corner in CORNERS]
        total += sum(seconds[bench].values())
        runs = sum(counts[bench].values())
        lines.append(f"| {bench} | " + " | ".join(cells) + f" | {runs} |")
    lines.append(f"| sum of the runs' wall times | | | | {total / 60:.0f} minutes |")
    return lines


def rewrite(readme, key, lines):
    """Put lines between a pair of README markers."""
    start, end = MARKERS[key]
    text = readme.read_text()
    if start not in text or end not in text:
        raise SystemExit(f"ci_tables: README lacks the markers {start} and {end}")
    head, rest = text.split(start, 1)
    _, tail = rest.split(end, 1)
    readme.write_text(head + start + "\n" + "\n".join(lines) + "\n" + end + tail)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("project", nargs="?", default=str(ROOT), help="project whose build folder holds the runs")
    parser.add_argument("--write", action="store_true", help="write the tables into this project's README")
    args = parser.parse_args()

    build = Path(args.project) / "build"
    print(f"ci_tables: reading {build}", flush=True)
    results = results_table(build)
    times = times_table(build)
    if args.write:
        rewrite(ROOT / "README.md", "results", results)
        rewrite(ROOT / "README.md", "times", times)
        print("ci_tables: wrote README.md", flush=True)
    else:
        print("\n".join(results + [""] + times))
    return 0


if __name__ == "__main__":
    sys.exit(main())
