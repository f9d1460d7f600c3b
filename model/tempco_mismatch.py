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


def transistor_runs(work, cores):
    out = work / "tempco"
    record.run(["signoff", "sim", record.CONFIG, "tempco", "--corner", "slow", "--samples", str(SAMPLES),
                "--at", f"vdd={VDD}", "-j", str(cores), "--out", str(out)], work / "tempco.log")
    runs = []
    for index in range(1, SAMPLES + 1):
        path = out / "spec" / "tempco" / f"slow_vdd_{VDD}_sample_{index}" / "tempco.dat"
        table = pgmeasure.sorted_by_temperature(pgmeasure.read_table(path, ("temp", "iptat", "iref", "vos_p")))
        runs.append(table)
    return runs


def model_parameters(work, cores):
    out = work / "model"
    record.run(["signoff", "sim", record.CONFIG, "model", "--corner", "slow", "--at", f"vdd={VDD}",
                "-j", str(cores), "--out", str(out)], work / "model.log")
    found = sorted((out / "spec" / "model").glob("*/model_params.json"))
    if len(found) != 1:
        raise RecordError(f"{out}: {len(found)} parameter files from the model bench")
    return fit.load_params(found[0])


def with_offset(params, table):
    # the loop's own V(B) - V(A) stands in for the op-amp's fitted offset
    sample = dict(params)
    delta = table["temp"] + pgmeasure.KELVIN_OFFSET - params["tnom"]
    coefficients = np.polyfit(delta, table["vos_p"], fit.POLYNOMIAL_ORDER)[::-1]
    for power, value in enumerate(coefficients):
        sample[f"vos_p{power}"] = float(value)
    return sample


def write_record(path, command, rows):
    transistor = np.array([row[3] for row in rows])
    model = np.array([row[4] for row in rows])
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
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - sample",
        "     - V(B) - V(A) at -40 C, mV",
        "     - at 125 C, mV",
        "     - transistors, C",
        "     - model, C",
        "     - difference, C",
    ]
    for sample, low, high, measured, predicted in rows:
        lines += [f"   * - {sample}", f"     - {low:.3f}", f"     - {high:.3f}", f"     - {measured:.3f}",
                  f"     - {predicted:.3f}", f"     - {predicted - measured:+.3f}"]
    difference = model - transistor
    lines += [
        "",
        f"Transistors: mean {np.mean(transistor):.3f} C, sigma {np.std(transistor, ddof=1):.3f} C, "
        f"largest {np.max(transistor):.3f} C, {int(np.sum(transistor > 2.0))} of {len(rows)} above 2 C.",
        f"Model: mean {np.mean(model):.3f} C, sigma {np.std(model, ddof=1):.3f} C, largest {np.max(model):.3f} C.",
        f"Model less transistors: mean {np.mean(difference):+.3f} C, sigma {np.std(difference, ddof=1):.3f} C, "
        f"correlation {np.corrcoef(transistor, model)[0, 1]:.3f}.",
        "",
    ]
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--work", type=Path, default=ROOT / "build/tempco_mismatch")
    parser.add_argument("--record", type=Path, default=ROOT / "doc/tempco_mismatch.rst")
    parser.add_argument("--command", default="make tempco-mismatch")
    args = parser.parse_args(argv)

    osdi = ROOT / "build/polar_gauge.osdi"
    if not osdi.is_file():
        raise RecordError(f"{osdi} missing: run make model")
    args.work.mkdir(parents=True, exist_ok=True)

    runs = transistor_runs(args.work, args.cores)
    params = model_parameters(args.work, args.cores)
    samples = [with_offset(params, table) for table in runs]
    iptat, iref = record.model_currents(args.work, osdi, samples, VDD)
    record_temps = record.TEMPS_C
    if any(not np.allclose(table["temp"], record_temps) for table in runs):
        raise RecordError("the tempco bench ran at other temperatures than the model")

    rows = []
    for index, table in enumerate(runs):
        measured = pgmeasure.reciprocal_fit_error(table["temp"], table["iptat"], table["iref"])
        predicted = pgmeasure.reciprocal_fit_error(record_temps, iptat[index], iref[index])
        rows.append((index + 1, table["vos_p"][0] * 1e3, table["vos_p"][-1] * 1e3, measured, predicted))
    write_record(args.record, args.command, rows)
    print(f"tempco-mismatch: {len(rows)} samples written to {args.record}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, fit.FitError, pgmeasure.MeasureError) as error:
        print(f"tempco-mismatch: {error}", file=sys.stderr)
        sys.exit(1)
