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

# block runs at slow: configuration, bench, figure
SPREADS = {
    "vos_p": (CONFIG, "ota", "vos_p_mv"),
    "vos_v": (CONFIG, "ota", "vos_v_mv"),
    "r2_r1": ("signoff/pg_res.toml", "pg_res", "r2_r1"),
    "veb_q3": ("signoff/pg_pnp_array.toml", "pg_pnp_array", "veb_q3_mv"),
    "dveb": ("signoff/pg_pnp_array.toml", "pg_pnp_array", "dveb_mv"),
}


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


def block_spreads(work, cores):
    runs = {}
    for name, (config, bench, figure) in SPREADS.items():
        out = work / f"{bench}_samples"
        if (config, bench) not in runs:
            run(["signoff", "sim", config, bench, "--corner", "slow", "--samples", str(BLOCK_SAMPLES),
                 "-j", str(cores), "--out", str(out)], work / f"{bench}_samples.log")
            runs[(config, bench)] = out
        folders = [out / "spec" / bench / f"slow_sample_{index}" for index in range(1, BLOCK_SAMPLES + 1)]
        values = np.array([printed(folder / "run.log", figure) for folder in folders])
        runs[name] = values
    return {name: runs[name] for name in SPREADS}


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


def draw(params, spreads, count, seed):
    sigma = {name: float(np.std(values, ddof=1)) for name, values in spreads.items()}
    if sigma["vos_p"] <= 0.0:
        raise RecordError("the op-amp run shows no spread of vos_p")
    rng = np.random.default_rng(seed)
    shifts = {
        "vos_p0": rng.normal(0.0, sigma["vos_p"] * 1e-3, count),
        "vos_v0": rng.normal(0.0, sigma["vos_v"] * 1e-3, count),
        "r2_scale": 1.0 + rng.normal(0.0, sigma["r2_r1"] / np.mean(spreads["r2_r1"]), count),
        "veb0": rng.normal(0.0, sigma["veb_q3"] * 1e-3, count),
        "n_f_scale": 1.0 + rng.normal(0.0, sigma["dveb"] / np.mean(spreads["dveb"]), count),
    }
    samples = {vdd: [] for vdd in params}
    for index in range(count):
        for vdd, nominal in params.items():
            sample = dict(nominal)
            sample["vos_p0"] += shifts["vos_p0"][index]
            sample["vos_v0"] += shifts["vos_v0"][index]
            sample["r2_0"] *= shifts["r2_scale"][index]
            sample["veb0"] += shifts["veb0"][index]
            for power in range(fit.POLYNOMIAL_ORDER + 1):
                sample[f"n_f{power}"] *= shifts["n_f_scale"][index]
            samples[vdd].append(sample)
    return samples, sigma, shifts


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


def model_currents(work, osdi, samples, vdd):
    folder = work / f"samples_{vdd}"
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


def temperature_errors(iptat, iref):
    errors = np.empty(len(iptat))
    for index in range(len(iptat)):
        errors[index] = pgmeasure.reciprocal_fit_error(TEMPS_C, iptat[index], iref[index])
    return errors


