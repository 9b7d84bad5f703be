#!/usr/bin/env python3
"""Sequencer synthesis to sky130_fd_sc_hd"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBERTY = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
OUT = ROOT / "build" / "rtl"
PORTS = "TCLK TMODE POR_N SEL_S1 SEL_S2 SEL_VOUT SEL_VREF CODE0 CODE1 CODE2 CODE3 CODE4 DIS VDDT VSS"

# Multi-supply and probe cells are left out, as the stock flow leaves them out.
DONT_USE = ["sky130_fd_sc_hd__lpflow_*", "sky130_fd_sc_hd__probe*"]


def yosys_script():
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    return f"""read_liberty -lib {LIBERTY}
read_slang {ROOT / 'rtl' / 'sequencer.sv'}
hierarchy -check -top sequencer
synth -top sequencer -flatten
dfflibmap {dont_use} -liberty {LIBERTY}
abc {dont_use} -liberty {LIBERTY}
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets
opt_clean -purge
check -assert
stat -liberty {LIBERTY}
write_verilog -noattr -noexpr -nohex -nodec {OUT / 'sequencer.v'}
"""


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    script = OUT / "sequencer.ys"
    script.write_text(yosys_script())

    # synthesise; abc hangs on a long TMPDIR, so give it a short one
    print("synthesising rtl/sequencer.sv", flush=True)
    environment = dict(os.environ, TMPDIR="/tmp")
    done = subprocess.run(["yosys", "-q", "-l", str(OUT / "yosys.log"), "-s", str(script)],
                          env=environment, capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        sys.stdout.write(done.stdout + done.stderr)
        print("error: yosys failed, see build/rtl/yosys.log", flush=True)
        return 1

    # convert the gate netlist to SPICE
    print("writing build/rtl/sequencer.spice", flush=True)
    converted = subprocess.run([sys.executable, str(ROOT / "tools" / "verilog2spice.py"),
                                str(OUT / "sequencer.v"), str(OUT / "sequencer.spice"),
                                "--top", "sequencer", "--ports", PORTS, "--include-cells"],
                               capture_output=True, text=True, timeout=120)
    sys.stdout.write(converted.stdout + converted.stderr)
    return converted.returncode


if __name__ == "__main__":
    sys.exit(main())
