# ============================================================================
# test_model_fit.py    known answers for the model parameter fits
# ============================================================================

import math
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


def shaper(r2, tau, q, tau_3):
    return -r2 / ((1 + S * tau / q + (S * tau) ** 2) * (1 + S * tau_3))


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

@pytest.mark.parametrize("r2, tau, q, tau_3", [
    (1e6, 100e-9, 0.5, 1e-9), (875e3, 112e-9, 0.527, 5.5e-9), (500e3, 60e-9, 0.7, 20e-9), (986e3, 151e-9, 0.514, 6.6e-9),
])
def test_shaper_known_answer(r2, tau, q, tau_3):
    fitted = model.fit_shaper(FREQUENCY, shaper(r2, tau, q, tau_3))
    assert fitted == pytest.approx((r2, tau, q, tau_3), rel=1e-4)


def test_shaper_falling_sweep_is_refused():
    transimpedance = shaper(875e3, 112e-9, 0.527, 5.5e-9)
    with pytest.raises(measure.MeasureError):
        model.fit_shaper(FREQUENCY[::-1], transimpedance[::-1])


@pytest.mark.parametrize("frequency, transimpedance", [
    (FREQUENCY[BELOW_BAND], shaper(1e6, 100e-9, 0.5, 5e-9)[BELOW_BAND]),
    (FREQUENCY, -shaper(1e6, 100e-9, 0.5, 5e-9)),
    (FREQUENCY, shaper(1e6, 100e-9, 0.5, 0.0)),
    (FREQUENCY, shaper(1e6, 100e-9, 0.5, 100e-9)),
    pytest.param(np.array([]), np.array([], dtype=complex)),
    pytest.param(FREQUENCY, spoiled(shaper(1e6, 100e-9, 0.5, 5e-9), IN_BAND)),
], ids=["no band", "wrong sign", "no third pole", "slow third pole", "empty", "nan"])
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


SWEEP_CASES = [(0.5, 0), (10, 0), (0.5, 1), (10, 1)]


@pytest.mark.parametrize("peaks, error, case", [
    ([(0.0103, 0.0100), (0.196, 0.200), (0.0101, 0.0100), (0.200, 0.200)], 3.0, (0.5, 0)),
    ([(0.0103, 0.0100), (0.192, 0.200), (0.0101, 0.0100), (0.200, 0.200)], -4.0, (10, 0)),
    ([(0.0100, 0.0100), (0.200, 0.200), (0.0097, 0.0100), (0.204, 0.200)], -3.0, (0.5, 1)),
    ([(0.0100, 0.0100), (0.200, 0.200), (0.0098, 0.0100), (0.210, 0.200)], 5.0, (10, 1)),
], ids=["above, first", "below, second", "below, third", "above, last"])
def test_largest_peak_error_known_answer(peaks, error, case):
    cases = dict(zip(SWEEP_CASES, peaks))
    assert model.largest_peak_error(cases, SWEEP_CASES) == (pytest.approx(error, rel=1e-9), case)
    backwards = dict(reversed(list(cases.items())))
    assert model.largest_peak_error(backwards, SWEEP_CASES[::-1]) == (pytest.approx(error, rel=1e-9), case)


@pytest.mark.parametrize("cases", [
    {(0.5, 0): (0.0103, 0.0100), (10, 0): (0.2, 0.2), (0.5, 1): (0.0101, 0.0100)},
    {(0.5, 0): (0.0103, 0.0100), (10, 0): (0.2, 0.2), (0.5, 1): (0.0101, 0.0100), (10, 1): (0.2, 0.2), (2, 0): (0.04, 0.04)},
    {(0.5, 0): (0.0103, 0.0100), (10, 0): (0.2, 0.2), (0.5, 1): (float("nan"), 0.0100), (10, 1): (0.2, 0.2)},
    {(0.5, 0): (0.0103, 0.0100), (10, 0): (0.2, 0.0), (0.5, 1): (0.0101, 0.0100), (10, 1): (0.2, 0.2)},
    {},
], ids=["missing", "extra", "nan", "zero", "empty"])
def test_largest_peak_error_refuses(cases):
    with pytest.raises(measure.MeasureError):
        model.largest_peak_error(cases, SWEEP_CASES)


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


# ----------------------------------------------------------------------------
# Discriminator: loop pole and preamplifier lag
# ----------------------------------------------------------------------------

def held_response(tau, gain=0.998):
    return gain / (1 + S * tau)


def comparator_response(tau_loop, amplification, tau_preamp):
    return -amplification * (1 - held_response(tau_loop)) / (1 + S * tau_preamp)


@pytest.mark.parametrize("tau", [15e-6, 30e-6, 8e-6])
def test_loop_pole_known_answer(tau):
    assert model.fit_loop_pole(FREQUENCY, held_response(tau)) == pytest.approx(tau, rel=1e-6)


