#!/usr/bin/env python3
"""Whole macro's dead start at +10 dBm, or another level, at every corner, outside CI"""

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
LEVEL = 10
STOP = "30u"

# the deck's level, its save line and its run
LEVEL_LINE = re.compile(r"^\.param dbm=10$", re.M)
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


def results_path(dbm):
    """The results file of a level: the +10 dBm start keeps its own name."""
    if dbm == LEVEL:
        return ROOT / "doc" / "overload_start_results.rst"
    return ROOT / "doc" / f"dead_start_{'m' if dbm < 0 else 'p'}{abs(dbm):g}dbm_results.rst"


def logs_path(dbm):
    return ROOT / "build" / ("overload_start" if dbm == LEVEL else f"dead_start_{dbm:g}dbm")


def run_corner(corner, dbm, stop):
    """One corner in a copy of the project of its own, since signoff sim runs share a folder per bench."""
    log = logs_path(dbm) / f"{corner}.log"
    with tempfile.TemporaryDirectory(prefix=f"wharfrect-overload-start-{corner}-") as scratch:
        copy = Path(scratch) / "wharfrect"
        shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__"))
        shutil.copytree(ROOT / "build" / "rtl", copy / "build" / "rtl")
        shutil.copytree(ROOT / "build" / "gds", copy / "build" / "gds")
        deck = copy / "bench" / "dead_start.sp"
        text = deck.read_text()
        if not LEVEL_LINE.search(text) or not SAVE_LINE.search(text) or not TRAN_LINE.search(text):
            raise SystemExit("overload-start: the dead start deck lacks its level, save or tran line")
        text = LEVEL_LINE.sub(f".param dbm={dbm:g}", text)

        # Take the device nodes from a run of one step
        print(f"overload-start: {corner}: listing device nodes in {copy}", flush=True)
        deck.write_text(TRAN_LINE.sub("tran 40p 80p 0 40p uic", text))
        subprocess.run(["signoff", "sim", CONFIG, BENCH, "--corner", corner], cwd=copy,
                       stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
        nodes = device_nodes(copy / "build" / "signoff" / "wharfrect.sim.dead_start" / "spec" / BENCH /
                             corner / "run.sp")
        lines = ["save " + " ".join(f"v({node})" for node in nodes[start:start + 8])
                 for start in range(0, len(nodes), 8)]
        text = SAVE_LINE.sub(lambda _: "\n".join(lines), text)
        deck.write_text(TRAN_LINE.sub(f"tran 40p {stop} 0 40p uic", text))
        print(f"overload-start: {corner}: {len(nodes)} nodes saved", flush=True)

        # Run the dead start
        with log.open("w") as out:
            result = subprocess.run(["signoff", "sim", CONFIG, BENCH, "--corner", corner], cwd=copy,
                                    stdout=out, stderr=subprocess.STDOUT)
    print(f"overload-start: {corner} ended with exit {result.returncode}", flush=True)
    return corner, result.returncode


def rows_of(corner, returncode, logs):
    """Rows and timing figures that one corner's run printed."""
    text = (logs / f"{corner}.log").read_text() if (logs / f"{corner}.log").exists() else ""
    rows = [(corner,) + row for row in results_file.log_rows(text)]
    times = {}
    for line in text.splitlines():
        for key, value in re.findall(r"(t_ref_ok_us|t_handover_us|vref_error_pct|t_ready_us|t_vout_max_us)=(\S+?),?(?=\s|$)", line):
            times[key] = value
    if not rows:
        rows.append((corner, "(no row printed)", "", "", f"exit {returncode}, see {corner}.log"))
    for key in ("t_ref_ok_us", "t_handover_us", "vref_error_pct", "t_ready_us", "t_vout_max_us"):
        unit = "%" if key.endswith("_pct") else "us"
        rows.append((corner, key, f"{times[key]} {unit}" if key in times else "not printed", "", ""))
    return rows


def write_results(rows, cpu_minutes, commit, dbm, stop, corners):
    header = ["Corner", "Row", "Figure", "Limit", "Status"]
    target = "make overload-start" if dbm == LEVEL else f"tools/overload_start.py --dbm {dbm:g} --stop {stop}"
    results_file.write(results_path(dbm), f"tools/overload_start.py ({target})",
                       f"at commit {commit}, whole macro from zero at {dbm:+g} dBm for {stop}s, with the drawn core "
                       f"extracted, {cpu_minutes} CPU minutes for {', '.join(corners)}. The row names are those of "
                       "the +10 dBm start.", header, rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS, help="only these corners")
    parser.add_argument("--logs", action="store_true", help="write the table from the logs of the last runs")
    parser.add_argument("--commit", help="with --logs, the commit that the logged runs were made at")
    parser.add_argument("--cpu", help="with --logs, the CPU minutes that the logged runs took")
    parser.add_argument("--dbm", type=float, default=LEVEL, help="available power of the start")
    parser.add_argument("--stop", default=STOP, help="length of the run, as ngspice writes it")
    args = parser.parse_args()
    logs = logs_path(args.dbm)
    commit = args.commit if args.logs and args.commit else results_file.head_commit()

    logs.mkdir(parents=True, exist_ok=True)
    corners = args.corner or list(CORNERS)
    if args.logs:
        codes = {corner: "unknown" for corner in corners}
    else:
        with ThreadPoolExecutor(max_workers=len(corners)) as pool:
            codes = dict(pool.map(lambda corner: run_corner(corner, args.dbm, args.stop), corners))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if args.logs:
        cpu_minutes = args.cpu or "not measured (table from logs)"
    else:
        cpu_minutes = f"{(usage.ru_utime + usage.ru_stime) / 60:.0f}"
    rows = [row for corner in corners for row in rows_of(corner, codes[corner], logs)]
    write_results(rows, cpu_minutes, commit, args.dbm, args.stop, corners)
    missed = [row for row in rows if row[4] and not row[4].startswith("met")]
    for row in missed:
        print(f"overload-start: {row[0]}: {row[1]} {row[2]} {row[4]}", flush=True)
    print(f"overload-start: {len(rows)} lines, {len(missed)} rows not met or not run", flush=True)
    return 1 if missed or any(code not in (0, "unknown") for code in codes.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
