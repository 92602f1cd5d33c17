#!/usr/bin/env python3
# ============================================================================
# records.py    linearity, leakage, pile-up and tail records of the model
# ============================================================================

import argparse
import fcntl
import math
import os
import re
import sys
import time
import traceback

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

FOLDER = os.path.join(ROOT, "build", "records")
DOCUMENT = os.path.join(ROOT, "doc", "model_records.md")

START = 200e-9
STEP = 0.5e-9
POLARITY = -1
TIME_EPSILON = 1e-15

LINEARITY_CHARGES_FC = (0.1, 0.2, 0.5, 1, 2, 3, 5, 7, 10, 15, 20)
FIT_RANGE_FC = (0.5, 10)
NONLINEARITY_LIMIT_PCT = 2.0
CHECK_CHARGE_FC = 20
REFERENCE_CHARGE_FC = 5

LEAKAGES_NA = (0, 0.5, 1, 2, 3, 4, 5)
SHIFT_LEAKAGE_NA = 1
SHIFT_LIMIT_MV = 15.0

PILEUP_CHARGE_FC = 5
PILEUP_RATES_HZ = (10e3, 20e3, 50e3, 100e3, 200e3, 500e3, 1e6, 2e6, 5e6)
PILEUP_PULSES = 20
PILEUP_ROWS = 200000
PILEUP_LIMITS_PCT = (1.0, 5.0)
PILEUP_CHECK_RATE_HZ = 1e6
PILEUP_CHECK_PULSES = 10

REPLICA_NOTE_PCT = 0.5

TAIL_CHARGES_FC = (30, 50)
TAIL_REFERENCE_FC = 10
TAIL_WINDOW = 40e-6
TAIL_FRACTION = 0.01
TAIL_OUT_MV = 1.0
TAIL_CSAOUT_MV = 10.0
TAIL_TIMES_US = (0.5, 1, 1.5, 2, 3, 5, 10, 20, 30)

