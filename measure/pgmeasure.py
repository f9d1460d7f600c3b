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

STARTUP_COLUMNS = ["time", "iptat", "iref", "ivdds", "ivsss", "v(t0)", "isup", "v(chop)", "chop_mode"]
CHOP_SWING_V = 0.5
CHOP_SPACING_TOLERANCE = 0.02
MIN_CHOP_PERIODS = 2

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

def data_span(time, start, stop):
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

    samples = np.count_nonzero((time >= start) & (time <= stop))
    if samples < MIN_WINDOW_SAMPLES:
        raise MeasureError(f"{samples} samples in window {start:.9g} to {stop:.9g} s")
    return start, stop


def window(time, value, start, stop):
    start, stop = data_span(time, start, stop)
    inside = (time > start) & (time < stop)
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


def integral_at(time, value, points):
    # a piecewise-linear waveform integrates to a quadratic within each segment, so this is exact
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    segment = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    step = points - time[segment]
    slope = (value[segment + 1] - value[segment]) / (time[segment + 1] - time[segment])
    return cumulative[segment] + value[segment] * step + 0.5 * slope * step ** 2


def running_means(time, signals, period, start, stop):
    # means over every window [s, s + period] with start <= s <= stop - period
    start, stop = data_span(time, start, stop)
    last = stop - period
    if last < start:
        raise MeasureError(f"no whole period of {period:.9g} s between {start:.9g} and {stop:.9g} s")

    starts = np.concatenate(([start, last], time, time - period))
    starts = np.unique(starts[(starts >= start) & (starts <= last)])

    # between these starts each mean is quadratic, so its turning point is added where it falls inside
    turns = []
    for value in signals:
        slope = np.interp(starts + period, time, value) - np.interp(starts, time, value)
        change = np.flatnonzero(slope[:-1] * slope[1:] < 0)
        share = slope[change] / (slope[change] - slope[change + 1])
        turns.append(starts[change] + share * (starts[change + 1] - starts[change]))
    starts = np.unique(np.concatenate([starts, *turns]))

    means = [(integral_at(time, value, starts + period) - integral_at(time, value, starts)) / period
             for value in signals]
    return starts, means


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


def chop_running(mode):
    if np.ptp(mode) != 0:
        raise MeasureError("chop_mode column is not constant")
    if mode[0] not in (0.0, 1.0):
        raise MeasureError(f"chop_mode is {mode[0]:.9g}, not 0 (held low) or 1 (running)")
    return mode[0] == 1.0


def crossings(time, level, threshold):
    above = level > threshold
    index = np.flatnonzero(above[:-1] != above[1:])
    share = (threshold - level[index]) / (level[index + 1] - level[index])
    return time[index] + share * (time[index + 1] - time[index])


def chop_period(time, level, start, stop):
    swing = np.ptp(level)
    if swing < CHOP_SWING_V:
        raise MeasureError(f"chop swings {swing:.3g} V, so it is not running")

    edges = crossings(time, level, np.min(level) + swing / 2)
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} chop edges")
    spacing = np.diff(edges)
    half = np.median(spacing)
    if np.any(np.abs(spacing - half) > CHOP_SPACING_TOLERANCE * half):
        raise MeasureError(f"chop edges are uneven, {np.min(spacing):.9g} to {np.max(spacing):.9g} s apart")

    period = 2 * half
    if stop - start < MIN_CHOP_PERIODS * period:
        raise MeasureError(f"fewer than {MIN_CHOP_PERIODS} chop periods of {period:.9g} s from the settling start")
    if edges[0] > start or edges[-1] < stop - period:
        raise MeasureError(f"chop runs {edges[0]:.9g} to {edges[-1]:.9g} s, not over {start:.9g} to {stop:.9g} s")
    return period


def chopped_figures(table, temp_c, settle_start, stop):
    # one-period running means, in which the displacement currents at the chop edges cancel and the
    # standing part of the path current remains
    time = table["time"]
    period = chop_period(time, table["v(chop)"], settle_start, stop)
    names = ["iptat", "iref", "ivdds", "ivsss"]
    _, means = running_means(time, [table[name] for name in names], period, settle_start, stop)
    running = dict(zip(names, means))
    final = {name: running[name][-1] for name in ["iptat", "iref"]}

    live = {"iptat": ptat_live(temp_c), "iref": REF_LIVE_A}
    if any(final[name] < 0.5 * live[name] for name in final):
        settle = 100.0
    else:
        settle = max(100.0 * np.max(np.abs(running[name] - final[name])) / final[name] for name in final)

    return {
        "iptat_ua": 1e6 * final["iptat"],
        "iref_ua": 1e6 * final["iref"],
        "settle_err_pct": settle,
        "kick_na": 1e9 * np.max(np.abs(running["ivdds"]) + np.abs(running["ivsss"])),
    }


def static_figures(table, temp_c, settle_start, final_start, stop):
    time = table["time"]
    swing = np.ptp(table["v(chop)"])
    if swing >= CHOP_SWING_V:
        raise MeasureError(f"chop swings {swing:.3g} V in a run with chop held low")

    iptat_final = time_mean(time, table["iptat"], final_start, stop)
    iref_final = time_mean(time, table["iref"], final_start, stop)
    outputs = [
        (table["iptat"], iptat_final, ptat_live(temp_c)),
        (table["iref"], iref_final, REF_LIVE_A),
    ]
    return {
        "iptat_ua": 1e6 * iptat_final,
        "iref_ua": 1e6 * iref_final,
        "settle_err_pct": settle_error_pct(time, outputs, settle_start, stop),
        "kick_na": 1e9 * largest_abs_sum(time, table["ivdds"], table["ivsss"], settle_start, stop),
    }


def startup_figures(table, temp_c):
    if np.any(np.diff(table["time"]) < 0):
        raise MeasureError("time decreases")

    # wrdata can print two close time steps alike, so the later of each pair is kept
    later = np.append(np.diff(table["time"]) > 0, True)
    table = {name: column[later] for name, column in table.items()}
    t0 = time_origin(table["v(t0)"])
    settle_start = t0 + SETTLE_START_S
    final_start = t0 + FINAL_START_S
    stop = t0 + WINDOW_END_S

    if chop_running(table["chop_mode"]):
        figures = chopped_figures(table, temp_c, settle_start, stop)
    else:
        figures = static_figures(table, temp_c, settle_start, final_start, stop)

    # peaks over the whole power-up; output current into the adc and supply current drawn are positive
    return {
        **figures,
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
            table = read_table(folder / "startup.dat", STARTUP_COLUMNS)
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
