# ============================================================================
# test_records.py    known answers for the model record measurements
# ============================================================================

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import records  # noqa: E402
from records import MeasureError  # noqa: E402

TAU = 130e-9
T_INJECT = 200e-9
BASE = 0.65


def time_axis(stop=3e-6, step=1e-9):
    return np.arange(0.0, stop, step)


def crrc(t, start, amplitude, tau=TAU):
    """Negative-going CR-RC pulse of the given peak, tau after start."""
    x = np.clip(t - start, 0.0, None) / tau
    return -amplitude * x * np.exp(1.0 - x)


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def test_parameters_read(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# fitted at tt\nr2             8.7e5\n\nout_low 1.5e-06\n")
    assert records.read_parameters(str(path)) == {"r2": 8.7e5, "out_low": 1.5e-6}


@pytest.mark.parametrize("text", ["", "# only a comment\n", "r2 8.7e5 ohm\n", "r2\n", "r2 lots\n",
                                  "r2 nan\n", "r2 1\nr2 2\n"])
def test_parameters_refuse_garbled(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        records.read_parameters(str(path))


def test_parameters_refuse_missing(tmp_path):
    with pytest.raises(MeasureError):
        records.read_parameters(str(tmp_path / "none.txt"))


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

CHARGES = (0.1, 0.5, 1, 2, 5, 10, 20)


def test_line_deviations_of_exact_line_are_zero():
    amplitudes = [25.0 * q + 0.5 for q in CHARGES]
    slope, intercept, deviations, inl = records.line_deviations(CHARGES, amplitudes, (0.5, 10))
    assert slope == pytest.approx(25.0, rel=1e-12)
    assert intercept == pytest.approx(0.5, abs=1e-9)
    assert np.allclose(deviations, 0.0, atol=1e-9)
    assert inl == pytest.approx(0.0, abs=1e-9)


def test_line_deviations_ignore_points_outside_the_fit():
    amplitudes = [25.0 * q for q in CHARGES]
    amplitudes[0] += 2.5
    amplitudes[-1] -= 25.0
    slope, intercept, deviations, inl = records.line_deviations(CHARGES, amplitudes, (0.5, 10))
    assert slope == pytest.approx(25.0, rel=1e-12)
    assert inl == pytest.approx(0.0, abs=1e-9)
    # 10 fC on the line is 250, so 2.5 above is +1 % and 25 below is -10 %
    assert deviations[0] == pytest.approx(1.0, rel=1e-9)
    assert deviations[-1] == pytest.approx(-10.0, rel=1e-9)


def test_line_deviations_of_a_bent_point():
    charges = (0.5, 1, 2, 5, 10)
    amplitudes = np.array([25.0 * q for q in charges])
    amplitudes[2] += 1.0
    slope, intercept, deviations, inl = records.line_deviations(charges, amplitudes, (0.5, 10))
    q = np.array(charges)
    expected_slope, expected_intercept = np.polyfit(q, amplitudes, 1)
    full_scale = expected_slope * 10 + expected_intercept
    expected = (amplitudes - expected_slope * q - expected_intercept) / full_scale * 100
    assert np.allclose(deviations, expected, rtol=1e-9)
    assert deviations[2] > 0.2
    assert inl == pytest.approx(np.max(np.abs(expected)), rel=1e-9)


@pytest.mark.parametrize("charges, amplitudes", [((0.5, 1, 2), (12.5, 25.0)),
                                                 ((0.1, 0.2, 5, 20), (2.5, 5.0, 125.0, 500.0)),
                                                 ((0.5, 1, 2), (12.5, float("nan"), 50.0))])
def test_line_deviations_refuse_bad_input(charges, amplitudes):
    with pytest.raises(MeasureError):
        records.line_deviations(charges, amplitudes, (0.5, 10))


# ----------------------------------------------------------------------------
# Pulse trains
# ----------------------------------------------------------------------------

PERIOD = 2e-6


def train(t, sizes, steps=()):
    """Separate CR-RC pulses every PERIOD, plus baseline steps (time, size)."""
    v = np.full_like(t, BASE)
    for k, size in enumerate(sizes):
        v += crrc(t, T_INJECT + k * PERIOD, size)
    for moment, size in steps:
        v += np.where(t >= moment, size, 0.0)
    return v


def train_starts(count):
    return T_INJECT + PERIOD * np.arange(count)


@pytest.mark.parametrize("sizes", [(0.05, 0.08, 0.03), (0.03, 0.08, 0.05)])
def test_train_amplitudes_of_separate_pulses(sizes):
    t = time_axis(stop=T_INJECT + 3 * PERIOD + 1e-9)
    base, local, shifts = records.train_amplitudes(t, train(t, sizes), train_starts(3), PERIOD)
    assert np.allclose(base, sizes, rtol=1e-4)
    assert np.allclose(local, sizes, rtol=1e-3)
    assert np.allclose(shifts, 0.0, atol=1e-6)


def test_train_amplitudes_split_a_baseline_step():
    t = time_axis(stop=T_INJECT + 3 * PERIOD + 1e-9)
    v = train(t, (0.05, 0.05, 0.05), steps=[(T_INJECT + 1.5 * PERIOD, -0.01)])
    base, local, shifts = records.train_amplitudes(t, v, train_starts(3), PERIOD)
    assert np.allclose(base, (0.05, 0.05, 0.06), rtol=1e-3)
    assert np.allclose(local, (0.05, 0.05, 0.05), rtol=1e-3)
    assert np.allclose(shifts, (0.0, 0.0, -0.01), atol=1e-5)


def test_train_amplitudes_follow_the_polarity():
    t = time_axis(stop=T_INJECT + 2 * PERIOD + 1e-9)
    v = 2 * BASE - train(t, (0.05, 0.02), steps=[(T_INJECT + 0.9 * PERIOD, -0.01)])
    base, local, shifts = records.train_amplitudes(t, v, train_starts(2), PERIOD, polarity=1)
    assert np.allclose(base, (0.05, 0.03), rtol=1e-3)
    assert np.allclose(local, (0.05, 0.02), rtol=1e-3)
    assert shifts[1] == pytest.approx(0.01, abs=1e-5)


def test_train_amplitudes_of_overlapping_pulses():
    t = time_axis(stop=T_INJECT + 2 * 300e-9 + 1e-9)
    v = BASE + crrc(t, T_INJECT, 0.05) + crrc(t, T_INJECT + 300e-9, 0.05)
    base, local, shifts = records.train_amplitudes(t, v, T_INJECT + np.array([0, 300e-9]), 300e-9)
    tail = 0.05 * (300 / 130) * math.exp(1 - 300 / 130)
    assert shifts[1] == pytest.approx(-tail, rel=1e-3)
    assert local[1] == pytest.approx(base[1] - tail, rel=1e-6)
    assert base[1] > 0.05


@pytest.mark.parametrize("starts", [[], [T_INJECT + PERIOD, T_INJECT], [T_INJECT, T_INJECT]])
def test_train_amplitudes_refuse_bad_starts(starts):
    t = time_axis(stop=T_INJECT + 3 * PERIOD)
    with pytest.raises(MeasureError):
        records.train_amplitudes(t, train(t, (0.05, 0.05)), starts, PERIOD)


def test_train_amplitudes_refuse_short_waveform_and_missing_pulse():
    t = time_axis(stop=T_INJECT + 1.5 * PERIOD)
    with pytest.raises(MeasureError):
        records.train_amplitudes(t, train(t, (0.05, 0.05)), train_starts(2), PERIOD)
    t = time_axis(stop=T_INJECT + 2 * PERIOD + 1e-9)
    with pytest.raises(MeasureError):
        records.train_amplitudes(t, train(t, (0.05, 0.0)), train_starts(2), PERIOD)


@pytest.mark.parametrize("amplitudes, worst", [((1.0, 1.04, 0.97), 4.0), ((1.0, 0.96, 1.03), -4.0),
                                               ((1.0, 0.97, 1.04), 4.0), ((1.0, 1.03, 0.96), -4.0)])
def test_spread_takes_the_furthest_pulse_with_its_sign(amplitudes, worst):
    mean, spread, error = records.spread_summary(amplitudes, 1.0)
    assert mean == pytest.approx(np.mean(amplitudes), rel=1e-12)
    assert spread == pytest.approx(np.std(amplitudes), rel=1e-12)
    assert error == pytest.approx(worst, rel=1e-9)


def test_spread_is_relative_to_the_reference():
    mean, spread, error = records.spread_summary([0.125, 0.125], 0.1)
    assert (mean, spread) == (pytest.approx(0.125), pytest.approx(0.0, abs=1e-15))
    assert error == pytest.approx(25.0, rel=1e-9)


@pytest.mark.parametrize("amplitudes, reference", [([], 1.0), ([1.0], 0.0), ([1.0], -1.0), ([1.0, math.nan], 1.0)])
def test_spread_refuses_bad_input(amplitudes, reference):
    with pytest.raises(MeasureError):
        records.spread_summary(amplitudes, reference)


# ----------------------------------------------------------------------------
# Rate crossings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_crossing_interpolates_on_log_rate(sign):
    crossing = records.first_crossing([1e4, 1e5, 1e6], [sign * 0.1, sign * 0.5, sign * 2.0], 1.0)
    assert crossing == pytest.approx(10 ** (5 + 1 / 3), rel=1e-9)


@pytest.mark.parametrize("errors, expected", [((0.1, 2.0, 0.5, 3.0), 10 ** (4 + 0.9 / 1.9)),
                                              ((0.1, 0.5, 3.0, 2.0), 10 ** (5 + 0.5 / 2.5))])
def test_crossing_takes_the_first_pass(errors, expected):
    assert records.first_crossing([1e4, 1e5, 1e6, 1e7], errors, 1.0) == pytest.approx(expected, rel=1e-9)


def test_crossing_none_when_never_passed():
    assert records.first_crossing([1e4, 1e5, 1e6], [0.1, 0.5, 1.0], 1.0) is None


@pytest.mark.parametrize("rates, errors", [([1e4, 1e5], [2.0, 3.0]), ([1e5, 1e4], [0.1, 2.0]),
                                           ([1e4], [0.1]), ([1e4, 1e5], [0.1]),
                                           ([0, 1e5], [0.1, 2.0]), ([1e4, 1e5], [0.1, math.nan])])
def test_crossing_refuses_bad_input(rates, errors):
    with pytest.raises(MeasureError):
        records.first_crossing(rates, errors, 1.0)


# ----------------------------------------------------------------------------
# Settling and undershoot
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_settle_after_exponential_tail(sign):
    t = time_axis(stop=15e-6, step=2e-9)
    v = BASE + sign * 0.1 * np.where(t >= T_INJECT, np.exp(-(t - T_INJECT) / 1e-6), 0.0)
    settled = records.settle_after(t, v, T_INJECT, BASE, 1e-3)
    assert settled * 1e6 == pytest.approx(math.log(100.0), abs=0.003)


def test_settle_after_none_when_still_outside():
    t = time_axis(stop=5e-6, step=2e-9)
    v = BASE - 0.1 * np.where(t >= T_INJECT, np.exp(-(t - T_INJECT) / 2e-6), 0.0)
    assert records.settle_after(t, v, T_INJECT, BASE, 1e-3) is None
    step = BASE - np.where(t >= T_INJECT, 1.5e-3, 0.0)
    assert records.settle_after(t, step, T_INJECT, BASE, 1e-3) is None
    assert records.settle_after(t, step, T_INJECT, BASE, 2e-3) == 0.0


def test_settle_after_zero_when_never_outside():
    t = time_axis()
    assert records.settle_after(t, np.full_like(t, BASE), T_INJECT, BASE, 1e-3) == 0.0


def test_settle_after_refuses_empty_window():
    t = time_axis()
    with pytest.raises(MeasureError):
        records.settle_after(t, np.full_like(t, BASE), t[-1] + 1e-9, BASE, 1e-3)


def test_undershoot_size_and_time():
    t = time_axis(stop=6e-6)
    bump = 0.004 * np.exp(-(((t - 2.2e-6) / 0.3e-6) ** 2))
    v = BASE + crrc(t, T_INJECT, 0.1) + bump
    size, when = records.undershoot(t, v, T_INJECT)
    assert size == pytest.approx(0.004, rel=1e-3)
    assert when == pytest.approx(2.0e-6, abs=2e-9)


def test_undershoot_takes_the_larger_of_two_in_either_order():
    t = time_axis(stop=8e-6)
    pulse = BASE + crrc(t, T_INJECT, 0.1)
    first = np.exp(-(((t - 2.2e-6) / 0.2e-6) ** 2))
    second = np.exp(-(((t - 5.2e-6) / 0.2e-6) ** 2))
    assert records.undershoot(t, pulse + 0.003 * first + 0.005 * second, T_INJECT)[1] == pytest.approx(5e-6, abs=2e-9)
    assert records.undershoot(t, pulse + 0.005 * first + 0.003 * second, T_INJECT)[1] == pytest.approx(2e-6, abs=2e-9)


def test_undershoot_none_and_polarity():
    t = time_axis()
    v = BASE + crrc(t, T_INJECT, 0.1)
    assert records.undershoot(t, v, T_INJECT) == (0.0, None)
    assert records.undershoot(t, 2 * BASE - v, T_INJECT, polarity=1) == (0.0, None)
    size, _ = records.undershoot(t, v, T_INJECT, polarity=1)
    assert size == pytest.approx(0.1, rel=1e-4)


def test_values_at_interpolates_and_refuses_outside():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 10.0, 30.0])
    assert np.allclose(records.values_at(t, v, [0.5, 1.5]), [5.0, 20.0])
    with pytest.raises(MeasureError):
        records.values_at(t, v, [2.5])


