#!/usr/bin/env python3
"""Loss, restoring conductance and end capacitance of the gate-bias pair over L, RF swing and corner"""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wharfrect import kit  # noqa: E402

# DC offset that the restoring conductance is taken from
OFFSET = 0.05


def deck(corner, length, swing):
    return f"""* pair_sweep: {corner}, L {length}, {swing} V
{kit.corner_header(corner)}
.subckt pair A B VSS
xp1 A A well well sky130_fd_pr__pfet_01v8_lvt w=0.42 l={length} ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 B B well well sky130_fd_pr__pfet_01v8_lvt w=0.42 l={length} ad=0.12 as=0.12 pd=1.42 ps=1.42
xdw VSS well sky130_fd_pr__model__parasitic__diode_ps2dn area=6e-12 perim=10e-6
.ends

* centred drive
va a b sin(0 {swing} 915e6)
vb b 0 1.0
vo b bo 0
xcentred a bo 0 pair

* same drive with the offset
va2 a2 b2 sin({OFFSET} {swing} 915e6)
vb2 b2 0 1.0
vo2 b2 bo2 0
xoffset a2 bo2 0 pair

* small-signal end, across the pair at its rest level
vc c d dc 0 ac 1
vd d 0 1.0
xrest c d 0 pair

.control
set num_threads=1
ac lin 3 900e6 930e6
let cap = imag(-i(vc))/(2*3.14159265*frequency)
meas ac c_end find cap at=915e6
tran 10p 60n 0 10p
let power = v(a)*(-i(va)) + v(bo)*i(vo)
meas tran loss avg power from=40n to=60n
meas tran i_centred avg i(vo) from=40n to=60n
meas tran i_offset avg i(vo2) from=40n to=60n
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lengths", type=float, nargs="+", default=[0.35, 0.4, 0.5, 1.0])
    parser.add_argument("--swings", type=float, nargs="+", default=[0.5, 0.8, 1.1])
    args = parser.parse_args()

    print("corner   L um  RF V   loss nW   G nS   C fF", flush=True)
    with tempfile.TemporaryDirectory(dir="/tmp") as folder:
        path = Path(folder) / "pair.sp"
        for corner in kit.CORNERS:
            for length in args.lengths:
                for swing in args.swings:
                    path.write_text(deck(corner, length, swing))
                    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
                    values = dict(re.findall(r"^(loss|i_centred|i_offset|c_end)\s*=\s*(\S+)", result.stdout, re.M))
                    if result.returncode != 0 or len(values) != 4:
                        print(f"pair_sweep: run failed at {corner}, L {length}, {swing} V", flush=True)
                        return 1

                    # current flows from A to B, out of the pair at B
                    conductance = -(float(values["i_offset"]) - float(values["i_centred"])) / OFFSET
                    print(f"{corner:8s} {length:4.2f}  {swing:4.2f}  {float(values['loss']) * 1e9:8.2f}"
                          f"  {conductance * 1e9:7.1f}  {float(values['c_end']) * 1e15:5.2f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
