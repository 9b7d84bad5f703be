#!/usr/bin/env python3
"""Handover figures from the housekeeping dead starts"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wharfrect import handover, measure  # noqa: E402

CURRENTS = ["1ma", "5ma"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    results = []
    for current in CURRENTS:
        path = folder / f"handover_{current}.raw"
        print(f"handover_post: reading {path}", flush=True)
        waves = measure.read_raw(path)
        result = handover.handover(waves.time, waves["vout"], waves["ready"])
        if result.ready_time is None:
            print(f"handover_post: READY never rose at {current}", flush=True)
        results.append(result)
        print("\n".join(handover.figure_lines(current, result)), flush=True)

    # worst over the currents
    print("\n".join(handover.figure_lines("", handover.worst(results))), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
