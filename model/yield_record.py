#!/usr/bin/env python3
"""Temperature-error yield of polar-gauge over mismatch, from the fitted model at the slow corner.

Writes doc/yield.rst and doc/yield_histogram.png. Run by make yield, outside CI.
"""

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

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
# the tempco bench's temperatures, taken from a 1 C sweep of the model
TEMPS_C = np.array([-40.0, -25, -10, 0, 10, 20, 27, 35, 50, 65, 80, 95, 110, 125])
SWEEP_C = np.arange(-40.0, 125.1, 1.0)
BOUNDS_C = (2.0, 1.0)
READOUTS = {"plain": pgmeasure.reciprocal_fit_error, "fixed": pgmeasure.fixed_fit_error}
TRANSISTOR_VDD = "1.62"

# one-temperature block runs at slow: configuration, bench, figure
SCALARS = {
    "r2_r1": ("signoff/pg_res.toml", "pg_res", "r2_r1"),
    "veb_q3": ("signoff/pg_pnp_array.toml", "pg_pnp_array", "veb_q3_mv"),
    "dveb": ("signoff/pg_pnp_array.toml", "pg_pnp_array", "dveb_mv"),
}

# block runs over temperature at slow: bench, the table it writes, and model term against column;
# the terms of one block are drawn together, because they share devices (Mp2 in v_12, a and m_p)
CURVES = {
    "mirrors": ("mirrors.dat", {"v_12": "v12", "a": "a", "m_p": "m_p", "m_v": "m_v"}),
    "ota": ("ota_temp.dat", {"vos_p": "vos_p", "vos_v": "vos_v"}),
}

# the tempco bench with the mirror devices' currents, in the error budget's own configuration: pg_mirrors stays a
# schematic there, since Magic renames the devices of the drawn cell that signoff/polar_gauge.toml simulates
BUDGET_CONFIG = "model/budget.toml"
BUDGET_BENCH = "tempco_budget"
BUDGET_TABLE = "tempco_budget.dat"
BUDGET_SOURCE = "the schematic pg_mirrors (tempco_budget bench of model/budget.toml)"

# the transistors' spread that the model's must follow
SIGMA_SHARE = 0.2
SIGMA_FLOOR_C = 0.25
SIGMA_SLACK_C = 0.05


class RecordError(Exception):
    pass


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


def budget_runs(out, corner, vdd, count, seed, cores):
    # signoff sim empties its --out folder, and a configuration without rows runs no nominal beside the samples,
    # so the nominal run and the samples each get a folder of their own
    common = ["signoff", "sim", BUDGET_CONFIG, BUDGET_BENCH, "--corner", corner, "--at", f"vdd={vdd}",
              "-j", str(cores)]
    out.mkdir(parents=True, exist_ok=True)
    run(common + ["--samples", "0", "--out", str(out / "nominal")], out / "nominal.log")
    samples = common + ["--samples", str(count), "--out", str(out / "samples")]
    if seed is not None:
        samples += ["--seed", str(seed)]
    run(samples, out / "samples.log")


def budget_folders(out, corner, vdd, count=BLOCK_SAMPLES):
    # the nominal run and the sample runs that budget_runs leaves
    where = f"{corner}_vdd_{vdd}"
    nominal = Path(out) / "nominal" / "spec" / BUDGET_BENCH / where
    return nominal, sample_folders(Path(out) / "samples", BUDGET_BENCH, where, count)


def budget_table(folder, columns):
    return pgmeasure.sorted_by_temperature(pgmeasure.read_table(folder / BUDGET_TABLE, columns))


def block_runs(work, cores, count=BLOCK_SAMPLES):
    # every block once with its 30 samples, and the curves' benches once more without mismatch
    runs = {}
    benches = {(config, bench) for config, bench, _ in SCALARS.values()}
    benches |= {(CONFIG, bench) for bench in CURVES}
    for config, bench in sorted(benches):
        out = work / f"{bench}_samples"
        run(["signoff", "sim", config, bench, "--corner", "slow", "--samples", str(count),
             "-j", str(cores), "--out", str(out)], work / f"{bench}_samples.log")
        runs[bench] = out
    for bench in CURVES:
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