MODEL_SOURCE = "the model at tt with the parameters fitted on the extracted core"
TRANSISTOR_SOURCE = "the transistors at tt with the extracted core (shaper and buffer on the schematic)"


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def read_parameters(path):
    """Model parameter file as {name: value}."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    parameters = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 2:
                raise MeasureError(f"{path} line {number}: not 'name value'")
            try:
                value = float(words[1])
            except ValueError:
                raise MeasureError(f"{path} line {number}: unparsed value {words[1]!r}") from None
            if not math.isfinite(value) or words[0] in parameters:
                raise MeasureError(f"{path} line {number}: bad or repeated {words[0]}")
            parameters[words[0]] = value
    if not parameters:
        raise MeasureError(f"{path}: no parameters")
    return parameters


def line_deviations(charges, amplitudes, fit_range):
    """Line fitted over fit_range, then the deviation of every point from it
    in percent of the fitted amplitude at the largest charge in the range.
    Returns slope, intercept, deviations and the worst deviation in range."""
    q = np.asarray(charges, dtype=float)
    a = np.asarray(amplitudes, dtype=float)
    if len(q) != len(a) or not np.all(np.isfinite(a)):
        raise MeasureError("charges and amplitudes do not pair up")
    inside = (q >= fit_range[0]) & (q <= fit_range[1])
    slope, intercept, inl = measure.line_fit(q[inside], a[inside])
    full_scale = slope * q[inside].max() + intercept
    deviations = (a - (slope * q + intercept)) / full_scale * 100.0
    return slope, intercept, deviations, inl


def train_amplitudes(t, v, starts, period, polarity=POLARITY):
    """Each pulse of a train, searched from its injection to the next one:
    its peak against the baseline before the train, its peak against the
    level just before its injection, and that level less the baseline."""
    starts = np.asarray(starts, dtype=float)
    if len(starts) == 0 or np.any(np.diff(starts) <= 0) or period <= 0:
        raise MeasureError("pulse starts must rise and the period be positive")
    if starts[-1] + period > t[-1] + 0.5 * (t[-1] - t[-2]):
        raise MeasureError("waveform ends before the last pulse window")
    base = measure.baseline(t, v, starts[0])
    against_base, against_local, shifts = [], [], []
    for start in starts:
        window = (t >= start) & (t < start + period)
        before = np.nonzero(t <= start + TIME_EPSILON)[0]
        if np.count_nonzero(window) < 2 or len(before) == 0:
            raise MeasureError(f"too few samples for the pulse at {start * 1e6:.3f} us")
        shift = v[before[-1]] - base
        peak = float(np.max(polarity * (v[window] - base)))
        if peak - polarity * shift <= 0:
            raise MeasureError(f"no pulse at {start * 1e6:.3f} us")
        against_base.append(peak)
        against_local.append(peak - polarity * shift)
        shifts.append(shift)
    return np.array(against_base), np.array(against_local), np.array(shifts)


def spread_summary(amplitudes, reference):
    """Mean, standard deviation and the deviation from reference of the
    pulse that strays furthest, the last in percent with its sign."""
    a = np.asarray(amplitudes, dtype=float)
    if len(a) == 0 or reference <= 0 or not np.all(np.isfinite(a)):
        raise MeasureError("no amplitudes or no positive reference")
    errors = (a / reference - 1.0) * 100.0
    worst = errors[int(np.argmax(np.abs(errors)))]
    return float(np.mean(a)), float(np.std(a)), float(worst)


def first_crossing(rates, errors, limit):
    """Rate at which |error| first passes limit, interpolated on a log rate
    scale, or None when it never does. It must be inside at the first rate."""
    r = np.asarray(rates, dtype=float)
    e = np.abs(np.asarray(errors, dtype=float))
    if len(r) < 2 or len(r) != len(e) or np.any(r <= 0) or np.any(np.diff(r) <= 0):
        raise MeasureError("rates must be positive, rise and pair up with the errors")
    if not np.all(np.isfinite(e)):
        raise MeasureError("non-finite error")
    if e[0] > limit:
        raise MeasureError(f"error is past {limit:g} % already at the lowest rate")
    passed = np.nonzero(e > limit)[0]
    if len(passed) == 0:
        return None
    k = passed[0]
    share = (limit - e[k - 1]) / (e[k] - e[k - 1])
    return float(math.exp(math.log(r[k - 1]) + share * (math.log(r[k]) - math.log(r[k - 1]))))


def settle_after(t, v, t_from, level, tolerance):
    """Time from t_from until v stays within level +- tolerance, or None
    when it is still outside at the end of the waveform."""
    after = t >= t_from
    if np.count_nonzero(after) < 2:
        raise MeasureError("no samples after the start of the settling window")
    if abs(v[-1] - level) > tolerance:
        return None
    t_after = t[after]
    settled = measure.settle_time(t_after, v[after], level, tolerance)
    return settled + float(t_after[0] - t_from) if settled > 0 else 0.0


def undershoot(t, v, t_inject, polarity=POLARITY):
    """Largest excursion against the pulse polarity after the pulse peak,
    with its time after injection; zero when there is none."""
    base = measure.baseline(t, v, t_inject)
    _, peaking = measure.pulse_peak(t, v, t_inject)
    later = t > t_inject + peaking
    if not np.any(later):
        raise MeasureError("no samples after the peak")
    excursion = -polarity * (v[later] - base)
    index = int(np.argmax(excursion))
    if excursion[index] <= 0:
        return 0.0, None
    return float(excursion[index]), float(t[later][index] - t_inject)


def values_at(t, v, times):
    times = np.asarray(times, dtype=float)
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise MeasureError("asked for a value outside the waveform")
    return np.interp(times, t, v)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def replace_once(text, old, new):
    if text.count(old) != 1:
        raise MeasureError(f"pulse deck holds {text.count(old)} copies of {old.strip()!r}, not one")
    return text.replace(old, new)


def pulse_deck(header, netlist, charge, leakage=0.0, pulses=1, period=1e-6, stop=3e-6):
    """The standard pulse deck of benches/model.py with its leakage, its stop
    time and, for a train, one pair of test-charge sources per pulse."""
    if pulses < 1 or period <= 0 or stop <= START:
        raise MeasureError("bad pulse train for the transistors")
    supply = replace_once(model.SUPPLY.format(**model.BIAS), "ileak=0 ", f"ileak={leakage:g} ")
    deck = model.PULSE_DECK.format(header=header, netlist=netlist, supply=supply, charge=charge)
    deck = replace_once(deck, "tran 1n 3u", f"tran 1n {stop * 1e9:.1f}n")
    if pulses == 1:
        return deck

    lines = deck.split("\n")
    rise = [line for line in lines if line.startswith("Vrise ")]
    decay = [line for line in lines if line.startswith("Vdecay ")]
    if len(rise) != 1 or len(decay) != 1:
        raise MeasureError("pulse deck has no single Vrise and Vdecay")
    rise_source = replace_once(rise[0].split(None, 3)[3], " 200n ", " {delay} ")
    decay_source = replace_once(decay[0].split(None, 3)[3], " 200n ", " {delay} ")
    chain = []
    for k in range(pulses):
        delay = f"{(START + k * period) * 1e9:.3f}n"
        top = "drive" if k == 0 else f"train{k}"
        bottom = "0" if k == pulses - 1 else f"train{k + 1}"
        chain.append(f"Vrise{k}  {top} rise{k} " + rise_source.replace("{delay}", delay))
        chain.append(f"Vdecay{k} rise{k} {bottom} " + decay_source.replace("{delay}", delay))
    index = lines.index(decay[0])
    lines[index:index + 1] = []
    lines[lines.index(rise[0]):lines.index(rise[0]) + 1] = chain
    return "\n".join(lines)


class Runs:
    def __init__(self, folder):
        self.folder = folder
        self.parameter_file = os.path.join(folder, "model_params.txt")
        self.header = os.path.join(folder, "header.spice")
        self.netlist = os.path.join(folder, "cells.spice")
        self.binary = os.path.join(folder, "model_obj", "Vpisfe_drive")
        for path in (self.parameter_file, self.header, self.netlist, self.binary):
            if not os.path.isfile(path):
                raise MeasureError(f"{path}: missing")
        self.parameters = read_parameters(self.parameter_file)

    def model(self, name, charge, leakage=0.0, pulses=1, period=1e-6, length=3e-6, sample=1e-9):
        folder = os.path.join(self.folder, "model")
        os.makedirs(folder, exist_ok=True)
        dump = os.path.join(folder, f"{name}.txt")
        if os.path.exists(dump):
            os.remove(dump)
        model.run([self.binary, f"+pisfe_params={self.parameter_file}",
                   f"+charge_fc={charge:g}", f"+leak_na={leakage * 1e9:g}",
                   f"+pulses={pulses}", f"+period_ns={period * 1e9:.3f}",
                   f"+start_ns={START * 1e9:.3f}", f"+length_ns={length * 1e9:.3f}",
                   f"+sample_ns={sample * 1e9:.3f}", f"+dump={dump}"],
                  folder, f"{name}.log")
        return Waveform(dump, START)

    def transistors(self, name, charge, leakage=0.0, pulses=1, period=1e-6, stop=3e-6):
        folder = os.path.join(self.folder, "transistors", name)
        os.makedirs(folder, exist_ok=True)
        dump = os.path.join(folder, "pulse_transistors.txt")
        if os.path.exists(dump):
            os.remove(dump)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(model.SPICEINIT)
        model.ngspice(folder, "pulse.sp", pulse_deck(self.header, self.netlist, charge,
                                                     leakage, pulses, period, stop))
        return Waveform(dump, START)


class Waveform:
    """A pulse table with its injection time, checked against the schedule."""

    def __init__(self, path, start):
        table = measure.read_table(path)
        self.path = path
        self.t = table["scale"]
        self.t_inject = measure.injection_time(self.t, measure.column(table, "drive", path))
        if abs(self.t_inject - start) > 10e-9:
            raise MeasureError(f"{path}: charge injected at {self.t_inject * 1e9:.1f} ns, "
                               f"not {start * 1e9:.0f} ns")
        self.columns = table

    def __getitem__(self, name):
        return measure.column(self.columns, name, self.path)

    def peak(self, name="out"):
        return measure.pulse_peak(self.t, self[name], self.t_inject)

    def baseline(self, name="out"):
        return measure.baseline(self.t, self[name], self.t_inject)


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

def table(heads, rows):
    cells = [list(heads)] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[k]) for row in cells) for k in range(len(heads))]
    lines = ["| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |"
             for row in cells]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(lines)


def microseconds(value, window):
    if value is None:
        return f"beyond {window * 1e6:.0f}"
    return f"{value * 1e6:.2f}"


def rate_label(rate):
    return f"{rate / 1e6:g} MHz" if rate >= 1e6 else f"{rate / 1e3:g} kHz"


def rate_name(rate):
    return rate_label(rate).replace(" ", "")


def volts(value):
    return f"{value * 1e3:.2f} mV" if abs(value) < 0.1 else f"{value:.3f} V"


def percent_change(new, old):
    return f"{(new / old - 1) * 100:+.2f}"


class Section:
    def __init__(self, number, title):
        self.number = number
        self.title = title
        self.parts = []
        self.failures = []

    def say(self, text):
        self.parts.append(" ".join(text.split()))

    def table(self, introduction, heads, rows):
        self.parts.append(" ".join(introduction.split()) + "\n\n" + table(heads, rows))

    def fail(self, what, error):
        self.failures.append(f"{what}: {error}")
        self.say(f"**Failed.** {what} did not complete: {error}")

    def text(self, command):
        return "\n\n".join([f"## {self.number}. {self.title}", f"Made by `{command}`."] + self.parts) + "\n"


def replica_note(parameters):
    n_dc, n_ac = parameters["n_replica_dc"], parameters["n_replica_ac"]
    return (f"The model weights the charge that MF carries by n_replica_dc ({n_dc:.2f}) and the "
            f"charge that CF carries by n_replica_ac ({n_ac:.2f}), so its gain moves by up to "
            f"{(n_dc / n_ac - 1) * 100:+.1f} % as the share of MF grows.")


# ----------------------------------------------------------------------------
# 1. Linearity
# ----------------------------------------------------------------------------

def record_linearity(runs, section):
    parameters = runs.parameters
    amplitudes, peakings, out_lowest, shout_lowest = [], [], [], []
    for charge in LINEARITY_CHARGES_FC:
        wave = runs.model(f"linearity_{charge:g}fc", charge)
        amplitude, peaking = wave.peak()
        amplitudes.append(amplitude)
        peakings.append(peaking)
        out_lowest.append(float(np.min(wave["out"])))
        shout_lowest.append(float(np.min(wave["shout"])))
    slope, intercept, deviations, inl = line_deviations(
        LINEARITY_CHARGES_FC, np.array(amplitudes) * 1e3, FIT_RANGE_FC)

    low, high = FIT_RANGE_FC
    section.say(f"""
        The test charge was swept from {LINEARITY_CHARGES_FC[0]:g} to {LINEARITY_CHARGES_FC[-1]:g} fC
        with one standard pulse at each charge and no leakage. The gain is the slope of a straight
        line fitted to the OUT peaks from {low:g} to {high:g} fC. Each deviation is the distance of
        a peak from that line in percent of the line's {high:g} fC amplitude.""")
    rows = []
    for k, charge in enumerate(LINEARITY_CHARGES_FC):
        outside = "" if low <= charge <= high else " (outside the fit)"
        rows.append([f"{charge:g}", f"{amplitudes[k] * 1e3:.2f}", f"{peakings[k] * 1e9:.1f}",
                     f"{deviations[k]:+.3f}{outside}", f"{out_lowest[k]:.3f}", f"{shout_lowest[k]:.3f}"])
    section.table(f"The table below comes from {MODEL_SOURCE}.",
                  ["Charge (fC)", "OUT peak (mV)", "Peaking (ns)", "Deviation (%)",
                   "OUT lowest (V)", "SHOUT lowest (V)"], rows)

    index = LINEARITY_CHARGES_FC.index(CHECK_CHARGE_FC)
    verdict = "meets" if inl <= NONLINEARITY_LIMIT_PCT else "does not meet"
    if out_lowest[index] <= parameters["out_low"] + 1e-3:
        beyond = f"At {CHECK_CHARGE_FC} fC OUT reaches the model's floor, so the peak is clipped."
    elif shout_lowest[index] <= parameters["shout_low"] + 1e-3:
        beyond = f"At {CHECK_CHARGE_FC} fC SHOUT reaches the model's lower limit, so the peak is clipped."
    else:
        beyond = (f"Up to {CHECK_CHARGE_FC} fC OUT stays above the model's floor "
                  f"({volts(parameters['out_low'])}) and SHOUT above its lower limit "
                  f"({volts(parameters['shout_low'])}), so no clamp acts. The model knows no "
                  f"other limit of the follower, whose sink leaves saturation as OUT nears 0.2 V.")
    section.say(f"""
        The gain is {slope:.3f} mV/fC with an intercept of {intercept:+.3f} mV. The worst deviation
        from {low:g} to {high:g} fC is {inl:.3f} %, so the model {verdict} the nonlinearity limit
        of {NONLINEARITY_LIMIT_PCT:g} %. The deviation is {deviations[0]:+.3f} % at
        {LINEARITY_CHARGES_FC[0]:g} fC and {deviations[index]:+.3f} % at {CHECK_CHARGE_FC} fC.
        {beyond}""")

    try:
        reference = runs.transistors(f"linearity_{REFERENCE_CHARGE_FC}fc", REFERENCE_CHARGE_FC)
        check = runs.transistors(f"linearity_{CHECK_CHARGE_FC}fc", CHECK_CHARGE_FC)
        reference_amplitude, _ = reference.peak()
        amplitude, peaking = check.peak()
    except MeasureError as error:
        section.fail("The transistor check", error)
        return
    model_reference = amplitudes[LINEARITY_CHARGES_FC.index(REFERENCE_CHARGE_FC)]
    scale = CHECK_CHARGE_FC / REFERENCE_CHARGE_FC
    rows = [
        [f"OUT peak at {CHECK_CHARGE_FC} fC (mV)", f"{amplitudes[index] * 1e3:.2f}", f"{amplitude * 1e3:.2f}"],
        [f"Peaking at {CHECK_CHARGE_FC} fC (ns)", f"{peakings[index] * 1e9:.1f}", f"{peaking * 1e9:.1f}"],
        [f"OUT lowest at {CHECK_CHARGE_FC} fC (V)", f"{out_lowest[index]:.3f}", f"{float(np.min(check['out'])):.3f}"],
        [f"OUT peak at {REFERENCE_CHARGE_FC} fC (mV)", f"{model_reference * 1e3:.2f}",
         f"{reference_amplitude * 1e3:.2f}"],
        [f"{CHECK_CHARGE_FC} fC peak against {scale:g} times the {REFERENCE_CHARGE_FC} fC peak (%)",
         percent_change(amplitudes[index], scale * model_reference),
         percent_change(amplitude, scale * reference_amplitude)],
    ]
    section.table(f"""
        The transistor check runs the {CHECK_CHARGE_FC} fC pulse, with the {REFERENCE_CHARGE_FC} fC
        pulse as its reference, on {TRANSISTOR_SOURCE}. The table below gives both sources.""",
                  ["Figure", "Model", "Transistors"], rows)
    line = slope * CHECK_CHARGE_FC + intercept
    section.say(f"""
        The transistors' {CHECK_CHARGE_FC} fC peak lies {percent_change(amplitude * 1e3, line)} %
        from the model's fitted line and {percent_change(amplitude, amplitudes[index])} % from the
        model's own {CHECK_CHARGE_FC} fC peak.""")
    compression = (amplitudes[index] / (scale * model_reference) - amplitude / (scale * reference_amplitude)) * 100
    if abs(compression) > REPLICA_NOTE_PCT:
        section.say(f"""
            The two sources differ in how the peak grows with the charge. {replica_note(parameters)}
            A large pulse lifts CSAOUT further up the exponential law of MF, so MF carries a larger
            share of it within the shaping time.""")


