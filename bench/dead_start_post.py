#!/usr/bin/env python3
"""Dead start of the whole macro: VOUT, stress, REF_OK, the handover and READY"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wharfrect import handover, measure  # noqa: E402

# VOUT after READY is judged only if the run goes on this long past it
HOLD_AFTER_READY = 2e-6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "dead_start.raw"
    print(f"dead_start_post: reading {path}", flush=True)
    waves = measure.read_raw(path)
    time, vout = waves.time, waves["vout"]

    # Judge VOUT and every device
    print(f"vout_max = {float(np.max(vout)):.6g}", flush=True)
    print(f"t_vout_max_us = {float(time[np.argmax(vout)]) * 1e6:.6g}", flush=True)
    result = measure.stress(waves, [folder / "run.sp"], prefix="xdut", plain=False)
    print(f"stress_max = {result.volts:.6g}", flush=True)
    print(f"worst device: {result.device} ({'-'.join(result.terminals)})", flush=True)

    # Time REF_OK's lasting rise and READY's first, each only if it rose
    ref_ok = handover.last_rise(time, waves["xdut.ref_ok"], vout)
    if ref_ok is None:
        print("dead_start_post: REF_OK is low at the end, so it has no figure", flush=True)
    else:
        print(f"t_ref_ok_us = {ref_ok * 1e6:.6g}", flush=True)
    handed = handover.last_rise(time, waves["xdut.xlimit.handed"], vout)
    if handed is None:
        print("dead_start_post: the clamp is armed at the end, so the handover has no figure", flush=True)
    else:
        print(f"t_handover_us = {handed * 1e6:.6g}", flush=True)
        error = handover.vref_error(time, waves["xdut.vref"], waves["xdut.xlimit.handed"], vout)
        print(f"vref_error_pct = {100 * error:.6g}", flush=True)
    ready = handover.handover(time, vout, waves["ready"]).ready_time
    if ready is None:
        print("dead_start_post: READY never rose, so it has no figure", flush=True)
        return 0
    print(f"t_ready_us = {ready * 1e6:.6g}", flush=True)
    print(f"vout_at_ready = {measure.value_at(time, vout, ready):.6g}", flush=True)
    if time[-1] - ready < HOLD_AFTER_READY:
        print(f"dead_start_post: the run ends {(time[-1] - ready) * 1e6:.3g} us after READY, under "
              f"{HOLD_AFTER_READY * 1e6:.3g} us, so VOUT after READY has no figure", flush=True)
        return 0
    after = time >= ready
    print(f"vout_max_after_ready = {float(np.max(vout[after])):.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
