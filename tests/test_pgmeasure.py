import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "measure" / "pgmeasure.py"
sys.path.insert(0, str(SCRIPT.parent))

import pgmeasure  # noqa: E402
from pgmeasure import MeasureError  # noqa: E402

US = 1e-6
NA = 1e-9
T0 = 30 * US
PTAT_27 = 2.5e-6
REF = 5e-6
SUPPLY = 27e-6


# waveform builders

def startup_table(points, t0=T0, iptat=PTAT_27, iref=REF, ivdds=0.0, ivsss=0.0, isup=SUPPLY, chop=0.0, mode=0.0):
    # points in us after t0, each signal a constant or a function of the time after t0
    after = np.asarray(points, dtype=float) * US
    columns = {"iptat": iptat, "iref": iref, "ivdds": ivdds, "ivsss": ivsss, "isup": isup,
               "v(chop)": chop, "chop_mode": mode}
    table = {"time": t0 + after, "v(t0)": np.full(len(after), t0)}
    for name, signal in columns.items():
        table[name] = signal(after) if callable(signal) else np.full(len(after), float(signal))
    return table


def grid(step=2.0, start=-20.0, stop=130.0):
    return np.arange(start, stop, step)


def pulse(base, peak, at, width=2.0):
    return lambda after: base + (peak - base) * np.clip(1 - np.abs(after / US - at) / width, 0, None)


def with_points(points, *extra):
    return np.unique(np.concatenate([points, extra]))


def run(*args, env=None, temp="27"):
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    if temp is not None:
        environment["SIGNOFF_TEMP"] = temp
    environment.update(env or {})
    return subprocess.run([sys.executable, str(SCRIPT), *args], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def held_low(case, folder):
    # these cases predate the chop columns, so each row gets chop held low in static mode
    lines = (CASES / case / "startup.dat").read_text().splitlines()
    if lines:
        lines[0] += "  v(chop)  chop_mode"
        lines[1:] = [line + "  0.0  0.0" if line.strip() else line for line in lines[1:]]
    (folder / "startup.dat").write_text("".join(line + "\n" for line in lines))
    return folder


def write_table(table, folder):
    names = list(table)
    rows = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*table.values())]
    (folder / "startup.dat").write_text("\n".join(rows) + "\n")
    return folder


# final value

def test_final_value_is_time_weighted_on_uneven_grid():
    dense = np.linspace(110.3, 112.0, 60)
    sparse = np.array([115.0, 119.7])
    points = np.concatenate([grid(stop=110.0), dense, sparse, [121.0, 124.0]])
    ramp = lambda after: REF + 0.1e-6 * (after / US - 110.0) / 10.0
    table = startup_table(points, iref=ramp)

    result = pgmeasure.startup_figures(table, 27.0)
    assert result["iref_ua"] == pytest.approx(5.05, rel=1e-12)
    assert result["iptat_ua"] == pytest.approx(2.5, rel=1e-12)


def test_final_value_window_is_last_ten_microseconds():
    step = lambda after: np.where(after < 109.0 * US, 4e-6, np.where(after > 121.0 * US, 8e-6, REF))
    table = startup_table(with_points(grid(1.0), 108.9, 121.1), iref=step)
    assert pgmeasure.startup_figures(table, 27.0)["iref_ua"] == pytest.approx(5.0, rel=1e-12)


# settling

def test_settle_first_order_step():
    tau = 5 * US
    rising = lambda after: REF * (1 - np.exp(-np.clip(after, 0, None) / tau))
    table = startup_table(np.arange(-10.0, 125.0, 0.13), iref=rising)

    final = REF * (1 - tau / (10 * US) * (math.exp(-110 * US / tau) - math.exp(-120 * US / tau)))
    at_edge = REF * (1 - math.exp(-20 * US / tau))
    expected = 100 * (final - at_edge) / final

    result = pgmeasure.startup_figures(table, 27.0)
    assert expected == pytest.approx(1.8316, rel=1e-4)
    assert result["settle_err_pct"] == pytest.approx(expected, rel=1e-3)


def test_settle_interpolates_window_start():
    points = np.array([-10.0, 0.0, 10.0, 19.0, 21.0, 40.0, 80.0, 105.0, 112.0, 115.0, 118.0, 122.0])
    late = lambda after: np.where(after < 20 * US, 2.3e-6, PTAT_27)
    table = startup_table(points, iptat=late)
    assert pgmeasure.startup_figures(table, 27.0)["settle_err_pct"] == pytest.approx(4.0, rel=1e-9)


def test_settle_flat_live_is_zero():
    table = startup_table(grid())
    assert pgmeasure.startup_figures(table, 27.0)["settle_err_pct"] == pytest.approx(0.0, abs=1e-12)


