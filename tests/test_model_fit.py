# ============================================================================
# test_model_fit.py    known answers for the model parameter fits
# ============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import model  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

# the AC sweep of the block deck, dec 20 from 10 Hz to 100 MHz
FREQUENCY = np.logspace(1, 8, 141)
S = 2j * np.pi * FREQUENCY
LEAKAGE = np.linspace(0.0, model.LAW_LEAKAGE_MAX, 21)


def law(leakage, imin, n_ut, v0):
    return v0 + n_ut * np.log1p(leakage / imin)


def csa(rf, cf, tau):
    return rf / ((1 + S * rf * cf) * (1 + S * tau))


def replica(n_dc, n_ac, tau_si, rf, cf, tau_csa):
    return (n_ac * S * cf + n_dc / rf) / ((S * cf + 1 / rf) * (1 + S * tau_csa) * (1 + S * tau_si))


def shaper(r2, tau, q):
    return -r2 / (1 + S * tau / q + (S * tau) ** 2)


def spoiled(values, index):
    """a copy of values with one point set to NaN"""
    spoilt = np.array(values, dtype=complex)
    spoilt[index] = np.nan
    return spoilt


IN_BAND = int(np.nonzero(FREQUENCY >= model.CSA_BAND_HZ[0])[0][3])
BELOW_BAND = FREQUENCY < model.CSA_BAND_HZ[0]

# The fits check the shape of a response but not its numbers, so these
# garbled inputs escape as numpy errors or come back as NaN.

pytestmark = pytest.mark.filterwarnings("ignore:invalid value:RuntimeWarning")


# ----------------------------------------------------------------------------
# Feedback law
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("imin, n_ut, v0", [(200e-12, 35e-3, 0.10), (1e-9, 45e-3, -0.05)])
def test_law_known_answer(imin, n_ut, v0):
    fitted = model.fit_law(LEAKAGE, law(LEAKAGE, imin, n_ut, v0))
    assert fitted[0] == pytest.approx(imin, rel=1e-3)
    assert fitted[1] == pytest.approx(n_ut, rel=1e-3)
    assert fitted[2] == pytest.approx(v0, abs=1e-5)


@pytest.mark.parametrize("leakage, v_feedback", [
    ([], []),
    (LEAKAGE[:3], law(LEAKAGE[:3], 200e-12, 35e-3, 0.1)),
    (LEAKAGE[1:], law(LEAKAGE[1:], 200e-12, 35e-3, 0.1)),
    (LEAKAGE[::-1], law(LEAKAGE[::-1], 200e-12, 35e-3, 0.1)),
    (np.repeat(LEAKAGE, 2), law(np.repeat(LEAKAGE, 2), 200e-12, 35e-3, 0.1)),
    (LEAKAGE, -law(LEAKAGE, 200e-12, 35e-3, 0.1)),
    (LEAKAGE, 0.1 + 0 * LEAKAGE),
], ids=["empty", "three points", "no zero", "falling sweep", "repeated points", "wrong sign", "flat"])
def test_law_refuses(leakage, v_feedback):
    with pytest.raises(measure.MeasureError):
        model.fit_law(leakage, v_feedback)


@pytest.mark.parametrize("leakage, v_feedback", [
    pytest.param(LEAKAGE, spoiled(law(LEAKAGE, 200e-12, 35e-3, 0.1), 5).real),
    pytest.param(LEAKAGE, law(LEAKAGE, 200e-12, 35e-3, 0.1)[:-1]),
    pytest.param(LEAKAGE, law(LEAKAGE, 300e-9, 35e-3, 0.1)),
], ids=["nan", "unequal lengths", "imin above the grid"])
def test_law_refuses_garbled(leakage, v_feedback):
    with pytest.raises(measure.MeasureError):
        model.fit_law(leakage, v_feedback)


# ----------------------------------------------------------------------------
# Charge amplifier
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rf, cf, tau", [(175e6, 100e-15, 10e-9), (100e6, 130e-15, 3e-9)])
def test_csa_known_answer(rf, cf, tau):
    fitted = model.fit_csa(FREQUENCY, csa(rf, cf, tau))
    assert fitted == pytest.approx((rf, cf, tau), rel=1e-4)


def test_csa_falling_sweep_is_refused():
    impedance = csa(175e6, 100e-15, 10e-9)
    with pytest.raises(measure.MeasureError):
        model.fit_csa(FREQUENCY[::-1], impedance[::-1])


