#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges"""

import argparse
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import results_file

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = {"wharfrect": "crossings/wharfrect.toml", "igr_core": "crossings/igr_core.toml"}

# the drawn core and its multiplier are run in the core bench of their own
# configuration, the shortest bench that holds them
CORE_CELLS = {"igr_core", "ipvm"}
RESULTS = ROOT / "doc" / "crossings_results.rst"
LOGS = ROOT / "build" / "crossings"


def crossing_corners():
    data = tomllib.loads((ROOT / CONFIGS["wharfrect"]).read_text())
    return [corner["name"] for corner in data["corner"]]


def block_benches():
    """Each cell's own bench as (configuration, bench), and the cells that it stands for."""
    data = tomllib.loads((ROOT / "signoff" / "wharfrect.toml").read_text())
    benches = {}
    for cell in data.get("cell", []):
        key = ("igr_core", "core") if cell["name"] in CORE_CELLS else ("wharfrect", cell["bench"])
        benches.setdefault(key, []).append(cell["name"])
    return benches




def rows_of(log, bench, corner, returncode):
    """The rows that signoff printed for one run, as table lines; a run with none is a line of its own."""
    rows = [(bench, corner) + row for row in results_file.log_rows(log.read_text())]
    if not rows:
        rows.append((bench, corner, "(no row printed)", "", "", f"exit {returncode}, see {log.name}"))
    return rows


def run_bench(key, corners):
    """One bench over the crossings, one corner after another, since they share a folder."""
    config, bench = key
    rows = []
    for corner in corners:
        log = LOGS / f"{bench}_{corner}.log"
        print(f"crossings: {bench} at {corner}", flush=True)
        with log.open("w") as out:
            result = subprocess.run(["signoff", "sim", CONFIGS[config], bench, "--corner", corner], cwd=ROOT,
                                    stdout=out, stderr=subprocess.STDOUT)
        rows += rows_of(log, bench, corner, result.returncode)
    return rows


def write_results(rows, benches, corners):
    header = ["Bench", "Crossing", "Row", "Figure", "Limit", "Status"]
    results_file.write(RESULTS, "tools/crossings.py (make crossings)",
                       f"at commit {results_file.head_commit()}, crossings {', '.join(corners)}.", header, rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="benches run at once")
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--logs", action="store_true", help="write the table from the logs of the last runs")
    args = parser.parse_args()

    LOGS.mkdir(parents=True, exist_ok=True)
    corners = crossing_corners()
    benches = block_benches()
    keys = [key for key in benches if not args.bench or key[1] in args.bench]
    if args.logs:
        rows = [row for key in keys for corner in corners if (LOGS / f"{key[1]}_{corner}.log").exists()
                for row in rows_of(LOGS / f"{key[1]}_{corner}.log", key[1], corner, "unknown")]
    else:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda key: run_bench(key, corners), keys))
        rows = [row for bench_rows in results for row in bench_rows]
    write_results(rows, benches, corners)
    missed = [row for row in rows if not row[5].startswith("met")]
    for row in missed:
        print(f"crossings: {row[0]} at {row[1]}: {row[2]} {row[3]} {row[5]}", flush=True)
    print(f"crossings: {len(rows)} rows, {len(missed)} not met or not run", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
