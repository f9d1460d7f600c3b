import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "model" / "fit.py"
sys.path.insert(0, str(SCRIPT.parent))

import fit  # noqa: E402
from fit import FitError  # noqa: E402

TEMPS_C = np.array([-40, -20, 0, 27, 50, 75, 100, 125], dtype=float)

# parameters the cases in model_synthetic were written from
KNOWN = {
    "vg0": 1.16, "veb0": 0.7038, "eta": 4.2,
    "r1_0": 21650.0, "r1_tc1": 4.87e-4, "r1_tc2": 1.17e-6,
    "r2_0": 292300.0, "r2_tc1": 5.14e-4, "r2_tc2": 1.22e-6,
    "n_f0": 1.0128, "n_f1": 2.6e-5, "n_f2": 5.0e-8,
    "vos_p0": 6.7e-5, "vos_p1": 1.0e-7, "vos_p2": 2.0e-9,
    "vos_v0": 1.44e-3, "vos_v1": 2.9e-6, "vos_v2": 2.0e-9,
    "a0": 1.0497, "a1": -1.0e-6, "a2": 9.0e-8,
    "m_p0": 1.00013, "m_p1": -2.5e-6, "m_p2": 1.0e-9,
    "m_v0": 1.00008, "m_v1": -1.0e-5, "m_v2": -5.0e-8,
}


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                          cwd=ROOT)


def known_params():
    return dict(KNOWN, tnom=fit.T0_KELVIN, n_emitter=fit.EMITTER_RATIO, v_12_0=0.0, v_12_1=0.0, v_12_2=0.0)


# emitter voltage

def test_veb_fit_returns_known_parameters():
    table = fit.read_table(CASES / "model_synthetic" / "pnp.dat", ("temp", "veb_q3"))
    result = fit.fit_veb(table["temp"], table["veb_q3"])
    assert result["vg0"] == pytest.approx(1.16, abs=1e-6)
    assert result["veb0"] == pytest.approx(0.7038, abs=1e-7)
    assert result["eta"] == pytest.approx(4.2, abs=1e-4)


def test_veb_fit_tells_eta_from_the_bandgap():
    # a curve with eta one higher is a different curve, not the same one with another vg0
    veb = fit.veb_curve(TEMPS_C, 1.16, 0.7038, 5.2)
    result = fit.fit_veb(TEMPS_C, veb)
    assert result["eta"] == pytest.approx(5.2, abs=1e-6)
    assert result["vg0"] == pytest.approx(1.16, abs=1e-8)


def test_delta_veb_fit_returns_known_emission_coefficient():
    table = fit.read_table(CASES / "model_synthetic" / "pnp.dat", ("temp", "dveb"))
    n_f = fit.fit_n_f(table["temp"], table["dveb"])
    assert n_f == pytest.approx([1.0128, 2.6e-5, 5.0e-8], rel=1e-5)


# resistors

def test_resistor_fit_returns_known_parameters():
    table = fit.read_table(CASES / "model_synthetic" / "res.dat", ("temp", "r1", "r2"))
    r1 = fit.fit_resistor(table["temp"], table["r1"])
    r2 = fit.fit_resistor(table["temp"], table["r2"])
    assert r1["r0"] == pytest.approx(21650.0, rel=1e-8)
    assert r1["tc1"] == pytest.approx(4.87e-4, rel=1e-6)
    assert r1["tc2"] == pytest.approx(1.17e-6, rel=1e-5)
    assert r2["r0"] == pytest.approx(292300.0, rel=1e-8)
    assert r2["tc1"] == pytest.approx(5.14e-4, rel=1e-6)
    assert r2["tc2"] == pytest.approx(1.22e-6, rel=1e-5)


def test_resistor_fit_keeps_the_sign_of_the_drift():
    ohms = fit.resistance(TEMPS_C, 1e4, -3e-4, 2e-6)
    result = fit.fit_resistor(TEMPS_C, ohms)
    assert result["tc1"] == pytest.approx(-3e-4, rel=1e-9)
    assert result["tc2"] == pytest.approx(2e-6, rel=1e-9)