# ----------------------------------------------------------------------------
# 2. Leakage
# ----------------------------------------------------------------------------

def record_leakage(runs, section):
    parameters = runs.parameters
    rows, waves = [], {}
    for leakage in LEAKAGES_NA:
        wave = runs.model(f"leakage_{leakage:g}na", REFERENCE_CHARGE_FC, leakage * 1e-9)
        waves[leakage] = wave
        amplitude, peaking = wave.peak()
        shift = wave.baseline() - waves[LEAKAGES_NA[0]].baseline()
        rows.append([f"{leakage:g}", f"{amplitude * 1e3 / REFERENCE_CHARGE_FC:.3f}", f"{peaking * 1e9:.1f}",
                     f"{wave.baseline():.4f}", f"{shift * 1e3:+.2f}"])
    section.say(f"""
        The detector leakage was stepped from {LEAKAGES_NA[0]:g} to {LEAKAGES_NA[-1]:g} nA with one
        {REFERENCE_CHARGE_FC} fC standard pulse at each step. The gain is the OUT peak over the
        charge, and the shift is the OUT baseline against its level without leakage. The model's
        feedback law was fitted on the core from 0 to {model.LAW_LEAKAGE_MAX * 1e9:g} nA.""")
    section.table(f"The table below comes from {MODEL_SOURCE}.",
                  ["Leakage (nA)", "Gain (mV/fC)", "Peaking (ns)", "OUT baseline (V)", "Shift (mV)"], rows)

    quiet, top = waves[LEAKAGES_NA[0]], LEAKAGES_NA[-1]
    shift = abs(waves[SHIFT_LEAKAGE_NA].baseline() - quiet.baseline()) * 1e3
    verdict = "meets" if shift <= SHIFT_LIMIT_MV else "does not meet"
    section.say(f"""
        From 0 to {SHIFT_LEAKAGE_NA:g} nA the baseline moves by {shift:.2f} mV, so the model
        {verdict} the stretch limit of {SHIFT_LIMIT_MV:g} mV. At {top:g} nA it has moved by
        {(waves[top].baseline() - quiet.baseline()) * 1e3:+.2f} mV and the gain by
        {percent_change(waves[top].peak()[0], quiet.peak()[0])} %.""")

    try:
        transistors = {leakage: runs.transistors(f"leakage_{leakage:g}na", REFERENCE_CHARGE_FC, leakage * 1e-9)
                       for leakage in (LEAKAGES_NA[0], top)}
        rows = []
        for leakage in (LEAKAGES_NA[0], top):
            rows.append([f"OUT baseline at {leakage:g} nA (V)", f"{waves[leakage].baseline():.4f}",
                         f"{transistors[leakage].baseline():.4f}"])
            rows.append([f"{REFERENCE_CHARGE_FC} fC peak at {leakage:g} nA (mV)",
                         f"{waves[leakage].peak()[0] * 1e3:.2f}", f"{transistors[leakage].peak()[0] * 1e3:.2f}"])
        changes = []
        for source in (waves, transistors):
            changes.append(((source[top].baseline() - source[LEAKAGES_NA[0]].baseline()) * 1e3,
                            percent_change(source[top].peak()[0], source[LEAKAGES_NA[0]].peak()[0])))
    except MeasureError as error:
        section.fail("The transistor check", error)
        return
    rows.append([f"Baseline shift 0 to {top:g} nA (mV)", f"{changes[0][0]:+.2f}", f"{changes[1][0]:+.2f}"])
    rows.append([f"Peak change 0 to {top:g} nA (%)", changes[0][1], changes[1][1]])
    section.table(f"""
        The transistor check runs the {REFERENCE_CHARGE_FC} fC pulse at 0 and {top:g} nA on
        {TRANSISTOR_SOURCE}. The table below gives both sources.""",
                  ["Figure", "Model", "Transistors"], rows)
    if abs(float(changes[0][1]) - float(changes[1][1])) > REPLICA_NOTE_PCT:
        section.say(f"""
            The two sources differ in how the peak moves with leakage. {replica_note(parameters)}
            Leakage lowers the resistance of MF, so MF carries a larger share of the pulse within
            the shaping time.""")


