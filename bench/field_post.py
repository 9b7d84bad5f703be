#!/usr/bin/env python3
"""Figures of a windowed field bench from its last window"""

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

from make_benches import BIAS_ENDS, GATES, RECTIFIERS  # noqa: E402
from wharfrect import measure  # noqa: E402

FREQ = 915e6
DRIFT_CYCLES = 200


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


class Channel:
    """The vectors of one chain on its board in the last window"""

    def __init__(self, waves, tag, dut):
        self.waves = waves
        self.tag = tag
        self.dut = dut
        self.time = waves.time
        self.t_start = self.time[-1] - DRIFT_CYCLES / FREQ

    def v(self, node):
        if node.startswith("@"):
            return self.waves[f"v({node[1:]}{self.tag})"]
        return self.waves[f"v({self.dut}.{node})"]

    def vout(self):
        value, drift = measure.settled(self.time, self.waves[f"v(vout{self.tag})"], FREQ, DRIFT_CYCLES)
        return value, drift

    def power(self, v, i):
        return measure.average_power(self.time, v, i, FREQ, self.t_start)

    def port(self):
        """Port power, R_p and C_p, and the power the source delivers."""
        rfp = self.waves[f"v(rfp{self.tag})"]
        rfn = self.waves[f"v(rfn{self.tag})"]
        i_p = self.waves[f"@r.xboard{self.tag}.rserp[i]"]
        i_n = self.waves[f"@r.xboard{self.tag}.rsern[i]"]
        port_power = self.power(rfp, i_p) + self.power(rfn, i_n)
        r_p, c_p = measure.port_parallel_rc(self.time, rfp - rfn, (i_p - i_n) / 2, FREQ, self.t_start)
        bp = self.waves[f"v(xboard{self.tag}.bp)"]
        bn = self.waves[f"v(xboard{self.tag}.bn)"]
        inductor = [("inductor_p", bp - rfp, i_p), ("inductor_n", bn - rfn, i_n)]
        inductor_power = sum(row.power for row in measure.loss_shares(
            self.time, FREQ, inductor, port_power, self.t_start))
        return port_power, r_p, c_p, inductor_power

    def ipvm_loss(self, port_power):
        ipvm = f"{self.dut}.xipvm"
        branches = [
            ("primary", self.v("xipvm.r1") - self.v("xipvm.p2"), self.waves[f"@r.{ipvm}.rpri[i]"]),
            ("secondary_p", self.v("xipvm.r2") - self.v("ct"), self.waves[f"@r.{ipvm}.rsecp[i]"]),
            ("secondary_n", self.v("xipvm.r3") - self.v("gn"), self.waves[f"@r.{ipvm}.rsecn[i]"]),
        ]
        return sum(row.power for row in measure.loss_shares(self.time, FREQ, branches, port_power, self.t_start))

    def bias_loss(self):
        """Power into the bias pairs, from their replicas' sense currents."""
        total = 0.0
        for stack, (end_a, end_b) in BIAS_ENDS.items():
            i_a = self.waves[f"i(vrep{self.tag}_{stack}_a)"]
            i_b = self.waves[f"i(vrep{self.tag}_{stack}_b)"]
            total += self.power(self.v(end_a), i_a) + self.power(self.v(end_b), i_b)
        return total

    def gate_drifts(self, vout):
        """Drift of each gate's mean level per drift window, as a share of VOUT."""
        return {gate: measure.level_drift(self.time, self.v(gate), FREQ, vout, DRIFT_CYCLES) for gate in GATES}

    def anode_currents(self):
        """Current into each rectifier's anode, from its replica's series source."""
        return {device: self.waves[f"i(vrx{self.tag}_{device})"] for device in RECTIFIERS}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["sensitivity", "sensitivity15", "efficiency", "boost", "core"])
    parser.add_argument("--raw", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "field.raw"))
    args = parser.parse_args()

    print(f"field_post: reading {args.raw}", flush=True)
    waves = measure.read_raw(args.raw)
    main_chain = Channel(waves, "a", "xduta")
    vout, drift = main_chain.vout()
    report("vout", vout)
    report("drift_pct", 100 * drift)

    # every gate's mean, judged with VOUT; the worst is a figure of its own
    drifts = main_chain.gate_drifts(vout)
    worst_gate = max(drifts, key=lambda gate: abs(drifts[gate]))
    report("gate_drift_pct", 100 * abs(drifts[worst_gate]))
    print(f"worst gate drift: {worst_gate} ({100 * drifts[worst_gate]:+.3g}% of VOUT per {DRIFT_CYCLES} cycles)",
          flush=True)

    if args.bench == "boost":
        diode = Channel(waves, "b", "xdiodeb")
        vout_diode, drift_diode = diode.vout()
        report("vout_diode", vout_diode)
        report("drift_diode_pct", 100 * drift_diode)

        # each chain's port and how well its own match holds at the judged point
        available = measure.available_power_w(-12)
        for suffix, chain in (("", main_chain), ("_diode", diode)):
            port_power, r_p, c_p, inductor_power = chain.port()
            report(f"r_p{suffix}_kohm", r_p / 1e3)
            report(f"c_p{suffix}_ff", c_p * 1e15)
            report(f"mismatch{suffix}_db", -10 * math.log10((port_power + inductor_power) / available))
            report(f"loss_inductor{suffix}_pct", 100 * inductor_power / available)
        report("gain", vout / vout_diode)
        return 0

    # bare chain of the core's own configuration: efficiency alone
    if args.bench == "core":
        load_power = main_chain.power(waves["v(vouta)"], waves["v(vouta)"] / 20e3)
        report("pce_pct", measure.efficiency_pct(load_power, -5))
        return 0

    ready = waves["v(readya)"]
    keep = main_chain.time >= main_chain.t_start
    report("ready_frac", float((ready[keep] / waves["v(vouta)"][keep]).min()))

    dbm = {"sensitivity": -12, "sensitivity15": -15, "efficiency": -5}[args.bench]
    if args.bench == "efficiency":
        load_power = main_chain.power(waves["v(vouta)"], waves["v(vouta)"] / 20e3)
    else:
        load_power = vout * 2e-6
    report("pce_pct", measure.efficiency_pct(load_power, dbm))

    if args.bench == "sensitivity15":
        return 0

    port_power, r_p, c_p, inductor_power = main_chain.port()
    available = measure.available_power_w(dbm)
    report("port_uw", 1e6 * port_power)
    report("r_p_kohm", r_p / 1e3)
    report("c_p_ff", c_p * 1e15)
    report("mismatch_db", -10 * math.log10((port_power + inductor_power) / available))
    report("loss_inductor_pct", 100 * inductor_power / available)
    report("loss_ipvm_pct", 100 * main_chain.ipvm_loss(port_power) / port_power)

    # the replicas of the bias pairs and rectifiers stand in the sensitivity bench alone
    if args.bench == "sensitivity":
        report("loss_bias_pct", 100 * main_chain.bias_loss() / port_power)

        wells = measure.well_stress(waves, measure.core_wells("xduta.xcore", "vouta"))
        report("well_stress", wells.volts)
        print(f"worst well: {wells.well} against {wells.against}", flush=True)
        print(f"largest forward bias: {wells.forward_well} ({wells.forward_volts:.3f} V)", flush=True)

        peaks = {device: measure.reverse_peak(main_chain.time, current, main_chain.t_start)
                 for device, current in main_chain.anode_currents().items()}
        for device, peak in peaks.items():
            report(f"reverse_{device}_ua", 1e6 * peak)
        worst = max(peaks, key=peaks.get)
        print(f"worst reverse peak: {worst}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