@pytest.mark.parametrize("frequency, vbl", [
    (FREQUENCY[FREQUENCY < 50], held_response(15e-6)[FREQUENCY < 50]),
    (FREQUENCY, -held_response(15e-6)),
    (FREQUENCY, 1 + S * 15e-6),
    pytest.param(FREQUENCY, spoiled(held_response(15e-6), 30)),
    (FREQUENCY[::-1], held_response(15e-6)[::-1]),
], ids=["no band", "wrong sign", "high-pass", "nan", "falling sweep"])
def test_loop_pole_refuses(frequency, vbl):
    with pytest.raises(measure.MeasureError):
        model.fit_loop_pole(frequency, vbl)


@pytest.mark.parametrize("amplification, tau_preamp", [(3.8, 13e-9), (3.8, 26e-9), (2.0, 10e-9)])
def test_preamp_known_answer(amplification, tau_preamp):
    fitted = model.fit_preamp(FREQUENCY, held_response(15e-6), comparator_response(15e-6, amplification, tau_preamp))
    assert fitted == pytest.approx((amplification, tau_preamp), rel=1e-6)


@pytest.mark.parametrize("cmp", [
    -comparator_response(15e-6, 3.8, 13e-9),
    -3.8 * (1 - held_response(15e-6)) * (1 + S * 13e-9),
    spoiled(comparator_response(15e-6, 3.8, 13e-9), 110),
], ids=["wrong sign", "lead", "nan"])
def test_preamp_refuses(cmp):
    with pytest.raises(measure.MeasureError):
        model.fit_preamp(FREQUENCY, held_response(15e-6), cmp)


# ----------------------------------------------------------------------------
# Discriminator: waveforms
# ----------------------------------------------------------------------------

T = np.arange(0, 50e-6, 10e-9)


def test_crossing_known_answer():
    y = 2e3 * T
    assert model.crossing(T, y, 0.0123, True) == pytest.approx(6.15e-6, rel=1e-9)
    assert model.crossing(T, -y, -0.0123, False) == pytest.approx(6.15e-6, rel=1e-9)
    pulse = np.where((T > 10e-6) & (T < 20e-6), 1.0, 0.0)
    assert model.crossing(T, pulse, 0.5, True) == pytest.approx(10.005e-6, abs=1e-12)
    assert model.crossing(T, pulse, 0.5, False) == pytest.approx(19.995e-6, abs=1e-12)
    pulses = np.where((T > 10e-6) & (T < 20e-6) | (T > 30e-6), 1.0, 0.0)
    assert model.crossing(T, pulses, 0.5, True, after=15e-6) == pytest.approx(30.005e-6, abs=1e-12)


@pytest.mark.parametrize("t, y, rising, after", [
    (T, 2e3 * T, False, None),
    (T, 2e3 * T, True, 10e-6),
    (T, np.zeros_like(T), True, None),
    (T[::-1], 2e3 * T, True, None),
    (T, (2e3 * T)[:-1], True, None),
    (T, spoiled(2e3 * T, 5).real, True, None),
], ids=["never falls", "risen before", "flat", "falling time", "unequal lengths", "nan"])
def test_crossing_refuses(t, y, rising, after):
    with pytest.raises(measure.MeasureError):
        model.crossing(t, y, 0.0123, rising, after)


@pytest.mark.parametrize("slew, tau, above", [
    (350.0, 15e-6, -8e-3), (280.0, 15e-6, 4e-3), (800.0, 20e-6, -8e-3), (200.0, 10e-6, 5e-3)])
def test_slew_known_answer(slew, tau, above):
    rate = slew * math.tanh(above / (slew * tau))
    assert model.slew_limit(above, rate, tau) == pytest.approx(slew, rel=1e-6)


@pytest.mark.parametrize("above, rate", [
    (-8e-3, 300.0), (4e-3, -300.0), (0.0, 300.0), (-8e-3, -8e-3 / 15e-6), (float("nan"), 300.0),
], ids=["away from OUT, down", "away from OUT, up", "no step", "no slew limit", "nan"])
def test_slew_refuses(above, rate):
    with pytest.raises(measure.MeasureError):
        model.slew_limit(above, rate, 15e-6)