# ----------------------------------------------------------------------------
# 3. Pile-up
# ----------------------------------------------------------------------------

def train_figures(wave, pulses, period):
    starts = START + period * np.arange(pulses)
    against_base, against_local, shifts = train_amplitudes(wave.t, wave["out"], starts, period)
    reference = against_base[0]
    return (spread_summary(against_base, reference), spread_summary(against_local, reference),
            float(shifts[-1]))


def record_pileup(runs, section):
    rows, errors = [], ([], [])
    for rate in PILEUP_RATES_HZ:
        period = 1.0 / rate
        length = START + PILEUP_PULSES * period
        # Slow trains are sampled more coarsely to bound the table. The sample
        # divides the period, so every pulse is sampled at the same phase.
        sample = max(1e-9, STEP * round(length / PILEUP_ROWS / STEP))
        if abs(period / sample - round(period / sample)) > 1e-6:
            raise MeasureError(f"sample of {sample * 1e9:g} ns does not divide the period")
        wave = runs.model(f"pileup_{rate_name(rate)}", PILEUP_CHARGE_FC, pulses=PILEUP_PULSES,
                          period=period, length=length, sample=sample)
        base, local, shift = train_figures(wave, PILEUP_PULSES, period)
        errors[0].append(base[2])
        errors[1].append(local[2])
        rows.append([rate_label(rate), f"{sample * 1e9:g}",
                     f"{base[0] * 1e3:.2f}", f"{base[1] * 1e3:.3f}", f"{base[2]:+.2f}",
                     f"{local[0] * 1e3:.2f}", f"{local[1] * 1e3:.3f}", f"{local[2]:+.2f}",
                     f"{shift * 1e3:+.2f}"])
    section.say(f"""
        Trains of {PILEUP_PULSES} standard {PILEUP_CHARGE_FC} fC pulses were run at rising rates.
        Each pulse is measured from its injection to the next one, once against the OUT baseline
        before the train and once against the OUT level just before its own injection (the local
        level). The error is the deviation of the pulse that strays furthest from the first pulse
        of its train, which sees nothing before it. The baseline shift is the OUT level just
        before the last pulse against the baseline before the train. Slow trains are sampled
        more coarsely, which lowers every peak of such a train alike by a few hundredths of a
        percent.""")
    section.table(f"The table below comes from {MODEL_SOURCE}.",
                  ["Rate", "Sample (ns)", "Mean against baseline (mV)", "Std (mV)", "Error (%)",
                   "Mean against local level (mV)", "Std (mV)", "Error (%)", "Baseline shift (mV)"], rows)

    rows = []
    for name, values in (("OUT baseline before the train", errors[0]), ("local level", errors[1])):
        row = [name]
        for limit in PILEUP_LIMITS_PCT:
            crossing = first_crossing(PILEUP_RATES_HZ, values, limit)
            row.append(f"not up to {rate_label(PILEUP_RATES_HZ[-1])}" if crossing is None
                       else rate_label(float(f"{crossing:.3g}")))
        rows.append(row)
    section.table("""
        The rates at which the error first passes each limit are given below, interpolated on a
        logarithmic rate scale between the rates run.""",
                  ["Measured against"] + [f"Error passes {limit:g} % near" for limit in PILEUP_LIMITS_PCT],
                  rows)
    section.say(f"""
        Note that the mean input current of a train is the charge times the rate
        ({PILEUP_CHARGE_FC * 1e-15 * 1e6 * 1e9:g} nA at 1 MHz). Above
        {model.LAW_LEAKAGE_MAX * 1e9:g} nA, reached at
        {rate_label(round(model.LAW_LEAKAGE_MAX / (PILEUP_CHARGE_FC * 1e-15)))}, it leaves the range in
        which the model's feedback law was fitted.""")

    rate = PILEUP_CHECK_RATE_HZ
    period = 1.0 / rate
    stop = START + PILEUP_CHECK_PULSES * period
    wave = runs.model(f"pileup_check_{rate_name(rate)}", PILEUP_CHARGE_FC,
                      pulses=PILEUP_CHECK_PULSES, period=period, length=stop)
    figures = [train_figures(wave, PILEUP_CHECK_PULSES, period)]
    try:
        transistors = runs.transistors(f"pileup_{rate_name(rate)}", PILEUP_CHARGE_FC,
                                       pulses=PILEUP_CHECK_PULSES, period=period, stop=stop)
        figures.append(train_figures(transistors, PILEUP_CHECK_PULSES, period))
    except MeasureError as error:
        section.fail("The transistor check", error)
        return
    rows = []
    for label, k in (("against baseline", 0), ("against local level", 1)):
        rows.append([f"Mean {label} (mV)"] + [f"{source[k][0] * 1e3:.2f}" for source in figures])
        rows.append([f"Std {label} (mV)"] + [f"{source[k][1] * 1e3:.3f}" for source in figures])
        rows.append([f"Error {label} (%)"] + [f"{source[k][2]:+.2f}" for source in figures])
    rows.append(["Baseline shift (mV)"] + [f"{source[2] * 1e3:+.2f}" for source in figures])
    section.table(f"""
        The transistor check runs a train of {PILEUP_CHECK_PULSES} pulses at {rate_label(rate)} on
        {TRANSISTOR_SOURCE}, and the model runs the same train. The table below gives both
        sources.""", ["Figure", "Model", "Transistors"], rows)


