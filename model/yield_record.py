#!/usr/bin/env python3
"""Temperature-error yield of polar-gauge over mismatch, static and chopped, from the fitted model at the slow corner.

Writes doc/yield.rst and doc/yield_histogram.png. Run by make yield, outside CI.
"""

import argparse
import json
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "measure"))
import fit  # noqa: E402
import pgmeasure  # noqa: E402

CONFIG = "signoff/polar_gauge.toml"
SUPPLIES = ("1.62", "1.98")
BLOCK_SAMPLES = 30
# the static tempco bench's temperatures, and the chopped one's five; the model is read at the same ones
TEMPS_C = np.array([-40.0, -25, -10, 0, 10, 20, 27, 35, 50, 65, 80, 95, 110, 125])
CHOP_TEMPS_C = np.array([-40.0, 0, 42.5, 85, 125])
SWEEP_C = np.arange(-40.0, 125.1, 0.5)
BOUNDS_C = (2.0, 1.0)
READOUTS = {"plain": pgmeasure.reciprocal_fit_error, "fixed": pgmeasure.fixed_fit_error}
READOUT_LABELS = {"plain": "reciprocal fit", "fixed": "fixed curvature term"}
TRANSISTOR_VDD = "1.62"
MODES = ("static", "chopped")
MODEL_BENCHES = {"static": "model", "chopped": "model_chop"}

# one-temperature block runs at slow: configuration, bench, figure
SCALARS = {
    "r2_r1": ("signoff/pg_res.toml", "pg_res", "r2_r1"),
    "veb_q3": ("signoff/pg_pnp_array.toml", "pg_pnp_array", "veb_q3_mv"),
    "dveb": ("signoff/pg_pnp_array.toml", "pg_pnp_array", "dveb_mv"),
}

# the tempco bench with the mirror devices' currents, in the error budget's own configuration: pg_mirrors stays a
# schematic there, since Magic renames the devices of the drawn cell that signoff/polar_gauge.toml simulates;
# the static bench and the chopped one (chop at 50 kHz, averages over whole periods)
BUDGET_CONFIG = "model/budget.toml"
BUDGET_BENCH = "tempco_budget"
BUDGET_TABLE = "tempco_budget.dat"
CHOP_BUDGET_BENCH = "tempco_chop_budget"
CHOP_BUDGET_TABLE = "tempco_chop_budget.dat"
BUDGET_SOURCE = "the schematic pg_mirrors (tempco_budget bench of model/budget.toml)"
TRANSISTOR_BENCHES = {"static": (BUDGET_BENCH, BUDGET_TABLE, TEMPS_C),
                      "chopped": (CHOP_BUDGET_BENCH, CHOP_BUDGET_TABLE, CHOP_TEMPS_C)}

# the transistors' spread that the model's must follow
SIGMA_SHARE = 0.2
SIGMA_FLOOR_C = 0.25
SIGMA_SLACK_C = 0.05


class RecordError(Exception):
    pass


# block runs over temperature whose terms are drawn as curves

@dataclass(frozen=True)
class Curve:
    table: str
    columns: tuple
    terms: Callable
    temps: np.ndarray
    source: str


def static_mirror_terms(table):
    return {"v_12": table["v12"], "a": table["a"], "m_p": table["m_p"], "m_v": table["m_v"]}


def chopped_mirror_terms(table):
    # the pair swap leaves R1 with the mean of Mp1 and Mp2, so a and m_p are read against it; v_12 comes from the loop
    terms = fit.pair_mean_copies(table["i1"], table["i2"], table["io"], table["ia"])
    terms["m_v"] = table["m_v"]
    return terms


def static_ota_terms(table):
    return {"vos_p": table["vos_p"], "vos_v": table["vos_v"]}


def chopped_ota_terms(table):
    return {"vos_v": table["vos_v"]}


def chopped_loop_terms(table):
    # V(B) - V(A) and V(A) - V(EB) averaged over whole periods; less the nominal run's, the second is the change
    # of v_12, which holds the pnp array's own mismatch beside the pair's residue, since chopping leaves the pnps
    return {"vos_p": table["vos_p"], "v_12": table["dveb"]}


