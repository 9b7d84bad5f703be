#!/usr/bin/env python3
"""Worst device stress over both overload runs"""

# Only the kit's devices are judged. The plain capacitors in the schematic are
# wire estimates over field oxide, and the transformer belongs to the IPVM model.

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wharfrect import measure  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlists = [folder / "run.sp"]
    worst = None
    for run in ("warm", "cold"):
        path = folder / f"overload_{run}.raw"
        print(f"overload_post: reading {path}", flush=True)
        result = measure.stress(measure.read_raw(path), netlists, prefix="xdut", plain=False)
        print(f"{run}: worst {result.device} {'-'.join(result.terminals)} at {result.volts:.4f} V", flush=True)
        if worst is None or result.volts > worst.volts:
            worst = result
    print(f"stress_max = {worst.volts:.6g}", flush=True)
    print(f"worst device: {worst.device} ({'-'.join(worst.terminals)})", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