def test_resistor_fit_refuses_a_negative_resistance():
    with pytest.raises(FitError, match="not positive"):
        fit.fit_resistor(TEMPS_C, -fit.resistance(TEMPS_C, 1e4, 5e-4, 1e-6))


# whole model

def test_model_fit_returns_every_known_parameter():
    params = fit.fit_model(fit.read_blocks(CASES / "model_synthetic"))
    for name, value in KNOWN.items():
        assert params[name] == pytest.approx(value, rel=1e-5, abs=1e-12), name


def test_rho_of_the_fit_matches_the_known_model():
    params = fit.fit_model(fit.read_blocks(CASES / "model_synthetic"))
    assert fit.rho(params, TEMPS_C) == pytest.approx(fit.rho(known_params(), TEMPS_C), rel=1e-8)


def test_rho_follows_its_equations_at_27_c():
    params = known_params()
    vt = fit.BOLTZMANN * fit.T0_KELVIN / fit.CHARGE
    i_p = (1.0128 * vt * np.log(8) + 6.7e-5) / 21650.0
    i_v = (0.7038 + 1.44e-3) / 292300.0
    expected = (1.0497 * i_p + 1.00008 * i_v) / (1.00013 * i_p)
    assert fit.rho(params, 27.0) == pytest.approx(expected, rel=1e-12)


def test_term_residuals_of_an_exact_fit_are_zero():
    blocks = fit.read_blocks(CASES / "model_synthetic")
    params = fit.fit_model(blocks)
    residuals = fit.term_residuals_pct(params, blocks, TEMPS_C)
    assert max(residuals.values()) < 1e-6


def test_parameter_file_round_trip(tmp_path):
    params = fit.fit_model(fit.read_blocks(CASES / "model_synthetic"))
    path = tmp_path / "params.json"
    fit.save_params(path, params, corner="tt")
    assert fit.load_params(path) == pytest.approx(params)


def test_parameter_file_without_a_parameter_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"parameters": {"vg0": 1.16}}')
    with pytest.raises(FitError, match="KeyError"):
        fit.load_params(path)


def test_cli_writes_the_parameter_file(tmp_path):
    output = tmp_path / "params.json"
    result = run(CASES / "model_synthetic", "-o", output)
    assert result.returncode == 0, result.stderr
    assert fit.load_params(output)["eta"] == pytest.approx(4.2, abs=1e-4)


# bad input

def test_garbled_table_raises():
    with pytest.raises(FitError, match="cannot parse"):
        fit.read_blocks(CASES / "model_garbled")


def test_garbled_table_exits_nonzero(tmp_path):
    output = tmp_path / "params.json"
    result = run(CASES / "model_garbled", "-o", output)
    assert result.returncode != 0
    assert "cannot parse" in result.stderr
    assert not output.exists()


def test_missing_table_raises():
    with pytest.raises(FitError, match="no such file"):
        fit.read_blocks(CASES / "model_missing")


def test_missing_table_exits_nonzero():
    result = run(CASES / "model_missing")
    assert result.returncode != 0
    assert "pnp.dat: no such file" in result.stderr


def test_too_few_temperatures_raise():
    with pytest.raises(FitError, match="temperatures"):
        fit.fit_veb(TEMPS_C[:3], fit.veb_curve(TEMPS_C[:3], 1.16, 0.7038, 4.2))


# chopped mode

def test_pair_mean_copies_of_known_currents():
    copies = fit.pair_mean_copies(1.02e-6, 0.98e-6, 1.01e-6, 1.05e-6)
    assert copies["a"] == pytest.approx(1.05, rel=1e-12)
    assert copies["m_p"] == pytest.approx(1.01, rel=1e-12)


def test_pair_mean_copies_refuse_a_dead_pair():
    with pytest.raises(FitError, match="not positive"):
        fit.pair_mean_copies([1e-6, 0.0], [1e-6, 0.0], [1e-6, 1e-6], [1e-6, 1e-6])


