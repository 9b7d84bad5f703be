#!/usr/bin/env python3
"""Conjugate match of a comparison chain at its own operating point"""

import argparse
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import make_benches  # noqa: E402
from wharfrect import board, kit, measure  # noqa: E402

FREQ = 915e6
DRIFT_CYCLES = 200

# a round ends the search once both parts move by less than this share
TOLERANCE = 0.01


def chain(name, match, vpre, shares):
    """One chain on its board at -12 dBm into 2 uA, with its port saved."""
    values = {"lser": f"{match[0] * 1e9:.4g}n", "cshunt": f"{match[1] * 1e12:.4g}p"}
    load = make_benches.current_load("2u")
    if name == "macro":
        channel = make_benches.igr_channel("a", -12, load, vpre, make_benches.port_saves("a"), match=values,
                                           shares=shares)
        includes = ["board.spice", "wharfrect_analog.spice"]
    elif name == "igr":
        channel = make_benches.igr_channel("a", -12, load, vpre, make_benches.port_saves("a"), bare=True,
                                           match=values, shares=shares)
        includes = ["board.spice"]
    else:
        channel = make_benches.diode_channel("a", -12, load, vpre, match=values,
                                             extra_saves=make_benches.port_saves("a"), shares=shares)
        includes = ["board.spice", "diode_chain.spice"]
    channel.saves += [f"v({channel.node(node)})" for node in shares]
    return channel, includes


def cell_includes(core):
    """Every cell of the macro from its schematic, igr_core from the netlist given."""
    cells = tomllib.loads((ROOT / "signoff" / "wharfrect.toml").read_text())["library"]["cells"]
    return [f".include {core}" if cell == "igr_core" else f".include {ROOT}/spice/{cell}.spice" for cell in cells]


def run_round(name, match, vpre, shares, folder, core, corner):
    channel, includes = chain(name, match, vpre, shares)
    bare = name != "macro"
    text = make_benches.deck(f"find_match: {name} chain", [channel], includes, bare=bare,
                             ceiling=8.0 if bare else 1.9, schematic=name == "igr")
    if bare:
        header = [kit.corner_header(corner), f".include {ROOT}/spice/ipvm.spice",
                  f".include {ROOT}/spice/igr_core.spice"]
    else:
        header = [kit.corner_header(corner)] + cell_includes(core)
    lines = text.replace("$ROOT", str(ROOT)).splitlines()
    deck = folder / "match.sp"
    deck.write_text("\n".join(lines[:2] + header + lines[2:]) + "\n")

    print(f"find_match: {name} at {match[0] * 1e9:.2f} nH, {match[1] * 1e15:.1f} fF, from {vpre:.3f} V",
          flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise measure.MeasureError(f"ngspice failed: {result.stdout[-1500:]}{result.stderr[-1500:]}")

    waves = measure.read_raw(folder / "field.raw")
    time = waves.time
    t_start = time[-1] - DRIFT_CYCLES / FREQ
    settled = True
    try:
        vout, drift = measure.settled(time, waves["v(vouta)"], FREQ, DRIFT_CYCLES)
    except measure.NotSettled as error:
        vout, drift, settled = error.value, error.drift, False
        print(f"find_match: not settled ({error})", flush=True)
    i_p = waves["@r.xboarda.rserp[i]"]
    i_n = waves["@r.xboarda.rsern[i]"]
    r_p, c_port = measure.port_parallel_rc(time, waves["v(rfpa)"] - waves["v(rfna)"], (i_p - i_n) / 2, FREQ,
                                           t_start)

    # The current is sensed ahead of the board's capacitor, so take it off
    c_p = c_port - match[1]
    new_shares = {node: float(measure.cycle_means(time, waves[f"v({channel.node(node)})"], FREQ, t_start).mean())
                  / vout for node in shares}
    print(f"find_match: vout {vout:.4f} V, drift {100 * drift:.3f}%, R_p {r_p / 1e3:.2f} kohm, "
          f"C_p {c_p * 1e15:.1f} fF", flush=True)
    return vout, r_p, c_p, new_shares, settled


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("chain", choices=["igr", "diode", "macro"])
    parser.add_argument("--core", type=Path, help="netlist of igr_core for the macro, the drawn core's extraction")
    parser.add_argument("--lser", type=float, required=True, help="starting series inductance, H")
    parser.add_argument("--cshunt", type=float, required=True, help="starting board capacitance, F")
    parser.add_argument("--vpre", type=float, required=True, help="starting precharge of VOUT, V")
    parser.add_argument("--corner", default="tt", help="corner of the kit")
    parser.add_argument("--rounds", type=int, default=6)
    args = parser.parse_args()

    if args.chain == "macro" and not (args.core and args.core.is_file()):
        parser.error("the macro needs --core, a netlist of igr_core")
    shares = dict(make_benches.DIODE_NODES if args.chain == "diode" else make_benches.IGR_NODES)
    match = (args.lser, args.cshunt)
    vpre = args.vpre
    with tempfile.TemporaryDirectory(dir="/tmp") as folder:
        for round_number in range(1, args.rounds + 1):
            vout, r_p, c_p, shares, settled = run_round(args.chain, match, vpre, shares, Path(folder),
                                                        args.core and args.core.resolve(), args.corner)
            section = board.conjugate_l_section(r_p, c_p)
            new = (section.series_h, section.shunt_f)
            change = max(abs(new[0] / match[0] - 1), abs(new[1] - match[1]) / max(new[1], match[1]))
            print(f"round {round_number}: match {new[0] * 1e9:.2f} nH, {new[1] * 1e15:.1f} fF "
                  f"(moved {100 * change:.1f}%)", flush=True)
            match, vpre = new, vout
            # an unsettled round moves the match but never ends the search
            if change < TOLERANCE and settled:
                break
        else:
            print("find_match: the match did not settle within the rounds", flush=True)
            return 1

    print(f"lser = {match[0]:.4g}", flush=True)
    print(f"cshunt = {match[1]:.4g}", flush=True)
    print(f"vout = {vpre:.4g}", flush=True)
    print("shares = " + " ".join(f"{node}={share:.3f}" for node, share in shares.items()), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
