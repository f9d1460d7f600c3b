#!/usr/bin/env python3
"""The tempco bench over 30 mismatch samples at slow and 1.62 V, beside the model's error for the same offsets.

Writes doc/tempco_mismatch.rst. Run by make tempco-mismatch, outside CI.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import yield_record as record  # noqa: E402
from yield_record import RecordError, fit, pgmeasure  # noqa: E402

ROOT = record.ROOT
SAMPLES = 30
VDD = "1.62"
COLUMNS = ("temp", "iptat", "iref", "vos_p", "dveb")


def transistor_runs(work, cores, again):
    out = work / "tempco"
    if again:
        record.run(["signoff", "sim", record.CONFIG, "tempco", "--corner", "slow", "--samples", str(SAMPLES),
                    "--at", f"vdd={VDD}", "-j", str(cores), "--out", str(out)], work / "tempco.log")
    runs = []
    for index in range(1, SAMPLES + 1):
        path = out / "spec" / "tempco" / f"slow_vdd_{VDD}_sample_{index}" / "tempco.dat"
        runs.append(pgmeasure.sorted_by_temperature(pgmeasure.read_table(path, COLUMNS)))
    nominal = out / "spec" / "tempco" / f"slow_vdd_{VDD}" / "tempco.dat"
    return runs, pgmeasure.sorted_by_temperature(pgmeasure.read_table(nominal, COLUMNS))


def model_parameters(work, cores, again):
    out = work / "model"
    if again:
        record.run(["signoff", "sim", record.CONFIG, "model", "--corner", "slow", "--at", f"vdd={VDD}",
                    "-j", str(cores), "--out", str(out)], work / "model.log")
    found = sorted((out / "spec" / "model").glob("*/model_params.json"))
    if len(found) != 1:
        raise RecordError(f"{out}: {len(found)} parameter files from the model bench")
    return fit.load_params(found[0])


def dveb_intercept(table, nominal):
    # the part of the sample's delta VEB change that is not proportional to T acts as an offset
    kelvin = table["temp"] + pgmeasure.KELVIN_OFFSET
    change = table["dveb"] - nominal["dveb"]
    slope, _ = np.polyfit(kelvin, change, 1)
    return change - slope * kelvin


def with_offset(params, table, extra=0.0):
    # the loop's own V(B) - V(A) stands in for the op-amp's fitted offset
    sample = dict(params)
    delta = table["temp"] + pgmeasure.KELVIN_OFFSET - params["tnom"]
    coefficients = np.polyfit(delta, table["vos_p"] + extra, fit.POLYNOMIAL_ORDER)[::-1]
    for power, value in enumerate(coefficients):
        sample[f"vos_p{power}"] = float(value)
    return sample


def write_record(path, command, rows):
    transistor = np.array([row[4] for row in rows])
    model = np.array([row[5] for row in rows])
    whole = np.array([row[6] for row in rows])
    intercept = np.array([row[3] for row in rows])
    lines = [
        ".. written by model/tempco_mismatch.py; do not edit",
        "",
        "Temperature error over mismatch: transistors against the model",
        "==============================================================",
        "",
        f"Made by ``{command}``. The tempco bench ran on the 30 fixed-seed mismatch samples of",
        f"the slow corner at {VDD} V (ngspice seed = sample number, extracted core), and each",
        "sample's error after the reciprocal two-point fit is set beside the model's for the same",
        "op-amp offset. The model is the one the model bench fits at slow, with its vos_p(T)",
        "replaced by a quadratic through the sample's own V(B) - V(A) over temperature.",
        "",
        "The last model column also adds the sample's change of delta VEB (V(A) - V(EB)) from the",
        "nominal run, less its part proportional to absolute temperature, which the two-point fit",
        "removes. What is left comes from the Q1 and Q2 branch (their mirror devices and the pnps),",
        "is nearly constant over temperature, and acts on the fit like an offset. Its mean over",
        "temperature is listed as the delta VEB intercept.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - sample",
        "     - V(B) - V(A) at -40 C, mV",
        "     - at 125 C, mV",
        "     - delta VEB intercept, mV",
        "     - transistors, C",
        "     - model, C",
        "     - model with the intercept, C",
    ]
    for sample, low, high, offset, measured, predicted, both in rows:
        lines += [f"   * - {sample}", f"     - {low:.3f}", f"     - {high:.3f}", f"     - {offset:.3f}",
                  f"     - {measured:.3f}", f"     - {predicted:.3f}", f"     - {both:.3f}"]
    difference = model - transistor
    lines += [
        "",
        f"Transistors: mean {np.mean(transistor):.3f} C, sigma {np.std(transistor, ddof=1):.3f} C, "
        f"largest {np.max(transistor):.3f} C, {int(np.sum(transistor > 2.0))} of {len(rows)} above 2 C.",
        f"Model: mean {np.mean(model):.3f} C, sigma {np.std(model, ddof=1):.3f} C, largest {np.max(model):.3f} C.",
        f"Model less transistors: mean {np.mean(difference):+.3f} C, sigma {np.std(difference, ddof=1):.3f} C, "
        f"correlation {np.corrcoef(transistor, model)[0, 1]:.3f}.",
        f"Delta VEB intercept: sigma {np.std(intercept, ddof=1):.3f} mV. Model with it less transistors: "
        f"mean {np.mean(whole - transistor):+.3f} C, sigma {np.std(whole - transistor, ddof=1):.3f} C, "
        f"correlation {np.corrcoef(transistor, whole)[0, 1]:.3f}.",
        "",
    ]
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--work", type=Path, default=ROOT / "build/tempco_mismatch")
    parser.add_argument("--record", type=Path, default=ROOT / "doc/tempco_mismatch.rst")
    parser.add_argument("--command", default="make tempco-mismatch")
    parser.add_argument("--reread", action="store_true", help="write the record from the last runs in the work folder")
    args = parser.parse_args(argv)

    osdi = ROOT / "build/polar_gauge.osdi"
    if not osdi.is_file():
        raise RecordError(f"{osdi} missing: run make model")
    args.work.mkdir(parents=True, exist_ok=True)

    runs, nominal = transistor_runs(args.work, args.cores, not args.reread)
    params = model_parameters(args.work, args.cores, not args.reread)
    intercepts = [dveb_intercept(table, nominal) for table in runs]
    samples = [with_offset(params, table) for table in runs]
    samples += [with_offset(params, table, extra) for table, extra in zip(runs, intercepts)]
    iptat, iref = record.model_currents(args.work, osdi, samples, VDD)
    record_temps = record.TEMPS_C
    if any(not np.allclose(table["temp"], record_temps) for table in runs):
        raise RecordError("the tempco bench ran at other temperatures than the model")

    rows = []
    for index, table in enumerate(runs):
        measured = pgmeasure.reciprocal_fit_error(table["temp"], table["iptat"], table["iref"])
        predicted = pgmeasure.reciprocal_fit_error(record_temps, iptat[index], iref[index])
        both = pgmeasure.reciprocal_fit_error(record_temps, iptat[index + SAMPLES], iref[index + SAMPLES])
        offset = np.mean(intercepts[index]) * 1e3
        rows.append((index + 1, table["vos_p"][0] * 1e3, table["vos_p"][-1] * 1e3, offset, measured, predicted,
                     both))
    write_record(args.record, args.command, rows)
    print(f"tempco-mismatch: {len(rows)} samples written to {args.record}")
    return 0


if __name__ == "__main__":
    record.entry(main, "tempco-mismatch")
