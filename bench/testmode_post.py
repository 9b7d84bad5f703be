#!/usr/bin/env python3
"""Worst device stress of the test path in the test-mode bench"""

# The stand-ins for the reference and the stage outputs are bench parts, so
# only the blocks of the test path are judged. The sequencer's cells are the
# kit's standard cells at the kit's own fast-corner supply; their SPICE has no
# junction areas, so the isolated node inside a series stack is pumped past
# VDDT by gate coupling. Their peak is printed, and every sequencer line is
# judged at the gates and drains that it reaches.

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wharfrect import measure  # noqa: E402
from wharfrect.sustained import held_stress  # noqa: E402

TEST_PATH = ("xpor", "xlevel", "xmux", "xbuffer", "xsink")
HOLD = 5e-9
LIMIT = 1.95


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "testmode.raw"
    netlists = [folder / "run.sp"]
    print(f"testmode_post: reading {path}", flush=True)
    waves = measure.read_raw(path)

    # Judge each block of the test path, at every instant and held for 5 ns
    worst_held = None
    worst_peak = None
    for block in TEST_PATH:
        peak = measure.stress(waves, netlists, prefix=block, plain=False)
        held = held_stress(waves, netlists, block, HOLD, LIMIT)
        print(f"{block}: peak {peak.device} {'-'.join(peak.terminals)} at {peak.volts:.4f} V, "
              f"held 5 ns {held.device} {'-'.join(held.terminals)} at {held.volts:.4f} V", flush=True)
        if worst_held is None or held.volts > worst_held.volts:
            worst_held = held
        if worst_peak is None or peak.volts > worst_peak.volts:
            worst_peak = peak

    # Show the cells' own peak
    cells = measure.stress(waves, netlists, prefix="xsequencer", plain=False)
    print(f"sequencer cells: peak {cells.device} {'-'.join(cells.terminals)} at {cells.volts:.4f} V", flush=True)

    print(f"test_path_stress = {worst_held.volts:.6g}", flush=True)
    print(f"worst device: {worst_held.device} ({'-'.join(worst_held.terminals)})", flush=True)
    print(f"test_path_peak = {worst_peak.volts:.6g}", flush=True)
    print(f"sequencer_cell_peak = {cells.volts:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
