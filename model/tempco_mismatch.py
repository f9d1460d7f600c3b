#!/usr/bin/env python3
"""The tempco bench over 30 mismatch samples at slow and 1.62 V, static and chopped, beside the model with each
sample's own terms.

The runs are the error budget's (tempco_budget and tempco_chop_budget benches of model/budget.toml), where pg_mirrors
stays a schematic, because the model's mirror terms come from its devices' currents. Writes doc/tempco_mismatch.rst.
Run by make tempco-mismatch, outside CI.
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
CHOP_COLUMNS = COLUMNS + ("pair",)
LOOP_TERMS = ("vos_p", "vos_v")
MIRROR_TERMS = ("v_12", "a", "m_p", "m_v")
CHOPPED_MIRROR_TERMS = ("a", "m_p", "m_v")


def transistor_runs(out, cores, seed, again, count=SAMPLES, mode="static"):
    bench, _, temps = record.TRANSISTOR_BENCHES[mode]
    columns = CHOP_COLUMNS if mode == "chopped" else COLUMNS
    if again:
        record.budget_runs(out, "slow", VDD, count, seed, cores, bench)
    nominal_folder, sample_folders = record.budget_folders(out, "slow", VDD, count, bench)
    runs = [record.budget_table(folder, columns, bench) for folder in sample_folders]
    nominal = record.budget_table(nominal_folder, columns, bench)
    if any(len(table["temp"]) != len(temps) or not np.allclose(table["temp"], temps) for table in [nominal, *runs]):
        raise RecordError(f"{out}: the {bench} bench ran at other temperatures than {temps}")
    return runs, nominal


def model_parameters(work, cores, again, mode="static"):
    bench = record.MODEL_BENCHES[mode]
    out = work / bench
    if again:
        record.run(["signoff", "sim", record.CONFIG, bench, "--corner", "slow", "--at", f"vdd={VDD}",
                    "-j", str(cores), "--out", str(out)], work / f"{bench}.log")
    return record.parameter_file(out, bench, VDD, mode)


def mirror_terms(table):
    vt = fit.thermal_voltage(table["temp"])
    return {
        "v_12": vt * np.log(table["i1"] / table["i2"]),
        "a": table["ia"] / table["i2"],
        "m_p": table["io"] / table["i2"],
        "m_v": table["ivo"] / table["iv"],
    }


def chopped_mirror_terms(table):
    # currents averaged over whole periods; R1 carries the pair's mean
    terms = fit.pair_mean_copies(table["i1"], table["i2"], table["io"], table["ia"])
    terms["m_v"] = table["ivo"] / table["iv"]
    return terms


def intercept_mv(temp_c, values):
    # value at 0 K of the least-squares line against absolute temperature, as the mirrors bench prints it
    slope, offset = np.polyfit(fit.kelvin(temp_c), values, 1)
    return offset * 1e3


def own_terms(params, table, nominal, mode="static"):
    # the loop's own offsets replace the fitted ones; the mirror terms add their change from the nominal run, and
    # in chopped mode v_12 adds the change of the loop's averaged delta VEB
    sample = dict(params)
    temp = table["temp"]
    if mode == "chopped":
        names, own, reference = CHOPPED_MIRROR_TERMS, chopped_mirror_terms(table), chopped_mirror_terms(nominal)
        own["v_12"], reference["v_12"] = table["dveb"], nominal["dveb"]
        names += ("v_12",)
    else:
        names, own, reference = MIRROR_TERMS, mirror_terms(table), mirror_terms(nominal)
    for name in names:
        change = fit.fit_polynomial(temp, own[name] - reference[name], fit.POLYNOMIAL_ORDER, params["tnom"])
        for power, value in enumerate(change):
            sample[fit.coefficient_name(name, power)] += value
    return fit.with_curves(sample, temp, {name: table[name] for name in LOOP_TERMS})


def draw_rows(work, osdi, params, runs, nominal, label, mode="static"):
    samples = [own_terms(params, table, nominal, mode) for table in runs]
    temps = record.TRANSISTOR_BENCHES[mode][2]
    iptat, iref = record.model_currents(work, osdi, samples, f"{VDD}_{label}", temps)
    model = record.temperature_errors(iptat, iref, temps)
    rows = []
    for index, table in enumerate(runs):
        if mode == "chopped":
            pair = table["pair"] - nominal["pair"]
        else:
            pair = mirror_terms(table)["v_12"] - mirror_terms(nominal)["v_12"]
        rows.append({
            "sample": index + 1,
            "vos_p_mv": np.mean(table["vos_p"]) * 1e3,
            "v_12_mv": intercept_mv(table["temp"], pair),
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
        f"{VDD} V in the error budget's configuration (``{record.BUDGET_CONFIG}``: pg_mirrors a schematic, so that its",
        "devices' currents can be read, and the rest of the core extracted), in static mode (tempco_budget bench,",
        "14 temperatures) and in chopped mode (tempco_chop_budget bench: CHOP at 50 kHz, five temperatures,",
        "every figure averaged over two whole periods). Each sample's error after the reciprocal two-point fit,",
        "and after the same fit less the readout's fixed curvature term, is set beside the model's with that",
        "sample's own terms, read at the same temperatures. The model is the one that the model bench (static) or",
        "the model_chop bench (chopped) fits at slow and 1.62 V. Its vos_p(T) and vos_v(T) are replaced by",
        "quadratics through the sample's own V(B) - V(A) and V(D) - V(C), and the mirror terms get the quadratic",
        "of their change from the nominal run, from the device currents of the schematic pg_mirrors that the",
        "bench writes. In static mode these are v_12 = VT ln(I(Mp1)/I(Mp2)), a = I(Mpa)/I(Mp2),",
        "m_p = I(Mpo)/I(Mp2) and m_v = I(Mvo)/I(Mv). In chopped mode R1 carries Mp2 in one state and Mp1 in the",
        "other, so a and m_p are taken against the mean of I(Mp1) and I(Mp2), and v_12 gets the change of the",
        "loop's own V(A) - V(EB). The pair swap leaves only a residue of VT ln(I(Mp1)/I(Mp2)) in it, but the",
        "pnp array's own mismatch stays, and this v_12 carries it. Otherwise the resistors and the pnps keep",
        "their fitted values.",
        "",
        "An intercept is the value at 0 K of the least-squares line of a sample's change against",
        "absolute temperature. It is the part that the two-point fit cannot take out as a gain. The",
        "delta VEB change is that of V(A) - V(EB), the pair's and the pnps' share together. In chopped mode the",
        "pair's share is VT ln(I(Mp1)/I(Mp2)) with the sign of the state that steers Mp1 to A, averaged over",
        "whole periods.",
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

    draws = []
    for mode, prefix, label in (("static", "tempco", ""), ("chopped", "tempco_chop", "Chopped, ")):
        params = model_parameters(args.work, args.cores, not args.reread, mode)
        picks = [(None, prefix, f"{label}fixed seeds".capitalize(),
                  f"The {args.samples} fixed-seed samples (ngspice seed = sample number).")]
        if args.seed is not None:
            picks.append((args.seed, f"{prefix}_seed{args.seed}", f"{label}draw of seed {args.seed}".capitalize(),
                          f"Another {args.samples} samples, from ``signoff sim ... --seed {args.seed}``."))
        for seed, name, title, source in picks:
            runs, nominal = transistor_runs(args.work / name, args.cores, seed, not args.reread, args.samples, mode)
            source += f" Run folder ``{record.shown(args.work / name)}``."
            draws.append((title, source, draw_rows(args.work, osdi, params, runs, nominal, name, mode)))
    write_record(args.record, args.command, draws, args.reread, args.samples)
    for title, _, rows in draws:
        for name in ("plain", "fixed"):
            transistor = np.std([row[name] for row in rows], ddof=1)
            model = np.std([row[f"model_{name}"] for row in rows], ddof=1)
            print(f"tempco-mismatch {title.lower()}, {name}: sigma transistors {transistor:.3f} C, model {model:.3f} C")
    return 0


if __name__ == "__main__":
    record.entry(main, "tempco-mismatch")