def ramp(trip=11.6e-3, release=10.7e-3, offset=2.9e-3, freeze=10.4e-6, drift=-100.0):
    """A slow ramp of OUT down 25 mV and back, a held level drifting at
    drift V/s, and HIT where the excursion passes trip and release."""
    base = 0.65
    out = np.interp(T, [0, 5e-6, 17.5e-6, 35e-6, 47.5e-6, 50e-6],
                    [base, base, base - 25e-3, base - 25e-3, base, base])
    held = base + drift * np.maximum(T - 5e-6, 0)
    excursion = held - out
    risen = int(np.nonzero(excursion > trip)[0][0])
    fallen = risen + int(np.nonzero(excursion[risen:] < release)[0][0])
    hit = np.zeros_like(T)
    hit[risen:fallen] = 1.8
    frz = np.where((T >= T[risen]) & (T < T[risen] + freeze), 1.8, 0.0)
    return T, out, hit, held + offset, frz


def test_ramp_known_answer():
    found = model.fit_ramp(*ramp(), 0.9, (4e-6, 5e-6))
    assert found["offset"] == pytest.approx(2.9e-3, abs=1e-9)
    assert found["trip"][0] == pytest.approx(11.6e-3, abs=0.03e-3)
    assert found["trip"][1] == pytest.approx(2e3 - 100, rel=1e-3)
    assert found["release"][0] == pytest.approx(10.7e-3, abs=0.03e-3)
    assert found["release"][1] == pytest.approx(-2e3 - 100, rel=1e-3)
    assert found["freeze_max"] == pytest.approx(10.4e-6, abs=20e-9)


def test_ramp_known_answer_other_levels():
    found = model.fit_ramp(*ramp(trip=14e-3, release=7e-3, offset=-1e-3, freeze=5e-6, drift=50.0), 0.9, (4e-6, 5e-6))
    assert found["trip"][0] == pytest.approx(14e-3, abs=0.03e-3)
    assert found["release"][0] == pytest.approx(7e-3, abs=0.03e-3)
    assert found["freeze_max"] == pytest.approx(5e-6, abs=20e-9)


def test_ramp_refuses_garbled():
    t, out, hit, vbl, frz = ramp()
    with pytest.raises(measure.MeasureError):
        model.fit_ramp(t, out, np.zeros_like(hit), vbl, frz, 0.9, (4e-6, 5e-6))
    with pytest.raises(measure.MeasureError):
        model.fit_ramp(t, out, hit, vbl, np.where(t > 5e-6, 1.8, 0.0), 0.9, (4e-6, 5e-6))
    with pytest.raises(measure.MeasureError):
        model.fit_ramp(t, out, hit, vbl[:-1], frz, 0.9, (4e-6, 5e-6))
    with pytest.raises(measure.MeasureError):
        model.fit_ramp(t, out, hit, vbl, frz, 0.9, (50e-6, 60e-6))


def catch_up(slew, level, span, tau=15e-6, loop_slew=300.0, start=35e-3, offset=2.9e-3):
    """OUT held above the held level, which the catch-up and the loop pull up."""
    step = 1e-9
    t = np.arange(0, 10e-6, step)
    above = np.empty_like(t)
    above[0] = start
    for k in range(1, len(t)):
        a = above[k - 1]
        pull = slew * min(max((a - level) / span, 0.0), 1.0)
        above[k] = a - step * (pull + loop_slew * math.tanh(a / (loop_slew * tau)))
    out = np.full_like(t, 0.68)
    return t[::10], out[::10], (out - above + offset)[::10]


@pytest.mark.parametrize("slew, level, span", [
    (10e3, 3.2e-3, 1.3e-3), (8e3, 6.5e-3, 4e-3), (20e3, 3e-3, 1e-3), (10e3, 3e-3, 0.5e-3)])
def test_catch_known_answer(slew, level, span):
    t, out, vbl = catch_up(slew, level, span)
    fitted = model.fit_catch(t, out, vbl, 2.9e-3, 0, 10e-6, 15e-6, 300.0)
    assert fitted[0] == pytest.approx(slew, rel=0.01)
    assert fitted[1] == pytest.approx(level, abs=0.05 * span + 0.02e-3)
    assert fitted[2] == pytest.approx(span, rel=0.1)


def test_catch_refuses_garbled():
    t, out, vbl = catch_up(10e3, 3.2e-3, 1.3e-3)
    with pytest.raises(measure.MeasureError):
        model.fit_catch(t, out, out + 2.9e-3 - 35e-3, 2.9e-3, 0, 10e-6, 15e-6, 300.0)
    with pytest.raises(measure.MeasureError):
        model.fit_catch(t, out, vbl, 2.9e-3, 0, 2e-6, 15e-6, 300.0)
    with pytest.raises(measure.MeasureError):
        model.fit_catch(t, out, vbl, 2.9e-3, 20e-6, 30e-6, 15e-6, 300.0)
    with pytest.raises(measure.MeasureError):
        model.fit_catch(t, out, spoiled(vbl, 40).real, 2.9e-3, 0, 10e-6, 15e-6, 300.0)


# ----------------------------------------------------------------------------
# Discriminator: levels and delays
# ----------------------------------------------------------------------------