@pytest.mark.parametrize("frequency, impedance", [
    (FREQUENCY[BELOW_BAND], csa(175e6, 100e-15, 10e-9)[BELOW_BAND]),
    (FREQUENCY, -csa(175e6, 100e-15, 10e-9)),
    pytest.param(np.array([]), np.array([], dtype=complex)),
    pytest.param(FREQUENCY, spoiled(csa(175e6, 100e-15, 10e-9), IN_BAND)),
    pytest.param(FREQUENCY, csa(175e6, 100e-15, 10e-9)[:-1]),
    (FREQUENCY[FREQUENCY >= 2e4], csa(175e6, 100e-15, 10e-9)[FREQUENCY >= 2e4]),
], ids=["no band", "wrong sign", "empty", "nan", "unequal lengths", "no DC point"])
def test_csa_refuses(frequency, impedance):
    with pytest.raises(measure.MeasureError):
        model.fit_csa(frequency, impedance)


# ----------------------------------------------------------------------------
# Replica
# ----------------------------------------------------------------------------

CSA = (175e6, 100e-15, 10e-9)


@pytest.mark.parametrize("n_dc, n_ac, tau_si", [(10.0, 10.0, 1e-9), (10.5, 9.6, 6e-9), (9.6, 10.5, 6e-9)])
def test_replica_known_answer(n_dc, n_ac, tau_si):
    fitted = model.fit_replica(FREQUENCY, replica(n_dc, n_ac, tau_si, *CSA), *CSA)
    assert fitted == pytest.approx((n_dc, n_ac, tau_si), rel=1e-4)


def test_replica_falling_sweep_is_refused():
    ratio = replica(10.5, 9.6, 6e-9, *CSA)
    with pytest.raises(measure.MeasureError):
        model.fit_replica(FREQUENCY[::-1], ratio[::-1], *CSA)


@pytest.mark.parametrize("frequency, ratio", [
    (FREQUENCY[BELOW_BAND], replica(10.5, 9.6, 6e-9, *CSA)[BELOW_BAND]),
    (FREQUENCY, -replica(10.5, 9.6, 6e-9, *CSA)),
    (FREQUENCY, replica(10.5, -9.6, 6e-9, *CSA)),
    pytest.param(np.array([]), np.array([], dtype=complex)),
    pytest.param(FREQUENCY, spoiled(replica(10.5, 9.6, 6e-9, *CSA), IN_BAND)),
], ids=["no band", "wrong sign", "capacitive copy inverted", "empty", "nan"])
def test_replica_refuses(frequency, ratio):
    with pytest.raises(measure.MeasureError):
        model.fit_replica(frequency, ratio, *CSA)


# ----------------------------------------------------------------------------
# Shaper
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("r2, tau, q", [(1e6, 100e-9, 0.5), (875e3, 112e-9, 0.527), (500e3, 60e-9, 0.7)])
def test_shaper_known_answer(r2, tau, q):
    fitted = model.fit_shaper(FREQUENCY, shaper(r2, tau, q))
    assert fitted == pytest.approx((r2, tau, q), rel=1e-4)


def test_shaper_falling_sweep_is_refused():
    transimpedance = shaper(875e3, 112e-9, 0.527)
    with pytest.raises(measure.MeasureError):
        model.fit_shaper(FREQUENCY[::-1], transimpedance[::-1])


@pytest.mark.parametrize("frequency, transimpedance", [
    (FREQUENCY[BELOW_BAND], shaper(1e6, 100e-9, 0.5)[BELOW_BAND]),
    (FREQUENCY, -shaper(1e6, 100e-9, 0.5)),
    pytest.param(np.array([]), np.array([], dtype=complex)),
    pytest.param(FREQUENCY, spoiled(shaper(1e6, 100e-9, 0.5), IN_BAND)),
], ids=["no band", "wrong sign", "empty", "nan"])
def test_shaper_refuses(frequency, transimpedance):
    with pytest.raises(measure.MeasureError):
        model.fit_shaper(frequency, transimpedance)


# ----------------------------------------------------------------------------
# Peak error and parameter file
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("model_peak, transistor_peak, error", [
    (0.105, 0.100, 5.0), (0.095, 0.100, 5.0), (0.125, 0.100, 25.0), (0.080, 0.100, 20.0),
], ids=["above", "below", "above, of the transistors", "below, of the transistors"])
def test_peak_error_both_ways(model_peak, transistor_peak, error):
    assert model.peak_error_pct(model_peak, transistor_peak) == pytest.approx(error, rel=1e-9)


@pytest.mark.parametrize("model_peak, transistor_peak", [(0.0, 0.1), (0.1, 0.0), (-0.1, 0.1), (0.1, -0.1)])
def test_peak_error_refuses_non_positive(model_peak, transistor_peak):
    with pytest.raises(measure.MeasureError):
        model.peak_error_pct(model_peak, transistor_peak)


def test_parameter_file_written_as_read(tmp_path):
    path = os.path.join(CASES, "model_params_tt.txt")
    with open(path) as handle:
        text = handle.read()
    parameters = {}
    for line in text.splitlines()[1:]:
        name, value = line.split()
        parameters[name] = float(value)
    written = tmp_path / "model_params.txt"
    model.write_parameters(str(written), parameters, "tt")
    assert written.read_text() == text
