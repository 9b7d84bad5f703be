#!/usr/bin/env python3
"""Overload starts, one ngspice process each"""

# Only the kit's devices are judged for stress. The plain capacitors in the
# schematic are wire estimates over field oxide, and the transformer belongs to
# the IPVM model.

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wharfrect import measure, port  # noqa: E402

# Start states: circuit parameters, run length and whether every node starts at zero
STARTS = {
    "warm": ({"vpre": 1.7, "dbm_low": -300, "t_step": 0, "rl": 1e12, "il": 2e-6}, "3u", False),
    "cold": ({"vpre": 0, "dbm_low": -300, "t_step": 0, "rl": 1e12, "il": 2e-6}, "3u", True),
    "steady": ({"vpre": 1.1, "dbm_low": -5, "t_step": 0.1e-6, "rl": 20e3, "il": 0}, "2.6u", False),
}

# REF_OK as a share of VOUT at the steady start, under which the start is not steady
REF_OK_HIGH = 0.9

# Gate and cathode of each rectifier: the source of nfets m1 to m5, VOUT for m6
RECTIFIERS = {
    "m1": ("xdut.xcore.g1", "xdut.xcore.n1"),
    "m2": ("xdut.xcore.g2", "xdut.s1"),
    "m3": ("xdut.xcore.g3", "xdut.mid"),
    "m4": ("xdut.xcore.g4", "xdut.s2"),
    "m5": ("xdut.xcore.g5", "xdut.xcore.n5"),
    "m6": ("xdut.xcore.g6", "vout"),
}

# KLU solves the macro about a third faster than the default sparse solver
CONTROL = """
.options klu
.control
set num_threads=1
save all {shunt}
tran 40p {stop} 0 40p{uic}
meas tran vmax max v(vout)
print vmax
write overload_{name}.raw
.endc
.end
"""


def write_deck(folder, name):
    """Deck of one start: the corner's header and cells, the macro and the circuit."""
    values, stop, dead = STARTS[name]
    circuit = (ROOT / "bench" / "overload_circuit.sp").read_text()
    line = ".param " + " ".join(f"{key}={value:g}" for key, value in values.items())
    circuit, count = re.subn(r"^\.param vpre=.*$", line, circuit, count=1, flags=re.M)
    if count != 1:
        raise SystemExit("overload: the circuit has no .param vpre line")
    circuit = circuit.rsplit(".end", 1)[0]

    # Precharge stays out of the dead start: uic would take the .ic lines too
    if dead:
        circuit = re.sub(r"^\.ic .*(\n\+.*)*", "", circuit, flags=re.M)

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    text = (f"* overload {name}\n.include {header}\n.include {netlist}\n"
            f".include {ROOT}/spice/board.spice\n.include {ROOT}/spice/wharfrect_analog.spice\n"
            + circuit.split("\n", 1)[1]
            + CONTROL.format(shunt=port.SHUNT_CURRENT, stop=stop, uic=" uic" if dead else "", name=name))
    path = folder / f"overload_{name}.sp"
    path.write_text(text)
    return path


def simulate(folder, name, deck):
    """Run one deck in its own ngspice; the log's name is the start's."""
    log = folder / f"overload_{name}.log"
    print(f"overload: {name} start running", flush=True)
    with open(log, "w") as out:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    failed = code != 0 or re.search(r"^\s*(error|.*simulation\(s\) aborted|.*timestep too small)",
                                     text, flags=re.M | re.I)
    if not re.search(r"^vmax\s*=", text, flags=re.M):
        failed = True
    print(f"overload: {name} start {'failed' if failed else 'done'} (exit {code})", flush=True)
    return not failed


def judge(folder, name, deck):
    """Figures of one start; None if it has none."""
    path = folder / f"overload_{name}.raw"
    print(f"overload: reading {path}", flush=True)
    waves = measure.read_raw(path)
    figures = {"vout_max": float(np.max(waves["vout"]))}

    # Judge every device
    result = measure.stress(waves, [deck], prefix="xdut", plain=False)
    print(f"{name}: worst {result.device} {'-'.join(result.terminals)} at {result.volts:.4f} V", flush=True)
    figures["stress_max"] = result.volts

    # Judge the drawn core's wells, which the extraction holds as nets only
    wells = measure.well_stress(waves, measure.core_wells("xdut.xcore", "vout"))
    print(f"{name}: worst well {wells.well} against {wells.against} at {wells.volts:.4f} V", flush=True)
    figures["well_stress"] = wells.volts

    # Find the chain's gate-cathode peak
    peaks = []
    for device, (gate, cathode) in RECTIFIERS.items():
        volts = float(np.max(np.abs(waves[gate] - waves[cathode])))
        print(f"{name}: {device} gate-cathode peak {volts:.4f} V", flush=True)
        peaks.append((device, volts))
    device, figures["gate_cathode_max"] = port.worst(peaks)
    print(f"{name}: worst rectifier {device}", flush=True)

    # Take the port's differential peak and the port shunt's current
    figures["port_peak"] = port.differential_peak(waves)
    current = port.shunt_current(waves)
    figures["shunt_mean_ua"] = current.mean * 1e6
    figures["shunt_peak_ua"] = current.peak * 1e6

    # Lowest VOUT while READY is high, only if READY rose
    if name == "cold":
        high = waves["ready"] > 0.5
        if np.any(high):
            figures["v_ready_cold"] = float(np.min(waves["vout"][high]))
        else:
            print("cold: READY did not rise in the run", flush=True)

    # Refuse a steady start whose reference has not settled
    if name == "steady":
        share = measure.value_at(waves.time, waves["xdut.ref_ok"] / waves["vout"], waves.time[0])
        vref = measure.value_at(waves.time, waves["xdut.vref"], waves.time[0])
        print(f"steady: REF_OK at {share:.4f} of VOUT and VREF at {vref:.4f} V at the start", flush=True)
        figures["ref_ok_start"] = share
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    jobs = int(os.environ.get("OVERLOAD_JOBS", len(STARTS)))

    # Write and run the starts side by side
    decks = {name: write_deck(folder, name) for name in STARTS}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {name: pool.submit(simulate, folder, name, deck) for name, deck in decks.items()}
        passed = {name: run.result() for name, run in runs.items()}
    failed = [name for name, ok in passed.items() if not ok]
    if failed:
        print(f"overload: simulation failed for {', '.join(failed)}", flush=True)
        return 1

    # Print each start's figures, then the worst of the three
    results = {name: judge(folder, name, deck) for name, deck in decks.items()}
    for name, figures in results.items():
        for key, value in figures.items():
            print(f"{key}_{name} = {value:.6g}", flush=True)
    for key in ("vout_max", "stress_max", "well_stress", "gate_cathode_max", "port_peak", "shunt_mean_ua"):
        run, value = port.worst((name, figures[key]) for name, figures in results.items())
        print(f"{key} = {value:.6g}", flush=True)
        print(f"{key}: worst in the {run} start", flush=True)
    if "v_ready_cold" in results["cold"]:
        print(f"v_ready_cold = {results['cold']['v_ready_cold']:.6g}", flush=True)
    share = results["steady"]["ref_ok_start"]
    print(f"ref_ok_start = {share:.6g}", flush=True)
    if share < REF_OK_HIGH:
        print("overload: REF_OK is low at the steady start, so that start is not steady", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
