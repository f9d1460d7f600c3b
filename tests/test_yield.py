import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import tempco_mismatch  # noqa: E402
import yield_record  # noqa: E402
from yield_record import RecordError, pgmeasure  # noqa: E402

TEMPS_C = yield_record.TEMPS_C

PARAMS = {
    "tnom": fit.T0_KELVIN, "n_emitter": fit.EMITTER_RATIO,
    "vg0": 1.10, "veb0": 0.705, "eta": 6.0,
    "r1_0": 21650.0, "r1_tc1": 5.14e-4, "r1_tc2": 1.22e-6,
    "r2_0": 292300.0, "r2_tc1": 5.14e-4, "r2_tc2": 1.22e-6,
    "n_f0": 1.01, "n_f1": 0.0, "n_f2": 0.0,
    "v_12_0": 0.0, "v_12_1": 0.0, "v_12_2": 0.0,
    "vos_p0": 5e-5, "vos_p1": 0.0, "vos_p2": 0.0,
    "vos_v0": 1.4e-3, "vos_v1": 0.0, "vos_v2": 0.0,
    "a0": 1.05, "a1": 0.0, "a2": 0.0,
    "m_p0": 1.0, "m_p1": 0.0, "m_p2": 0.0,
    "m_v0": 1.0, "m_v1": 0.0, "m_v2": 0.0,
}


def error(params, readout=pgmeasure.reciprocal_fit_error):
    iptat, iref, _ = fit.currents(fit.model_terms(params, TEMPS_C))
    return readout(TEMPS_C, iptat, iref)


# the pair's delta VEB in the model

def test_v_12_adds_to_delta_veb_as_the_loop_offset_does():
    with_pair = dict(PARAMS, v_12_0=4e-4)
    with_offset = dict(PARAMS, vos_p0=PARAMS["vos_p0"] + 4e-4)
    assert fit.rho(with_pair, TEMPS_C) == pytest.approx(fit.rho(with_offset, TEMPS_C), rel=1e-12)


def test_v_12_is_zero_in_the_fitted_model():
    params = fit.fit_model(fit.read_blocks(ROOT / "tests" / "cases" / "model_synthetic"))
    assert [params[f"v_12_{power}"] for power in range(3)] == [0.0, 0.0, 0.0]


def test_v_12_is_a_model_parameter():
    assert "v_12_0 = 0" in (ROOT / "model" / "polar_gauge.va").read_text().replace("parameter real ", "")
    assert "v_12_2=" in fit.model_card(PARAMS)


def test_constant_current_ratio_of_the_pair_leaves_the_error_unchanged():
    # VT ln(m) is proportional to T: a gain of I_P, which the two-point fit removes
    # (without a loop offset, which a gain of the PTAT part would weigh differently)
    base = dict(PARAMS, vos_p0=0.0)
    vt_0 = fit.BOLTZMANN * fit.T0_KELVIN / fit.CHARGE
    ratio = dict(base, v_12_0=vt_0 * np.log(1.02), v_12_1=vt_0 / fit.T0_KELVIN * np.log(1.02))
    assert error(ratio) == pytest.approx(error(base), abs=1e-9)


def test_constant_delta_veb_of_the_pair_moves_the_error():
    shift = error(dict(PARAMS, v_12_0=1e-3)) - error(PARAMS)
    assert 0.3 < abs(shift) < 0.8


# draws over temperature

def test_joint_draw_keeps_the_mean_deviation_and_covariance():
    rng = np.random.default_rng(3)
    covariance = np.array([[4.0, 1.2, 0.0], [1.2, 1.0, 0.3], [0.0, 0.3, 0.25]]) * 1e-8
    deviations = rng.multivariate_normal([1e-4, -2e-5, 0.0], covariance, size=30)
    drawn = yield_record.draw_curves(deviations, 200000, np.random.default_rng(5))
    assert np.mean(drawn, axis=0) == pytest.approx(np.mean(deviations, axis=0), abs=3e-6)
    assert np.cov(drawn, rowvar=False) == pytest.approx(np.cov(deviations, rowvar=False), rel=0.03, abs=1e-11)


def test_independent_draw_drops_the_covariance_between_terms():
    rng = np.random.default_rng(4)
    shared = rng.normal(size=(30, 1))
    deviations = np.hstack([shared + 0.1 * rng.normal(size=(30, 3)), shared + 0.1 * rng.normal(size=(30, 3))])
    joint = yield_record.draw_curves(deviations, 50000, np.random.default_rng(6))
    independent = yield_record.draw_curves(deviations, 50000, np.random.default_rng(6), joint=False)
    assert np.corrcoef(joint[:, 0], joint[:, 3])[0, 1] > 0.9
    assert abs(np.corrcoef(independent[:, 0], independent[:, 3])[0, 1]) < 0.02