def curve_coefficients(path, columns, tnom=fit.T0_KELVIN):
    table = fit.read_table(path, ("temp", *columns.values()))
    if not np.allclose(table["temp"], TEMPS_C):
        raise RecordError(f"{path}: temperatures {table['temp']} against {TEMPS_C}")
    return np.concatenate([fit.fit_polynomial(table["temp"], table[column], fit.POLYNOMIAL_ORDER, tnom)
                           for column in columns.values()])


def curve_spreads(runs, count=BLOCK_SAMPLES):
    # per block: each sample's coefficients less the nominal run's, in the order of its terms
    spreads = {}
    for bench, (table, columns) in CURVES.items():
        nominal = curve_coefficients(runs[f"{bench}_nominal"] / "spec" / bench / "slow" / table, columns)
        deviations = np.array([curve_coefficients(folder / table, columns) - nominal
                               for folder in sample_folders(runs[bench], bench, count=count)])
        check_spread(bench, columns, deviations)
        spreads[bench] = deviations
    return spreads


def check_spread(bench, columns, deviations):
    width = fit.POLYNOMIAL_ORDER + 1
    for index, term in enumerate(columns):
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


def fitted_parameters(work, cores):
    params = {}
    for vdd in SUPPLIES:
        out = work / f"model_{vdd}"
        run(["signoff", "sim", CONFIG, "model", "--corner", "slow", "--at", f"vdd={vdd}", "-j", str(cores),
             "--out", str(out)], work / f"model_{vdd}.log")
        found = sorted((out / "spec" / "model").glob("*/model_params.json"))
        if len(found) != 1:
            raise RecordError(f"{out}: {len(found)} parameter files from the model bench")
        params[vdd] = fit.load_params(found[0])
        record = json.loads(found[0].read_text())
        if "vdd" not in record or abs(float(record["vdd"]) - float(vdd)) > 1e-6:
            raise RecordError(f"{found[0]}: fitted at {record.get('vdd')} V, not {vdd} V")
    return params


def draw(params, scalars, curves, count, seed, joint=True):
    rng = np.random.default_rng(seed)
    shifts = {
        "r2_scale": 1.0 + rng.normal(0.0, np.std(scalars["r2_r1"], ddof=1) / np.mean(scalars["r2_r1"]), count),
        "veb0": rng.normal(0.0, np.std(scalars["veb_q3"], ddof=1) * 1e-3, count),
        "n_f_scale": 1.0 + rng.normal(0.0, np.std(scalars["dveb"], ddof=1) / np.mean(scalars["dveb"]), count),
    }
    width = fit.POLYNOMIAL_ORDER + 1
    for bench, (_, columns) in CURVES.items():
        drawn = draw_curves(curves[bench], count, rng, joint)
        for index, term in enumerate(columns):
            for power in range(width):
                shifts[fit.coefficient_name(term, power)] = drawn[:, index * width + power]

    samples = {vdd: [] for vdd in params}
    for index in range(count):
        for vdd, nominal in params.items():
            sample = dict(nominal)
            sample["r2_0"] *= shifts["r2_scale"][index]
            sample["veb0"] += shifts["veb0"][index]
            for power in range(width):
                sample[f"n_f{power}"] *= shifts["n_f_scale"][index]
            for bench, (_, columns) in CURVES.items():
                for term in columns:
                    for power in range(width):
                        name = fit.coefficient_name(term, power)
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


def model_currents(work, osdi, samples, label):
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
    picked = np.searchsorted(SWEEP_C, TEMPS_C)
    currents = np.abs(np.array(columns))[:, picked]
    return currents[0::2], currents[1::2]


