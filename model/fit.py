import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))
import pgmeasure  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN_OFFSET = 273.15
T0_KELVIN = 300.15
EMITTER_RATIO = 8.0

POLYNOMIAL_ORDER = 2
MIN_TEMPERATURES = 5

# one table a block run, temperature in C first
BLOCK_TABLES = {
    "pnp": ("temp", "veb_q1", "veb_q3", "dveb"),
    "res": ("temp", "r1", "r2"),
    "ota": ("temp", "vos_p", "vos_v"),
    "mirrors": ("temp", "a", "m_p", "m_v"),
}

# quadratics in dT = T - tnom
POLYNOMIALS = ("n_f", "v_12", "vos_p", "vos_v", "a", "m_p", "m_v")

# zero in the fitted model; only a mismatch draw gives them a value
DRAWN_ONLY = ("v_12",)


def coefficient_name(name, power):
    # v_12 takes a separator, so its coefficients read v_12_0, not v_120
    return f"{name}_{power}" if name[-1].isdigit() else f"{name}{power}"


PARAMETERS = (
    "tnom", "n_emitter", "vg0", "veb0", "eta",
    "r1_0", "r1_tc1", "r1_tc2", "r2_0", "r2_tc1", "r2_tc2",
    *(coefficient_name(name, power) for name in POLYNOMIALS for power in range(POLYNOMIAL_ORDER + 1)),
)


class FitError(Exception):
    pass


def kelvin(temp_c):
    return np.asarray(temp_c, dtype=float) + KELVIN_OFFSET


def thermal_voltage(temp_c):
    return BOLTZMANN * kelvin(temp_c) / CHARGE


# tables

def read_table(path, columns):
    try:
        table = pgmeasure.read_table(path, columns)
    except pgmeasure.MeasureError as error:
        raise FitError(str(error)) from None
    check_temperatures(table["temp"], str(path))
    return table


def check_temperatures(temp_c, where):
    temp_c = np.asarray(temp_c, dtype=float)
    if temp_c.size < MIN_TEMPERATURES:
        raise FitError(f"{where}: {temp_c.size} temperatures, at least {MIN_TEMPERATURES} needed")
    if np.any(np.diff(temp_c) <= 0):
        raise FitError(f"{where}: temperatures do not rise")


def read_blocks(folder):
    folder = Path(folder)
    return {name: read_table(folder / f"{name}.dat", columns) for name, columns in BLOCK_TABLES.items()}


# equations of the model

def veb_curve(temp_c, vg0, veb0, eta, tnom=T0_KELVIN):
    ratio = kelvin(temp_c) / tnom
    return vg0 - (vg0 - veb0) * ratio - (eta - 1.0) * thermal_voltage(temp_c) * np.log(ratio)


def resistance(temp_c, r0, tc1, tc2, tnom=T0_KELVIN):
    delta = kelvin(temp_c) - tnom
    return r0 * (1.0 + tc1 * delta + tc2 * delta**2)


def polynomial(temp_c, coefficients, tnom=T0_KELVIN):
    delta = kelvin(temp_c) - tnom
    return sum(c * delta**power for power, c in enumerate(coefficients))


def coefficients(params, name):
    return [params[coefficient_name(name, power)] for power in range(POLYNOMIAL_ORDER + 1)]


def model_terms(params, temp_c):
    tnom = params["tnom"]
    vt = thermal_voltage(temp_c)
    r1 = resistance(temp_c, params["r1_0"], params["r1_tc1"], params["r1_tc2"], tnom)
    r2 = resistance(temp_c, params["r2_0"], params["r2_tc1"], params["r2_tc2"], tnom)
    terms = {name: polynomial(temp_c, coefficients(params, name), tnom) for name in POLYNOMIALS}
    terms["dveb"] = terms.pop("n_f") * vt * math.log(params["n_emitter"])
    terms["veb3"] = veb_curve(temp_c, params["vg0"], params["veb0"], params["eta"], tnom)
    terms["r1"] = r1
    terms["r2"] = r2
    return terms


def currents(terms):
    # same equations as model/polar_gauge.va
    i_p = (terms["dveb"] + terms["v_12"] + terms["vos_p"]) / terms["r1"]
    i_v = (terms["veb3"] + terms["vos_v"]) / terms["r2"]
    iptat = terms["m_p"] * i_p
    iref = terms["a"] * i_p + terms["m_v"] * i_v
    return iptat, iref, iref / iptat