# ----------------------------------------------------------------------------
# Waveform tables
# ----------------------------------------------------------------------------

def model_table(path, t_inject):
    t = time_axis()
    drive = np.where(t <= t_inject, 0.0, -1.0 + np.exp(-(t - t_inject) / 50e-9))
    out = BASE + crrc(t, t_inject, 0.1)
    write_table(path, {"time": t, "out": out, "drive": drive, "csaout": 0.9 + 0 * t, "shout": 1.1 + 0 * t})


def test_waveform_reads_peak_and_baseline(tmp_path):
    path = str(tmp_path / "pulse.txt")
    model_table(path, T_INJECT)
    wave = records.Waveform(path, T_INJECT)
    amplitude, peaking = wave.peak()
    assert amplitude == pytest.approx(0.1, rel=1e-4)
    assert peaking == pytest.approx(TAU, abs=1.1e-9)
    assert wave.baseline() == pytest.approx(BASE)


def test_waveform_refuses_late_injection_and_missing_column(tmp_path):
    path = str(tmp_path / "pulse.txt")
    model_table(path, 400e-9)
    with pytest.raises(MeasureError):
        records.Waveform(path, T_INJECT)
    model_table(path, T_INJECT)
    with pytest.raises(MeasureError):
        records.Waveform(path, T_INJECT)["si"]


