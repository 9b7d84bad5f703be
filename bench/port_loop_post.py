#!/usr/bin/env python3
"""Port envelope after the steps of the port loop bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wharfrect import measure, port  # noqa: E402

# steps of bench/port_loop.sp: name, time of the step, end of its segment
STEPS = (("up", 150e-9, 420e-9), ("down", 420e-9, 700e-9), ("again", 700e-9, 980e-9))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "port_loop.raw"
    print(f"port_loop_post: reading {path}", flush=True)
    waves = measure.read_raw(path)
    t, v = port.differential(waves)

    for name, t_step, t_stop in STEPS:
        # Judge the envelope after each step
        response = port.step_response(t, v, t_step, t_stop)
        print(f"{name}: envelope {response.initial:.4f} V before the step, {response.final:.4f} V after",
              flush=True)
        print(f"port_{name}_overshoot = {response.overshoot_pct:.6g}", flush=True)
        print(f"port_{name}_settle = {response.settle_cycles:.6g}", flush=True)
        print(f"port_{name}_residual = {response.residual_pct:.6g}", flush=True)

    # Report the shunt before the first step and at the end
    for name, t_stop in (("12", STEPS[0][1]), ("5", STEPS[1][2]), ("10", STEPS[2][2])):
        current = port.shunt_current(waves, t_stop=t_stop)
        print(f"shunt_mean_ua_{name} = {current.mean * 1e6:.6g}", flush=True)
        print(f"shunt_peak_ua_{name} = {current.peak * 1e6:.6g}", flush=True)
    print(f"port_peak = {port.differential_peak(waves):.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