def test_settle_dead_start_is_100():
    table = startup_table(grid(), iptat=0.0, iref=0.0)
    result = pgmeasure.startup_figures(table, 27.0)
    assert result["settle_err_pct"] == 100.0
    assert result["iref_ua"] == 0.0


@pytest.mark.parametrize("temp_c, iptat, expected", [
    (27.0, 1.24e-6, 100.0),
    (27.0, 1.26e-6, 0.0),
    (125.0, 1.60e-6, 100.0),
    (125.0, 1.70e-6, 0.0),
])
def test_settle_false_point_iptat_below_half_live(temp_c, iptat, expected):
    table = startup_table(grid(), iptat=iptat)
    result = pgmeasure.startup_figures(table, temp_c)
    assert result["settle_err_pct"] == pytest.approx(expected, abs=1e-12)
    assert result["iref_ua"] == pytest.approx(5.0, rel=1e-12)


@pytest.mark.parametrize("iref, expected", [(2.45e-6, 100.0), (2.55e-6, 0.0)])
def test_settle_false_point_iref_below_half_live(iref, expected):
    table = startup_table(grid(), iref=iref)
    assert pgmeasure.startup_figures(table, 27.0)["settle_err_pct"] == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("iptat_peak, iref_peak, expected", [
    (1.03 * PTAT_27, 0.988 * REF, 3.0),
    (0.988 * PTAT_27, 1.03 * REF, 3.0),
    (1.012 * PTAT_27, 0.97 * REF, 3.0),
    (0.97 * PTAT_27, 1.012 * REF, 3.0),
])
def test_settle_picks_worse_output(iptat_peak, iref_peak, expected):
    table = startup_table(grid(), iptat=pulse(PTAT_27, iptat_peak, 40.0), iref=pulse(REF, iref_peak, 70.0))
    assert pgmeasure.startup_figures(table, 27.0)["settle_err_pct"] == pytest.approx(expected, rel=1e-9)


def test_settle_ignores_deviation_before_window():
    table = startup_table(grid(), iref=pulse(REF, 0.5 * REF, 14.0, width=4.0))
    assert pgmeasure.startup_figures(table, 27.0)["settle_err_pct"] == pytest.approx(0.0, abs=1e-12)


# start-up path current

@pytest.mark.parametrize("ivdds, ivsss", [
    (pulse(-1 * NA, -5 * NA, 40.0), pulse(1 * NA, 2 * NA, 60.0)),
    (pulse(1 * NA, 2 * NA, 60.0), pulse(-1 * NA, -5 * NA, 40.0)),
    (pulse(1 * NA, 5 * NA, 40.0), pulse(-1 * NA, -2 * NA, 60.0)),
    (pulse(-1 * NA, -2 * NA, 60.0), pulse(1 * NA, 5 * NA, 40.0)),
])
def test_kick_sums_magnitudes(ivdds, ivsss):
    table = startup_table(grid(), ivdds=ivdds, ivsss=ivsss)
    assert pgmeasure.startup_figures(table, 27.0)["kick_na"] == pytest.approx(6.0, rel=1e-9)


def test_kick_ignores_spike_before_window():
    table = startup_table(grid(), ivdds=pulse(-1 * NA, -1000 * NA, 12.0, width=4.0), ivsss=1 * NA)
    assert pgmeasure.startup_figures(table, 27.0)["kick_na"] == pytest.approx(2.0, rel=1e-9)


def test_kick_interpolates_window_start():
    points = grid(start=-19.0)
    decay = lambda after: np.where(after < 20 * US, -100 * NA, -2 * NA)
    table = startup_table(points, ivdds=decay, ivsss=1 * NA)
    assert pgmeasure.startup_figures(table, 27.0)["kick_na"] == pytest.approx(52.0, rel=1e-9)


# power-up peaks

def test_peaks_known():
    table = startup_table(grid(), iptat=pulse(PTAT_27, 9.5e-6, -12.0), iref=pulse(REF, 22.7e-6, -10.0),
                          isup=pulse(SUPPLY, 86e-6, -8.0))
    result = pgmeasure.startup_figures(table, 27.0)
    assert result["iptat_peak_ua"] == pytest.approx(9.5, rel=1e-12)
    assert result["iref_peak_ua"] == pytest.approx(22.7, rel=1e-12)
    assert result["supply_peak_ua"] == pytest.approx(86.0, rel=1e-12)


def test_peaks_flat_are_final_values():
    result = pgmeasure.startup_figures(startup_table(grid()), 27.0)
    assert result["iptat_peak_ua"] == pytest.approx(2.5, rel=1e-12)
    assert result["iref_peak_ua"] == pytest.approx(5.0, rel=1e-12)
    assert result["supply_peak_ua"] == pytest.approx(27.0, rel=1e-12)


