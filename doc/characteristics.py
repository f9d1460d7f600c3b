#!/usr/bin/env python3
"""Writes the datasheet's tables of characteristics and model parameters from a sign-off run's spec folder."""

import argparse
import csv
import json
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

EXTRACTED = "extracted core"
MODEL = "model against extracted core"
RTL = "RTL, Icarus"
ROUTED = "routed netlist, OpenSTA in the flow"
COSIM = "extracted core, controller in d_cosim"

# row, parameter, conditions, source
ELECTRICAL = [
    ("iptat_typ", "PTAT current", "tt, 1.8 V, 27 C", EXTRACTED),
    ("iref_typ", "reference current", "tt, 1.8 V, 27 C", EXTRACTED),
    ("iref_corners", "reference current", "every corner", EXTRACTED),
    ("iptat_slope_corners", "PTAT current over absolute temperature", "every corner", EXTRACTED),
    ("power", "supply power", "tt, 1.8 V, 27 C", EXTRACTED),
    ("iref_drift", "reference drift, box method, -40 to 125 C", "every corner", EXTRACTED),
    ("temp_error", "temperature error, reciprocal two-point fit", "every corner, 1.62 and 1.98 V", EXTRACTED),
    ("temp_error_fixed", "temperature error, with the fixed curvature term", "every corner, 1.62 and 1.98 V",
     EXTRACTED),
    ("iref_sigma", "reference mismatch, sigma over mean", "slow, 30 samples", EXTRACTED),
    ("iref_line", "reference change from 1.62 to 1.98 V", "every corner's process and temperature", EXTRACTED),
    ("testpin_match", "test-pin current against its own output", "TEST at 0.3 to 1.0 V, every corner", EXTRACTED),
    ("vos_p", "ptat loop offset, systematic", "every corner", EXTRACTED),
    ("vos_p_sigma", "ptat loop op-amp offset, sigma", "slow, 30 samples", EXTRACTED),
    ("pm_ptat", "phase margin, ptat loop", "every corner", EXTRACTED),
    ("pm_veb", "phase margin, veb loop", "every corner", EXTRACTED),
    ("model_ratio", "model ratio against the transistors", "every corner, -40 to 125 C", MODEL),
    ("model_ratio_chop", "chopped model ratio against the chopped transistors", "tt, -40 to 125 C", MODEL),
]

STARTUP = [
    ("startup_settle", "settling error from 20 us after the ramp", "slow, -40 and 125 C, 10 us and 1 ms, 30 samples", EXTRACTED),
    ("startup_path", "start-up path current once settled", "slow, -40 and 125 C, both ramps, 30 samples", EXTRACTED),
    ("startup_live", "final reference current after power-up", "slow, -40 and 125 C, both ramps, 30 samples", EXTRACTED),
    ("startup_dip", "least reference current after the kick, of final", "slow, -40 and 125 C, both ramps, 30 samples", EXTRACTED),
    ("powercycle_settle", "settling error after a power-down, 1 ms fall and 20 us off",
     "slow, -40 and 125 C, both ramps, 30 samples", EXTRACTED),
    ("powercycle_path", "start-up path current after a power-down", "slow, -40 and 125 C, both ramps, 30 samples",
     EXTRACTED),
    ("por_trip", "power-on trip level", "tt, slow and fast, 200 us ramp, -40 and 125 C, 30 samples", EXTRACTED),
    ("por_pulse", "power-up kick", "tt, -40 and 125 C, 30 samples", EXTRACTED),
    ("por_rst_pulse", "kick after the release of RST", "tt, -40 and 125 C, 30 samples", EXTRACTED),
    ("por_idle", "pg_por supply current after the pulse", "every corner, -40 and 125 C", EXTRACTED),
    ("rst_release_settle", "settling error 20 us after the release of RST", "slow, -40 and 125 C, after a 100 ms hold", EXTRACTED),
]

