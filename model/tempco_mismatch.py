#!/usr/bin/env python3
"""The tempco bench over 30 mismatch samples at slow and 1.62 V, beside the model with each sample's own terms.

The runs are the error budget's (tempco_budget bench of model/budget.toml), where pg_mirrors stays a schematic,
because the model's mirror terms come from its devices' currents. Writes doc/tempco_mismatch.rst. Run by
make tempco-mismatch, outside CI.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import yield_record as record  # noqa: E402
from yield_record import RecordError, fit, pgmeasure  # noqa: E402

ROOT = record.ROOT
SAMPLES = record.BLOCK_SAMPLES
VDD = "1.62"
COLUMNS = ("temp", "iptat", "iref", "vos_p", "vos_v", "dveb", "i1", "i2", "io", "ia", "iv", "ivo")
LOOP_TERMS = ("vos_p", "vos_v")
MIRROR_TERMS = ("v_12", "a", "m_p", "m_v")


def transistor_runs(out, cores, seed, again, count=SAMPLES):
    if again:
        record.budget_runs(out, "slow", VDD, count, seed, cores)
    nominal_folder, sample_folders = record.budget_folders(out, "slow", VDD, count)
    runs = [record.budget_table(folder, COLUMNS) for folder in sample_folders]
    nominal = record.budget_table(nominal_folder, COLUMNS)
    if any(not np.allclose(table["temp"], record.TEMPS_C) for table in [nominal, *runs]):
        raise RecordError(f"{out}: the tempco_budget bench ran at other temperatures than the model")
    return runs, nominal


def model_parameters(work, cores, again):
    out = work / "model"
    if again:
        record.run(["signoff", "sim", record.CONFIG, "model", "--corner", "slow", "--at", f"vdd={VDD}",
                    "-j", str(cores), "--out", str(out)], work / "model.log")
    found = sorted((out / "spec" / "model").glob("*/model_params.json"))
    if len(found) != 1:
        raise RecordError(f"{out}: {len(found)} parameter files from the model bench")
    return fit.load_params(found[0])


def mirror_terms(table):
    vt = fit.thermal_voltage(table["temp"])
    return {
        "v_12": vt * np.log(table["i1"] / table["i2"]),
        "a": table["ia"] / table["i2"],
        "m_p": table["io"] / table["i2"],
        "m_v": table["ivo"] / table["iv"],
    }


def intercept_mv(temp_c, values):
    # value at 0 K of the least-squares line against absolute temperature, as the mirrors bench prints it
    slope, offset = np.polyfit(fit.kelvin(temp_c), values, 1)
    return offset * 1e3


def own_terms(params, table, nominal):
    # the loop's own offsets replace the fitted ones; the mirror terms add their change from the nominal run
    sample = dict(params)
    fitted = {name: table[name] for name in LOOP_TERMS}
    own, reference = mirror_terms(table), mirror_terms(nominal)
    temp = table["temp"]
    for name in MIRROR_TERMS:
        change = fit.fit_polynomial(temp, own[name] - reference[name], fit.POLYNOMIAL_ORDER, params["tnom"])
        for power, value in enumerate(change):
            sample[fit.coefficient_name(name, power)] += value
    for name, values in fitted.items():
        for power, value in enumerate(fit.fit_polynomial(temp, values, fit.POLYNOMIAL_ORDER, params["tnom"])):
            sample[fit.coefficient_name(name, power)] = value
    fit.check_params(sample)
    return sample


def draw_rows(work, osdi, params, runs, nominal, label):
    samples = [own_terms(params, table, nominal) for table in runs]
    iptat, iref = record.model_currents(work, osdi, samples, f"{VDD}_{label}")
    model = record.temperature_errors(iptat, iref)
    rows = []
    for index, table in enumerate(runs):
        terms = mirror_terms(table)
        reference = mirror_terms(nominal)
        rows.append({
            "sample": index + 1,
            "vos_p_mv": np.mean(table["vos_p"]) * 1e3,
            "v_12_mv": intercept_mv(table["temp"], terms["v_12"] - reference["v_12"]),
            "dveb_mv": intercept_mv(table["temp"], table["dveb"] - nominal["dveb"]),
            "plain": pgmeasure.reciprocal_fit_error(table["temp"], table["iptat"], table["iref"]),
            "model_plain": model["plain"][index],
            "fixed": pgmeasure.fixed_fit_error(table["temp"], table["iptat"], table["iref"]),
            "model_fixed": model["fixed"][index],
        })
    return rows


def summary(rows):
    lines = []
    for name, label in (("plain", "Reciprocal fit"), ("fixed", "With the fixed curvature term")):
        transistor = np.array([row[name] for row in rows])
        model = np.array([row[f"model_{name}"] for row in rows])
        sigma_t, sigma_m = np.std(transistor, ddof=1), np.std(model, ddof=1)
        holds, allowed = record.agreement(sigma_m, sigma_t)
        lines += [
            f"{label}: transistors mean {np.mean(transistor):.3f} C, sigma {sigma_t:.3f} C, largest "
            f"{np.max(transistor):.3f} C, {int(np.sum(transistor > 2.0))} of {len(rows)} above 2 C and "
            f"{int(np.sum(transistor > 1.0))} above 1 C. Model mean {np.mean(model):.3f} C, sigma {sigma_m:.3f} C, "
            f"largest {np.max(model):.3f} C. Model less transistors: mean {np.mean(model - transistor):+.3f} C, "
            f"sigma {np.std(model - transistor, ddof=1):.3f} C, correlation {np.corrcoef(transistor, model)[0, 1]:.3f}. "
            f"The sigmas differ by {sigma_m - sigma_t:+.3f} C against {allowed:.3f} C allowed: "
            f"{'holds' if holds else 'does not hold'}.",
            "",
        ]
    for name, label in (("v_12_mv", "pair's delta VEB intercept"), ("dveb_mv", "delta VEB change intercept"),
                        ("vos_p_mv", "loop offset")):
        values = np.array([row[name] for row in rows])
        lines.append(f"Sigma of the {label}: {np.std(values, ddof=1):.3f} mV.")
    return lines + [""]


def section(title, source, rows):
    lines = [title, "-" * len(title), "", source, "", ".. list-table::", "   :header-rows: 1", ""]
    header = ("sample", "V(B) - V(A), mean, mV", "pair's delta VEB intercept, mV", "delta VEB change intercept, mV",
              "transistors, C", "model, C", "transistors, fixed term, C", "model, fixed term, C")
    lines.append(f"   * - {header[0]}")
    lines += [f"     - {cell}" for cell in header[1:]]
    for row in rows:
        lines.append(f"   * - {row['sample']}")
        lines += [f"     - {row[name]:.3f}" for name in ("vos_p_mv", "v_12_mv", "dveb_mv", "plain", "model_plain",
                                                         "fixed", "model_fixed")]
    return lines + [""] + summary(rows)


def write_record(path, command, draws, reread, count=SAMPLES):
    again = ("With --reread it reads the tempco and model runs that the same signoff sim commands had left in "
             "its work folder. ") if reread else ""
    lines = [
        ".. written by model/tempco_mismatch.py; do not edit",
        "",
        "Temperature error over mismatch: transistors against the model",
        "==============================================================",
        "",
        f"Made by ``{command}``. {again}The tempco bench runs on {count} mismatch samples of the slow corner at",
        f"{VDD} V in the error budget's configuration (tempco_budget bench of ``{record.BUDGET_CONFIG}``: pg_mirrors",
        "a schematic, so that its devices' currents can be read, and the rest of the core extracted), and each",
        "sample's error after the reciprocal two-point fit, and after the same fit less the readout's fixed",
        "curvature term, is set beside the model's with that sample's own terms. The model is the one the model",
        "bench fits at slow and 1.62 V. Its vos_p(T) and vos_v(T) are replaced by quadratics through the sample's",
        "own V(B) - V(A) and V(D) - V(C), and v_12(T), a(T), m_p(T) and m_v(T) get the quadratic of their change",
        "from the nominal run, from the device currents of the schematic pg_mirrors that the bench writes:",
        "v_12 = VT ln(I(Mp1)/I(Mp2)), a = I(Mpa)/I(Mp2), m_p = I(Mpo)/I(Mp2) and m_v = I(Mvo)/I(Mv). The",
        "resistors and the pnps keep their fitted values.",
        "",
        "An intercept is the value at 0 K of the least-squares line of a sample's change against",
        "absolute temperature. It is the part that the two-point fit cannot take out as a gain. The",
        "delta VEB change is that of V(A) - V(EB), the pair's and the pnps' share together.",
        "",
    ]
    for title, source, rows in draws:
        lines += section(title, source, rows)
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--seed", type=int, default=None, help="also read a second draw, signoff sim's --seed")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="samples of each draw")
    parser.add_argument("--work", type=Path, default=ROOT / "build/tempco_mismatch")
    parser.add_argument("--record", type=Path, default=ROOT / "doc/tempco_mismatch.rst")
    parser.add_argument("--command", default="make tempco-mismatch")
    parser.add_argument("--reread", action="store_true", help="write the record from the last runs in the work folder")
    args = parser.parse_args(argv)

    osdi = ROOT / "build/polar_gauge.osdi"
    if not osdi.is_file():
        raise RecordError(f"{osdi} missing: run make model")
    args.work.mkdir(parents=True, exist_ok=True)

    params = model_parameters(args.work, args.cores, not args.reread)
    draws = []
    picks = [(None, "tempco", "Fixed seeds", f"The {args.samples} fixed-seed samples (ngspice seed = sample number).")]
    if args.seed is not None:
        picks.append((args.seed, f"tempco_seed{args.seed}", f"Draw of seed {args.seed}",
                      f"Another {args.samples} samples, from ``signoff sim ... --seed {args.seed}``."))
    for seed, name, title, source in picks:
        runs, nominal = transistor_runs(args.work / name, args.cores, seed, not args.reread, args.samples)
        source += f" Run folder ``{record.shown(args.work / name)}``."
        draws.append((title, source, draw_rows(args.work, osdi, params, runs, nominal, name)))
    write_record(args.record, args.command, draws, args.reread, args.samples)
    for title, _, rows in draws:
        for name in ("plain", "fixed"):
            transistor = np.std([row[name] for row in rows], ddof=1)
            model = np.std([row[f"model_{name}"] for row in rows], ddof=1)
            print(f"tempco-mismatch {title.lower()}, {name}: sigma transistors {transistor:.3f} C, model {model:.3f} C")
    return 0


if __name__ == "__main__":
    record.entry(main, "tempco-mismatch")