def temperature_errors(iptat, iref, temp_c=TEMPS_C):
    errors = {name: np.empty(len(iptat)) for name in READOUTS}
    for name, readout in READOUTS.items():
        for index in range(len(iptat)):
            errors[name][index] = readout(temp_c, iptat[index], iref[index])
    return errors


def transistor_errors(folder, count=BLOCK_SAMPLES):
    # the tempco_budget bench's 30 slow samples at 1.62 V, as make tempco-mismatch leaves them
    bench = folder / "samples" / "spec" / BUDGET_BENCH
    _, samples = budget_folders(folder, "slow", TRANSISTOR_VDD, count)
    tables = [budget_table(sample, ("temp", "iptat", "iref")) for sample in samples]
    errors = {name: np.array([readout(table["temp"], table["iptat"], table["iref"]) for table in tables])
              for name, readout in READOUTS.items()}
    for name, values in errors.items():
        if np.std(values) <= 0.0:
            raise RecordError(f"{bench}: every transistor sample gives the same {name} error")
    return errors


def agreement(model_sigma, transistor_sigma):
    if transistor_sigma < SIGMA_FLOOR_C:
        allowed = SIGMA_SLACK_C
    else:
        allowed = SIGMA_SHARE * transistor_sigma
    return abs(model_sigma - transistor_sigma) <= allowed, allowed