TEST_MODE = [
    ("ctrl_bench", "failures of the controller's self-checking bench", "every case", RTL, "max"),
    ("ctrl_reset", "outputs unknown after reset", "every case", RTL, "max"),
    ("flow_setup", "setup slack, 100 ns TCK, 5 % derate", "worse of ss 100 C 1.60 V and ff -40 C 1.95 V", ROUTED,
     "min"),
    ("flow_hold", "hold slack, 5 % derate", "worse of ss 100 C 1.60 V and ff -40 C 1.95 V", ROUTED, "min"),
    ("flow_drc", "routing violations", "after detailed routing", ROUTED, "max"),
    ("test_mode_rst_low", "RST during power-up with TRST_N high", "slow, -40 and 125 C", COSIM),
    ("test_mode_ptat_match", "PTAT current on TEST against its own pin", "slow, -40 and 125 C", COSIM),
    ("test_mode_ref_match", "reference current on TEST against its own pin", "slow, -40 and 125 C", COSIM),
    ("test_mode_hold", "output current in the hold mode", "slow, -40 and 125 C", COSIM),
    ("release_settle", "settling error from 20 us after the release word", "slow, -40 and 125 C", COSIM),
    ("release_tm_ref", "lowest TM_REF through the release", "slow, -40 and 125 C", COSIM),
]

MISMATCH = [
    ("temp_error_samples", "temperature error, reciprocal two-point fit", "tt and slow, 1.62 V, 30 samples", EXTRACTED),
    ("temp_error_sigma", "temperature error, sigma over the samples", "tt and slow, 1.62 V, 30 samples", EXTRACTED),
    ("temp_error_fixed_samples", "temperature error, with the fixed curvature term", "slow, 1.62 V, 30 samples",
     EXTRACTED),
]

CHOPPED = [
    ("chop_live", "reference current, CHOP at 50 kHz", "every corner, whole-period average", EXTRACTED),
    ("chop_temp_error", "temperature error, reciprocal two-point fit", "every corner, 1.62 and 1.98 V, five temperatures",
     EXTRACTED),
    ("chop_temp_error_fixed", "temperature error, with the fixed curvature term",
     "every corner, 1.62 and 1.98 V, five temperatures", EXTRACTED),
    ("chop_temp_error_sigma", "temperature error, sigma over the samples", "slow, 1.62 V, 30 samples", EXTRACTED),
    ("chop_temp_error_fixed_samples", "temperature error with the fixed term, every sample", "slow, 1.62 V, 30 samples",
     EXTRACTED),
    ("chop_vos_avg", "ptat loop offset averaged over whole periods, every sample", "slow, 1.62 V, 30 samples",
     EXTRACTED),
    ("chop_vos_avg_sigma", "ptat loop offset averaged over whole periods, sigma", "slow, 1.62 V, 30 samples",
     EXTRACTED),
    ("chop_ripple_ptat", "PTAT output ripple, peak to peak over one period", "slow, 30 samples", EXTRACTED),
    ("chop_ripple_ref", "reference output ripple, peak to peak over one period", "slow, 30 samples", EXTRACTED),
    ("chop_supply", "supply current added by CHOP at 50 kHz", "tt, nominal", EXTRACTED),
    ("chop_startup_settle", "settling error of the one-period average from 20 us after the ramp",
     "slow, -40 and 125 C, 10 us and 1 ms", EXTRACTED),
    ("chop_startup_path", "start-up path current once settled, whole-period average",
     "slow, -40 and 125 C, both ramps", EXTRACTED),
    ("chop_high_live", "reference current, CHOP held high", "every corner", EXTRACTED),
    ("ptat_loop_sign", "ptat loop gain at 100 Hz, real part", "every corner, CHOP held low and high", EXTRACTED),
    ("pm_ptat_chop_high", "phase margin, ptat loop, CHOP held high", "every corner", EXTRACTED),
    ("pm_veb_chop_high", "phase margin, veb loop, CHOP held high", "every corner", EXTRACTED),
]

TABLES = [
    ("Electrical characteristics", ELECTRICAL),
    ("Temperature error over mismatch", MISMATCH),
    ("Chopped mode", CHOPPED),
    ("Start-up", STARTUP),
    ("Test mode", TEST_MODE),
]


