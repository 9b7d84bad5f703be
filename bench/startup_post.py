#!/usr/bin/env python3
"""Worst device stress in the -12 dBm start-up"""

# Only the kit's devices are judged, as in the overload bench.

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wharfrect import measure  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "startup.raw"
    print(f"startup_post: reading {path}", flush=True)
    result = measure.stress(measure.read_raw(path), [folder / "run.sp"], prefix="xdut", plain=False)
    print(f"stress_max = {result.volts:.6g}", flush=True)
    print(f"worst device: {result.device} ({'-'.join(result.terminals)})", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
