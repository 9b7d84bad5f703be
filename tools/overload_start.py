#!/usr/bin/env python3
"""Whole macro's dead start at +10 dBm at every corner, outside CI"""

import argparse
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import results_file

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "overload_start/wharfrect.toml"
BENCH = "dead_start"
CORNERS = ("tt", "ss_cold", "ff_hot")
RESULTS = ROOT / "doc" / "overload_start_results.rst"
LOGS = ROOT / "build" / "overload_start"

# the deck's save line and its run
SAVE_LINE = re.compile(r"^save v\(vout\) .*$", re.M)
TRAN_LINE = re.compile(r"^tran 40p 30u 0 40p uic$", re.M)
EXTRA_SAVES = ("vout", "ready", "xdut.ref_ok", "xdut.vref", "rfp", "rfn")



def device_nodes(run_deck):
    """Every node on a device terminal under xdut in a run's deck, for its save line."""
    sys.path.insert(0, str(ROOT))
    from wharfrect import measure

    nodes = {node for device in measure.Netlist([run_deck]).devices("xdut") for node in device.nodes}
    nodes.discard("0")
    return sorted(nodes | set(EXTRA_SAVES))


def run_corner(corner):
    """One corner in a copy of the project of its own, since signoff sim runs share a folder per bench."""
    log = LOGS / f"{corner}.log"
    with tempfile.TemporaryDirectory(prefix=f"wharfrect-overload-start-{corner}-") as scratch:
        copy = Path(scratch) / "wharfrect"
        shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__"))
        shutil.copytree(ROOT / "build" / "rtl", copy / "build" / "rtl")
        shutil.copytree(ROOT / "build" / "gds", copy / "build" / "gds")
        deck = copy / "bench" / "dead_start.sp"
        text = deck.read_text()
        if not SAVE_LINE.search(text) or not TRAN_LINE.search(text):
            raise SystemExit("overload-start: the dead start deck lacks its save or tran line")

        # Take the device nodes from a run of one step
        print(f"overload-start: {corner}: listing device nodes in {copy}", flush=True)
        deck.write_text(TRAN_LINE.sub("tran 40p 80p 0 40p uic", text))
        subprocess.run(["signoff", "sim", CONFIG, BENCH, "--corner", corner], cwd=copy,
                       stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
        nodes = device_nodes(copy / "build" / "signoff" / "wharfrect.sim.dead_start" / "spec" / BENCH /
                             corner / "run.sp")
        lines = ["save " + " ".join(f"v({node})" for node in nodes[start:start + 8])
                 for start in range(0, len(nodes), 8)]
        deck.write_text(SAVE_LINE.sub(lambda _: "\n".join(lines), text))
        print(f"overload-start: {corner}: {len(nodes)} nodes saved", flush=True)

        # Run the dead start
        with log.open("w") as out:
            result = subprocess.run(["signoff", "sim", CONFIG, BENCH, "--corner", corner], cwd=copy,
                                    stdout=out, stderr=subprocess.STDOUT)
    print(f"overload-start: {corner} ended with exit {result.returncode}", flush=True)
    return corner, result.returncode


def rows_of(corner, returncode):
    """Rows and timing figures that one corner's run printed."""
    text = (LOGS / f"{corner}.log").read_text() if (LOGS / f"{corner}.log").exists() else ""
    rows = [(corner,) + row for row in results_file.log_rows(text)]
    times = {}
    for line in text.splitlines():
        for key, value in re.findall(r"(t_ref_ok_us|t_ready_us|t_vout_max_us)=(\S+?),?(?=\s|$)", line):
            times[key] = value
    if not rows:
        rows.append((corner, "(no row printed)", "", "", f"exit {returncode}, see {corner}.log"))
    for key in ("t_ref_ok_us", "t_ready_us", "t_vout_max_us"):
        rows.append((corner, key, f"{times[key]} us" if key in times else "not printed", "", ""))
    return rows


def write_results(rows, cpu_minutes, commit):
    header = ["Corner", "Row", "Figure", "Limit", "Status"]
    results_file.write(RESULTS, "tools/overload_start.py (make overload-start)",
                       f"at commit {commit}, whole macro with the drawn core extracted, {cpu_minutes} CPU minutes "
                       "for the three corners.", header, rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS, help="only these corners")
    parser.add_argument("--logs", action="store_true", help="write the table from the logs of the last runs")
    parser.add_argument("--commit", help="with --logs, the commit that the logged runs were made at")
    parser.add_argument("--cpu", help="with --logs, the CPU minutes that the logged runs took")
    args = parser.parse_args()
    commit = args.commit if args.logs and args.commit else results_file.head_commit()

    LOGS.mkdir(parents=True, exist_ok=True)
    corners = args.corner or list(CORNERS)
    if args.logs:
        codes = {corner: "unknown" for corner in corners}
    else:
        with ThreadPoolExecutor(max_workers=len(corners)) as pool:
            codes = dict(pool.map(run_corner, corners))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if args.logs:
        cpu_minutes = args.cpu or "not measured (table from logs)"
    else:
        cpu_minutes = f"{(usage.ru_utime + usage.ru_stime) / 60:.0f}"
    rows = [row for corner in corners for row in rows_of(corner, codes[corner])]
    write_results(rows, cpu_minutes, commit)
    missed = [row for row in rows if row[4] and not row[4].startswith("met")]
    for row in missed:
        print(f"overload-start: {row[0]}: {row[1]} {row[2]} {row[4]}", flush=True)
    print(f"overload-start: {len(rows)} lines, {len(missed)} rows not met or not run", flush=True)
    return 1 if missed or any(code not in (0, "unknown") for code in codes.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
