#!/usr/bin/env python3
"""Worst device stress, gate-cathode peak, port swing and port shunt current over the overload runs"""

# Only the kit's devices are judged. The plain capacitors in the schematic are
# wire estimates over field oxide, and the transformer belongs to the IPVM model.

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wharfrect import measure, port  # noqa: E402

RUNS = ("warm", "cold", "steady")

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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlists = [folder / "run.sp"]
    worst = None
    gate_peak = (-1.0, "", "")
    port_peaks = []
    for run in RUNS:
        path = folder / f"overload_{run}.raw"
        print(f"overload_post: reading {path}", flush=True)
        waves = measure.read_raw(path)

        # Judge every device
        result = measure.stress(waves, netlists, prefix="xdut", plain=False)
        print(f"{run}: worst {result.device} {'-'.join(result.terminals)} at {result.volts:.4f} V", flush=True)
        if worst is None or result.volts > worst.volts:
            worst = result

        # Find the chain's gate-cathode peak
        for device, (gate, cathode) in RECTIFIERS.items():
            volts = float(np.max(np.abs(waves[gate] - waves[cathode])))
            print(f"{run}: {device} gate-cathode peak {volts:.4f} V", flush=True)
            if volts > gate_peak[0]:
                gate_peak = (volts, device, run)

        # Take the port's differential peak and the port shunt's current
        volts = port.differential_peak(waves)
        current = port.shunt_current(waves)
        print(f"{run}: port differential peak {volts:.4f} V", flush=True)
        print(f"port_peak_{run} = {volts:.6g}", flush=True)
        print(f"shunt_mean_ua_{run} = {current.mean * 1e6:.6g}", flush=True)
        print(f"shunt_peak_ua_{run} = {current.peak * 1e6:.6g}", flush=True)
        port_peaks.append((run, volts))

        # Refuse a steady start whose reference has not settled
        if run == "steady":
            share = measure.value_at(waves.time, waves["xdut.ref_ok"] / waves["vout"], waves.time[0])
            print(f"steady: REF_OK at {share:.4f} of VOUT at the start", flush=True)
            if share < REF_OK_HIGH:
                print("overload_post: REF_OK is low at the steady start, so the start is not steady",
                      flush=True)
                return 1

    print(f"stress_max = {worst.volts:.6g}", flush=True)
    print(f"worst device: {worst.device} ({'-'.join(worst.terminals)})", flush=True)
    print(f"gate_cathode_max = {gate_peak[0]:.6g}", flush=True)
    print(f"worst rectifier: {gate_peak[1]} in the {gate_peak[2]} run", flush=True)
    run, volts = port.worst(port_peaks)
    print(f"port_amp_max = {volts:.6g}", flush=True)
    print(f"worst port swing in the {run} run", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