# ----------------------------------------------------------------------------
# 4. Tail after overloads
# ----------------------------------------------------------------------------

def tail_figures(wave, reference):
    t, out, csaout = wave.t, wave["out"], wave["csaout"]
    base = wave.baseline()
    amplitude, peaking = wave.peak()
    csaout_base = wave.baseline("csaout")
    csaout_peak, csaout_peaking = wave.peak("csaout")
    moments = wave.t_inject + np.array(TAIL_TIMES_US) * 1e-6
    return {
        "amplitude": amplitude,
        "peaking": peaking,
        "lowest": float(np.min(out)),
        "shout_lowest": float(np.min(wave["shout"])),
        "half": settle_after(t, out, wave.t_inject, base, 0.5 * amplitude),
        "fraction": settle_after(t, out, wave.t_inject, base, TAIL_FRACTION * reference),
        "millivolt": settle_after(t, out, wave.t_inject, base, TAIL_OUT_MV * 1e-3),
        "undershoot": undershoot(t, out, wave.t_inject),
        "csaout_peak": csaout_peak,
        "csaout_peaking": csaout_peaking,
        "csaout_return": settle_after(t, csaout, wave.t_inject, csaout_base, TAIL_CSAOUT_MV * 1e-3),
        "csaout_end": float(csaout[-1] - csaout_base),
        "out_at": values_at(t, out, moments) - base,
        "csaout_at": values_at(t, csaout, moments) - csaout_base,
    }


