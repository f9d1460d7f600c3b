#!/usr/bin/env python3
"""Temperature error over mismatch taken apart term by term, from the tempco bench's samples.

Each sample's ratio is rebuilt from the loop quantities that the bench writes, and each term is
then put alone into the nominal run to give its own share of the error after the two-point fit.
The runs are the tempco_budget bench of model/budget.toml, where pg_mirrors stays a schematic,
since the terms need the currents of its devices, which the drawn cell renames.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402
import yield_record as record  # noqa: E402
from yield_record import RecordError, pgmeasure  # noqa: E402

COLUMNS = ("temp", "iptat", "iref", "vos_p", "dveb", "veb3", "vos_v", "veb2", "vd",
           "i1", "i2", "i3", "io", "ia", "iv", "ivo")

TERMS = {
    "vos_p": "OTA-P offset, V(B) - V(A)",
    "pair": "PTAT pair Mp1/Mp2, VT ln(I1/I2)",
    "pnp": "Q1/Q2 delta VEB at equal currents",
    "a": "weight a, I(Mpa)/I(Mp2)",
    "m_p": "IPTAT copy, IPTAT/I(Mp2)",
    "m_v": "VEB/R copy, I(Mvo)/I(Mv)",
    "out": "IREF pin against I(Mpa) + I(Mvo)",
    "veb3": "VEB of Q3 (Q3 and Mp3)",
    "vos_v": "OTA-V offset, V(D) - V(C)",
    "r_ratio": "resistors, R1/R2",
}


def terms(table):
    pair = fit.thermal_voltage(table["temp"]) * np.log(table["i1"] / table["i2"])
    r1 = (table["dveb"] + table["vos_p"]) / table["i2"]
    r2 = table["vd"] / table["iv"]
    return {
        "vos_p": table["vos_p"],
        "pair": pair,
        "pnp": table["dveb"] - pair,
        "a": table["ia"] / table["i2"],
        "m_p": table["iptat"] / table["i2"],
        "m_v": table["ivo"] / table["iv"],
        "out": table["iref"] / (table["ia"] + table["ivo"]),
        "veb3": table["veb3"],
        "vos_v": table["vos_v"],
        "r_ratio": r1 / r2,
    }


def ratio(term):
    # rho = IREF / IPTAT rebuilt from the loop; exact for the terms as defined, to the printed digits
    delta_veb = term["pnp"] + term["pair"] + term["vos_p"]
    veb_current = term["m_v"] * term["r_ratio"] * (term["veb3"] + term["vos_v"]) / delta_veb
    return term["out"] / term["m_p"] * (term["a"] + veb_current)


def error_curve(temp, rho):
    kelvin = temp + pgmeasure.KELVIN_OFFSET
    slope, offset = pgmeasure.two_point_line(rho, 1.0 / kelvin)
    return 1.0 / (slope * rho + offset) - kelvin


def load(folder):
    return record.budget_table(folder, COLUMNS)


def budget(nominal, samples):
    temp = nominal["temp"]
    if any(not np.allclose(table["temp"], temp) for table in samples):
        raise RecordError("the samples ran at other temperatures than the nominal run")
    base_terms = terms(nominal)
    base = error_curve(temp, ratio(base_terms))
    if not np.allclose(ratio(base_terms), nominal["iref"] / nominal["iptat"], rtol=1e-5):
        raise RecordError("the rebuilt ratio does not reproduce the nominal run")

    # the bow peaks inside the range; every term is read there, signed
    peak = int(np.argmax(np.abs(base)))
    shares = {name: [] for name in TERMS}
    total, measured = [], []
    for table in samples:
        sample_terms = terms(table)
        for name in TERMS:
            mixed = dict(base_terms)
            mixed[name] = sample_terms[name]
            shares[name].append(error_curve(temp, ratio(mixed))[peak] - base[peak])
        whole = error_curve(temp, ratio(sample_terms))
        total.append(whole[peak] - base[peak])
        measured.append(pgmeasure.reciprocal_fit_error(temp, table["iptat"], table["iref"]))
    return temp[peak], base[peak], {name: np.array(values) for name, values in shares.items()}, \
        np.array(total), np.array(measured)


def sample_folders(run, corner, vdd, count=record.BLOCK_SAMPLES):
    nominal, samples = record.budget_folders(Path(run), corner, vdd, count)
    missing = [str(folder) for folder in [nominal, *samples] if not (folder / record.BUDGET_TABLE).is_file()]
    if missing:
        raise RecordError(f"no {record.BUDGET_TABLE} in {', '.join(missing[:3])}")
    return nominal, samples


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of the tempco_budget runs, nominal/ and samples/, as --simulate leaves it")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--vdd", default="1.62")
    parser.add_argument("--samples", type=int, default=record.BLOCK_SAMPLES)
    parser.add_argument("--simulate", action="store_true",
                        help="run the tempco_budget bench of model/budget.toml into the folder first")
    parser.add_argument("--seed", type=int, default=None, help="signoff sim's --seed for the samples")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        if args.simulate:
            record.budget_runs(Path(args.run), args.corner, args.vdd, args.samples, args.seed, args.cores)
        nominal_folder, sample_folders_ = sample_folders(args.run, args.corner, args.vdd, args.samples)
        peak_c, bow, shares, total, measured = budget(load(nominal_folder), [load(f) for f in sample_folders_])
    except (RecordError, pgmeasure.MeasureError) as error:
        print(f"error_budget: {error}", file=sys.stderr)
        return 1

    variance = sum(np.var(values, ddof=1) for values in shares.values())
    print(f"device currents (pair, a, m_p, m_v, out): {record.BUDGET_SOURCE}; run folder {args.run}")
    print(f"nominal bow {bow:+.3f} C at {peak_c:g} C; {len(measured)} samples at {args.corner}, {args.vdd} V")
    print(f"{'term':<44} {'sigma, C':>9} {'share':>7}")
    for name, values in sorted(shares.items(), key=lambda item: -np.std(item[1])):
        sigma = np.std(values, ddof=1)
        print(f"{TERMS[name]:<44} {sigma:9.3f} {sigma ** 2 / variance:7.1%}")
    print(f"{'root sum of squares':<44} {np.sqrt(variance):9.3f}")
    print(f"{'all terms together, at the bow':<44} {np.std(total, ddof=1):9.3f}")

    # the terms' own shares against the whole change, by least squares: weights near one mean they add up
    names = sorted(shares)
    columns = np.column_stack([shares[name] for name in names] + [np.ones(len(total))])
    weights, *_ = np.linalg.lstsq(columns, total, rcond=None)
    rest = total - columns @ weights
    print("regression of the whole change on the terms: " +
          ", ".join(f"{name} {weight:.2f}" for name, weight in zip(names, weights)) +
          f"; rest {np.std(rest, ddof=1):.3f} C")
    print(f"worst error after the fit: mean {np.mean(measured):.3f} C, sigma {np.std(measured, ddof=1):.3f} C, "
          f"largest {np.max(measured):.3f} C, {int(np.sum(measured > 2.0))} of {len(measured)} above 2 C")
    return 0


if __name__ == "__main__":
    sys.exit(main())