def test_term_without_spread_fails():
    deviations = np.zeros((30, 6))
    deviations[:, 3:] = np.random.default_rng(1).normal(size=(30, 3))
    with pytest.raises(RecordError, match="vos_p shows no spread"):
        yield_record.check_spread("ota", {"vos_p": "vos_p", "vos_v": "vos_v"}, deviations)


def test_curve_coefficients_of_a_quadratic(tmp_path):
    delta = TEMPS_C + fit.KELVIN_OFFSET - fit.T0_KELVIN
    values = 1e-4 + 2e-7 * delta - 3e-9 * delta**2
    lines = ["temp v12"] + [f"{t:.6e} {v:.12e}" for t, v in zip(TEMPS_C, values)]
    (tmp_path / "mirrors.dat").write_text("\n".join(lines) + "\n")
    result = yield_record.curve_coefficients(tmp_path / "mirrors.dat", {"v_12": "v12"})
    assert result == pytest.approx([1e-4, 2e-7, -3e-9], rel=1e-6)


def test_missing_block_table_fails(tmp_path):
    with pytest.raises(fit.FitError, match="no such file"):
        yield_record.curve_coefficients(tmp_path / "mirrors.dat", {"v_12": "v12"})


def test_missing_transistor_runs_fail(tmp_path):
    with pytest.raises(RecordError, match="0 sample folders"):
        yield_record.transistor_errors(tmp_path)


def test_missing_transistor_table_fails(tmp_path):
    for index in range(20001, 20031):
        (tmp_path / "samples" / "spec" / "tempco_budget" / f"slow_vdd_1.62_sample_{index}").mkdir(parents=True)
    with pytest.raises(pgmeasure.MeasureError, match="sample_20001/tempco_budget.dat: no such file"):
        yield_record.transistor_errors(tmp_path)


def test_fewer_transistor_samples_than_asked_fail(tmp_path):
    for index in range(1, 4):
        (tmp_path / "samples" / "spec" / "tempco_budget" / f"slow_vdd_1.62_sample_{index}").mkdir(parents=True)
    with pytest.raises(RecordError, match="3 sample folders of slow_vdd_1.62, 5 expected"):
        yield_record.transistor_errors(tmp_path, 5)


# model against the transistors

@pytest.mark.parametrize("model, transistors, holds", [
    (0.50, 0.55, True), (0.43, 0.55, False), (0.65, 0.55, True), (0.67, 0.55, False),
    (0.24, 0.20, True), (0.26, 0.20, False), (0.16, 0.20, True),
])
def test_sigma_comparison(model, transistors, holds):
    assert yield_record.agreement(model, transistors)[0] is holds


# per-sample terms of the tempco bench

def test_mirror_terms_from_the_bench_currents():
    i2 = np.linspace(1.8e-6, 2.8e-6, len(TEMPS_C))
    table = {"temp": TEMPS_C, "i1": 1.01 * i2, "i2": i2, "io": 0.99 * i2, "ia": 1.05 * i2,
             "iv": 2e-6 + 0 * i2, "ivo": 2.02e-6 + 0 * i2}
    terms = tempco_mismatch.mirror_terms(table)
    assert terms["v_12"] == pytest.approx(fit.thermal_voltage(TEMPS_C) * np.log(1.01), rel=1e-12)
    assert terms["a"] == pytest.approx(1.05)
    assert terms["m_p"] == pytest.approx(0.99)
    assert terms["m_v"] == pytest.approx(1.01)
    assert tempco_mismatch.intercept_mv(TEMPS_C, terms["v_12"]) == pytest.approx(0.0, abs=1e-9)


# chopped mode

CHOP_TEMPS_C = yield_record.CHOP_TEMPS_C


