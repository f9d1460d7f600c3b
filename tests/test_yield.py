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