def histogram(worst, path, command):
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    axis.hist(worst, bins=40, color="C0")
    for bound in BOUNDS_C:
        axis.axvline(bound, color="C3", linestyle="--", linewidth=1)
    axis.set_xlabel("worst temperature error of a part, 1.62 and 1.98 V (C)")
    axis.set_ylabel("parts")
    axis.set_title(f"{len(worst)} model samples at slow, {command}", fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def write_record(path, command, seed, sigma, spreads, errors, worst):
    share = {bound: float(np.mean(worst <= bound)) * 100.0 for bound in BOUNDS_C}
    percentiles = np.percentile(worst, (50, 90, 99))
    lines = [
        ".. written by model/yield_record.py; do not edit",
        "",
        "Temperature-error yield",
        "=======================",
        "",
        f"Made by ``{command}`` with numpy's default generator at seed {seed}. Each of the",
        f"{len(worst)} samples is the model fitted by the model bench at the slow corner (ss, -40 C,",
        "passives high, extracted core) at 1.62 V and at 1.98 V, with the draws below added to the",
        "fitted parameters. The same draws serve both supplies of a sample. Each sample gets the",
        "reciprocal two-point fit at -40 and 125 C at each supply, and its worst error is the larger",
        f"of the two over {len(TEMPS_C)} temperatures from -40 to 125 C.",
        "",
        "Draws",
        "-----",
        "",
        "Each spread is the sample sigma of a 30-sample run of one block at slow",
        "(``signoff sim ... --corner slow --samples 30``), drawn as a normal distribution.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - model parameter",
        "     - block run",
        "     - sigma",
        "   * - vos_p0, added",
        "     - ota bench, vos_p_mv",
        f"     - {sigma['vos_p']:.4f} mV",
        "   * - vos_v0, added",
        "     - ota bench, vos_v_mv",
        f"     - {sigma['vos_v']:.4f} mV",
        "   * - r2_0, scaled",
        "     - pg_res bench, r2_r1",
        f"     - {sigma['r2_r1'] / np.mean(spreads['r2_r1']) * 100:.4f} %",
        "   * - veb0, added",
        "     - pg_pnp_array bench, veb_q3_mv",
        f"     - {sigma['veb_q3']:.4f} mV",
        "   * - n_f, scaled",
        "     - pg_pnp_array bench, dveb_mv",
        f"     - {sigma['dveb'] / np.mean(spreads['dveb']) * 100:.4f} %",
        "",
        "The mirror weights a, m_p and m_v are not drawn. A change in a adds a constant to the",
        "ratio and a change in m_p or m_v scales a term of it, and the two-point fit removes both",
        "exactly. The project has no 30-sample run of pg_mirrors alone.",
        "",
        "Result",
        "------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - figure",
        "     - value",
        "   * - worst error, median",
        f"     - {percentiles[0]:.3f} C",
        "   * - worst error, 90th percentile",
        f"     - {percentiles[1]:.3f} C",
        "   * - worst error, 99th percentile",
        f"     - {percentiles[2]:.3f} C",
        "   * - worst error, largest",
        f"     - {np.max(worst):.3f} C",
        "   * - worst error, least",
        f"     - {np.min(worst):.3f} C",
        "   * - error at 1.62 V, mean and sigma",
        f"     - {np.mean(errors['1.62']):.3f} C, {np.std(errors['1.62']):.3f} C",
        "   * - error at 1.98 V, mean and sigma",
        f"     - {np.mean(errors['1.98']):.3f} C, {np.std(errors['1.98']):.3f} C",
        "   * - parts within 2 C",
        f"     - {share[2.0]:.1f} %",
        "   * - parts within 1 C",
        f"     - {share[1.0]:.1f} %",
        "",
        ".. image:: yield_histogram.png",
        "",
    ]
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=500)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--work", type=Path, default=ROOT / "build/yield")
    parser.add_argument("--record", type=Path, default=ROOT / "doc/yield.rst")
    parser.add_argument("--histogram", type=Path, default=ROOT / "doc/yield_histogram.png")
    parser.add_argument("--command", default="make yield")
    args = parser.parse_args(argv)

    osdi = ROOT / "build/polar_gauge.osdi"
    if not osdi.is_file():
        raise RecordError(f"{osdi} missing: run make model")
    args.work.mkdir(parents=True, exist_ok=True)

    spreads = block_spreads(args.work, args.cores)
    params = fitted_parameters(args.work, args.cores)
    samples, sigma, _ = draw(params, spreads, args.samples, args.seed)

    errors = {}
    for vdd in SUPPLIES:
        iptat, iref = model_currents(args.work, osdi, samples[vdd], vdd)
        errors[vdd] = temperature_errors(iptat, iref)
    worst = np.maximum(errors["1.62"], errors["1.98"])
    if np.std(worst) <= 0.0:
        raise RecordError("every sample gives the same error")

    histogram(worst, args.histogram, args.command)
    write_record(args.record, args.command, args.seed, sigma, spreads, errors, worst)
    print(f"yield: {np.mean(worst <= 2.0) * 100:.1f} % within 2 C, largest {np.max(worst):.3f} C")
    return 0


def entry(main, name):
    try:
        sys.exit(main())
    except (RecordError, fit.FitError, pgmeasure.MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    entry(main, "yield")
