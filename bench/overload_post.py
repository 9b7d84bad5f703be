#!/usr/bin/env python3
"""Worst device stress, gate-cathode peak and port amplitude over the overload runs"""

# Only the kit's devices are judged. The plain capacitors in the schematic are
# wire estimates over field oxide, and the transformer belongs to the IPVM model.

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wharfrect import measure  # noqa: E402

RUNS = ("warm", "cold", "steady")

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
    port_peak = (-1.0, "")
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

        # Take the port's differential peak
        volts = float(np.max(np.abs(waves["rfp"] - waves["rfn"])))
        print(f"{run}: port differential peak {volts:.4f} V", flush=True)
        if volts > port_peak[0]:
            port_peak = (volts, run)

    print(f"stress_max = {worst.volts:.6g}", flush=True)
    print(f"worst device: {worst.device} ({'-'.join(worst.terminals)})", flush=True)
    print(f"gate_cathode_max = {gate_peak[0]:.6g}", flush=True)
    print(f"worst rectifier: {gate_peak[1]} in the {gate_peak[2]} run", flush=True)
    print(f"port_amp_max = {port_peak[0]:.6g}", flush=True)
    print(f"worst port swing in the {port_peak[1]} run", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