@pytest.mark.parametrize("name, figure, lower, higher", [
    ("iptat", "iptat_peak_ua", 7e-6, 9.5e-6),
    ("iref", "iref_peak_ua", 14e-6, 22.7e-6),
    ("isup", "supply_peak_ua", 60e-6, 86e-6),
])
@pytest.mark.parametrize("higher_first", [True, False])
def test_peaks_pick_larger_of_two(name, figure, lower, higher, higher_first):
    first, second = (higher, lower) if higher_first else (lower, higher)
    base = {"iptat": PTAT_27, "iref": REF, "isup": SUPPLY}[name]
    two = lambda after: np.maximum(pulse(base, first, -14.0)(after), pulse(base, second, 60.0)(after))
    table = startup_table(grid(), **{name: two})
    assert pgmeasure.startup_figures(table, 27.0)[figure] == pytest.approx(1e6 * higher, rel=1e-12)


def test_peaks_ignore_reverse_current():
    # the adc inputs drive the pins backwards while the supply is still at zero
    table = startup_table(grid(), iptat=pulse(PTAT_27, -60e-6, -18.0), iref=pulse(REF, -60e-6, -18.0),
                          isup=pulse(SUPPLY, -40e-6, -18.0))
    result = pgmeasure.startup_figures(table, 27.0)
    assert result["iptat_peak_ua"] == pytest.approx(2.5, rel=1e-12)
    assert result["iref_peak_ua"] == pytest.approx(5.0, rel=1e-12)
    assert result["supply_peak_ua"] == pytest.approx(27.0, rel=1e-12)


def test_peaks_dead_start():
    table = startup_table(grid(), iptat=0.0, iref=0.0, isup=0.0)
    result = pgmeasure.startup_figures(table, 27.0)
    assert result["iptat_peak_ua"] == 0.0
    assert result["iref_peak_ua"] == 0.0
    assert result["supply_peak_ua"] == 0.0


# start-up input faults

def test_window_outside_data_fails():
    table = startup_table(grid(stop=115.0))
    with pytest.raises(MeasureError, match="outside data"):
        pgmeasure.startup_figures(table, 27.0)


def test_window_before_data_fails():
    table = startup_table(grid(start=25.0))
    with pytest.raises(MeasureError, match="outside data"):
        pgmeasure.startup_figures(table, 27.0)


def test_window_end_at_printed_data_end():
    origin = 9.99999994e-4
    printed = np.vectorize(lambda value: float(f"{value:.8e}"))
    table = startup_table(np.append(grid(stop=119.0), 120.0), t0=origin)
    table["time"] = printed(table["time"])
    table["v(t0)"] = printed(table["v(t0)"])
    assert table["time"][-1] < table["v(t0)"][0] + 120 * US
    assert pgmeasure.startup_figures(table, 27.0)["iref_ua"] == pytest.approx(5.0, rel=1e-12)


def test_too_few_points_in_final_window_fails():
    table = startup_table(np.array([0.0, 20.0, 50.0, 100.0, 109.0, 115.0, 121.0]))
    with pytest.raises(MeasureError, match="samples"):
        pgmeasure.startup_figures(table, 27.0)


def test_time_decreasing_fails():
    table = startup_table(grid())
    table["time"][10] = table["time"][8]
    with pytest.raises(MeasureError, match="decreases"):
        pgmeasure.startup_figures(table, 27.0)


def test_repeated_time_keeps_later_row():
    points = np.insert(grid(start=-19.0), 40, 61.0)
    table = startup_table(points)
    table["iref"][40] = 0.9 * REF
    table["iref"][41] = 1.02 * REF
    table["ivdds"][40] = -100 * NA
    result = pgmeasure.startup_figures(table, 27.0)
    assert result["settle_err_pct"] == pytest.approx(2.0, rel=1e-9)
    assert result["kick_na"] == pytest.approx(0.0, abs=1e-12)


def test_moving_time_origin_fails():
    table = startup_table(grid())
    table["v(t0)"][-1] += 1 * US
    with pytest.raises(MeasureError, match="constant"):
        pgmeasure.startup_figures(table, 27.0)


# chopped start-up

CHOP_V = 1.62
PERIOD_US = 20.0
EDGE_US = 0.005


def chop_wave(period=PERIOD_US, high=0.5, begin=0.0, end=np.inf):
    # rising edges at begin + k period after t0, 5 ns edges, low outside begin to end
    def level(after):
        us = np.asarray(after) / US
        phase = np.mod(us - begin, period)
        wave = np.clip(phase / EDGE_US, 0, 1) - np.clip((phase - high * period) / EDGE_US, 0, 1)
        return CHOP_V * np.where((us < begin) | (us >= end), 0.0, wave)
    return level


def chop_points(step=0.1, start=-20.0, stop=120.0):
    # every corner of the clock and of the edge spikes is a sample, so the tables are exact
    edges = np.arange(0.0, stop, PERIOD_US / 2)
    corners = np.concatenate([edges, edges + EDGE_US, edges + 0.007, edges + 0.009])
    return np.unique(np.concatenate([np.arange(start, stop, step), [stop], corners]))


