#!/usr/bin/env python3
"""Node shares of VOUT at the end of field runs"""

# The starting shares of tools/make_benches.py come from here. A run must have
# saved every node it starts at a share (share_saves or detail_saves).

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import make_benches  # noqa: E402
from wharfrect import measure  # noqa: E402

FREQ = 915e6
CYCLES = 200


def shares_of(path, nodes):
    """VOUT and each node's share over the run's last 200 cycles."""
    waves = measure.read_raw(path)
    time = waves.time
    t_start = time[-1] - CYCLES / FREQ
    vout = float(measure.cycle_means(time, waves["vouta"], FREQ, t_start).mean())
    shares = {}
    for node in nodes:
        name = f"xduta.{node}"
        if name not in waves.vectors:
            raise measure.MeasureError(f"{path}: node {name} was not saved")
        shares[node] = float(measure.cycle_means(time, waves[name], FREQ, t_start).mean()) / vout
    return vout, shares


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raws", nargs="+", type=Path, help="field.raw of each run; several are averaged")
    parser.add_argument("--wells", action="store_true", help="also the floating wells of the drawn core")
    args = parser.parse_args()
    nodes = list(make_benches.IGR_NODES) + (make_benches.WELL_NODES if args.wells else [])

    results = []
    for path in args.raws:
        print(f"field_shares: reading {path}", flush=True)
        vout, shares = shares_of(path, nodes)
        print(f"  vout {vout:.4f} V", flush=True)
        results.append((vout, shares))

    vout = sum(result[0] for result in results) / len(results)
    shares = {node: sum(result[1][node] for result in results) / len(results) for node in nodes}
    print(f"vpre = {vout:.3g}")
    print("shares = {" + ", ".join(f'"{node}": {share:.3f}' for node, share in shares.items()) + "}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