def histogram(worst, path, seed):
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    bins = np.linspace(0.0, max(np.max(values) for values in worst.values()) * 1.02, 50)
    for (name, values), colour in zip(worst.items(), ("C0", "C1")):
        label = "reciprocal fit" if name == "plain" else "with the fixed curvature term"
        axis.hist(values, bins=bins, color=colour, alpha=0.7, label=label)
    for bound in BOUNDS_C:
        axis.axvline(bound, color="C3", linestyle="--", linewidth=1)
    axis.set_xlabel("worst temperature error of a part, 1.62 and 1.98 V (C)")
    axis.set_ylabel("parts")
    axis.set_title(f"{len(worst['plain'])} model samples at slow, seed {seed}", fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(True, alpha=0.3)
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


def write_record(path, command, seed, transistor_folder, scalars, curves, errors, worst, independent, comparison,
                 count=BLOCK_SAMPLES):
    rows = [
        ("R2/R1, scaled", "pg_res bench, r2_r1",
         f"{np.std(scalars['r2_r1'], ddof=1) / np.mean(scalars['r2_r1']) * 100:.4f} %", "-", "-"),
        ("VEB0, added", "pg_pnp_array bench, veb_q3_mv", f"{np.std(scalars['veb_q3'], ddof=1):.4f} mV", "-", "-"),
        ("n_f, scaled", "pg_pnp_array bench, dveb_mv",
         f"{np.std(scalars['dveb'], ddof=1) / np.mean(scalars['dveb']) * 100:.4f} %", "-", "-"),
    ]
    units = {"v_12": (1e3, "mV"), "vos_p": (1e3, "mV"), "vos_v": (1e3, "mV"), "a": (1e2, "%"), "m_p": (1e2, "%"),
             "m_v": (1e2, "%")}
    for bench, (table_name, columns) in CURVES.items():
        for index, term in enumerate(columns):
            mean, sigma = term_sigma(curves[bench], index, (TEMPS_C[0], TEMPS_C[-1]))
            factor, unit = units[term]
            rows.append((f"{term}(T), added", f"{bench} bench, {table_name}",
                         f"{sigma[0] * factor:.4f} {unit}, {sigma[1] * factor:.4f} {unit}",
                         f"{mean[0] * factor:+.4f} {unit}, {mean[1] * factor:+.4f} {unit}", "joint"))

    def spread(values):
        return f"{np.mean(values):.3f} C, {np.std(values, ddof=1):.3f} C"

    results = []
    for name, label in (("plain", "reciprocal fit"), ("fixed", "fixed curvature term")):
        percentiles = np.percentile(worst[name], (50, 90, 99))
        results += [
            (f"{label}: error at 1.62 V, mean and sigma", spread(errors["1.62"][name])),
            (f"{label}: error at 1.98 V, mean and sigma", spread(errors["1.98"][name])),
            (f"{label}: worst of both, median, 90th and 99th percentile",
             f"{percentiles[0]:.3f} C, {percentiles[1]:.3f} C, {percentiles[2]:.3f} C"),
            (f"{label}: worst of both, largest", f"{np.max(worst[name]):.3f} C"),
            (f"{label}: parts within 2 C and within 1 C",
             f"{np.mean(worst[name] <= 2.0) * 100:.1f} %, {np.mean(worst[name] <= 1.0) * 100:.1f} %"),
        ]

    compared = []
    for draw_name, results_of_draw in comparison:
        for name, label in (("plain", "reciprocal fit"), ("fixed", "fixed curvature term")):
            model_sigma, transistor_sigma, holds, allowed = results_of_draw[name]
            compared.append((draw_name, label, f"{transistor_sigma:.3f} C", f"{model_sigma:.3f} C",
                             f"{model_sigma - transistor_sigma:+.3f} C (at most {allowed:.3f})",
                             "holds" if holds else "does not hold"))

    lines = [
        ".. written by model/yield_record.py; do not edit",
        "",
        "Temperature-error yield",
        "=======================",
        "",
        f"Made by ``{command}`` with numpy's default generator at seed {seed}. Each of the",
        f"{len(worst['plain'])} samples is the model fitted by the model bench at the slow corner (ss, -40 C,",
        "passives high, extracted core) at 1.62 V and at 1.98 V, with the draws below added to the",
        "fitted parameters. The same draws serve both supplies of a sample. Each sample is read at",
        f"{len(TEMPS_C)} temperatures from -40 to 125 C through the reciprocal two-point fit at -40 and",
        "125 C, and through the same fit less the readout's fixed curvature term, and its worst error",
        "is the larger of the two supplies.",
        "",
        "Draws",
        "-----",
        "",
        f"Every spread comes from a {count}-sample run of one block at slow",
        f"(``signoff sim ... --corner slow --samples {count}``). The one-temperature runs give a",
        "normal draw of a constant. The runs over temperature give, for each sample, a quadratic in",
        "dT through each term, and the draw is a multivariate normal of the coefficients with the",
        "samples' mean deviation from the same bench without mismatch and their covariance. The terms",
        "of one block are drawn together, since v_12, a and m_p share Mp2; the blocks are drawn",
        "independently. The columns give the spread and the mean deviation at -40 and 125 C.",
        "",
        *table(("model term", "block run", "sigma at -40, 125 C", "mean deviation", "draw"), rows),
        "A constant current ratio of the pair adds a delta VEB proportional to T, and a constant",
        "change of a, m_p, m_v or R2/R1 an affine change of the ratio; the two-point fit removes",
        "both. Only the parts of these terms that change with temperature otherwise reach the error.",
        "",
        "Result",
        "------",
        "",
        *table(("figure", "value"), results),
        f"With the terms of each block drawn independently (no covariance between terms), the error at",
        f"1.62 V has a sigma of {np.std(independent['plain'], ddof=1):.3f} C (reciprocal fit) and "
        f"{np.std(independent['fixed'], ddof=1):.3f} C (fixed curvature term).",
        "",
        ".. image:: yield_histogram.png",
        "",
        "Model against the transistors",
        "-----------------------------",
        "",
        f"The tempco bench on the {count} fixed-seed samples at slow and {TRANSISTOR_VDD} V, as the error budget's",
        f"configuration runs it (tempco_budget bench of ``{BUDGET_CONFIG}``: pg_mirrors a schematic, the rest of",
        f"the core extracted; run folder ``{shown(transistor_folder[0])}``), gives the transistors' sigma of the",
        f"error. The model's sigma at {TRANSISTOR_VDD} V must lie within {SIGMA_SHARE * 100:.0f} % of it, or within "
        f"{SIGMA_SLACK_C:.2f} C where the transistors' sigma is below {SIGMA_FLOOR_C:.2f} C. The record is",
        "judged on that draw. Further draws of the same bench, listed by run folder, show how far the",
        f"sigma of {count} samples moves from one draw to the next.",
        "",
        *table(("transistor run", "readout", "transistors", "model", "model less transistors", "comparison"),
               compared),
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
    parser.add_argument("--also", type=Path, action="append", default=[],
                        help="a further draw of the same bench, compared as well")
    parser.add_argument("--record", type=Path, default=ROOT / "doc/yield.rst")
    parser.add_argument("--histogram", type=Path, default=ROOT / "doc/yield_histogram.png")
    parser.add_argument("--command", default="make yield")
    args = parser.parse_args(argv)

    osdi = ROOT / "build/polar_gauge.osdi"
    if not osdi.is_file():
        raise RecordError(f"{osdi} missing: run make model")
    folders = [args.transistors, *args.also]
    transistors = [transistor_errors(folder, args.block_samples) for folder in folders]
    args.work.mkdir(parents=True, exist_ok=True)

    runs = block_runs(args.work, args.cores, args.block_samples)
    scalars = scalar_spreads(runs, args.block_samples)
    curves = curve_spreads(runs, args.block_samples)
    params = fitted_parameters(args.work, args.cores)

    errors = {}
    samples = draw(params, scalars, curves, args.samples, args.seed)
    for vdd in SUPPLIES:
        errors[vdd] = temperature_errors(*model_currents(args.work, osdi, samples[vdd], vdd))
    samples = draw(params, scalars, curves, args.samples, args.seed, joint=False)[TRANSISTOR_VDD]
    independent = temperature_errors(*model_currents(args.work, osdi, samples, f"{TRANSISTOR_VDD}_independent"))

    worst = {name: np.maximum(errors["1.62"][name], errors["1.98"][name]) for name in READOUTS}
    for name, values in worst.items():
        if np.std(values) <= 0.0:
            raise RecordError(f"every sample gives the same {name} error")

    comparison = []
    for index, (folder, measured) in enumerate(zip(folders, transistors)):
        results_of_draw = {}
        for name in READOUTS:
            model_sigma = float(np.std(errors[TRANSISTOR_VDD][name], ddof=1))
            transistor_sigma = float(np.std(measured[name], ddof=1))
            holds, allowed = agreement(model_sigma, transistor_sigma)
            results_of_draw[name] = (model_sigma, transistor_sigma, holds, allowed)
        judged = "judged" if index == 0 else "not judged"
        comparison.append((f"{shown(folder)}, {judged}", results_of_draw))

    histogram(worst, args.histogram, args.seed)
    write_record(args.record, args.command, args.seed, folders, scalars, curves, errors, worst, independent,
                 comparison, args.block_samples)
    for name in READOUTS:
        print(f"yield {name}: {np.mean(worst[name] <= 2.0) * 100:.1f} % within 2 C, "
              f"{np.mean(worst[name] <= 1.0) * 100:.1f} % within 1 C, largest {np.max(worst[name]):.3f} C")
    for folder, results_of_draw in comparison:
        for name, (model_sigma, transistor_sigma, holds, allowed) in results_of_draw.items():
            verdict = "holds" if holds else "does not hold"
            print(f"{folder}: sigma at {TRANSISTOR_VDD} V, {name}: model {model_sigma:.3f} C, "
                  f"transistors {transistor_sigma:.3f} C, "
                  f"difference {model_sigma - transistor_sigma:+.3f} C against {allowed:.3f} C: {verdict}")
    return 0


def entry(main, name):
    try:
        sys.exit(main())
    except (RecordError, fit.FitError, pgmeasure.MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    entry(main, "yield")
