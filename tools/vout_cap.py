#!/usr/bin/env python3
"""Small-signal capacitance on VOUT of the macro over its level and corner"""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wharfrect import kit  # noqa: E402

LEVELS = (0.5, 0.9, 1.2, 1.5, 1.8)
DEAD_LINES = ["sel_s1", "sel_s2", "sel_vout", "sel_vref", "code0", "code1", "code2", "code3", "code4", "dis"]


def deck(corner, level):
    includes = "\n".join(f".include {path}" for path in sorted((ROOT / "spice").glob("*.spice"))
                         if path.stem not in ("wharfrect", "diode_chain"))
    dead = "\n".join(f"rdead{index} {line} 0 10meg" for index, line in enumerate(DEAD_LINES))
    return f"""* vout_cap: {corner}, VOUT {level} V
{kit.corner_header(corner)}
{includes}
vvddt vddt 0 0
{dead}
xboard rfp rfn board dbm=-100
xdut rfp rfn vout ready atest vddt sel_s1 sel_s2 sel_vout sel_vref code0 code1 code2 code3 code4 dis 0 wharfrect_analog
cready ready 0 20f
vforce vout 0 dc {level} ac 1

.control
set num_threads=1
op
ac lin 1 20e6 20e6
let cap = real(imag(-i(vforce))/(2*3.14159265*frequency))
print cap
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=list(kit.CORNERS))
    args = parser.parse_args()
    corners = args.corner or list(kit.CORNERS)
    failed = False
    with tempfile.TemporaryDirectory(prefix="vout_cap_") as folder:
        for corner in corners:
            for level in LEVELS:
                path = Path(folder) / f"{corner}_{level}.cir"
                path.write_text(deck(corner, level))
                result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
                found = re.search(r"cap\s*=\s*([-+0-9.eE]+)", result.stdout)
                if result.returncode != 0 or not found:
                    print(f"vout_cap: {corner} at {level} V failed", flush=True)
                    failed = True
                    continue
                print(f"vout_cap: {corner} VOUT {level:.1f} V: {float(found.group(1)) * 1e12:.2f} pF", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
