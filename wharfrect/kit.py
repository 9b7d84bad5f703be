"""Model set-up of the sky130 kit for the project's own ngspice runs"""

import os
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"

# corners of the specification: process, temperature, resistor and capacitor skew
CORNERS = {
    "tt": ("tt", 27, "typical", "typical", "nom", "nom"),
    "ss_cold": ("ss", 0, "high", "high", "high", "high"),
    "ff_hot": ("ff", 70, "low", "low", "low", "low"),
}


def corner_header(corner):
    process, temperature, res, cap, res_file, cap_file = CORNERS[corner]
    continuous = COMBINED / "continuous"
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {continuous}/parameters_fet_{process}.spice",
        f".include {continuous}/parameters_res_{res_file}.spice",
        f".include {continuous}/parameters_cap_{cap_file}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{part}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/res_{res}__cap_{cap}.spice",
        f".include {COMBINED}/rescap/res_{res}__cap_{cap}__lin.spice",
        f".temp {temperature}",
    ]
    return "\n".join(lines)