def rho(params, temp_c):
    return currents(model_terms(params, temp_c))[2]


# fits

def fit_veb(temp_c, veb, tnom=T0_KELVIN):
    temp_c, veb = as_arrays(temp_c, veb, "veb")
    ratio = kelvin(temp_c) / tnom
    # veb = vg0 (1 - T/T0) + veb0 T/T0 - (eta - 1) VT ln(T/T0), linear in vg0, veb0 and eta - 1
    basis = np.column_stack([1.0 - ratio, ratio, -thermal_voltage(temp_c) * np.log(ratio)])
    (vg0, veb0, eta_less_one), *_ = np.linalg.lstsq(basis, veb, rcond=None)
    return {"vg0": float(vg0), "veb0": float(veb0), "eta": float(eta_less_one + 1.0)}


def fit_resistor(temp_c, ohms, tnom=T0_KELVIN):
    temp_c, ohms = as_arrays(temp_c, ohms, "resistance")
    if np.any(ohms <= 0):
        raise FitError("resistance is not positive")
    c0, c1, c2 = fit_polynomial(temp_c, ohms, 2, tnom)
    return {"r0": c0, "tc1": c1 / c0, "tc2": c2 / c0}


def fit_n_f(temp_c, dveb, n_emitter=EMITTER_RATIO, order=POLYNOMIAL_ORDER, tnom=T0_KELVIN):
    # fitted in volts, so each point weighs as its delta veb does
    temp_c, dveb = as_arrays(temp_c, dveb, "delta veb")
    slope = thermal_voltage(temp_c) * math.log(n_emitter)
    return fit_polynomial(temp_c, dveb, order, tnom, scale=slope)


def fit_polynomial(temp_c, values, order=POLYNOMIAL_ORDER, tnom=T0_KELVIN, scale=1.0):
    temp_c, values = as_arrays(temp_c, values, "values")
    delta = kelvin(temp_c) - tnom
    basis = np.column_stack([scale * delta**power for power in range(order + 1)])
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return [float(c) for c in solution]


def as_arrays(temp_c, values, what):
    temp_c = np.asarray(temp_c, dtype=float)
    values = np.asarray(values, dtype=float)
    if temp_c.shape != values.shape or temp_c.ndim != 1:
        raise FitError(f"{what}: {values.shape} values against {temp_c.shape} temperatures")
    check_temperatures(temp_c, what)
    if not np.all(np.isfinite(values)):
        raise FitError(f"{what}: value is not finite")
    return temp_c, values


def fit_model(blocks, tnom=T0_KELVIN, n_emitter=EMITTER_RATIO):
    pnp, res, ota, mirrors = (blocks[name] for name in BLOCK_TABLES)
    params = {"tnom": tnom, "n_emitter": n_emitter}

    for power, value in enumerate(fit_n_f(pnp["temp"], pnp["dveb"], n_emitter, POLYNOMIAL_ORDER, tnom)):
        params[f"n_f{power}"] = value
    params.update(fit_veb(pnp["temp"], pnp["veb_q3"], tnom))

    for name in ("r1", "r2"):
        fitted = fit_resistor(res["temp"], res[name], tnom)
        params[f"{name}_0"] = fitted["r0"]
        params[f"{name}_tc1"] = fitted["tc1"]
        params[f"{name}_tc2"] = fitted["tc2"]

    for name, table in (("vos_p", ota), ("vos_v", ota), ("a", mirrors), ("m_p", mirrors), ("m_v", mirrors)):
        for power, value in enumerate(fit_polynomial(table["temp"], table[name], POLYNOMIAL_ORDER, tnom)):
            params[f"{name}{power}"] = value
    for name in DRAWN_ONLY:
        for power in range(POLYNOMIAL_ORDER + 1):
            params[coefficient_name(name, power)] = 0.0

    check_params(params)
    return params


def measured_terms(blocks, temp_c):
    # the block runs' own values, interpolated onto temp_c, for the residual of each term
    pnp, res, ota, mirrors = (blocks[name] for name in BLOCK_TABLES)
    pick = lambda table, name: np.interp(temp_c, table["temp"], table[name])
    return {
        "dveb": pick(pnp, "dveb"),
        "veb3": pick(pnp, "veb_q3"),
        "r1": pick(res, "r1"),
        "r2": pick(res, "r2"),
        "v_12": np.zeros_like(pick(ota, "vos_p")),
        "vos_p": pick(ota, "vos_p"),
        "vos_v": pick(ota, "vos_v"),
        "a": pick(mirrors, "a"),
        "m_p": pick(mirrors, "m_p"),
        "m_v": pick(mirrors, "m_v"),
    }


