#!/usr/bin/env python3
"""Handover figures from the housekeeping dead starts"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wharfrect import handover, measure  # noqa: E402

# rows on READY and the peak judge the +10 dBm-class runs; the light load has its own
HEAVY = ["1ma", "5ma"]
LIGHT = "light"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    results = {}
    errors = []
    for case in HEAVY + [LIGHT]:
        path = folder / f"handover_{case}.raw"
        print(f"handover_post: reading {path}", flush=True)
        waves = measure.read_raw(path)
        result = handover.handover(waves.time, waves["vout"], waves["ready"])
        if result.ready_time is None:
            print(f"handover_post: READY never rose at {case}", flush=True)
        results[case] = result
        print("\n".join(handover.figure_lines(case, result)), flush=True)

        # VREF where the clamp is handed over, against its value at the end
        error = handover.vref_error(waves.time, waves["vref"], waves["xlim.handed"], waves["vout"])
        if error is None:
            print(f"handover_post: the clamp was never handed over at {case}", flush=True)
        else:
            print(f"vref_error_pct_{case} = {100 * error:.6g}", flush=True)
        errors.append(error)

    # worst over the +10 dBm-class runs, and over every run for VREF
    print("\n".join(handover.figure_lines("", handover.worst(results[case] for case in HEAVY))), flush=True)
    if None not in errors:
        print(f"vref_error_pct = {max(abs(100 * error) for error in errors):.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
