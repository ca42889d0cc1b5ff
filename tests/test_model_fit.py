"""Model fit tests."""

from pathlib import Path

import numpy as np
import pytest

from twilog import model_fit

CASES = Path(__file__).parent / "cases"
VT = model_fit.thermal_voltage(27.0)
CURRENT = np.logspace(-8, -5, 25)
IREF = 1e-6
IS1 = 2.4e-17


def synthetic_core(nf=1.02, re=12.0, isratio=0.97, ileak=0.0):
    vbe1 = model_fit.junction_voltage(CURRENT, IS1, nf, VT) + re * CURRENT
    return model_fit.core_transfer(CURRENT, IREF, IS1, isratio, nf, re, VT, ileak), vbe1


def test_junction_voltage_inverts_current():
    vj = model_fit.junction_voltage(CURRENT, IS1, 1.018, VT, vbc=0.1)
    current = model_fit.junction_current(vj, IS1, 1.018, VT, vbc=0.1)
    assert np.allclose(current, CURRENT, rtol=1e-10)


def test_reverse_early_effect_steepens_the_law():
    vj = model_fit.junction_voltage(np.array([1e-8, 1e-5]), IS1, 1.0, VT)
    per_decade = (vj[1] - vj[0]) / 3
    ideal = VT * np.log(10)
    assert 1.003 < per_decade / ideal < 1.007


def test_depletion_charge_is_continuous_at_the_knee():
    knee = model_fit.KIT_FC * model_fit.KIT_PE
    below, above = model_fit.depletion_charge([knee - 1e-9, knee + 1e-9])
    assert abs(above - below) < 1e-8


def test_fit_core_recovers_known_parameters():
    vlog_vcm, vbe1 = synthetic_core()
    fit = model_fit.fit_core(CURRENT, vlog_vcm, vbe1, IREF, VT)
    assert fit["nf"] == pytest.approx(1.02, abs=1e-5)
    assert fit["re"] == pytest.approx(12.0, abs=0.05)
    assert fit["isratio"] == pytest.approx(0.97, rel=1e-5)
    assert fit["is1"] == pytest.approx(IS1, rel=1e-3)
    assert np.max(np.abs(fit["residual"])) < 1e-7


def test_fit_core_follows_a_doubled_slope():
    vlog_vcm, vbe1 = synthetic_core(nf=2.04)
    fit = model_fit.fit_core(CURRENT, vlog_vcm, vbe1, IREF, VT)
    assert fit["nf"] == pytest.approx(2.04, abs=1e-4)


def test_fit_core_is_blind_to_the_order_of_points():
    vlog_vcm, vbe1 = synthetic_core(ileak=1e-10)
    forward = model_fit.fit_core(CURRENT, vlog_vcm, vbe1, IREF, VT)
    backward = model_fit.fit_core(CURRENT[::-1], vlog_vcm[::-1], vbe1[::-1], IREF, VT)
    assert backward["nf"] == pytest.approx(forward["nf"], abs=1e-7)
    assert CURRENT[forward["worst"]] == pytest.approx(1e-8)
    assert CURRENT[::-1][backward["worst"]] == pytest.approx(1e-8)


def test_fit_core_leaves_a_leakage_it_does_not_model():
    vlog_vcm, vbe1 = synthetic_core(ileak=1e-10)
    fit = model_fit.fit_core(CURRENT, vlog_vcm, vbe1, IREF, VT)
    assert np.max(np.abs(fit["residual"])) > 1e-5


def test_fit_core_on_the_typical_core():
    table = np.loadtxt(CASES / "core_transfer_tt.txt")
    fit = model_fit.fit_core(table[:, 0], table[:, 1], table[:, 2], 0.999959e-6, VT)
    assert fit["nf"] == pytest.approx(1.018, abs=2e-3)
    assert 0 < fit["re"] < 30
    assert np.max(np.abs(fit["residual"])) < 20e-6


@pytest.mark.parametrize(
    "current, vlog_vcm",
    [
        (np.array([1e-8, np.nan, 1e-6, 1e-5]), np.array([0.1, 0.05, 0.0, -0.05])),
        (np.array([1e-8, 1e-7, 1e-6]), np.array([0.1, 0.05, 0.0, -0.05])),
        (np.array([-1e-8, 1e-7, 1e-6, 1e-5]), np.array([0.1, 0.05, 0.0, -0.05])),
        (np.array(["a", "b", "c", "d"]), np.array([0.1, 0.05, 0.0, -0.05])),
    ],
)
def test_fit_core_refuses_garbled_input(current, vlog_vcm):
    with pytest.raises(ValueError):
        model_fit.fit_core(current, vlog_vcm, np.full(4, 0.6), IREF, VT)


def test_fit_gain_finds_gain_and_offset_in_either_order():
    vin = np.linspace(-0.1, 0.15, 11)
    vout = 3.9987 * vin - 1.17e-3
    vout[7] += 2e-4
    for order in (slice(None), slice(None, None, -1)):
        gain, offset, error, worst = model_fit.fit_gain(vin[order], vout[order])
        assert gain == pytest.approx(3.9987, abs=2e-3)
        assert offset == pytest.approx(-1.17e-3, abs=1e-4)
        assert vin[order][worst] == pytest.approx(vin[7])


def test_agreement_picks_the_largest_difference_in_either_order():
    current = np.array([1e-8, 1e-7, 1e-6, 1e-5])
    model = np.array([0.5, 0.25, 0.0, -0.25])
    chain = np.array([0.5003, 0.2499, 0.0, -0.2502])
    for order in (slice(None), slice(None, None, -1)):
        difference, where = model_fit.agreement(current[order], model[order], chain[order])
        assert difference == pytest.approx(3e-4)
        assert where == pytest.approx(1e-8)


def test_agreement_refuses_unequal_lengths():
    with pytest.raises(ValueError):
        model_fit.agreement(np.array([1e-8, 1e-7]), np.array([0.5, 0.2, 0.1]), np.array([0.5, 0.2]))


def test_iref_table_needs_every_code_rising():
    codes = list(model_fit.TRIM_CODES)
    values = [0.61e-6, 0.69e-6, 0.78e-6, 0.88e-6, 1.0e-6, 1.13e-6, 1.28e-6, 1.44e-6]
    assert model_fit.iref_table(codes[::-1], values[::-1])[0] == pytest.approx(1e-6)
    with pytest.raises(ValueError):
        model_fit.iref_table(codes[:-1], values[:-1])
    with pytest.raises(ValueError):
        model_fit.iref_table(codes, values[:3] + [values[4], values[3]] + values[5:])