def read_values(path):
    if not path.is_file():
        sys.exit(f"characteristics: {path} is missing")
    values = defaultdict(list)
    units = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            if not record["value"]:
                continue
            values[record["row"]].append((record["where"], float(record["value"])))
            units[record["row"]] = record["unit"]
    return values, units


def number(value):
    return "" if value is None else f"{value:.4g}"


def table_lines(title, entries, values, units):
    lines = [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", ""]
    lines += ["   * - parameter", "     - conditions", "     - min", "     - typ", "     - max",
              "     - unit", "     - source"]
    for row, parameter, conditions, source, *bound in entries:
        readings = values.get(row)
        if not readings:
            sys.exit(f"characteristics: row {row} has no value in the run")
        numbers = [value for _, value in readings]
        typical = [value for where, value in readings if where == "tt" or where.startswith("tt ")]
        typ = float(np.median(typical)) if typical else None
        low = high = None
        if len(numbers) > 1:
            low, high = min(numbers), max(numbers)
        elif typ is None or bound:
            # a lone figure from another corner, such as a sigma over samples, is a bound
            if bound == ["min"]:
                low = numbers[0]
            else:
                high = numbers[0]
            typ = None
        unit = units[row]
        if unit == "" and row == "iref_sigma":
            low, typ, high = (None if x is None else 100 * x for x in (low, typ, high))
            unit = "%"
        lines += [f"   * - {parameter}", f"     - {conditions}", f"     - {number(low)}",
                  f"     - {number(typ)}", f"     - {number(high)}", f"     - {unit}", f"     - {source}"]
    return lines + [""]


# model parameter, meaning, scale, unit
MODEL_PARAMETERS = [
    ("vg0", "VG0, extrapolated bandgap of VEB3", 1, "V"),
    ("veb0", "VEB0, VEB3 at 300.15 K", 1, "V"),
    ("eta", "eta, curvature of VEB3", 1, ""),
    ("n_f0", "n_f at 300.15 K", 1, ""),
    ("r1_0", "R1 at 300.15 K", 1e-3, "kOhm"),
    ("r2_0", "R2 at 300.15 K", 1e-3, "kOhm"),
    ("r1_tc1", "tc1 of both resistors", 1e6, "ppm/K"),
    ("r1_tc2", "tc2 of both resistors", 1e6, "ppm/K2"),
    ("vos_p0", "vos_p at 300.15 K", 1e3, "mV"),
    ("vos_v0", "vos_v at 300.15 K", 1e3, "mV"),
    ("a0", "a at 300.15 K", 1, ""),
    ("m_p0", "m_p at 300.15 K", 1, ""),
    ("m_v0", "m_v at 300.15 K", 1, ""),
]
MODEL_CORNERS = ("tt", "slow", "fast")


def model_lines(runs):
    fitted = {}
    for corner in MODEL_CORNERS:
        path = runs / "model" / corner / "model_params.json"
        if not path.is_file():
            sys.exit(f"characteristics: {path} is missing")
        fitted[corner] = json.loads(path.read_text())["parameters"]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines += ["   * - parameter", "     - unit"] + [f"     - {corner}" for corner in MODEL_CORNERS]
    for name, meaning, scale, unit in MODEL_PARAMETERS:
        lines += [f"   * - {meaning}", f"     - {unit}"]
        lines += [f"     - {fitted[corner][name] * scale:.5g}" for corner in MODEL_CORNERS]
    return lines + [""]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values", type=Path)
    parser.add_argument("--run", required=True, help="the command that made the values, for the caption")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/characteristics.rst")
    parser.add_argument("--model-out", type=Path, default=ROOT / "doc/model_parameters.rst")
    arguments = parser.parse_args()

    values, units = read_values(arguments.values)
    lines = [f".. written by doc/characteristics.py from the run: {arguments.run}", ""]
    for title, entries in TABLES:
        lines += table_lines(title, entries, values, units)
    arguments.out.write_text("\n".join(lines))
    header = [f".. written by doc/characteristics.py from the run: {arguments.run}", ""]
    arguments.model_out.write_text("\n".join(header + model_lines(arguments.values.parent)))


if __name__ == "__main__":
    main()