def test_waveform_refuses_garbled_table(tmp_path):
    path = tmp_path / "pulse.txt"
    path.write_text("time out drive\n0 0.65\n")
    with pytest.raises(MeasureError):
        records.Waveform(str(path), T_INJECT)


# ----------------------------------------------------------------------------
# Transistor deck
# ----------------------------------------------------------------------------

def test_single_pulse_deck_keeps_the_standard_deck():
    deck = records.pulse_deck("h.spice", "c.spice", 20, leakage=5e-9, stop=40.2e-6)
    standard = records.model.PULSE_DECK.format(header="h.spice", netlist="c.spice", charge=20,
                                               supply=records.model.SUPPLY.format(**records.model.BIAS))
    assert ".param ileak=5e-09 " in deck
    assert "tran 1n 40200.0n" in deck
    assert deck.replace(".param ileak=5e-09 ", ".param ileak=0 ").replace(
        "tran 1n 40200.0n", "tran 1n 3u") == standard


def test_train_deck_chains_one_source_pair_per_pulse():
    deck = records.pulse_deck("h.spice", "c.spice", 5, pulses=3, period=1e-6, stop=3.2e-6)
    lines = deck.split("\n")
    rise = [line for line in lines if line.startswith("Vrise")]
    decay = [line for line in lines if line.startswith("Vdecay")]
    assert len(rise) == 3 and len(decay) == 3
    assert [line.split()[1:3] for line in rise] == [["drive", "rise0"], ["train1", "rise1"], ["train2", "rise2"]]
    assert [line.split()[1:3] for line in decay] == [["rise0", "train1"], ["rise1", "train2"], ["rise2", "0"]]
    for k, (up, down) in enumerate(zip(rise, decay)):
        delay = f" {200 + 1000 * k:.3f}n "
        assert delay in up and delay in down
        assert "2n" in up and "50n" in down
    assert " 200n " not in deck