def term_residuals_pct(params, blocks, temp_c, chopped=None):
    # largest change of rho when one fitted term is replaced by its block run, or in chopped mode by the
    # value that chopped_terms gives it
    fitted = model_terms(params, temp_c)
    measured = measured_terms(blocks, temp_c)
    skipped = DRAWN_ONLY
    if chopped is not None:
        measured.update(chopped)
        skipped = ()
    base = currents(fitted)[2]
    result = {}
    for name in (name for name in measured if name not in skipped):
        swapped = dict(fitted, **{name: measured[name]})
        result[name] = float(np.max(np.abs(currents(swapped)[2] / base - 1.0)) * 100.0)
    result["all"] = float(np.max(np.abs(currents(measured)[2] / base - 1.0)) * 100.0)
    return result


# chopped mode

def pair_mean_copies(i_mp1, i_mp2, i_ptat_copy, i_weight):
    # R1 carries Mp2 in the straight state and Mp1 in the crossed one, so over whole periods its current is
    # the pair's mean, and a and m_p are taken against that mean rather than against Mp2 as in static mode
    mean = 0.5 * (np.asarray(i_mp1, dtype=float) + np.asarray(i_mp2, dtype=float))
    if np.any(mean <= 0):
        raise FitError("pair current is not positive")
    return {"a": np.asarray(i_weight, dtype=float) / mean, "m_p": np.asarray(i_ptat_copy, dtype=float) / mean}


def chopped_terms(loop_vos_p, loop_dveb, pnp_dveb, i_mp1, i_mp2, i_ptat_copy, i_weight):
    # loop_vos_p and loop_dveb are V(B) - V(A) and V(A) - V(EB) averaged over whole periods; R1 is linear, so
    # their sum over R1 is the averaged R1 current, and v_12 is what the loop's delta VEB holds beyond the
    # pnp array's own at the mirrors' currents (the pair's residue after the swap, and any phase-to-phase change)
    terms = {"vos_p": np.asarray(loop_vos_p, dtype=float),
             "v_12": np.asarray(loop_dveb, dtype=float) - np.asarray(pnp_dveb, dtype=float)}
    terms.update(pair_mean_copies(i_mp1, i_mp2, i_ptat_copy, i_weight))
    return terms


def with_curves(params, temp_c, curves):
    # each named term's quadratic through the values given, in place of its fitted one
    result = dict(params)
    for name, values in curves.items():
        for power, value in enumerate(fit_polynomial(temp_c, values, POLYNOMIAL_ORDER, params["tnom"])):
            result[coefficient_name(name, power)] = value
    check_params(result)
    return result


# parameter files

def check_params(params):
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise FitError(f"missing parameter {', '.join(missing)}")
    bad = [name for name in PARAMETERS if not math.isfinite(float(params[name]))]
    if bad:
        raise FitError(f"parameter not finite: {', '.join(bad)}")
    for name in ("n_f0", "r1_0", "r2_0", "m_p0", "m_v0", "a0", "n_emitter", "tnom"):
        if params[name] <= 0:
            raise FitError(f"parameter {name} = {params[name]} is not positive")


def save_params(path, params, **extra):
    check_params(params)
    record = {"parameters": {name: float(params[name]) for name in PARAMETERS}}
    record.update(extra)
    Path(path).write_text(json.dumps(record, indent=2) + "\n")


def load_params(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    try:
        record = json.loads(path.read_text())
        params = {name: float(record["parameters"][name]) for name in PARAMETERS}
    except (ValueError, KeyError, TypeError) as error:
        raise FitError(f"{path}: {type(error).__name__}: {error}") from None
    check_params(params)
    return params


def model_card(params, name="pgmodel"):
    values = " ".join(f"{key}={params[key]:.12g}" for key in PARAMETERS)
    return f".model {name} polar_gauge {values}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the polar_gauge model to block runs")
    parser.add_argument("folder", help="folder holding pnp.dat, res.dat, ota.dat and mirrors.dat")
    parser.add_argument("-o", "--output", default=None, help="parameter file to write (JSON)")
    args = parser.parse_args(argv)

    try:
        params = fit_model(read_blocks(args.folder))
        if args.output:
            save_params(args.output, params)
    except FitError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    for name in PARAMETERS:
        print(f"{name} = {params[name]:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
