import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

PTAT_LIVE_A = 2.5e-6
PTAT_LIVE_KELVIN = 300.15
REF_LIVE_A = 5e-6
KELVIN_OFFSET = 273.15

SETTLE_START_S = 20e-6
WINDOW_END_S = 120e-6
FINAL_START_S = 110e-6
MIN_WINDOW_SAMPLES = 3

TEMP_LOW_C = -40.0
TEMP_HIGH_C = 125.0
TEMP_MID_C = 27.0
TEMP_MATCH_C = 1e-3
MIN_TEMPERATURES = 14
MIN_CHOP_TEMPERATURES = 5

# readout's fixed curvature term, subtracted from the fitted temperature t in C:
# (t - TEMP_LOW_C) (t - TEMP_HIGH_C) (c0 + c1 (t - CURVATURE_MID_C) + ...), with CURVATURE_PER_C = (c0, c1, ...)
# from the tempco bench at tt, 1.8 V, no mismatch, extracted core:
# signoff sim signoff/polar_gauge.toml tempco --corner tt --samples 0 --at vdd=1.8 (make curvature prints these again)
CURVATURE_MID_C = 42.5
CURVATURE_PER_C = (1.786650e-04,)


class MeasureError(Exception):
    pass


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from None
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0].split()
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in {names}")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        raise MeasureError(f"{path}:{row + 2}: value is not finite")

    return {name: data[:, names.index(name)] for name in columns}


# piecewise-linear waveforms

def window(time, value, start, stop):
    if not start < stop:
        raise MeasureError(f"empty window {start:.9g} to {stop:.9g} s")
    # wrdata prints nine digits, so an edge may miss the data's end by that rounding
    slack = 1e-8 * max(abs(time[0]), abs(time[-1]))
    if time[0] - slack <= start < time[0]:
        start = time[0]
    if time[-1] < stop <= time[-1] + slack:
        stop = time[-1]
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"window {start:.9g} to {stop:.9g} s outside data {time[0]:.9g} to {time[-1]:.9g} s")

    inside = (time > start) & (time < stop)
    samples = np.count_nonzero((time >= start) & (time <= stop))
    if samples < MIN_WINDOW_SAMPLES:
        raise MeasureError(f"{samples} samples in window {start:.9g} to {stop:.9g} s")

    edges = np.interp([start, stop], time, value)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_value = np.concatenate(([edges[0]], value[inside], [edges[1]]))
    return window_time, window_value


def time_mean(time, value, start, stop):
    window_time, window_value = window(time, value, start, stop)
    return trapezoid(window_value, window_time) / (window_time[-1] - window_time[0])


def largest_deviation(time, value, reference, start, stop):
    # a convex function of a linear segment peaks at an end, so vertices suffice
    _, window_value = window(time, value, start, stop)
    return np.max(np.abs(window_value - reference))


def largest_abs_sum(time, first, second, start, stop):
    _, first_value = window(time, first, start, stop)
    _, second_value = window(time, second, start, stop)
    return np.max(np.abs(first_value) + np.abs(second_value))


# startup

def ptat_live(temp_c):
    return PTAT_LIVE_A * (temp_c + KELVIN_OFFSET) / PTAT_LIVE_KELVIN


def time_origin(origin):
    if np.ptp(origin) > 1e-6 * max(abs(origin[0]), 1e-12):
        raise MeasureError("time origin column v(t0) is not constant")
    return origin[0]


def settle_error_pct(time, outputs, start, stop):
    if any(final < 0.5 * live for _, final, live in outputs):
        return 100.0
    return max(100.0 * largest_deviation(time, current, final, start, stop) / final
               for current, final, _ in outputs)


def startup_figures(table, temp_c):
    if np.any(np.diff(table["time"]) < 0):
        raise MeasureError("time decreases")

    # wrdata can print two close time steps alike, so the later of each pair is kept
    later = np.append(np.diff(table["time"]) > 0, True)
    table = {name: column[later] for name, column in table.items()}
    time = table["time"]
    t0 = time_origin(table["v(t0)"])
    settle_start = t0 + SETTLE_START_S
    final_start = t0 + FINAL_START_S
    stop = t0 + WINDOW_END_S

    iptat_final = time_mean(time, table["iptat"], final_start, stop)
    iref_final = time_mean(time, table["iref"], final_start, stop)
    outputs = [
        (table["iptat"], iptat_final, ptat_live(temp_c)),
        (table["iref"], iref_final, REF_LIVE_A),
    ]

    # peaks over the whole power-up; output current into the adc and supply current drawn are positive
    return {
        "iptat_ua": 1e6 * iptat_final,
        "iref_ua": 1e6 * iref_final,
        "settle_err_pct": settle_error_pct(time, outputs, settle_start, stop),
        "kick_na": 1e9 * largest_abs_sum(time, table["ivdds"], table["ivsss"], settle_start, stop),
        "iptat_peak_ua": 1e6 * np.max(table["iptat"]),
        "iref_peak_ua": 1e6 * np.max(table["iref"]),
        "supply_peak_ua": 1e6 * np.max(table["isup"]),
    }


# tempco

