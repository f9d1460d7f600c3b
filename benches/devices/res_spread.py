#!/usr/bin/env python3
"""R1 unit spread: res_high_po at each drawable width, plain ngspice on the kit's combined models."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# lengths that give the 1.41 x 22.3 um unit's resistance at tt and 27 C
UNITS = {"0p35": 4.47, "0p69": 10.38, "1p41": 22.3, "2p85": 46.27, "5p73": 94.29}
TEMPS = [-40, 27, 125]
CORNERS = [("tt", "nom"), ("tt", "low"), ("tt", "high"), ("ss", "low"), ("ff", "high")]


def deck(process, res):
    rescap = {"nom": "res_typical__cap_typical", "low": "res_low__cap_low", "high": "res_high__cap_high"}[res]
    cap = {"nom": "nom", "low": "low", "high": "high"}[res]
    lines = ["res_high_po units at one corner"]
    lines += [f".param {name}" for name in ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]]
    for name in [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
                 f"continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
                 "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
                 "continuous/models_capacitors.spice", f"corners/{process}.spice", f"rescap/{rescap}.spice"]:
        lines.append(f".include {COMBINED / name}")

    # 1 uA into each unit, so the node voltage in uV is the resistance in ohm
    for width, length in UNITS.items():
        lines.append(f"i{width} 0 n{width} 1u")
        lines.append(f"x{width} n{width} 0 0 sky130_fd_pr__res_high_po_{width} l={length}")

    lines += [".control", "set num_threads=1", "foreach t " + " ".join(map(str, TEMPS)), "option temp=$t", "op"]
    lines += [f"print v(n{width})" for width in UNITS]
    lines += ["end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(process, res):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "units.sp"
        path.write_text(deck(process, res))
        out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, check=True).stdout
    values = [float(v) * 1e6 for v in re.findall(r"^v\(n\w+\) = (\S+)", out, re.M)]
    if len(values) != len(TEMPS) * len(UNITS):
        raise SystemExit(f"res_spread: {len(values)} values at {process}/{res}, expected {len(TEMPS) * len(UNITS)}")
    return {(temp, width): values[i * len(UNITS) + j] for i, temp in enumerate(TEMPS) for j, width in enumerate(UNITS)}


def main():
    ohm = {corner: run(*corner) for corner in CORNERS}
    print("width  l_um    R_tt_27C  tt_low_%  tt_high_%  ss_low_%  ff_high_%  spread_tt  spread_ss_ff")
    for width, length in UNITS.items():
        nominal = ohm[("tt", "nom")][(27, width)]
        shift = {corner: 100 * (ohm[corner][(27, width)] / nominal - 1) for corner in CORNERS}
        spread_tt = ohm[("tt", "high")][(125, width)] / ohm[("tt", "low")][(-40, width)]
        spread = ohm[("ff", "high")][(125, width)] / ohm[("ss", "low")][(-40, width)]
        print(f"{width}  {length:6.2f}  {nominal:8.1f}  {shift[('tt', 'low')]:+8.2f}  {shift[('tt', 'high')]:+9.2f}"
              f"  {shift[('ss', 'low')]:+8.2f}  {shift[('ff', 'high')]:+9.2f}  {spread_tt:9.4f}  {spread:12.4f}")
    print(f"window 10/7 = {10 / 7:.4f}")


if __name__ == "__main__":
    main()