def test_chopped_v_12_is_the_loop_delta_veb_beyond_the_pnp_array():
    terms = fit.chopped_terms(2e-5, [0.0538, 0.0540], [0.0537, 0.0541], 1e-6, 1e-6, 1e-6, 1.05e-6)
    assert terms["vos_p"] == pytest.approx(2e-5)
    assert terms["v_12"] == pytest.approx([1e-4, -1e-4], abs=1e-12)


def test_with_curves_puts_in_the_quadratic_of_the_values():
    delta = TEMPS_C + fit.KELVIN_OFFSET - fit.T0_KELVIN
    params = fit.with_curves(known_params(), TEMPS_C, {"v_12": 3e-5 - 1e-7 * delta + 2e-10 * delta**2})
    assert [params[f"v_12_{power}"] for power in range(3)] == pytest.approx([3e-5, -1e-7, 2e-10], rel=1e-6)
    assert params["vos_p0"] == KNOWN["vos_p0"]


def chopped_loop(delta, offset=0.0):
    # the ideal ptat loop in its two states with Mp1 = (1 + delta) Mp2 and every copy counted in units of Mp2,
    # averaged; straight, R1 carries Mp2 and q1 gets Mp1, crossed the other way round
    params = dict(known_params(), n_f0=1.0, n_f1=0.0, n_f2=0.0)
    terms = fit.model_terms(params, TEMPS_C)
    vt = fit.thermal_voltage(TEMPS_C)
    ratio = 1.0 + delta + offset * (TEMPS_C + 40.0)
    unit_straight = (vt * np.log(8 * ratio) + terms["vos_p"]) / terms["r1"]
    unit_crossed = (vt * np.log(8 / ratio) + terms["vos_p"]) / terms["r1"] / ratio
    unit = 0.5 * (unit_straight + unit_crossed)
    i_v = (terms["veb3"] + terms["vos_v"]) / terms["r2"]
    rho = (terms["a"] * unit + terms["m_v"] * i_v) / (terms["m_p"] * unit)
    loop_dveb = 0.5 * (vt * np.log(8 * ratio) + vt * np.log(8 / ratio))
    return params, terms, ratio, loop_dveb, rho


@pytest.mark.parametrize("delta, offset", [(0.01, 0.0), (-0.01, 0.0), (0.01, 2e-5), (0.0, -3e-5)])
def test_chopped_terms_against_the_pair_mean_give_the_averaged_loop(delta, offset):
    params, terms, ratio, loop_dveb, rho_loop = chopped_loop(delta, offset)
    pnp_dveb = fit.thermal_voltage(TEMPS_C) * np.log(8)
    i_mp2 = np.ones_like(TEMPS_C)
    i_mp1 = ratio * i_mp2
    copy_p, weight = terms["m_p"] * i_mp2, terms["a"] * i_mp2
    chopped = fit.chopped_terms(terms["vos_p"], loop_dveb, pnp_dveb, i_mp1, i_mp2, copy_p, weight)
    model = fit.with_curves(params, TEMPS_C, chopped)
    # what is left is second order in the pair's ratio
    assert fit.rho(model, TEMPS_C) == pytest.approx(rho_loop, rel=1e-4)

    # against Mp2 alone, as in static mode, the copies are half the pair's ratio high, which moves the VEB/R
    # part of rho by as much
    static = fit.with_curves(model, TEMPS_C, {"a": weight / i_mp2, "m_p": copy_p / i_mp2})
    miss = fit.rho(static, TEMPS_C) / rho_loop - 1.0
    expected = -(ratio - 1.0) / 2 * (rho_loop - terms["a"]) / rho_loop
    assert miss == pytest.approx(expected, rel=0.05, abs=1e-6)


def test_chopped_term_residuals_include_v_12():
    blocks = fit.read_blocks(CASES / "model_synthetic")
    params = fit.fit_model(blocks)
    chopped = {"v_12": np.full_like(TEMPS_C, 1e-4), "vos_p": np.full_like(TEMPS_C, KNOWN["vos_p0"])}
    residuals = fit.term_residuals_pct(params, blocks, TEMPS_C, chopped)
    assert residuals["v_12"] > 0.1
    assert "v_12" not in fit.term_residuals_pct(params, blocks, TEMPS_C)