def undershoot_text(value):
    size, when = value
    return "none" if when is None else f"{size * 1e3:.3f} at {when * 1e6:.2f} us"


def tail_rows(results, sources):
    def row(label, key, form):
        return [label] + [form(results[charge][source][key]) for charge in TAIL_CHARGES_FC for source in sources]

    window = TAIL_WINDOW
    return [
        row("OUT peak (mV)", "amplitude", lambda v: f"{v * 1e3:.1f}"),
        row("OUT lowest (V)", "lowest", lambda v: f"{v:.4f}"),
        row("OUT lowest first reached (ns)", "peaking", lambda v: f"{v * 1e9:.0f}"),
        row("SHOUT lowest (V)", "shout_lowest", lambda v: f"{v:.3f}"),
        row("OUT back within half its peak (us)", "half", lambda v: microseconds(v, window)),
        row(f"OUT back within {TAIL_FRACTION * 100:g} % of the {TAIL_REFERENCE_FC} fC peak (us)",
            "fraction", lambda v: microseconds(v, window)),
        row(f"OUT back within {TAIL_OUT_MV:g} mV (us)", "millivolt", lambda v: microseconds(v, window)),
        row("Undershoot (mV)", "undershoot", undershoot_text),
        row("CSAOUT peak (mV)", "csaout_peak", lambda v: f"{v * 1e3:.1f}"),
        row("CSAOUT peak time (ns)", "csaout_peaking", lambda v: f"{v * 1e9:.0f}"),
        row(f"CSAOUT back within {TAIL_CSAOUT_MV:g} mV (us)", "csaout_return", lambda v: microseconds(v, window)),
        row(f"CSAOUT left at {window * 1e6:.0f} us (mV)", "csaout_end", lambda v: f"{v * 1e3:.2f}"),
    ]


