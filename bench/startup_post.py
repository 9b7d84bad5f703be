#!/usr/bin/env python3
"""Worst device and well stress, port swing and port shunt current in the -12 dBm start-up"""

# Only the kit's devices are judged, as in the overload bench.

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from wharfrect import measure, port  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "startup.raw"
    print(f"startup_post: reading {path}", flush=True)
    waves = measure.read_raw(path)
    result = measure.stress(waves, [folder / "run.sp"], prefix="xdut", plain=False)
    print(f"stress_max = {result.volts:.6g}", flush=True)
    print(f"worst device: {result.device} ({'-'.join(result.terminals)})", flush=True)

    # Take the port's swing and the port shunt's current over the run
    print(f"port_peak = {port.differential_peak(waves):.6g}", flush=True)
    times, means = port.shunt_cycles(waves)
    worst = int(np.argmax(means))
    vout = measure.value_at(waves.time, waves["vout"], times[worst])
    print(f"port shunt's largest one-cycle mean at {times[worst] * 1e6:.4f} us, VOUT {vout:.4f} V", flush=True)
    print(f"shunt_cycle_max_ua = {means[worst] * 1e6:.6g}", flush=True)
    print(f"shunt_mean_ua = {np.mean(means) * 1e6:.6g}", flush=True)

    # wells of the drawn core, which the extraction holds as nets only
    wells = measure.well_stress(waves, measure.core_wells("xdut.xcore", "vout"))
    print(f"well_stress = {wells.volts:.6g}", flush=True)
    print(f"worst well: {wells.well} against {wells.against}", flush=True)
    print(f"largest forward bias: {wells.forward_well} ({wells.forward_volts:.3f} V)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