def sorted_by_temperature(table, least=MIN_TEMPERATURES, mid_row=True):
    order = np.argsort(table["temp"], kind="stable")
    table = {name: column[order] for name, column in table.items()}
    temp = table["temp"]

    if len(temp) < least:
        raise MeasureError(f"{len(temp)} temperatures, at least {least} needed")
    if np.any(np.diff(temp) < TEMP_MATCH_C):
        raise MeasureError("repeated temperature")
    if abs(temp[0] - TEMP_LOW_C) > TEMP_MATCH_C or abs(temp[-1] - TEMP_HIGH_C) > TEMP_MATCH_C:
        raise MeasureError(
            f"temperatures run {temp[0]:.9g} to {temp[-1]:.9g} C, not {TEMP_LOW_C:g} to {TEMP_HIGH_C:g} C")
    if mid_row and np.min(np.abs(temp - TEMP_MID_C)) > TEMP_MATCH_C:
        raise MeasureError(f"no row at {TEMP_MID_C:g} C")
    if np.any(table["iptat"] <= 0) or np.any(table["iref"] <= 0):
        raise MeasureError("output current not positive")

    return table


def box_drift_ppm(temp, current):
    at_mid = current[np.argmin(np.abs(temp - TEMP_MID_C))]
    span = np.max(temp) - np.min(temp)
    return (np.max(current) - np.min(current)) / (at_mid * span) * 1e6


def two_point_line(x, y):
    # ends of the sorted sweep, -40 and 125 C
    if x[-1] == x[0]:
        raise MeasureError("readings at the two fit temperatures are equal")
    slope = (y[-1] - y[0]) / (x[-1] - x[0])
    return slope, y[0] - slope * x[0]


def reciprocal_fit(temp, iptat, iref):
    kelvin = temp + KELVIN_OFFSET
    rho = iref / iptat
    slope, offset = two_point_line(rho, 1.0 / kelvin)
    return 1.0 / (slope * rho + offset)


def reciprocal_fit_error(temp, iptat, iref):
    fitted = reciprocal_fit(temp, iptat, iref)
    return np.max(np.abs(fitted - (temp + KELVIN_OFFSET)))


def curvature(fitted_c, terms=CURVATURE_PER_C):
    if len(terms) == 0:
        raise MeasureError("no curvature coefficients")
    ends = (fitted_c - TEMP_LOW_C) * (fitted_c - TEMP_HIGH_C)
    return ends * np.polyval(np.asarray(terms, float)[::-1], fitted_c - CURVATURE_MID_C)


def fixed_fit_error(temp, iptat, iref, terms=CURVATURE_PER_C):
    fitted_c = reciprocal_fit(temp, iptat, iref) - KELVIN_OFFSET
    corrected = fitted_c - curvature(fitted_c, terms)
    return np.max(np.abs(corrected - temp))


def linear_fit_error(temp, iptat, iref):
    kelvin = temp + KELVIN_OFFSET
    mu = iptat / iref
    slope, offset = two_point_line(mu, kelvin)
    fitted = slope * mu + offset
    return np.max(np.abs(fitted - kelvin))


def tempco_figures(table):
    table = sorted_by_temperature(table)
    temp, iptat, iref = table["temp"], table["iptat"], table["iref"]
    return {
        "iref_box_ppm": box_drift_ppm(temp, iref),
        "temp_err_c": reciprocal_fit_error(temp, iptat, iref),
        "temp_err_fixed_c": fixed_fit_error(temp, iptat, iref),
        "temp_err_lin_c": linear_fit_error(temp, iptat, iref),
    }


def tempco_chop_figures(table):
    # averages over whole chop periods at five temperatures; no box drift without a row at 27 C
    table = sorted_by_temperature(table, MIN_CHOP_TEMPERATURES, mid_row=False)
    temp, iptat, iref, vos = table["temp"], table["iptat"], table["iref"], table["vos_p"]
    return {
        "temp_err_c": reciprocal_fit_error(temp, iptat, iref),
        "temp_err_fixed_c": fixed_fit_error(temp, iptat, iref),
        "vos_avg_mv": 1e3 * np.mean(vos),
        "vos_avg_max_mv": 1e3 * np.max(np.abs(vos)),
    }


# command line

def environment(name, given):
    if given is not None:
        return given
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def temperature(text):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"temperature {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"temperature {text!r} is not finite")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pgmeasure")
    parser.add_argument("bench", choices=["startup", "tempco", "tempco_chop"])
    parser.add_argument("--dir", help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--temp", help="startup temperature in C, default $SIGNOFF_TEMP")
    args = parser.parse_args(argv)

    try:
        folder = Path(environment("SIGNOFF_DIR", args.dir))
        if args.bench == "startup":
            temp_c = temperature(environment("SIGNOFF_TEMP", args.temp))
            table = read_table(folder / "startup.dat", ["time", "iptat", "iref", "ivdds", "ivsss", "v(t0)", "isup"])
            figures = startup_figures(table, temp_c)
        elif args.bench == "tempco":
            table = read_table(folder / "tempco.dat", ["temp", "iptat", "iref"])
            figures = tempco_figures(table)
        else:
            table = read_table(folder / "tempco_chop.dat", ["temp", "iptat", "iref", "vos_p"])
            figures = tempco_chop_figures(table)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"pgmeasure {args.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