def waveform_rows(results, sources, key, digits):
    rows = []
    for k, moment in enumerate(TAIL_TIMES_US):
        rows.append([f"{moment:g}"] + [f"{results[charge][source][key][k] * 1e3:+.{digits}f}"
                                       for charge in TAIL_CHARGES_FC for source in sources])
    return rows


def record_tail(runs, section):
    parameters = runs.parameters
    length = START + TAIL_WINDOW
    reference = runs.model("tail_reference", TAIL_REFERENCE_FC).peak()[0]
    results = {charge: {"model": tail_figures(runs.model(f"tail_{charge}fc", charge, length=length), reference)}
               for charge in TAIL_CHARGES_FC}
    reach = (parameters["out_idle"] - parameters["out_low"]) / reference * TAIL_REFERENCE_FC
    section.say(f"""
        Pulses of {' and '.join(str(q) for q in TAIL_CHARGES_FC)} fC overload the channel, whose OUT
        would reach the model's floor near {reach:.0f} fC at the model's gain. Each pulse is
        followed for {TAIL_WINDOW * 1e6:.0f} us, and every time runs from the injection. OUT must
        come back within {TAIL_FRACTION * 100:g} % of the {TAIL_REFERENCE_FC} fC peak of the same
        source ({reference * TAIL_FRACTION * 1e3:.2f} mV on the model) and within {TAIL_OUT_MV:g} mV
        of its baseline. The undershoot is the largest excursion of OUT above its baseline after
        the peak. CSAOUT rises with the charge, and its return is taken within {TAIL_CSAOUT_MV:g} mV
        of its idle level. The model clamps SHOUT between {volts(parameters['shout_low'])} and
        {volts(parameters['shout_high'])}, resetting its slope, and holds OUT above
        {volts(parameters['out_low'])}. It has no other saturation.""")

    error = None
    try:
        transistor_reference = runs.transistors("tail_reference", TAIL_REFERENCE_FC).peak()[0]
        for charge in TAIL_CHARGES_FC:
            wave = runs.transistors(f"tail_{charge}fc", charge, stop=length)
            results[charge]["transistors"] = tail_figures(wave, transistor_reference)
    except MeasureError as failure:
        error = failure
    sources = ["model"] if error else ["model", "transistors"]
    heads = [f"{charge} fC, {source}" for charge in TAIL_CHARGES_FC for source in sources]
    provenance = MODEL_SOURCE if error else f"{MODEL_SOURCE}, and from {TRANSISTOR_SOURCE}"
    section.table(f"The figures below come from {provenance}.", ["Figure"] + heads, tail_rows(results, sources))
    if error:
        section.fail("The transistor check", error)
    section.table("The OUT waveform after the pulse, against its baseline, is given below in mV.",
                  ["Time after injection (us)"] + heads, waveform_rows(results, sources, "out_at", 3))
    section.table("The CSAOUT waveform against its idle level is given below in mV.",
                  ["Time after injection (us)"] + heads, waveform_rows(results, sources, "csaout_at", 2))
    if error:
        return

    early = TAIL_TIMES_US.index(0.5)
    for charge in TAIL_CHARGES_FC:
        ours, theirs = results[charge]["model"], results[charge]["transistors"]
        clamped = ours["shout_lowest"] <= parameters["shout_low"] + 1e-3
        section.say(f"""
            At {charge} fC the model's SHOUT {'reaches' if clamped else 'stays above'} its lower
            limit, falling to {volts(ours['shout_lowest'])} against {volts(theirs['shout_lowest'])}
            on the transistors. The model's OUT falls to {volts(ours['lowest'])} against
            {volts(theirs['lowest'])} and first gets there after
            {ours['peaking'] * 1e9:.0f} ns against {theirs['peaking'] * 1e9:.0f} ns. It is back within
            half its peak after {microseconds(ours['half'], TAIL_WINDOW)} us against
            {microseconds(theirs['half'], TAIL_WINDOW)} us, and {TAIL_TIMES_US[early]:g} us after the
            injection it stands {ours['out_at'][early] * 1e3:+.0f} mV from its baseline against
            {theirs['out_at'][early] * 1e3:+.0f} mV. It returns within {TAIL_OUT_MV:g} mV after
            {microseconds(ours['millivolt'], TAIL_WINDOW)} us against
            {microseconds(theirs['millivolt'], TAIL_WINDOW)} us. CSAOUT peaks at
            {ours['csaout_peak'] * 1e3:.0f} mV against {theirs['csaout_peak'] * 1e3:.0f} mV.""")


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