def test_deck_refuses_an_unknown_standard_deck(monkeypatch):
    monkeypatch.setattr(records.model, "PULSE_DECK", records.model.PULSE_DECK.replace("tran 1n 3u", "tran 1n 5u"))
    with pytest.raises(MeasureError):
        records.pulse_deck("h.spice", "c.spice", 5)
    with pytest.raises(MeasureError):
        records.pulse_deck("h.spice", "c.spice", 5, pulses=0)


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def test_document_keeps_other_sections(tmp_path):
    path = str(tmp_path / "records.md")
    lock = str(tmp_path / "lock")
    records.write_document(path, {1: "## 1. Linearity\n\nlinearity one\n"}, lock)
    records.write_document(path, {3: "## 3. Pile-up\n\npile-up one\n"}, lock)
    text = open(path).read()
    assert text.startswith(records.PREAMBLE)
    assert "linearity one" in text and "pile-up one" in text
    assert "## 2. Leakage\n\nNot run yet." in text
    records.write_document(path, {1: "## 1. Linearity\n\nlinearity two\n"}, lock)
    text = open(path).read()
    assert "linearity two" in text and "linearity one" not in text and "pile-up one" in text
    assert text.index("## 1.") < text.index("## 2.") < text.index("## 3.") < text.index("## 4.")


def test_document_refuses_a_file_without_sections(tmp_path):
    path = tmp_path / "records.md"
    path.write_text("# pisfe model records\n\nno sections here\n")
    with pytest.raises(MeasureError):
        records.write_document(str(path), {1: "## 1. Linearity\n\nfirst\n"}, str(tmp_path / "lock"))


def test_table_aligns_columns():
    text = records.table(["Rate", "Error (%)"], [["10 kHz", "+0.00"], ["5 MHz", "+89.95"]])
    lines = text.split("\n")
    assert len({len(line) for line in lines}) == 1
    assert lines[1].startswith("|---")