# the terms of one block are drawn together: v_12, a and m_p share Mp2, and the loop's two averages share the loop
CURVES = {
    "static": {
        "mirrors": Curve("mirrors.dat", ("v12", "a", "m_p", "m_v"), static_mirror_terms, TEMPS_C,
                         "mirrors bench"),
        "ota": Curve("ota_temp.dat", ("vos_p", "vos_v"), static_ota_terms, TEMPS_C, "ota bench"),
    },
    "chopped": {
        "mirrors": Curve("mirrors.dat", ("i1", "i2", "io", "ia", "m_v"), chopped_mirror_terms, TEMPS_C,
                         "mirrors bench, a and m_p against the pair's mean"),
        "ota": Curve("ota_temp.dat", ("vos_v",), chopped_ota_terms, TEMPS_C, "ota bench"),
        "loop": Curve(CHOP_BUDGET_TABLE, ("vos_p", "dveb"), chopped_loop_terms, CHOP_TEMPS_C,
                      "chopped tempco_chop_budget bench, whole-period averages"),
    },
}
BLOCK_BENCHES = ("mirrors", "ota")


def run(command, log):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    # signoff sim exits 1 when a row misses; the figures are still written
    if result.returncode not in (0, 1):
        raise RecordError(f"{' '.join(command)} exited with {result.returncode}, see {log}")


def printed(path, name):
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise RecordError(f"{path}: {len(found)} values of {name}")
    try:
        return float(found[0])
    except ValueError:
        raise RecordError(f"{path}: {name} = {found[0]!r} is not a number") from None


