#!/usr/bin/env python3
"""Knee, draw and shunt current of the port limiter at -12 dBm and on the ramp"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wharfrect import measure, port  # noqa: E402

# ramp of bench/port_knee.sp, and the settled part of its -12 dBm segment
T_RAMP = 300e-9
T_SETTLED = 150e-9

# shunt current that marks the knee
KNEE_CURRENT = 3e-6

# pump diodes: anode, cathode
DIODES = (("xdut.mid", "xdut.xdet.p1"), ("xdut.xdet.p1", "xdut.xdet.p2"), ("xdut.xdet.p2", "xdut.xdet.p3"),
          ("xdut.xdet.p3", "xdut.xdet.p4"), ("xdut.xdet.p4", "xdut.port_gate"))


def diode_current(number):
    return f"@m.xdut.xdet.xd{number}.msky130_fd_pr__nfet_01v8[id]"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    knees = []
    for name, suffix in (("high", ""), ("low", "_low")):
        path = folder / f"port_knee{suffix}.raw"
        print(f"port_knee_post: reading {path}", flush=True)
        waves = measure.read_raw(path)
        t = waves.time

        # Find the knee on the ramp
        volts = port.knee(waves, KNEE_CURRENT, t_start=T_RAMP)
        vout = measure.value_at(t, waves["vout"], T_RAMP)
        print(f"{name}: knee {volts:.4f} V with VOUT at {vout:.4f} V", flush=True)
        print(f"knee{suffix} = {volts:.6g}", flush=True)
        knees.append(volts)
        if suffix:
            continue

        # Take the -12 dBm figures from its settled cycles
        peak = port.differential_peak(waves, t_start=T_SETTLED, t_stop=T_RAMP)
        current = port.shunt_current(waves, t_stop=T_RAMP)
        branches = [(waves[anode] - waves[cathode], waves[diode_current(number)])
                    for number, (anode, cathode) in enumerate(DIODES, start=1)]
        branches.append((waves["xdut.port_gate"] - waves["xdut.mid"], waves["@r.xdut.xdet.xrb.rbody[i]"]))
        own = port.draw(t, branches, t_start=T_SETTLED, t_stop=T_RAMP)
        load = port.draw(t, [(waves["xdut.port_gate"], waves["@r.xdut.xlimit.xrpg.rbody[i]"])],
                         t_start=T_SETTLED, t_stop=T_RAMP)
        print(f"-12 dBm: detector dissipates {own * 1e6:.4f} uW and feeds {load * 1e6:.4f} uW "
              "into the limiter's pull-down on PORT_GATE", flush=True)
        print(f"port_peak_12 = {peak:.6g}", flush=True)
        print(f"shunt_mean_ua_12 = {current.mean * 1e6:.6g}", flush=True)
        print(f"detector_draw_uw = {(own + load) * 1e6:.6g}", flush=True)
        print(f"knee_margin = {volts - peak:.6g}", flush=True)
    print(f"knee_min = {min(knees):.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