def chopped_table(points=None, chop=None, **signals):
    points = chop_points() if points is None else points
    return startup_table(points, chop=chop_wave() if chop is None else chop, mode=1.0, **signals)


def rippled(base, size, extra=None):
    # square ripple of +-size on base, high while chop is high
    square = lambda after: 2 * chop_wave()(after) / CHOP_V - 1
    return lambda after: base * (1 + size * square(after)) + (0 if extra is None else extra(after))


def decay(amplitude, tau_us):
    return lambda after: amplitude * np.exp(-np.clip(after, 0, None) / (tau_us * US))


def decay_mean(amplitude, tau_us, start_us):
    # one-period mean of amplitude exp(-t / tau) from start_us on
    return (amplitude * tau_us / PERIOD_US * math.exp(-start_us / tau_us)
            * (1 - math.exp(-PERIOD_US / tau_us)))


def decay_settle_pct(size, tau_us):
    # worst window is the first, from 20 us, against the last, from 100 us
    final = 1 + decay_mean(size, tau_us, 100.0)
    return 100 * (decay_mean(size, tau_us, 20.0) - decay_mean(size, tau_us, 100.0)) / final


def edge_spikes(standing, peak):
    # displacement at each chop edge: a 4 ns triangle, one way at the rising edge and back at the falling one
    def current(after):
        us = np.asarray(after) / US
        sign = np.where(np.mod(us, PERIOD_US) < PERIOD_US / 2, 1.0, -1.0)
        triangle = np.clip(1 - np.abs(np.mod(us, PERIOD_US / 2) - 0.007) / 0.002, 0, None)
        return standing(after) + peak * sign * triangle * (us >= 0)
    return current


def steady(value):
    return lambda after: np.full(np.shape(after), value)