RECORDS = {
    "linearity": (1, "Linearity", record_linearity),
    "leakage": (2, "Leakage", record_leakage),
    "pileup": (3, "Pile-up", record_pileup),
    "tail": (4, "Tail after overloads", record_tail),
}

PREAMBLE = f"""# pisfe model records

This file is generated by `model/records.py`. `make records` remakes all of it, and
`make records-linearity`, `make records-leakage`, `make records-pileup` or
`make records-tail` remakes one section. Each section names the command that made it last.

The records run the real-number model of the channel (`model/pisfe_channel.sv` under
Verilator, driven by `model/pisfe_drive.sv`) with the parameters that `benches/model.py`
fits at tt on the extracted core. Every make target first runs
`signoff sim signoff/pisfe.toml model --corner tt` and takes the parameter file, the
model includes and the cells of that run. Each record ends with a transistor check on the
same cells and corner, built from the standard pulse deck of `benches/model.py`. The test
charge is the standard pulse (5 fF test capacitor, 2 ns rise and 50 ns decay, 1 pF
detector) injected at {START * 1e9:.0f} ns, and OUT falls with the charge. Every figure
names its source, the model or the transistors.
"""

SECTION_HEAD = re.compile(r"^## (\d+)\. ", re.MULTILINE)


def existing_sections(path):
    """Sections of the document as {number: text}; an absent file has none."""
    if not os.path.exists(path):
        return {}
    with open(path) as handle:
        text = handle.read()
    heads = list(SECTION_HEAD.finditer(text))
    if not heads:
        raise MeasureError(f"{path}: no numbered sections")
    sections = {}
    for k, head in enumerate(heads):
        end = heads[k + 1].start() if k + 1 < len(heads) else len(text)
        sections[int(head.group(1))] = text[head.start():end].rstrip() + "\n"
    return sections


def write_document(path, new_sections, lock_path):
    # Two record targets may run at once under make -j, so the document is
    # read, merged and replaced under a lock.
    with open(lock_path, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        sections = existing_sections(path)
        sections.update(new_sections)
        parts = [PREAMBLE]
        for name, (number, title, _) in RECORDS.items():
            parts.append(sections.get(number) or
                         f"## {number}. {title}\n\nNot run yet. `make records-{name}` makes it.\n")
        with open(path + ".new", "w") as handle:
            handle.write("\n".join(parts))
        os.replace(path + ".new", path)


def main(argv):
    parser = argparse.ArgumentParser(description="model records into doc/model_records.md")
    parser.add_argument("records", nargs="+", choices=list(RECORDS))
    parser.add_argument("--folder", default=FOLDER)
    parser.add_argument("--document", default=DOCUMENT)
    options = parser.parse_args(argv)
    names = list(dict.fromkeys(options.records))
    if set(names) == set(RECORDS):
        command = "make records"
    elif len(names) == 1:
        command = f"make records-{names[0]}"
    else:
        command = "python3 model/records.py " + " ".join(names)

    try:
        runs = Runs(options.folder)
    except MeasureError as error:
        print(f"records.py: {error}", file=sys.stderr)
        return 1

    failed = False
    sections = {}
    for name in names:
        number, title, record = RECORDS[name]
        section = Section(number, title)
        began = time.monotonic()
        try:
            record(runs, section)
        except (MeasureError, OSError) as error:
            section.fail("The record", error)
        except Exception as error:
            traceback.print_exc()
            section.fail("The record", f"{type(error).__name__}: {error}")
        sections[number] = section.text(command)
        for failure in section.failures:
            print(f"records.py {name}: {failure}", file=sys.stderr)
        failed = failed or bool(section.failures)
        print(f"records.py {name}: {'failed' if section.failures else 'done'} "
              f"in {time.monotonic() - began:.0f} s")

    write_document(options.document, sections, os.path.join(options.folder, "document.lock"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
