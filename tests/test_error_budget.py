import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import error_budget  # noqa: E402
from yield_record import RecordError  # noqa: E402

TEMPS = np.array([-40.0, -25, -10, 0, 10, 20, 27, 35, 50, 65, 80, 95, 110, 125])
R1 = 21.5e3
R2 = 290e3


def loop_table(vos_p=0.0, copy=1.0, temps=TEMPS):
    # a loop that obeys the bench's own relations, with a constant op-amp offset and an IPTAT copy factor
    kelvin = temps + 273.15
    vt = 8.617333262e-5 * kelvin
    dveb = vt * np.log(8)
    i2 = (dveb + vos_p) / R1
    veb3 = 0.70 - 1.9e-3 * (temps - 27) - 2e-7 * (temps - 27) ** 2
    iv = veb3 / R2
    ia = 1.05 * i2
    return {
        "temp": temps, "iptat": copy * i2, "iref": ia + iv, "vos_p": np.full_like(temps, vos_p),
        "dveb": dveb, "veb3": veb3, "vos_v": np.zeros_like(temps), "veb2": np.full_like(temps, 0.7),
        "vd": veb3, "i1": i2, "i2": i2, "i3": i2, "io": copy * i2, "ia": ia, "iv": iv, "ivo": iv,
    }


def shares_for(samples):
    _, _, shares, total, measured = error_budget.budget(loop_table(), samples)
    return shares, total, measured


def test_offset_lands_on_its_own_term():
    shares, total, _ = shares_for([loop_table(vos_p=v) for v in (0.5e-3, -0.5e-3, 1e-3)])
    assert np.allclose(shares["vos_p"], total, atol=1e-6)
    for name in ("pair", "pnp", "a", "m_p", "m_v", "r_ratio", "veb3", "vos_v", "out"):
        assert np.allclose(shares[name], 0.0, atol=1e-6), name


def test_offset_share_scales_and_keeps_its_sign():
    shares, _, _ = shares_for([loop_table(vos_p=v) for v in (0.5e-3, 1e-3, -1e-3)])
    half, whole, negative = shares["vos_p"]
    assert abs(whole) > 0.2
    assert whole == pytest.approx(2 * half, rel=0.05)
    assert negative == pytest.approx(-whole, rel=0.05)


def test_constant_copy_factor_is_a_gain_that_the_fit_removes():
    shares, total, _ = shares_for([loop_table(copy=c) for c in (0.99, 1.01, 1.02)])
    assert np.allclose(total, 0.0, atol=1e-6)
    assert np.allclose(shares["m_p"], 0.0, atol=1e-6)


def test_other_temperatures_fail():
    with pytest.raises(RecordError):
        error_budget.budget(loop_table(), [loop_table(temps=TEMPS + 1.0), loop_table()])


def test_missing_run_fails(tmp_path):
    assert error_budget.main([str(tmp_path)]) == 1
