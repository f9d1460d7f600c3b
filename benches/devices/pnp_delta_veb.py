#!/usr/bin/env python3
"""Delta VEB of the 2:16 pnp pair against VT ln 8, with single terms of the kit's model switched off."""

import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
DEVICE = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
MODEL = "sky130_fd_pr__pnp_05v5_W0p68L0p68par5x_model"

# units of q1 and q2 as pg_pnp_array draws them
Q1_UNITS = 2
Q2_UNITS = 16

# each variant edits the model card text; the edit must be found
VARIANTS = {
    "kit": [],
    "var": [("var = 4.3", "var = 1e6")],
    "ikf": [("ikf = 0.00038589", "ikf = 1e3")],
    "ise": [("ise = '1.0310e-015*dkisepp5x*(1-mm_bf)'", "ise = 0")],
    "nf": [("nf = '1.000*dknfpp5x'", "nf = 1.0"), ("tnf1 = 5.972e-006", "tnf1 = 0"), ("tnf2 = -3.0e-008", "tnf2 = 0")],
    "rb_re": [("rb = 73.32", "rb = 1e-3"), ("re = 5.3848", "re = 1e-3"), ("rbm = 25.19", "rbm = 1e-3")],
}

# the emitter current of each crossing and of tt, from the function bench
POINTS = [("ss", "low", -40, 2.373e-6), ("tt", "nom", 27, 2.519e-6), ("ff", "high", 125, 2.757e-6)]


def device_text():
    text = (COMBINED / "continuous/models_bjt.spice").read_text()
    match = re.search(rf"^\.subckt\s+{DEVICE}\b.*?^\.ends\s+{DEVICE}\b", text, re.M | re.S)
    if not match:
        raise SystemExit(f"pnp_delta_veb: {DEVICE} not found in the kit's models")
    return match.group(0)


def variant(base, name, edits):
    text = base.replace(DEVICE, f"pnp_{name}").replace(MODEL, f"pnp_model_{name}")
    for old, new in edits:
        if old not in text:
            raise SystemExit(f"pnp_delta_veb: '{old}' not in the model card")
        text = text.replace(old, new)
    return text


def deck(base, process, res, temp, current):
    lines = [f"{Q1_UNITS}:{Q2_UNITS} pnp pair, delta veb"]
    lines += [f".param {name}" for name in ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]]
    for name in [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice", "continuous/models_global.spice"]:
        lines.append(f".include {COMBINED / name}")

    # base and collector at ground as in pg_pnp_array, the same emitter current into each side
    for name, edits in VARIANTS.items():
        lines.append(variant(base, name, edits))
        lines.append(f"i1{name} 0 a{name} {current}")
        lines += [f"x1{name}_{index} 0 0 a{name} pnp_{name}" for index in range(Q1_UNITS)]
        lines.append(f"i2{name} 0 b{name} {current}")
        lines += [f"x2{name}_{index} 0 0 b{name} pnp_{name}" for index in range(Q2_UNITS)]

    lines += [f".temp {temp}", ".control", "set num_threads=1", "op"]
    lines += [f"print v(a{name})-v(b{name})" for name in VARIANTS]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    base = device_text()
    print("corner         I_uA   " + "  ".join(f"{name:>7s}" for name in VARIANTS) + "   (delta VEB over VT ln 8, -1, in %; a name is that term off)")
    for process, res, temp, current in POINTS:
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pair.sp"
            path.write_text(deck(base, process, res, temp, current))
            out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, check=True).stdout
        values = [float(v) for v in re.findall(r"^v\(a\w+\)-v\(b\w+\) = (\S+)", out, re.M)]
        if len(values) != len(VARIANTS):
            raise SystemExit(f"pnp_delta_veb: {len(values)} values at {process} {temp} C, expected {len(VARIANTS)}")
        ideal = 1.380649e-23 * (temp + 273.15) / 1.602176634e-19 * math.log(Q2_UNITS / Q1_UNITS)
        label = f"{process}/{res} {temp} C"
        print(f"{label:14s} {current * 1e6:5.3f}  " + "  ".join(f"{100 * (v / ideal - 1):+7.3f}" for v in values))


if __name__ == "__main__":
    main()