def test_trip_levels_known_answer():
    levels = model.trip_levels((11.7e-3, 2e3), (10.6e-3, -2e3), 13e-9, 18e-9, 22e-9)
    assert levels == pytest.approx((11.7e-3 - 2e3 * 31e-9, 10.6e-3 + 2e3 * 35e-9), rel=1e-12)


@pytest.mark.parametrize("trip, release", [
    ((10e-3, 2e3), (11e-3, -2e3)), ((11e-3, 2e3), (-1e-3, -2e3)),
], ids=["release above trip", "negative release"])
def test_trip_levels_refuse(trip, release):
    with pytest.raises(measure.MeasureError):
        model.trip_levels(trip, release, 13e-9, 18e-9, 22e-9)


def test_logic_delays_known_answer():
    step, tau = 24e-3, 13e-9
    rise = 18e-9 + tau * math.log(2)
    fall = 22e-9 + tau * math.log(24 / 10.7)
    delays = model.logic_delays(step, rise, fall, 12e-3, 10.7e-3, tau)
    assert delays == pytest.approx((18e-9, 22e-9), rel=1e-9)


@pytest.mark.parametrize("step, rise, fall", [
    (10e-3, 30e-9, 30e-9), (24e-3, 5e-9, 30e-9), (24e-3, 30e-9, 5e-9),
], ids=["step below the trip", "rise before the lag", "fall before the lag"])
def test_logic_delays_refuse(step, rise, fall):
    with pytest.raises(measure.MeasureError):
        model.logic_delays(step, rise, fall, 12e-3, 10.7e-3, 13e-9)


# ----------------------------------------------------------------------------
# Firing charge
# ----------------------------------------------------------------------------

def test_hit_edges_known_answer():
    t = np.arange(10) * 1e-9
    hit = np.array([0, 0, 0, 1, 1, 0, 0, 1, 0, 0])
    assert model.hit_edges(t, hit, 2e-9) == pytest.approx([3e-9, 7e-9])
    assert model.hit_edges(t, hit, 0.0) == pytest.approx([3e-9, 7e-9])
    assert model.hit_edges(t, np.zeros(10), 2e-9) == []


@pytest.mark.parametrize("hit", [
    [0, 0, 0, 1, 0.5, 0, 0, 0, 0, 0], [0, 1, 0, 0, 0, 0, 0, 0, 0, 0], [0, 0, 0, 1, 1, 0, 0, np.nan, 0, 0],
], ids=["half level", "high before the pulse", "nan"])
def test_hit_edges_refuse(hit):
    with pytest.raises(measure.MeasureError):
        model.hit_edges(np.arange(10) * 1e-9, np.array(hit, dtype=float), 2e-9)


@pytest.mark.parametrize("threshold", [0.4837, 0.6012, 0.0613])
def test_bisection_known_answer(threshold):
    calls = []

    def fires(charge):
        calls.append(charge)
        return charge > threshold

    charge, fired = model.bisect_firing(fires, 0.05, 2.0, 0.001)
    assert abs(charge - threshold) <= 0.0005
    assert fired > threshold and fired - threshold <= 0.001
    assert len(calls) <= 14


@pytest.mark.parametrize("low, high", [(0.5, 2.0), (0.05, 0.4), (2.0, 0.05), (0.0, 2.0)],
                         ids=["low end fires", "high end quiet", "falling bracket", "zero low end"])
def test_bisection_refuses(low, high):
    with pytest.raises(measure.MeasureError):
        model.bisect_firing(lambda charge: charge > 0.4837, low, high, 0.001)


@pytest.mark.parametrize("model_charge, transistor_charge, error", [
    (0.475, 0.480, 0.005), (0.480, 0.475, 0.005), (0.40, 0.60, 0.20), (0.60, 0.40, 0.20),
], ids=["model low", "model high", "model far low", "model far high"])
def test_threshold_error_both_ways(model_charge, transistor_charge, error):
    assert model.threshold_error_fc(model_charge, transistor_charge) == pytest.approx(error, rel=1e-9)


@pytest.mark.parametrize("model_charge, transistor_charge", [
    (0.0, 0.48), (0.48, -0.1), (float("nan"), 0.48), (0.48, float("inf"))])
def test_threshold_error_refuses(model_charge, transistor_charge):
    with pytest.raises(measure.MeasureError):
        model.threshold_error_fc(model_charge, transistor_charge)


def test_disc_parameter_file_header(tmp_path):
    path = tmp_path / "disc_params.txt"
    model.write_parameters(str(path), {"v_trip": 11.65e-3}, "ss_hot", "pisfe_disc")
    assert path.read_text() == ("# pisfe_disc model parameters at ss_hot, written by benches/model.py\n"
                                "v_trip         1.165000000e-02\n")