def test_chopped_ripple_averages_out():
    table = chopped_table(iptat=rippled(PTAT_27, 0.015), iref=rippled(REF, -0.015))
    result = pgmeasure.startup_figures(table, 27.0)
    assert np.ptp(table["iref"]) == pytest.approx(0.03 * REF, rel=1e-9)
    assert result["settle_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["iptat_ua"] == pytest.approx(2.5, rel=1e-12)
    assert result["iref_ua"] == pytest.approx(5.0, rel=1e-12)


def test_chopped_settles():
    # the ripple alone is 1.5 %, so only whole periods bring the figure under 1 %
    table = chopped_table(iptat=rippled(PTAT_27, 0.015), iref=rippled(REF, 0.015, decay(0.2 * REF, 8.0)))
    result = pgmeasure.startup_figures(table, 27.0)
    expected = decay_settle_pct(0.2, 8.0)
    assert expected == pytest.approx(0.6027, rel=1e-3)
    assert result["settle_err_pct"] == pytest.approx(expected, rel=1e-3)
    assert result["iref_ua"] == pytest.approx(5.0 * (1 + decay_mean(0.2, 8.0, 100.0)), rel=1e-9)


def test_chopped_not_settled():
    table = chopped_table(iptat=rippled(PTAT_27, 0.015), iref=rippled(REF, 0.015, decay(0.3 * REF, 30.0)))
    result = pgmeasure.startup_figures(table, 27.0)
    expected = decay_settle_pct(0.3, 30.0)
    assert expected == pytest.approx(10.38, rel=1e-3)
    assert result["settle_err_pct"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("ptat_size, ref_size", [(0.3, 0.1), (0.1, 0.3)])
def test_chopped_settle_picks_worse_output(ptat_size, ref_size):
    table = chopped_table(iptat=rippled(PTAT_27, 0.015, decay(ptat_size * PTAT_27, 12.0)),
                          iref=rippled(REF, -0.015, decay(ref_size * REF, 12.0)))
    result = pgmeasure.startup_figures(table, 27.0)
    assert result["settle_err_pct"] == pytest.approx(decay_settle_pct(0.3, 12.0), rel=1e-3)


def test_chopped_final_value_is_last_whole_period():
    # a 10 ns step of 10 % ending at 105 us, so 15.005 us of the last period are high
    late_step = lambda after: np.where(after < 104.995 * US, REF, 1.1 * REF)
    table = chopped_table(points=with_points(chop_points(), 104.99, 105.0), iref=late_step)
    result = pgmeasure.startup_figures(table, 27.0)
    assert result["iref_ua"] == pytest.approx(5.375125, rel=1e-9)
    assert result["settle_err_pct"] == pytest.approx(100 * 0.375125 / 5.375125, rel=1e-9)


def test_chopped_flat_zero_is_dead():
    table = chopped_table(iptat=0.0, iref=0.0)
    result = pgmeasure.startup_figures(table, 27.0)
    assert result["settle_err_pct"] == 100.0
    assert result["iref_ua"] == 0.0
    assert result["iptat_ua"] == 0.0
    assert result["kick_na"] == 0.0


@pytest.mark.parametrize("iptat, expected", [(1.24e-6, 100.0), (1.26e-6, 0.0)])
def test_chopped_false_point_below_half_live(iptat, expected):
    table = chopped_table(iptat=rippled(iptat, 0.015), iref=rippled(REF, 0.015))
    assert pgmeasure.startup_figures(table, 27.0)["settle_err_pct"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("ivdds, ivsss", [(-3 * NA, 2 * NA), (2 * NA, -3 * NA), (3 * NA, 2 * NA)])
def test_chopped_path_keeps_standing_current(ivdds, ivsss):
    table = chopped_table(ivdds=edge_spikes(steady(ivdds), 5e-6), ivsss=edge_spikes(steady(ivsss), -6e-6))
    assert np.max(np.abs(table["ivsss"])) > 5e-6
    assert pgmeasure.startup_figures(table, 27.0)["kick_na"] == pytest.approx(5.0, rel=1e-6)


@pytest.mark.parametrize("standing, expected", [
    (lambda after: np.where(after < 30 * US, -6 * NA, -1 * NA), 5.5),
    (lambda after: np.where(after < 80 * US, -1 * NA, -6 * NA), 8.0),
])
def test_chopped_path_picks_worst_window(standing, expected):
    # 6 nA for the first 10 us of the first window, or from 80 us to the end
    points = with_points(chop_points(), 29.99, 79.99)
    table = chopped_table(points=points, ivdds=edge_spikes(standing, 5e-6), ivsss=edge_spikes(steady(2 * NA), -6e-6))
    assert pgmeasure.startup_figures(table, 27.0)["kick_na"] == pytest.approx(expected, rel=1e-3)


def test_running_mean_peak_between_samples():
    # a triangle 20 us wide under a 15 us window peaks with the window centred, at no sample
    time = np.array([0.0, 40.0, 50.0, 60.0, 120.0]) * US
    value = np.array([0.0, 0.0, 1.0, 0.0, 0.0])
    starts, (means,) = pgmeasure.running_means(time, [value], 15 * US, 20 * US, 120 * US)
    assert np.max(means) == pytest.approx(0.625, rel=1e-12)
    assert starts[np.argmax(means)] == pytest.approx(42.5 * US, rel=1e-12)
    assert means[0] == 0.0


@pytest.mark.parametrize("change, message", [
    (dict(chop=steady(0.0)), "not running"),
    (dict(chop=chop_wave(begin=30.0)), "chop runs"),
    (dict(chop=chop_wave(end=60.0)), "chop runs"),
    (dict(chop=chop_wave(high=0.3)), "uneven"),
    (dict(chop=chop_wave(period=60.0)), "fewer than 2"),
])
def test_chopped_bad_clock_fails(change, message):
    with pytest.raises(MeasureError, match=message):
        pgmeasure.startup_figures(chopped_table(**change), 27.0)


def test_static_with_clock_running_fails():
    table = startup_table(chop_points(), chop=chop_wave())
    with pytest.raises(MeasureError, match="held low"):
        pgmeasure.startup_figures(table, 27.0)


@pytest.mark.parametrize("mode, message", [(0.5, "not 0"), (2.0, "not 0"), (-1.0, "not 0"),
                                           (lambda after: np.where(after < 50 * US, 1.0, 0.0), "not constant")])
def test_bad_chop_mode_fails(mode, message):
    table = startup_table(chop_points(), chop=chop_wave(), mode=mode)
    with pytest.raises(MeasureError, match=message):
        pgmeasure.startup_figures(table, 27.0)


# tempco

TEMPS = np.array([-40, -30, -20, -10, 0, 10, 20, 27, 35, 42.5, 50, 65, 80, 95, 110, 125.0])
KELVIN = TEMPS + 273.15


def bow(size):
    # zero at both ends, size at 42.5 C
    low, high = KELVIN[0], KELVIN[-1]
    return size * 4 * (KELVIN - low) * (high - KELVIN) / (high - low) ** 2


def tempco_table(iptat, iref, order="ascending"):
    rows = {"temp": TEMPS.copy(), "iptat": np.asarray(iptat, float), "iref": np.asarray(iref, float)}
    index = np.arange(len(TEMPS))
    if order == "descending":
        index = index[::-1]
    elif order == "shuffled":
        index = np.random.default_rng(7).permutation(index)
    return {name: column[index] for name, column in rows.items()}


ORDERS = ["ascending", "descending", "shuffled"]


@pytest.mark.parametrize("order", ORDERS)
def test_box_drift_known(order):
    iref = np.full(len(TEMPS), 5.0e-6)
    iref[TEMPS == -40] = 5.012e-6
    iref[TEMPS == 27] = 4.995e-6
    iref[TEMPS == 95] = 4.985e-6
    table = tempco_table(2.5e-6 * KELVIN / 300.15, iref, order)

    expected = 0.027 / (4.995 * 165) * 1e6
    assert pgmeasure.tempco_figures(table)["iref_box_ppm"] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("order", ORDERS)
def test_reciprocal_fit_exact_for_rho_linear_in_inverse_t(order):
    iptat = 2.5e-6 * KELVIN / 300.15
    table = tempco_table(iptat, iptat * (1.05 + 285.0 / KELVIN), order)
    assert pgmeasure.tempco_figures(table)["temp_err_c"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("size", [1.5, -1.5])
def test_reciprocal_fit_known_bow(order, size):
    iptat = 2.5e-6 * KELVIN / 300.15
    table = tempco_table(iptat, iptat * (1.05 + 285.0 / (KELVIN + bow(size))), order)
    result = pgmeasure.tempco_figures(table)
    assert result["temp_err_c"] == pytest.approx(1.5, rel=1e-9)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("size, expected", [(0.0, 0.0), (2.0, 2.0), (-0.8, 0.8)])
def test_linear_fit_known_bow(order, size, expected):
    mu = 0.2 + 1.1e-3 * (KELVIN + bow(size))
    iref = np.full(len(TEMPS), 5e-6)
    table = tempco_table(mu * iref, iref, order)
    assert pgmeasure.tempco_figures(table)["temp_err_lin_c"] == pytest.approx(expected, abs=1e-9)


def test_fits_use_the_two_ends():
    iptat = 2.5e-6 * KELVIN / 300.15
    rho = 1.05 + 285.0 / KELVIN
    rho[TEMPS == 27] *= 1.01
    table = tempco_table(iptat, iptat * rho)

    fitted_27 = 285.0 / (1.01 * (1.05 + 285.0 / 300.15) - 1.05)
    result = pgmeasure.tempco_figures(table)
    assert result["temp_err_c"] == pytest.approx(abs(fitted_27 - 300.15), rel=1e-9)


# fixed curvature term

def term_c(fitted_c, terms):
    # written out apart from the module, so a slip in either shows
    ends = (fitted_c + 40.0) * (fitted_c - 125.0)
    return ends * sum(coefficient * (fitted_c - 42.5) ** power for power, coefficient in enumerate(terms))


def reading_rho(readout_c):
    # ratio whose reciprocal fit at -40 and 125 C reads readout_c exactly
    return 1.05 + 285.0 / (readout_c + 273.15)


def fitted_for(target_c, terms):
    # solves fitted - term(fitted) = target, a contraction since the term's slope stays below 0.1
    fitted = np.array(target_c, dtype=float)
    for _ in range(200):
        fitted = target_c + term_c(fitted, terms)
    return fitted


def bowed_table(terms, error_c=0.0, order="ascending"):
    iptat = 2.5e-6 * KELVIN / 300.15
    return tempco_table(iptat, iptat * reading_rho(fitted_for(TEMPS + error_c, terms)), order)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("terms, expected", [
    ((1e-4,), 0.680625),
    ((0.0, 1e-6), 0.212625),
    ((-1e-4,), 0.680625),
])
def test_fixed_term_known_value(order, terms, expected):
    # a straight reading gets the term's own bow, largest at 42.5 C, or at -10 and 95 C for the odd part
    iptat = 2.5e-6 * KELVIN / 300.15
    table = tempco_table(iptat, iptat * reading_rho(TEMPS), order)
    table = pgmeasure.sorted_by_temperature(table)
    error = pgmeasure.fixed_fit_error(table["temp"], table["iptat"], table["iref"], terms)
    assert error == pytest.approx(expected, rel=1e-9)


def test_fixed_term_is_zero_at_fit_points():
    for terms in [(1e-4,), (1.7e-4, 3e-7, -8e-10)]:
        assert pgmeasure.curvature(np.array([-40.0, 125.0]), terms) == pytest.approx([0.0, 0.0], abs=1e-12)


@pytest.mark.parametrize("order", ORDERS)
def test_fixed_term_removes_its_bow(order):
    table = bowed_table(pgmeasure.CURVATURE_PER_C, order=order)
    result = pgmeasure.tempco_figures(table)

    fitted = fitted_for(TEMPS, pgmeasure.CURVATURE_PER_C)
    assert result["temp_err_c"] == pytest.approx(np.max(np.abs(fitted - TEMPS)), rel=1e-6)
    assert result["temp_err_c"] > 1.0
    assert result["temp_err_fixed_c"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("scale", [2.0, 0.5, -1.0])
def test_fixed_term_wrong_scale_leaves_bow(scale):
    # a term off by a factor of 2 or of the wrong sign leaves most of the bow
    table = pgmeasure.sorted_by_temperature(bowed_table(pgmeasure.CURVATURE_PER_C))
    wrong = tuple(scale * term for term in pgmeasure.CURVATURE_PER_C)
    error = pgmeasure.fixed_fit_error(table["temp"], table["iptat"], table["iref"], wrong)
    assert error > 0.5


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("cold, hot", [(0.2, -0.35), (-0.35, 0.2), (0.35, -0.2), (-0.2, 0.35)])
def test_fixed_error_picks_larger_of_two(order, cold, hot):
    error_c = np.where(TEMPS == 10.0, cold, np.where(TEMPS == 80.0, hot, 0.0))
    table = bowed_table(pgmeasure.CURVATURE_PER_C, error_c, order)
    assert pgmeasure.tempco_figures(table)["temp_err_fixed_c"] == pytest.approx(0.35, rel=1e-6)


def test_fixed_term_without_coefficients_fails():
    table = pgmeasure.sorted_by_temperature(live_tempco())
    with pytest.raises(MeasureError, match="no curvature coefficients"):
        pgmeasure.fixed_fit_error(table["temp"], table["iptat"], table["iref"], ())


def drop(table, temp):
    keep = table["temp"] != temp
    return {name: column[keep] for name, column in table.items()}


def live_tempco():
    iptat = 2.5e-6 * KELVIN / 300.15
    return tempco_table(iptat, iptat * (1.05 + 285.0 / KELVIN))


@pytest.mark.parametrize("change, message", [
    (lambda table: drop(table, 27.0), "no row at 27"),
    (lambda table: drop(table, -40.0), "not -40 to 125"),
    (lambda table: drop(table, 125.0), "not -40 to 125"),
    (lambda table: drop(drop(drop(table, 35.0), 50.0), 65.0), "at least 14"),
    (lambda table: {**table, "temp": np.where(table["temp"] == 35.0, 42.5, table["temp"])}, "repeated"),
    (lambda table: {**table, "iptat": np.where(table["temp"] == 80.0, 0.0, table["iptat"])}, "not positive"),
    (lambda table: {**table, "iref": -table["iref"]}, "not positive"),
])
def test_tempco_bad_rows_fail(change, message):
    with pytest.raises(MeasureError, match=message):
        pgmeasure.tempco_figures(change(live_tempco()))


# entry point

def test_startup_entry_point_live(tmp_path):
    result = run("startup", env={"SIGNOFF_DIR": str(held_low("startup_live", tmp_path))})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx(
        {"iptat_ua": 2.5, "iref_ua": 5.0, "settle_err_pct": 4.0, "kick_na": 4.0,
         "iptat_peak_ua": 2.5, "iref_peak_ua": 5.1, "supply_peak_ua": 84.0}, rel=1e-9)


def test_startup_entry_point_arguments(tmp_path):
    result = run("startup", "--dir", str(held_low("startup_live", tmp_path)), "--temp", "125", temp=None)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["settle_err_pct"] == pytest.approx(4.0, rel=1e-9)


@pytest.mark.parametrize("temp, expected", [("300", 4.0), ("400", 100.0)])
def test_startup_entry_point_uses_temperature(tmp_path, temp, expected):
    # half the live PTAT current passes the case's 2.5 uA at 327.15 C
    result = run("startup", env={"SIGNOFF_DIR": str(held_low("startup_live", tmp_path))}, temp=temp)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["settle_err_pct"] == pytest.approx(expected, rel=1e-9)


def test_startup_entry_point_chopped(tmp_path):
    table = chopped_table(iptat=rippled(PTAT_27, 0.015), iref=rippled(REF, 0.015, decay(0.2 * REF, 8.0)),
                          ivdds=edge_spikes(steady(-3 * NA), 5e-6), ivsss=edge_spikes(steady(2 * NA), -6e-6))
    result = run("startup", env={"SIGNOFF_DIR": str(write_table(table, tmp_path))})
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["settle_err_pct"] == pytest.approx(decay_settle_pct(0.2, 8.0), rel=1e-3)
    assert printed["kick_na"] == pytest.approx(5.0, rel=1e-6)
    assert printed["iptat_ua"] == pytest.approx(2.5, rel=1e-9)


def test_startup_without_chop_columns_fails():
    result = run("startup", env={"SIGNOFF_DIR": str(CASES / "startup_live")})
    assert_fails(result)
    assert "missing column v(chop), chop_mode" in result.stderr


@pytest.mark.parametrize("token, message", [("one", "cannot parse"), ("0.5", "not constant"), ("", "fields")])
def test_startup_garbled_chop_mode_fails(tmp_path, token, message):
    lines = (write_table(chopped_table(), tmp_path) / "startup.dat").read_text().splitlines()
    fields = lines[7].split()
    fields[-1] = token
    lines[7] = " ".join(fields)
    (tmp_path / "startup.dat").write_text("\n".join(lines) + "\n")
    result = run("startup", env={"SIGNOFF_DIR": str(tmp_path)})
    assert_fails(result)
    assert message in result.stderr


def test_tempco_entry_point_live():
    folder = CASES / "tempco_live"
    result = run("tempco", env={"SIGNOFF_DIR": str(folder)}, temp=None)
    assert result.returncode == 0, result.stderr

    printed = figures(result.stdout)
    table = pgmeasure.read_table(folder / "tempco.dat", ["temp", "iptat", "iref"])
    assert printed["iref_box_ppm"] == pytest.approx(0.027 / (4.995 * 165) * 1e6, rel=1e-8)
    assert printed["temp_err_c"] == pytest.approx(0.75, abs=1e-5)
    assert printed["temp_err_lin_c"] == pytest.approx(
        pgmeasure.linear_fit_error(table["temp"], table["iptat"], table["iref"]), rel=1e-8)
    assert printed["temp_err_fixed_c"] == pytest.approx(
        pgmeasure.fixed_fit_error(table["temp"], table["iptat"], table["iref"]), rel=1e-8)


def test_tempco_entry_point_removes_bow(tmp_path):
    table = bowed_table(pgmeasure.CURVATURE_PER_C)
    rows = ["temp iptat iref"] + [f"{t:.9e} {p:.9e} {r:.9e}" for t, p, r in zip(table["temp"], table["iptat"], table["iref"])]
    (tmp_path / "tempco.dat").write_text("\n".join(rows) + "\n")
    result = run("tempco", env={"SIGNOFF_DIR": str(tmp_path)}, temp=None)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["temp_err_c"] > 1.0
    assert printed["temp_err_fixed_c"] == pytest.approx(0.0, abs=1e-5)


def assert_fails(result):
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert result.stderr.strip()


@pytest.mark.parametrize("case, message", [
    ("startup_empty", "empty file"),
    ("startup_no_column", "missing column ivsss"),
    ("startup_no_supply", "missing column isup"),
    ("startup_garbled", "cannot parse"),
    ("startup_nan", "not finite"),
    ("startup_short", "outside data"),
])
def test_startup_bad_input_fails(tmp_path, case, message):
    result = run("startup", env={"SIGNOFF_DIR": str(held_low(case, tmp_path))})
    assert_fails(result)
    assert message in result.stderr


def test_startup_missing_file_fails(tmp_path):
    result = run("startup", env={"SIGNOFF_DIR": str(tmp_path)})
    assert_fails(result)
    assert "no such file" in result.stderr


def test_startup_missing_temperature_fails(tmp_path):
    result = run("startup", env={"SIGNOFF_DIR": str(held_low("startup_live", tmp_path))}, temp=None)
    assert_fails(result)
    assert "SIGNOFF_TEMP" in result.stderr


def test_startup_garbled_temperature_fails(tmp_path):
    result = run("startup", env={"SIGNOFF_DIR": str(held_low("startup_live", tmp_path))}, temp="27C")
    assert_fails(result)


def test_missing_run_folder_variable_fails():
    result = run("startup")
    assert_fails(result)
    assert "SIGNOFF_DIR" in result.stderr


def test_ragged_row_fails(tmp_path):
    lines = (held_low("startup_live", tmp_path) / "startup.dat").read_text().splitlines()
    lines[5] = lines[5].rsplit(maxsplit=1)[0]
    (tmp_path / "startup.dat").write_text("\n".join(lines) + "\n")
    result = run("startup", env={"SIGNOFF_DIR": str(tmp_path)})
    assert_fails(result)
    assert "fields" in result.stderr


@pytest.mark.parametrize("token", ["nan", "-nan", "inf"])
def test_non_finite_before_windows_fails(tmp_path, token):
    lines = (held_low("startup_live", tmp_path) / "startup.dat").read_text().splitlines()
    fields = lines[2].split()
    fields[3] = token
    lines[2] = " ".join(fields)
    (tmp_path / "startup.dat").write_text("\n".join(lines) + "\n")
    result = run("startup", env={"SIGNOFF_DIR": str(tmp_path)})
    assert_fails(result)
    assert "startup.dat:3: value is not finite" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("tempco_duplicate", "repeated temperature"),
    ("tempco_no_27", "no row at 27"),
    ("tempco_garbled", "cannot parse"),
    ("tempco_no_column", "missing column iref"),
])
def test_tempco_bad_input_fails(case, message):
    result = run("tempco", env={"SIGNOFF_DIR": str(CASES / case)}, temp=None)
    assert_fails(result)
    assert message in result.stderr


def test_tempco_missing_file_fails(tmp_path):
    result = run("tempco", env={"SIGNOFF_DIR": str(tmp_path)}, temp=None)
    assert_fails(result)
    assert "no such file" in result.stderr