def write_table(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def chopped_table(vos_p=2e-5, dveb_shift=0.0, copy=1.0):
    # averages of a chopped loop at the five temperatures, the mirror currents in units of Mp2
    kelvin = CHOP_TEMPS_C + fit.KELVIN_OFFSET
    dveb = fit.thermal_voltage(CHOP_TEMPS_C) * np.log(8) + dveb_shift
    i2 = (dveb + vos_p) / 21.5e3
    iv = (0.70 - 1.9e-3 * (CHOP_TEMPS_C - 27)) / 290e3
    return {"temp": CHOP_TEMPS_C, "iptat": copy * i2, "iref": 1.05 * i2 + iv, "vos_p": np.full(5, vos_p),
            "dveb": dveb, "veb3": np.full(5, 0.7), "vos_v": np.full(5, 1e-3), "veb2": np.full(5, 0.6),
            "vd": np.full(5, 0.7), "i1": i2, "i2": i2, "i3": i2, "io": copy * i2, "ia": 1.05 * i2, "iv": iv,
            "ivo": iv, "pair": 1e-6 * kelvin / kelvin}


def chopped_runs(folder, tables, nominal=None):
    where = "slow_vdd_1.62"
    bench = "tempco_chop_budget"
    write_table(folder / "nominal" / "spec" / bench / where / f"{bench}.dat", nominal or chopped_table())
    for index, table in enumerate(tables, start=1):
        write_table(folder / "samples" / "spec" / bench / f"{where}_sample_{index}" / f"{bench}.dat", table)


def block_tables(folder, count):
    # mirrors and ota runs over the static temperatures, with a spread in every term
    rng = np.random.default_rng(7)
    runs = {}
    for bench, table in (("mirrors", "mirrors.dat"), ("ota", "ota_temp.dat")):
        def columns(spread):
            ones = np.ones(len(TEMPS_C))
            return {"temp": TEMPS_C, "i1": ones * (1 + spread[0]), "i2": ones, "io": ones * (1 + spread[1]),
                    "ia": 1.05 * ones, "m_v": ones * (1 + spread[2]), "v12": spread[3] * ones,
                    "a": 1.05 * ones, "m_p": ones, "vos_p": spread[4] * ones, "vos_v": spread[5] * ones}
        write_table(folder / f"{bench}_nominal" / "spec" / bench / "slow" / table, columns(np.zeros(6)))
        for index in range(1, count + 1):
            write_table(folder / f"{bench}_samples" / "spec" / bench / f"slow_sample_{index}" / table,
                        columns(1e-3 * rng.normal(size=6)))
        runs[bench] = folder / f"{bench}_samples"
        runs[f"{bench}_nominal"] = folder / f"{bench}_nominal"
    return runs


def test_chopped_draws_take_the_loop_terms_from_the_chopped_run(tmp_path):
    shifts = (1e-4, -2e-4, 5e-5)
    chopped_runs(tmp_path / "loop", [chopped_table(vos_p=2e-5 + shift, dveb_shift=shift) for shift in shifts])
    runs = block_tables(tmp_path, 3)
    spreads = yield_record.curve_spreads("chopped", yield_record.curve_folders("chopped", runs, tmp_path / "loop", 3))
    terms, deviations = spreads["loop"]
    assert terms == ("vos_p", "v_12")
    assert deviations[:, 0] == pytest.approx(shifts, rel=1e-6)
    assert deviations[:, 3] == pytest.approx(shifts, rel=1e-6)
    assert spreads["mirrors"][0] == ("a", "m_p", "m_v")
    assert spreads["ota"][0] == ("vos_v",)


def test_chopped_loop_without_spread_fails(tmp_path):
    chopped_runs(tmp_path / "loop", [chopped_table() for _ in range(3)])
    runs = block_tables(tmp_path, 3)
    with pytest.raises(RecordError, match="loop: vos_p shows no spread"):
        yield_record.curve_spreads("chopped", yield_record.curve_folders("chopped", runs, tmp_path / "loop", 3))


def test_missing_chopped_loop_run_fails(tmp_path):
    runs = block_tables(tmp_path, 3)
    with pytest.raises(RecordError, match="0 sample folders of slow_vdd_1.62, 3 expected"):
        yield_record.curve_folders("chopped", runs, tmp_path / "loop", 3)


def test_chopped_transistor_errors_are_read_at_the_five_temperatures(tmp_path):
    chopped_runs(tmp_path, [chopped_table(dveb_shift=shift) for shift in (1e-4, -1e-4, 3e-4)])
    errors = yield_record.transistor_errors(tmp_path, 3, "chopped")
    table = chopped_table(dveb_shift=3e-4)
    assert errors["plain"][2] == pytest.approx(pgmeasure.reciprocal_fit_error(CHOP_TEMPS_C, table["iptat"],
                                                                              table["iref"]), rel=1e-9)
    assert errors["plain"][2] > errors["plain"][0] > 0.0


def test_chopped_transistor_runs_without_spread_fail(tmp_path):
    chopped_runs(tmp_path, [chopped_table() for _ in range(3)])
    with pytest.raises(RecordError, match="every transistor sample gives the same plain error"):
        yield_record.transistor_errors(tmp_path, 3, "chopped")


def test_missing_chopped_transistor_runs_fail(tmp_path):
    with pytest.raises(RecordError, match="tempco_chop_budget: 0 sample folders"):
        yield_record.transistor_errors(tmp_path, 3, "chopped")


def test_yield_stops_on_a_missing_chopped_run_before_it_simulates(tmp_path):
    static = tmp_path / "static"
    where = "slow_vdd_1.62"
    tables = [loop_table_static(shift) for shift in (1e-4, -1e-4, 3e-4)]
    write_table(static / "nominal" / "spec" / "tempco_budget" / where / "tempco_budget.dat", tables[0])
    for index, table in enumerate(tables, start=1):
        write_table(static / "samples" / "spec" / "tempco_budget" / f"{where}_sample_{index}" / "tempco_budget.dat",
                    table)
    record, histogram = tmp_path / "yield.rst", tmp_path / "yield.png"
    with pytest.raises(RecordError, match="tempco_chop_budget: 0 sample folders"):
        yield_record.main(["--block-samples", "3", "--transistors", str(static), "--chopped", str(tmp_path / "none"),
                           "--work", str(tmp_path / "work"), "--record", str(record), "--histogram", str(histogram)])
    assert not record.exists() and not histogram.exists() and not (tmp_path / "work").exists()


def loop_table_static(shift):
    dveb = fit.thermal_voltage(TEMPS_C) * np.log(8) + shift
    i2 = dveb / 21.5e3
    iv = (0.70 - 1.9e-3 * (TEMPS_C - 27)) / 290e3
    return {"temp": TEMPS_C, "iptat": i2, "iref": 1.05 * i2 + iv}


@pytest.mark.parametrize("model, transistors", [(0.0, 0.137), (0.12, 0.0), (float("nan"), 0.137)])
def test_a_spread_of_zero_fails_the_comparison(model, transistors):
    with pytest.raises(RecordError, match="no spread to compare"):
        yield_record.agreement(model, transistors)


def test_chopped_mirror_terms_are_taken_against_the_pair_mean():
    table = {"i1": np.array([1.02, 1.01]), "i2": np.array([0.98, 0.99]), "io": np.array([1.0, 1.005]),
             "ia": np.array([1.05, 1.05]), "m_v": np.array([1.001, 1.002])}
    terms = yield_record.chopped_mirror_terms(table)
    assert terms["a"] == pytest.approx([1.05, 1.05])
    assert terms["m_p"] == pytest.approx([1.0, 1.005])
    assert terms["m_v"] == pytest.approx([1.001, 1.002])


def test_model_sweep_holds_the_chopped_temperatures():
    assert yield_record.SWEEP_C[yield_record.sweep_points(CHOP_TEMPS_C)] == pytest.approx(CHOP_TEMPS_C)
    with pytest.raises(RecordError, match="not points"):
        yield_record.sweep_points([42.3])


def test_chopped_own_terms_add_the_loop_delta_veb_change_to_v_12():
    params = dict(PARAMS, v_12_0=1e-5)
    nominal = chopped_table()
    sample = tempco_mismatch.own_terms(params, chopped_table(vos_p=-1e-5, dveb_shift=2e-4), nominal, "chopped")
    assert sample["v_12_0"] == pytest.approx(1e-5 + 2e-4, rel=1e-6)
    assert sample["vos_p0"] == pytest.approx(-1e-5, rel=1e-6)
    assert sample["a0"] == pytest.approx(PARAMS["a0"], rel=1e-9)
    unchanged = tempco_mismatch.own_terms(params, nominal, nominal, "chopped")
    assert unchanged["v_12_0"] == pytest.approx(1e-5, rel=1e-9)


def test_loop_intercepts_of_a_constant_delta_veb_change(tmp_path):
    shifts = np.array([1e-4, -2e-4, 4e-4])
    chopped_runs(tmp_path, [chopped_table(dveb_shift=shift) for shift in shifts])
    intercepts = yield_record.loop_intercepts(tmp_path, 3)
    assert intercepts["dveb"] == pytest.approx(np.std(shifts, ddof=1) * 1e3, rel=1e-6)
    assert intercepts["pair"] == pytest.approx(0.0, abs=1e-9)