def sample_folders(out, bench, prefix="slow", count=BLOCK_SAMPLES):
    # sample folders are numbered by their ngspice seed, 1 to 30, or from 20001 under --seed 2
    folder = out / "spec" / bench
    found = sorted(folder.glob(f"{prefix}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(found) != count:
        raise RecordError(f"{folder}: {len(found)} sample folders of {prefix}, {count} expected")
    return found


def budget_runs(out, corner, vdd, count, seed, cores, bench=BUDGET_BENCH):
    # signoff sim empties its --out folder, and a configuration without rows runs no nominal beside the samples,
    # so the nominal run and the samples each get a folder of their own
    common = ["signoff", "sim", BUDGET_CONFIG, bench, "--corner", corner, "--at", f"vdd={vdd}", "-j", str(cores)]
    out.mkdir(parents=True, exist_ok=True)
    run(common + ["--samples", "0", "--out", str(out / "nominal")], out / "nominal.log")
    samples = common + ["--samples", str(count), "--out", str(out / "samples")]
    if seed is not None:
        samples += ["--seed", str(seed)]
    run(samples, out / "samples.log")


def budget_folders(out, corner, vdd, count=BLOCK_SAMPLES, bench=BUDGET_BENCH):
    # the nominal run and the sample runs that budget_runs leaves
    where = f"{corner}_vdd_{vdd}"
    nominal = Path(out) / "nominal" / "spec" / bench / where
    return nominal, sample_folders(Path(out) / "samples", bench, where, count)


def budget_table(folder, columns, bench=BUDGET_BENCH):
    if bench == CHOP_BUDGET_BENCH:
        table = pgmeasure.read_table(folder / CHOP_BUDGET_TABLE, columns)
        return pgmeasure.sorted_by_temperature(table, pgmeasure.MIN_CHOP_TEMPERATURES, mid_row=False)
    return pgmeasure.sorted_by_temperature(pgmeasure.read_table(folder / BUDGET_TABLE, columns))


def block_runs(work, cores, count=BLOCK_SAMPLES):
    # every block once with its 30 samples, and the curves' benches once more without mismatch
    runs = {}
    benches = {(config, bench) for config, bench, _ in SCALARS.values()}
    benches |= {(CONFIG, bench) for bench in BLOCK_BENCHES}
    for config, bench in sorted(benches):
        out = work / f"{bench}_samples"
        run(["signoff", "sim", config, bench, "--corner", "slow", "--samples", str(count),
             "-j", str(cores), "--out", str(out)], work / f"{bench}_samples.log")
        runs[bench] = out
    for bench in BLOCK_BENCHES:
        out = work / f"{bench}_nominal"
        run(["signoff", "sim", CONFIG, bench, "--corner", "slow", "--samples", "0", "-j", str(cores),
             "--out", str(out)], work / f"{bench}_nominal.log")
        runs[f"{bench}_nominal"] = out
    return runs


def scalar_spreads(runs, count=BLOCK_SAMPLES):
    spreads = {}
    for name, (_, bench, figure) in SCALARS.items():
        spreads[name] = np.array([printed(folder / "run.log", figure)
                                  for folder in sample_folders(runs[bench], bench, count=count)])
        if np.std(spreads[name]) <= 0.0:
            raise RecordError(f"{bench}: {figure} is the same in every sample")
    return spreads


def curve_coefficients(path, columns, tnom=fit.T0_KELVIN, temps=TEMPS_C, terms=None):
    # columns maps term to column, or terms computes the terms from the columns
    names = tuple(columns.values()) if terms is None else tuple(columns)
    table = fit.read_table(path, ("temp", *names))
    if len(table["temp"]) != len(temps) or not np.allclose(table["temp"], temps):
        raise RecordError(f"{path}: temperatures {table['temp']} against {temps}")
    values = {term: table[column] for term, column in columns.items()} if terms is None else terms(table)
    return np.concatenate([fit.fit_polynomial(table["temp"], curve, fit.POLYNOMIAL_ORDER, tnom)
                           for curve in values.values()])


def curve_terms(curve):
    # the model terms that a curve gives, in its order, from a table of ones
    ones = {column: np.ones(len(curve.temps)) for column in curve.columns}
    return tuple(curve.terms(ones))


def curve_folders(mode, runs, loop_folder, count=BLOCK_SAMPLES):
    # the nominal table and the samples' tables of each curve
    folders = {}
    for bench, curve in CURVES[mode].items():
        if bench == "loop":
            nominal, samples = budget_folders(loop_folder, "slow", TRANSISTOR_VDD, count, CHOP_BUDGET_BENCH)
        else:
            nominal = runs[f"{bench}_nominal"] / "spec" / bench / "slow"
            samples = sample_folders(runs[bench], bench, count=count)
        folders[bench] = (nominal / curve.table, [folder / curve.table for folder in samples])
    return folders


def curve_spreads(mode, folders):
    # per block: each sample's coefficients less the nominal run's, in the order of its terms
    spreads = {}
    for bench, curve in CURVES[mode].items():
        nominal_path, sample_paths = folders[bench]
        columns = {column: column for column in curve.columns}
        nominal, *samples = (curve_coefficients(path, columns, temps=curve.temps, terms=curve.terms)
                             for path in [nominal_path, *sample_paths])
        deviations = np.array([sample - nominal for sample in samples])
        terms = curve_terms(curve)
        check_spread(bench, terms, deviations)
        spreads[bench] = (terms, deviations)
    return spreads


def loop_intercepts(loop_folder, count=BLOCK_SAMPLES):
    # sigma of the intercept at 0 K of the change of V(A) - V(EB) in the chopped loop run, and of the pair's
    # averaged share of it, in mV
    nominal_folder, sample_folders_ = budget_folders(loop_folder, "slow", TRANSISTOR_VDD, count, CHOP_BUDGET_BENCH)
    columns = ("temp", "iptat", "iref", "dveb", "pair")
    nominal = budget_table(nominal_folder, columns, CHOP_BUDGET_BENCH)
    intercepts = {"dveb": [], "pair": []}
    for folder in sample_folders_:
        table = budget_table(folder, columns, CHOP_BUDGET_BENCH)
        for name in intercepts:
            slope, offset = np.polyfit(fit.kelvin(table["temp"]), table[name] - nominal[name], 1)
            intercepts[name].append(offset * 1e3)
    return {name: float(np.std(values, ddof=1)) for name, values in intercepts.items()}


def check_spread(bench, terms, deviations):
    width = fit.POLYNOMIAL_ORDER + 1
    if len(deviations) < 2:
        raise RecordError(f"{bench}: {len(deviations)} samples, no spread")
    for index, term in enumerate(terms):
        if np.all(np.std(deviations[:, index * width:(index + 1) * width], axis=0) <= 0.0):
            raise RecordError(f"{bench}: {term} shows no spread over {len(deviations)} samples")


def term_sigma(deviations, term_index, temp_c):
    # spread of one term at each temperature, from its coefficients
    width = fit.POLYNOMIAL_ORDER + 1
    block = deviations[:, term_index * width:(term_index + 1) * width]
    delta = np.asarray(temp_c, float) + fit.KELVIN_OFFSET - fit.T0_KELVIN
    values = block @ np.array([delta**power for power in range(width)])
    return np.mean(values, axis=0), np.std(values, axis=0, ddof=1)


def draw_curves(deviations, count, rng, joint=True):
    # normal draws with the samples' mean deviation and covariance; each coordinate is scaled to unit
    # spread first, because the coefficients of dT^2 are six decades below those of 1
    mean = np.mean(deviations, axis=0)
    scale = np.std(deviations, axis=0, ddof=1)
    scale[scale <= 0.0] = 1.0
    correlation = np.cov((deviations - mean) / scale, rowvar=False, ddof=1)
    if not joint:
        width = fit.POLYNOMIAL_ORDER + 1
        mask = np.zeros_like(correlation)
        for start in range(0, correlation.shape[0], width):
            mask[start:start + width, start:start + width] = 1.0
        correlation = correlation * mask
    unit = rng.multivariate_normal(np.zeros(len(mean)), correlation, size=count, method="eigh")
    return mean + unit * scale


def fitted_parameters(work, cores, mode):
    params = {}
    bench = MODEL_BENCHES[mode]
    for vdd in SUPPLIES:
        out = work / f"{bench}_{vdd}"
        run(["signoff", "sim", CONFIG, bench, "--corner", "slow", "--at", f"vdd={vdd}", "-j", str(cores),
             "--out", str(out)], work / f"{bench}_{vdd}.log")
        params[vdd] = parameter_file(out, bench, vdd, mode)
    return params


def parameter_file(out, bench, vdd, mode):
    found = sorted((Path(out) / "spec" / bench).glob("*/model_params.json"))
    if len(found) != 1:
        raise RecordError(f"{out}: {len(found)} parameter files from the {bench} bench")
    params = fit.load_params(found[0])
    record = json.loads(found[0].read_text())
    if "vdd" not in record or abs(float(record["vdd"]) - float(vdd)) > 1e-6:
        raise RecordError(f"{found[0]}: fitted at {record.get('vdd')} V, not {vdd} V")
    if record.get("mode") != mode:
        raise RecordError(f"{found[0]}: fitted in {record.get('mode')} mode, not {mode}")
    return params


def draw(params, scalars, curves, count, seed, joint=True):
    rng = np.random.default_rng(seed)
    shifts = {
        "r2_scale": 1.0 + rng.normal(0.0, np.std(scalars["r2_r1"], ddof=1) / np.mean(scalars["r2_r1"]), count),
        "veb0": rng.normal(0.0, np.std(scalars["veb_q3"], ddof=1) * 1e-3, count),
        "n_f_scale": 1.0 + rng.normal(0.0, np.std(scalars["dveb"], ddof=1) / np.mean(scalars["dveb"]), count),
    }
    width = fit.POLYNOMIAL_ORDER + 1
    drawn_names = []
    for terms, deviations in curves.values():
        drawn = draw_curves(deviations, count, rng, joint)
        for index, term in enumerate(terms):
            for power in range(width):
                name = fit.coefficient_name(term, power)
                shifts[name] = drawn[:, index * width + power]
                drawn_names.append(name)

    samples = {vdd: [] for vdd in params}
    for index in range(count):
        for vdd, nominal in params.items():
            sample = dict(nominal)
            sample["r2_0"] *= shifts["r2_scale"][index]
            sample["veb0"] += shifts["veb0"][index]
            for power in range(width):
                sample[f"n_f{power}"] *= shifts["n_f_scale"][index]
            for name in drawn_names:
                sample[name] += shifts[name][index]
            fit.check_params(sample)
            samples[vdd].append(sample)
    return samples


def model_deck(osdi, samples):
    lines = ["polar_gauge yield: model samples over temperature", ""]
    names = []
    for index, sample in enumerate(samples):
        lines.append(f"n{index} p{index} r{index} 0 pgmodel{index}")
        lines.append(fit.model_card(sample, name=f"pgmodel{index}"))
        lines.append(f"vp{index} p{index} 0 0")
        lines.append(f"vr{index} r{index} 0 0")
        names += [f"i(vp{index})", f"i(vr{index})"]
    lines += ["", ".control", f"pre_osdi {osdi}", "set num_threads=1",
              f"dc temp {SWEEP_C[0]:g} {SWEEP_C[-1]:g} {SWEEP_C[1] - SWEEP_C[0]:g}",
              "set wr_singlescale", "set wr_vecnames"]
    # wrdata in slices keeps each command line short
    for start in range(0, len(names), 100):
        lines.append(f"wrdata yield_{start // 100}.dat {' '.join(names[start:start + 100])}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), len(names)


def model_currents(work, osdi, samples, label, temps=TEMPS_C):
    folder = work / f"samples_{label}"
    folder.mkdir(parents=True, exist_ok=True)
    text, count = model_deck(osdi, samples)
    (folder / "yield.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "yield.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "yield.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise RecordError(f"ngspice failed on {folder / 'yield.sp'}, see {folder / 'yield.log'}")
    columns = []
    for part in range((count + 99) // 100):
        table = np.genfromtxt(folder / f"yield_{part}.dat", names=True)
        columns += [table[name] for name in table.dtype.names[1:]]
        temp = table[table.dtype.names[0]]
    if len(columns) != count or len(temp) != len(SWEEP_C) or not np.allclose(temp, SWEEP_C):
        raise RecordError(f"{folder}: {len(columns)} columns over {len(temp)} temperatures")
    currents = np.abs(np.array(columns))[:, sweep_points(temps)]
    return currents[0::2], currents[1::2]


def sweep_points(temps):
    picked = np.clip(np.searchsorted(SWEEP_C, np.asarray(temps, float) - 1e-9), 0, len(SWEEP_C) - 1)
    if not np.allclose(SWEEP_C[picked], temps):
        raise RecordError(f"temperatures {temps} are not points of the model's sweep")
    return picked


def temperature_errors(iptat, iref, temp_c=TEMPS_C):
    errors = {name: np.empty(len(iptat)) for name in READOUTS}
    for name, readout in READOUTS.items():
        for index in range(len(iptat)):
            errors[name][index] = readout(temp_c, iptat[index], iref[index])
    return errors


def transistor_errors(folder, count=BLOCK_SAMPLES, mode="static"):
    # the budget bench's 30 slow samples at 1.62 V, as make tempco-mismatch leaves them
    bench, _, temps = TRANSISTOR_BENCHES[mode]
    _, samples = budget_folders(folder, "slow", TRANSISTOR_VDD, count, bench)
    tables = [budget_table(sample, ("temp", "iptat", "iref"), bench) for sample in samples]
    if any(len(table["temp"]) != len(temps) or not np.allclose(table["temp"], temps) for table in tables):
        raise RecordError(f"{folder}: the {bench} bench ran at other temperatures than {temps}")
    errors = {name: np.array([readout(table["temp"], table["iptat"], table["iref"]) for table in tables])
              for name, readout in READOUTS.items()}
    for name, values in errors.items():
        if np.std(values) <= 0.0:
            raise RecordError(f"{folder / 'samples' / 'spec' / bench}: every transistor sample gives the same "
                              f"{name} error")
    return errors


def agreement(model_sigma, transistor_sigma):
    # a spread of zero is a run that shows nothing, never an agreement
    for name, sigma in (("model", model_sigma), ("transistors", transistor_sigma)):
        if not np.isfinite(sigma) or sigma <= 0.0:
            raise RecordError(f"the {name}' sigma is {sigma}, no spread to compare")
    if transistor_sigma < SIGMA_FLOOR_C:
        allowed = SIGMA_SLACK_C
    else:
        allowed = SIGMA_SHARE * transistor_sigma
    return abs(model_sigma - transistor_sigma) <= allowed, allowed


def histogram(worst, path, seed):
    figure, axes = plt.subplots(1, len(worst), figsize=(8.0, 3.2), dpi=100, sharey=True)
    top = max(np.max(values) for readouts in worst.values() for values in readouts.values())
    bins = np.linspace(0.0, top * 1.02, 50)
    for axis, (mode, readouts) in zip(axes, worst.items()):
        for (name, values), colour in zip(readouts.items(), ("C0", "C1")):
            label = "reciprocal fit" if name == "plain" else "with the fixed curvature term"
            axis.hist(values, bins=bins, color=colour, alpha=0.7, label=label)
        for bound in BOUNDS_C:
            axis.axvline(bound, color="C3", linestyle="--", linewidth=1)
        axis.set_xlabel("worst error of a part, 1.62 and 1.98 V (C)")
        axis.set_title(f"{mode}: {len(readouts['plain'])} model samples at slow, seed {seed}", fontsize=8)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("parts")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def shown(folder):
    folder = Path(folder).resolve()
    return folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder


UNITS = {"v_12": (1e3, "mV"), "vos_p": (1e3, "mV"), "vos_v": (1e3, "mV"), "a": (1e2, "%"), "m_p": (1e2, "%"),
         "m_v": (1e2, "%")}


def draw_rows(scalars, curves):
    rows = [
        ("R2/R1, scaled", "pg_res bench, r2_r1",
         f"{np.std(scalars['r2_r1'], ddof=1) / np.mean(scalars['r2_r1']) * 100:.4f} %", "-"),
        ("VEB0, added", "pg_pnp_array bench, veb_q3_mv", f"{np.std(scalars['veb_q3'], ddof=1):.4f} mV", "-"),
        ("n_f, scaled", "pg_pnp_array bench, dveb_mv",
         f"{np.std(scalars['dveb'], ddof=1) / np.mean(scalars['dveb']) * 100:.4f} %", "-"),
    ]
    for mode in MODES:
        for bench, (terms, deviations) in curves[mode].items():
            curve = CURVES[mode][bench]
            for index, term in enumerate(terms):
                mean, sigma = term_sigma(deviations, index, (TEMPS_C[0], TEMPS_C[-1]))
                factor, unit = UNITS[term]
                rows.append((f"{mode}: {term}(T), added", f"{curve.source}, {curve.table}",
                             f"{sigma[0] * factor:.4f} {unit}, {sigma[1] * factor:.4f} {unit}",
                             f"{mean[0] * factor:+.4f} {unit}, {mean[1] * factor:+.4f} {unit}"))
    return rows


def result_rows(errors, worst):
    def spread(values):
        return f"{np.mean(values):.3f} C, {np.std(values, ddof=1):.3f} C"

    rows = []
    for mode in MODES:
        for name, label in READOUT_LABELS.items():
            values = worst[mode][name]
            percentiles = np.percentile(values, (50, 90, 99))
            rows += [
                (mode, label, "error at 1.62 V, mean and sigma", spread(errors[mode]["1.62"][name])),
                (mode, label, "error at 1.98 V, mean and sigma", spread(errors[mode]["1.98"][name])),
                (mode, label, "worst of both, median, 90th and 99th percentile",
                 f"{percentiles[0]:.3f} C, {percentiles[1]:.3f} C, {percentiles[2]:.3f} C"),
                (mode, label, "worst of both, largest", f"{np.max(values):.3f} C"),
                (mode, label, "parts within 2 C and within 1 C",
                 f"{np.mean(values <= 2.0) * 100:.1f} %, {np.mean(values <= 1.0) * 100:.1f} %"),
            ]
    return rows


def comparison_rows(comparison):
    rows = []
    for mode, folder, judged, results in comparison:
        for name, label in READOUT_LABELS.items():
            model_sigma, transistor_sigma, holds, allowed = results[name]
            rows.append((mode, f"{shown(folder)}, {'judged' if judged else 'not judged'}", label,
                         f"{transistor_sigma:.3f} C", f"{model_sigma:.3f} C",
                         f"{model_sigma - transistor_sigma:+.3f} C (at most {allowed:.3f})",
                         "holds" if holds else "does not hold"))
    return rows


def write_record(path, command, seed, scalars, curves, errors, worst, independent, wide, comparison, intercepts,
                 count=BLOCK_SAMPLES):
    lines = [
        ".. written by model/yield_record.py; do not edit",
        "",
        "Temperature-error yield",
        "=======================",
        "",
        f"Made by ``{command}`` with numpy's default generator at seed {seed}. Each of the",
        f"{len(worst['static']['plain'])} samples is the model fitted at the slow corner (ss, -40 C, passives high,",
        "extracted core) at 1.62 V and at 1.98 V, with the draws below added to the fitted parameters. The static",
        "mode takes its parameters from the model bench, and the chopped mode from the model_chop bench, which",
        "runs the whole circuit with CHOP at 50 kHz and fits vos_p and v_12 to the loop's averages over whole",
        "periods and a and m_p against the mean of Mp1 and Mp2. The same draws serve both supplies of a sample.",
        "Each sample is read through the reciprocal two-point fit at -40 and 125 C, and through the same fit",
        "less the readout's fixed curvature term, at the temperatures of the transistor bench that it is judged",
        f"against: {len(TEMPS_C)} from -40 to 125 C in static mode, and the chopped tempco bench's five",
        f"({', '.join(f'{t:g}' for t in CHOP_TEMPS_C)} C) in chopped mode. A part's worst error is the larger",
        "of its two supplies.",
        "",
        "Draws",
        "-----",
        "",
        f"Every spread comes from a {count}-sample run at slow (``signoff sim ... --corner slow --samples {count}``).",
        "The one-temperature block runs give a normal draw of a constant, the same in both modes. The runs over",
        "temperature give, for each sample, a quadratic in dT through each term, and the draw is a multivariate",
        "normal of the coefficients with the samples' mean deviation from the same bench without mismatch and",
        "their covariance. The terms of one run are drawn together and the runs independently. In chopped mode",
        "vos_p and v_12 come from the chopped loop itself: the tempco_chop_budget bench of",
        f"``{BUDGET_CONFIG}`` at 1.62 V, V(B) - V(A) and V(A) - V(EB) averaged over whole periods. The change of",
        "the second from the nominal run holds the pnp array's own mismatch beside the pair's residue, because",
        "chopping leaves the pnps. Its part that is not proportional to T reaches the error, and its gain, drawn",
        "once more in n_f, is removed by the fit. The columns give the spread and the mean deviation at -40 and",
        "125 C.",
        "",
        *table(("model term", "run", "sigma at -40, 125 C", "mean deviation"), draw_rows(scalars, curves)),
        f"In the chopped loop run the change of V(A) - V(EB) has an intercept at 0 K of {intercepts['dveb']:.3f} mV",
        f"sigma, of which the pair's own share (VT ln(I(Mp1)/I(Mp2)) with the sign of the state, averaged) is",
        f"{intercepts['pair']:.4f} mV. The rest is the pnp array's, which static mode draws only as the constant",
        "scale of n_f, so the static yield lacks that term.",
        "",
        "A constant current ratio of the pair adds a delta VEB proportional to T, and a constant",
        "change of a, m_p, m_v or R2/R1 an affine change of the ratio; the two-point fit removes",
        "both. Only the parts of these terms that change with temperature otherwise reach the error.",
        "",
        "Result",
        "------",
        "",
        *table(("mode", "readout", "figure", "value"), result_rows(errors, worst)),
        "With the terms of each run drawn independently (no covariance between terms), the error at 1.62 V has",
        f"a sigma of {np.std(independent['static']['plain'], ddof=1):.3f} C (reciprocal fit) and "
        f"{np.std(independent['static']['fixed'], ddof=1):.3f} C (fixed curvature term) in static mode, and",
        f"{np.std(independent['chopped']['plain'], ddof=1):.3f} C and "
        f"{np.std(independent['chopped']['fixed'], ddof=1):.3f} C in chopped mode. Read at the static bench's",
        f"{len(TEMPS_C)} temperatures instead of five, the chopped sigma at 1.62 V is "
        f"{np.std(wide['plain'], ddof=1):.3f} C and {np.std(wide['fixed'], ddof=1):.3f} C, and the largest error "
        f"{np.max(wide['plain']):.3f} C and {np.max(wide['fixed']):.3f} C.",
        "",
        ".. image:: yield_histogram.png",
        "",
        "Model against the transistors",
        "-----------------------------",
        "",
        f"The transistors' sigma of the error comes from the {count} fixed-seed samples at slow and",
        f"{TRANSISTOR_VDD} V of the error budget's configuration (``{BUDGET_CONFIG}``: pg_mirrors a schematic, the",
        "rest of the core extracted), through the tempco_budget bench in static mode and the tempco_chop_budget",
        f"bench in chopped mode. The model's sigma at {TRANSISTOR_VDD} V must lie within "
        f"{SIGMA_SHARE * 100:.0f} % of it, or within {SIGMA_SLACK_C:.2f} C where the transistors' sigma is below",
        f"{SIGMA_FLOOR_C:.2f} C, and a spread of zero on either side fails. The record is judged on the fixed-seed",
        "draw. The chopped draws of vos_p and v_12 come from that same run. Further draws of the same benches,",
        f"listed by run folder, show how far the sigma of {count} samples moves from one draw to the next.",
        "",
        *table(("mode", "transistor run", "readout", "transistors", "model", "model less transistors",
                "comparison"), comparison_rows(comparison)),
    ]
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=500)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--work", type=Path, default=ROOT / "build/yield")
    parser.add_argument("--block-samples", type=int, default=BLOCK_SAMPLES,
                        help="samples of each block run, and of the transistor runs that make tempco-mismatch left")
    parser.add_argument("--transistors", type=Path, default=ROOT / "build/tempco_mismatch/tempco",
                        help="the tempco_budget bench's 30 slow samples, as make tempco-mismatch leaves them")
    parser.add_argument("--chopped", type=Path, default=ROOT / "build/tempco_mismatch/tempco_chop",
                        help="the tempco_chop_budget bench's 30 slow samples, as make tempco-mismatch leaves them")
    parser.add_argument("--also", type=Path, action="append", default=[],
                        help="a further draw of the static bench, compared as well")
    parser.add_argument("--also-chopped", type=Path, action="append", default=[],
                        help="a further draw of the chopped bench, compared as well")
    parser.add_argument("--record", type=Path, default=ROOT / "doc/yield.rst")
    parser.add_argument("--histogram", type=Path, default=ROOT / "doc/yield_histogram.png")
    parser.add_argument("--command", default="make yield")
    args = parser.parse_args(argv)

    folders = {"static": [args.transistors, *args.also], "chopped": [args.chopped, *args.also_chopped]}
    transistors = {mode: [transistor_errors(folder, args.block_samples, mode) for folder in folders[mode]]
                   for mode in MODES}
    osdi = ROOT / "build/polar_gauge.osdi"
    if not osdi.is_file():
        raise RecordError(f"{osdi} missing: run make model")
    args.work.mkdir(parents=True, exist_ok=True)

    runs = block_runs(args.work, args.cores, args.block_samples)
    scalars = scalar_spreads(runs, args.block_samples)
    curves = {mode: curve_spreads(mode, curve_folders(mode, runs, args.chopped, args.block_samples))
              for mode in MODES}

    errors, independent = {}, {}
    wide = None
    for mode in MODES:
        temps = TRANSISTOR_BENCHES[mode][2]
        params = fitted_parameters(args.work, args.cores, mode)
        samples = draw(params, scalars, curves[mode], args.samples, args.seed)
        errors[mode] = {}
        for vdd in SUPPLIES:
            iptat, iref = model_currents(args.work, osdi, samples[vdd], f"{mode}_{vdd}", SWEEP_C)
            errors[mode][vdd] = temperature_errors(*pick(iptat, iref, temps), temps)
            if mode == "chopped" and vdd == TRANSISTOR_VDD:
                wide = temperature_errors(*pick(iptat, iref, TEMPS_C), TEMPS_C)
        samples = draw(params, scalars, curves[mode], args.samples, args.seed, joint=False)[TRANSISTOR_VDD]
        iptat, iref = model_currents(args.work, osdi, samples, f"{mode}_{TRANSISTOR_VDD}_independent", temps)
        independent[mode] = temperature_errors(iptat, iref, temps)

    worst = {mode: {name: np.maximum(errors[mode]["1.62"][name], errors[mode]["1.98"][name]) for name in READOUTS}
             for mode in MODES}
    for mode in MODES:
        for name, values in worst[mode].items():
            if np.std(values) <= 0.0:
                raise RecordError(f"{mode}: every sample gives the same {name} error")

    comparison = []
    for mode in MODES:
        for index, (folder, measured) in enumerate(zip(folders[mode], transistors[mode])):
            results = {}
            for name in READOUTS:
                model_sigma = float(np.std(errors[mode][TRANSISTOR_VDD][name], ddof=1))
                transistor_sigma = float(np.std(measured[name], ddof=1))
                holds, allowed = agreement(model_sigma, transistor_sigma)
                results[name] = (model_sigma, transistor_sigma, holds, allowed)
            comparison.append((mode, folder, index == 0, results))

    intercepts = loop_intercepts(args.chopped, args.block_samples)
    histogram(worst, args.histogram, args.seed)
    write_record(args.record, args.command, args.seed, scalars, curves, errors, worst, independent, wide,
                 comparison, intercepts, args.block_samples)
    for mode in MODES:
        for name in READOUTS:
            values = worst[mode][name]
            print(f"yield {mode} {name}: {np.mean(values <= 2.0) * 100:.1f} % within 2 C, "
                  f"{np.mean(values <= 1.0) * 100:.1f} % within 1 C, largest {np.max(values):.3f} C")
    failed = False
    for mode, folder, judged, results in comparison:
        for name, (model_sigma, transistor_sigma, holds, allowed) in results.items():
            verdict = "holds" if holds else "does not hold"
            print(f"{mode}, {shown(folder)}{'' if judged else ' (not judged)'}: sigma at {TRANSISTOR_VDD} V, {name}: "
                  f"model {model_sigma:.3f} C, transistors {transistor_sigma:.3f} C, "
                  f"difference {model_sigma - transistor_sigma:+.3f} C against {allowed:.3f} C: {verdict}")
            failed |= judged and not holds
    return 1 if failed else 0


def pick(iptat, iref, temps):
    # currents over the model's sweep, at the bench's temperatures
    points = sweep_points(temps)
    return iptat[:, points], iref[:, points]


def entry(main, name):
    try:
        sys.exit(main())
    except (RecordError, fit.FitError, pgmeasure.MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    entry(main, "yield")
