#!/usr/bin/env python3
# ============================================================================
# model.py    model parameters from the blocks, model against transistors
# ============================================================================

import math
import os
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCES = ("model/pisfe_params.sv", "model/pisfe_channel.sv", "model/pisfe_disc.sv",
                 "model/pisfe_pixel.sv", "model/pisfe_drive.sv")

BIAS = {"ifb": 2e-6, "ibcsa": 10e-6, "ibsh": 5e-6, "ibbuf": 2e-6}
STANDARD_CHARGE_FC = 5
SWEEP_CHARGES_FC = (0.5, 1, 2, 5, 10)
SWEEP_LEAKAGES_NA = (0, 1)
SWEEP_LENGTH_NS = 1600
LAW_LEAKAGE_MAX = 5e-9
N_UT_FLOOR = 10e-3
CSA_BAND_HZ = (1e5, 3e6)
SHAPER_BAND_HZ = (1e5, 3e6)
SHAPER_POLE_RANGE_S = (1e-11, 3e-8)
REPLICA_BAND_HZ = (1e5, 3e6)

DISC_BIAS = {"ithr": 1e-6, "ibdisc": 1e-6}
LOOP_BAND_HZ = (100, 3e3)
PREAMP_BAND_HZ = (3e5, 3e6)
OUT_RC = 3e3 * 0.5e-12
RAMP_RATE = 2e3
RAMP_DEPTH = 25e-3
DOWN_STEP = 8e-3
UP_STEP = 4e-3
CATCH_STEP = 35e-3
SLEW_WINDOW = 2e-6
CATCH_SPAN = 10e-9
MODEL_SEARCH_FC = (0.05, 2.0)
MODEL_RESOLUTION_FC = 0.001
TRANSISTOR_BRACKET_FC = 0.15
TRANSISTOR_HALVINGS = 5

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""

SUPPLY = """
.param ileak=0 ifb={ifb} ibcsa={ibcsa} ibsh={ibsh} ibbuf={ibbuf}

Vdd    vdd 0     {{vdd}}
Iibcsa vdd ibcsa {{ibcsa}}
Iifb   vdd ifb   {{ifb}}
Iibsh  vdd ibsh  {{ibsh}}
Iibbuf vdd ibbuf {{ibbuf}}
"""

# The core drives the shaper through an ammeter at SI, so that each block is
# characterised with its real neighbour. Iprobe drives SI alone to find the
# saturation limits of the shaper and the follower.
BLOCKS_DECK = """model blocks
.include {header}
.include {netlist}
{supply}
Cdet   in 0 1p
Ctest  in 0 5f
Ileak  in 0 dc {{ileak}} ac 1
Iprobe si 0 dc 0

xcore   in in csaout sicore vref ibcsa ifb vdd 0 pisfe_core
Vsi     sicore si 0
xshaper si si vref shout ibsh vdd 0 pisfe_shaper
xbuffer shout out ibbuf vdd 0 pisfe_buffer
Cload   out 0 0.5p

.control
set wr_singlescale
set wr_vecnames

dc Ileak 0 {leak_max} {leak_step}
let vf = v(csaout) - v(in)
let isi = i(vsi)
let csaout = v(csaout)
let shout = v(shout)
let out = v(out)
wrdata blocks_dc.txt vf isi csaout shout out

ac dec 20 10 100Meg
let vf = v(csaout) - v(in)
let isi = i(vsi)
let shout = v(shout)
let out = v(out)
wrdata blocks_ac.txt vf isi shout out

dc Iprobe -2u 2u 0.05u
let shout = v(shout)
let out = v(out)
wrdata blocks_limits.txt shout out
.endc

.end
"""

# The channel with the standard test charge of qfc into IN
PULSE_CIRCUIT = """Cdet   in 0 1p
Ileak  in 0 {{ileak}}
Vdecay decay 0     EXP(0 {{-qfc/5*50/48}} 200n 50n 1 1)
Vrise  drive decay EXP(0 {{qfc/5*2/48}}   200n 2n  1 1)
Ctest  drive in 5f

xcore   in in csaout si vref ibcsa ifb vdd 0 pisfe_core
xshaper si si vref shout ibsh vdd 0 pisfe_shaper
xbuffer shout out ibbuf vdd 0 pisfe_buffer
Cload   out 0 0.5p
"""

PULSE_DECK = """model pulse
.include {header}
.include {netlist}
{supply}
.param qfc={charge}

""" + PULSE_CIRCUIT + """
.save v(out) v(drive) v(csaout) v(shout)

.control
set wr_singlescale
set wr_vecnames
tran 1n 3u
let out = v(out)
let drive = v(drive)
let csaout = v(csaout)
let shout = v(shout)
wrdata pulse_transistors.txt out drive csaout shout
.endc

.end
"""


# The charges and leakages of the channel's range, one pulse each, written
# to sweep_<charge>fc_<leakage>na.txt
SWEEP_DECK = """model sweep
.include {header}
.include {netlist}
{supply}
.param qfc=1

""" + PULSE_CIRCUIT + """
.save v(out) v(drive)

.control
set wr_singlescale
set wr_vecnames
{runs}
.endc

.end
"""

SWEEP_RUN = """alterparam qfc = {charge}
alterparam ileak = {leakage}n
reset
tran 1n {length}n
let out = v(out)
let drive = v(drive)
wrdata {name} out drive
"""


def sweep_name(charge, leakage_na):
    return f"sweep_{charge:g}fc_{leakage_na:g}na"


# Analog and digital supplies, each through 1 Ohm and 1 nH
PIXEL_SUPPLY = """Vsup    vsupply  0      {{vdd}}
Rvdd    vsupply  vdd_l  1
Lvdd    vdd_l    vdd    1n
Rvss    vss      vss_l  1
Lvss    vss_l    0      1n
Vsupd   vsupplyd 0      {{vddd}}
Rvddd   vsupplyd vddd_l 1
Lvddd   vddd_l   vddd   1n
Rvssd   vssd     vssd_l 1
Lvssd   vssd_l   0      1n
"""

# The discriminator alone, OUT driven through 3 kOhm and 0.5 pF from a
# source that starts at the channel's idle level.
DISC_FIXTURE = """
.param ithr={ithr} ibdisc={ibdisc}

""" + PIXEL_SUPPLY + """Iithr   vdd ithr   {{ithr}}
Iibdisc vdd ibdisc {{ibdisc}}

Vout  src vss PWL({wave}) ac 1
Rout  src out 3k
Cout  out vss 0.5p
xdisc out hit ithr ibdisc vdd vss vddd vssd pisfe_disc
Chit  hit vssd 0.3p
"""

DISC_RAMP_DECK = """model disc ramp
.include {header}
.include {netlist}
{fixture}
.save v(out) v(hit) v(vddd) v(xdisc.vbl) v(xdisc.t1) v(xdisc.t2) v(xdisc.frz)

.control
set wr_singlescale
set wr_vecnames

ac dec 20 10 100Meg
let vbl = v(xdisc.vbl) / v(out)
let cmp = (v(xdisc.t1) - v(xdisc.t2)) / v(out)
wrdata disc_ac.txt vbl cmp

tran 10n {stop}
let out = v(out)
let hit = v(hit)
let vddd = v(vddd)
let vbl = v(xdisc.vbl)
let frz = v(xdisc.frz)
wrdata disc_ramp.txt out hit vddd vbl frz
.endc

.end
"""

DISC_TRAN_DECK = """model disc {name}
.include {header}
.include {netlist}
{fixture}
.save v(out) v(hit) v(vddd) v(xdisc.vbl) v(xdisc.frz)

.control
set wr_singlescale
set wr_vecnames
tran {step} {stop}
let out = v(out)
let hit = v(hit)
let vddd = v(vddd)
let vbl = v(xdisc.vbl)
let frz = v(xdisc.frz)
wrdata disc_{name}.txt out hit vddd vbl frz
.endc

.end
"""

# The pixel with the extracted core, searched by disc_search.inc in a
# bracket about the model's firing charge, then run at twice the charge
# found for the HIT delay.
PIXEL_DECK = """model pixel
.include {header}
.include {netlist}
.include {root}/cells/pisfe_channel.spice
.include {root}/cells/pisfe_pixel.spice

.param ileak=0 ithr={ithr} ifb={ifb} ibcsa={ibcsa} ibsh={ibsh} ibbuf={ibbuf} ibdisc={ibdisc}
.param qfc=0.5 t0=200n

.include {root}/benches/pixel_fixture.inc

Ileak in vss {{ileak}}

.save v(out) v(hit) v(vddd) v(xdut.xdisc.t1) v(xdut.xdisc.t2)

.control
set ithrs = ( {ithr} )
set leaks = ( 0 )
let qlow = {qlow}
let qhigh = {qhigh}
let halvings = {halvings}
.endc

.include {root}/benches/disc_search.inc

.control
set wr_singlescale
set wr_vecnames
setplot const
let twice = lo + hi
alterparam qfc = $&twice
reset
tran 0.5n 1u
let out = v(out)
let hit = v(hit)
let vddd = v(vddd)
wrdata pixel_delay.txt out hit vddd
.endc

.end
"""


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def sweep(frequency, *responses):
    """An AC sweep as arrays: rising, finite, of one length, and starting a
    decade or more below every fit band, so that its first point is DC."""
    frequency = np.asarray(frequency, dtype=float)
    responses = [np.asarray(response, dtype=complex) for response in responses]
    if frequency.ndim != 1 or len(frequency) < 2:
        raise MeasureError("AC sweep has fewer than two points")
    if any(response.shape != frequency.shape for response in responses):
        raise MeasureError("AC sweep and its responses differ in length")
    if not np.all(np.isfinite(frequency)) or not all(np.all(np.isfinite(r)) for r in responses):
        raise MeasureError("AC sweep holds a non-finite value")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("AC sweep frequencies must be positive and rising")
    lowest_band = min(CSA_BAND_HZ[0], SHAPER_BAND_HZ[0], REPLICA_BAND_HZ[0])
    if frequency[0] > lowest_band / 10:
        raise MeasureError(f"AC sweep starts at {frequency[0]:g} Hz, not a decade below the fit bands")
    return (frequency, *responses)


def band(frequency, limits):
    selected = (frequency >= limits[0]) & (frequency <= limits[1])
    if np.count_nonzero(selected) < 4:
        raise MeasureError(f"fewer than four points between {limits[0]:g} and {limits[1]:g} Hz")
    return selected


def complex_lstsq(columns, target):
    """Real coefficients c that best solve sum(c_k column_k) = target."""
    matrix = np.vstack(columns).T
    stacked = np.vstack([matrix.real, matrix.imag])
    rhs = np.concatenate([target.real, target.imag])
    coefficients, *_ = np.linalg.lstsq(stacked, rhs, rcond=None)
    return coefficients


def fit_law(leakage, v_feedback):
    """v = v0 + n UT ln(1 + I / Imin): Imin on a log grid, v0 and n UT by
    least squares at each. Returns imin, n_ut, v0."""
    leakage = np.asarray(leakage, dtype=float)
    v_feedback = np.asarray(v_feedback, dtype=float)
    if leakage.shape != v_feedback.shape or leakage.ndim != 1:
        raise MeasureError("leakage sweep and feedback voltage differ in length")
    if not np.all(np.isfinite(leakage)) or not np.all(np.isfinite(v_feedback)):
        raise MeasureError("leakage sweep holds a non-finite value")
    if len(leakage) < 4 or leakage[0] != 0 or np.any(np.diff(leakage) <= 0):
        raise MeasureError("leakage sweep must start at zero and rise, four points or more")

    def fit_at(imin):
        x = np.log1p(leakage / imin)
        matrix = np.vstack([np.ones_like(x), x]).T
        coefficients, *_ = np.linalg.lstsq(matrix, v_feedback, rcond=None)
        return float(np.sum((matrix @ coefficients - v_feedback) ** 2)), imin, coefficients

    grid = np.geomspace(1e-12, 1e-7, 1001)
    best = min((fit_at(imin) for imin in grid), key=lambda fit: fit[0])
    _, imin, (v0, n_ut) = best
    # n UT is at least UT at 0 C (23.5 mV) in weak inversion, so a slope
    # below 10 mV is a flat law, whatever rounding leaves of it
    if n_ut < N_UT_FLOOR:
        raise MeasureError(f"feedback voltage does not rise with leakage (n UT {n_ut * 1e3:.3g} mV)")
    if imin in (grid[0], grid[-1]):
        raise MeasureError(f"Imin at the edge of its search range ({imin:.3g} A)")

    # refine on a finer grid about the best point
    finer = np.geomspace(imin / 1.02, imin * 1.02, 201)
    refined = min((fit_at(value) for value in finer), key=lambda fit: fit[0])
    if refined[0] < best[0]:
        best = refined
    _, imin, (v0, n_ut) = best
    return float(imin), float(n_ut), float(v0)


def fit_csa(frequency, impedance):
    """Z = Rf / ((1 + s Rf CF)(1 + s tau)): Rf at the lowest frequency, then
    1/Z = 1/Rf + s (CF + tau/Rf) + s^2 CF tau in the band. Returns rf, cf, tau."""
    frequency, impedance = sweep(frequency, impedance)
    if np.any(impedance == 0):
        raise MeasureError("charge amplifier response has a zero")
    w = 2 * np.pi * frequency
    admittance = 1 / impedance
    if admittance[0].real <= 0:
        raise MeasureError("charge amplifier has no positive DC feedback resistance")
    rf = 1 / float(admittance[0].real)
    selected = band(frequency, CSA_BAND_HZ)
    s = 1j * w[selected]
    first, second = complex_lstsq([s, s * s], admittance[selected] - 1 / rf)
    if first <= 0 or second <= 0:
        raise MeasureError("charge amplifier response is not an integrator with a lag")
    cf = first
    for _ in range(100):
        cf = first - second / cf / rf
    return rf, float(cf), float(second / cf)


def fit_replica(frequency, ratio, rf, cf, tau_csa):
    """I_SI / I_IN = (N_ac s CF + N_dc / Rf) / ((s CF + 1/Rf)(1 + s tau_csa)(1 + s tau_si)).
    N_dc at the lowest frequency, N_ac and tau_si in the band."""
    frequency, ratio = sweep(frequency, ratio)
    w = 2 * np.pi * frequency
    n_dc = float(ratio[0].real)
    selected = band(frequency, REPLICA_BAND_HZ)
    s = 1j * w[selected]
    lead = ratio[selected] * (1 + s * tau_csa) * (s * cf + 1 / rf)
    tau_si, n_ac = complex_lstsq([s * lead, -s * cf], n_dc / rf - lead)
    if n_dc <= 0 or n_ac <= 0 or tau_si <= 0:
        raise MeasureError("replica current is not a lagged copy of the input")
    return n_dc, float(n_ac), float(tau_si)


def fit_shaper(frequency, transimpedance):
    """V_SHOUT / I_SI = -R2 / ((1 + s tau / Q + s^2 tau^2)(1 + s tau_3)): R2 at
    the lowest frequency; for each tau_3 on a log grid, tau / Q and tau^2 by
    least squares on the error relative to the response in the band, and the
    tau_3 of the least error. Returns r2, tau, q, tau_3."""
    frequency, transimpedance = sweep(frequency, transimpedance)
    if np.any(transimpedance == 0):
        raise MeasureError("shaper response has a zero")
    w = 2 * np.pi * frequency
    r2 = -float(transimpedance[0].real)
    if r2 <= 0:
        raise MeasureError("shaper response is not inverting")
    selected = band(frequency, SHAPER_BAND_HZ)
    s = 1j * w[selected]
    normalised = transimpedance[selected] / -r2

    # h (1 + s tau_3)(1 + a1 s + a2 s^2) = 1 within the relative error, which
    # is linear in a1 and a2 for a given tau_3
    def fit_at(tau_3):
        lagged = normalised * (1 + s * tau_3)
        columns = [lagged * s, lagged * s * s]
        coefficients = complex_lstsq(columns, 1 - lagged)
        residual = coefficients[0] * columns[0] + coefficients[1] * columns[1] - (1 - lagged)
        return float(np.vdot(residual, residual).real), tau_3, coefficients

    grid = np.geomspace(*SHAPER_POLE_RANGE_S, 801)
    best = min((fit_at(tau_3) for tau_3 in grid), key=lambda fit: fit[0])
    if best[1] in (grid[0], grid[-1]):
        raise MeasureError(f"shaper third pole at the edge of its search range ({best[1]:.3g} s)")
    # refine twice, each time over one step of the last grid either side
    span = grid[1] / grid[0]
    for _ in range(2):
        finer = np.geomspace(best[1] / span, best[1] * span, 201)
        best = min([best] + [fit_at(tau_3) for tau_3 in finer], key=lambda fit: fit[0])
        span = finer[1] / finer[0]
    _, tau_3, (first, second) = best
    if first <= 0 or second <= 0:
        raise MeasureError("shaper response is not an inverting pole pair")
    tau = math.sqrt(second)
    return r2, tau, float(tau / first), float(tau_3)


def fit_parameters(dc, ac, limits):
    leakage = measure.column(dc, "scale")
    imin, n_ut, _ = fit_law(leakage[leakage <= LAW_LEAKAGE_MAX], measure.column(dc, "vf")[leakage <= LAW_LEAKAGE_MAX])
    frequency = measure.column(ac, "scale").real
    rf, cf, tau_csa = fit_csa(frequency, measure.column(ac, "vf"))
    n_dc, n_ac, tau_si = fit_replica(frequency, measure.column(ac, "isi"), rf, cf, tau_csa)
    r2, tau_shaper, q_shaper, tau_shaper3 = fit_shaper(frequency, measure.column(ac, "shout") / measure.column(ac, "isi"))
    gain_buffer = float((measure.column(ac, "out")[0] / measure.column(ac, "shout")[0]).real)
    parameters = dict(BIAS)
    parameters.update({
        "imin": imin,
        "n_ut": n_ut,
        "cf": cf,
        "tau_csa": tau_csa,
        "n_replica_dc": n_dc,
        "n_replica_ac": n_ac,
        "tau_si": tau_si,
        "r2": r2,
        "tau_shaper": tau_shaper,
        "q_shaper": q_shaper,
        "tau_shaper3": tau_shaper3,
        "shout_low": float(np.min(measure.column(limits, "shout"))),
        "shout_high": float(np.max(measure.column(limits, "shout"))),
        "gain_buffer": gain_buffer,
        "out_low": float(np.min(measure.column(limits, "out"))),
        "csaout_idle": float(measure.column(dc, "csaout")[0]),
        "shout_idle": float(measure.column(dc, "shout")[0]),
        "out_idle": float(measure.column(dc, "out")[0]),
    })
    return parameters


def write_parameters(path, parameters, corner, cell="pisfe_channel"):
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise MeasureError(f"model parameter {name} is not finite")
    with open(path, "w") as handle:
        handle.write(f"# {cell} model parameters at {corner}, written by benches/model.py\n")
        for name, value in parameters.items():
            handle.write(f"{name:<14s} {value:.9e}\n")


def table_peak(path):
    """OUT's peak amplitude and peaking time in a pulse table with its drive."""
    table = measure.read_table(path)
    t = table["scale"]
    t_inject = measure.injection_time(t, measure.column(table, "drive", path))
    return measure.pulse_peak(t, measure.column(table, "out", path), t_inject)


def peak_error_pct(model_peak, transistor_peak):
    if not (math.isfinite(model_peak) and math.isfinite(transistor_peak)):
        raise MeasureError("a peak amplitude is not finite")
    if transistor_peak <= 0 or model_peak <= 0:
        raise MeasureError("a peak amplitude is not positive")
    return abs(model_peak / transistor_peak - 1) * 100


def largest_peak_error(cases, expected):
    """Largest peak error over the cases, {(charge, leakage): (model peak,
    transistor peak)}, which must be exactly the expected ones. Returns the
    error in percent, signed (model above the transistors is positive), and
    its case."""
    if sorted(cases) != sorted(expected):
        missing = sorted(set(expected) - set(cases))
        extra = sorted(set(cases) - set(expected))
        raise MeasureError(f"peak sweep cases differ from those expected (missing {missing}, extra {extra})")
    worst = None
    for case in sorted(cases):
        model_peak, transistor_peak = cases[case]
        error = peak_error_pct(model_peak, transistor_peak)
        if worst is None or error > abs(worst[0]):
            worst = (math.copysign(error, model_peak - transistor_peak), case)
    return worst


# ----------------------------------------------------------------------------
# Discriminator fits
# ----------------------------------------------------------------------------

def pwl(points):
    """PWL source text from (time, value) pairs."""
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in points)


def fit_loop_pole(frequency, vbl):
    """VBL / OUT = g / (1 + s tau) in LOOP_BAND_HZ. Returns tau."""
    frequency, vbl = sweep(frequency, vbl)
    if np.any(vbl == 0):
        raise MeasureError("held level response has a zero")
    selected = band(frequency, LOOP_BAND_HZ)
    s = 2j * np.pi * frequency[selected]
    constant, slope = complex_lstsq([np.ones_like(s), s], 1 / vbl[selected])
    if constant <= 0 or slope <= 0:
        raise MeasureError("held level does not follow OUT through a low-pass")
    return float(slope / constant)


def fit_preamp(frequency, vbl, cmp):
    """(t1 - t2) / (OUT - VBL) = -A / (1 + s tau) in PREAMP_BAND_HZ, the
    held level's own response divided out. Returns A and tau."""
    frequency, vbl, cmp = sweep(frequency, vbl, cmp)
    excursion = cmp / (1 - vbl)
    if np.any(excursion == 0):
        raise MeasureError("preamplifier response has a zero")
    selected = band(frequency, PREAMP_BAND_HZ)
    s = 2j * np.pi * frequency[selected]
    constant, slope = complex_lstsq([np.ones_like(s), s], 1 / excursion[selected])
    if constant >= 0 or slope >= 0:
        raise MeasureError("comparator input does not rise as OUT falls through a lag")
    return float(-1 / constant), float(slope / constant)


def series(t, *values):
    t = np.asarray(t, dtype=float)
    values = [np.asarray(value, dtype=float) for value in values]
    if t.ndim != 1 or len(t) < 2 or any(value.shape != t.shape for value in values):
        raise MeasureError("waveforms differ in length or have fewer than two samples")
    if not np.all(np.isfinite(t)) or not all(np.all(np.isfinite(value)) for value in values):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("waveform time does not rise")
    return (t, *values)


def crossing(t, y, level, rising, after=None):
    """First time after `after` at which y passes level in the direction
    given, interpolated between samples."""
    t, y = series(t, y)
    start = t[0] if after is None else after
    above = y > level
    passed = above[1:] != above[:-1]
    if rising:
        passed &= above[1:]
    else:
        passed &= ~above[1:]
    passed &= t[1:] > start
    indices = np.nonzero(passed)[0]
    if len(indices) == 0:
        direction = "rises" if rising else "falls"
        raise MeasureError(f"waveform never {direction} through {level:g} after {start:g} s")
    i = indices[0]
    return float(t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i]))


def window_mean(t, y, start, stop):
    selected = (t >= start) & (t <= stop)
    if np.count_nonzero(selected) < 2:
        raise MeasureError(f"fewer than two samples between {start:g} and {stop:g} s")
    return float(np.mean(y[selected]))


def window_slope(t, y, start, stop):
    selected = (t >= start) & (t <= stop)
    if np.count_nonzero(selected) < 3:
        raise MeasureError(f"fewer than three samples between {start:g} and {stop:g} s")
    return float(np.polyfit(t[selected], y[selected], 1)[0])


def slew_limit(above, rate, tau):
    """S with S tanh(above / (S tau)) = rate, the slew limit of a loop of
    small-signal time constant tau that moves at rate with OUT above it."""
    if not (math.isfinite(above) and math.isfinite(rate) and math.isfinite(tau)) or tau <= 0:
        raise MeasureError("slew fit needs finite numbers and a positive time constant")
    if above == 0 or rate * above <= 0:
        raise MeasureError(f"held level moves at {rate:g} V/s away from OUT {above:g} V above it")
    share = abs(rate) * tau / abs(above)
    if share >= 0.999:
        raise MeasureError(f"a step of {above * 1e3:.2f} mV shows no slew limit of the loop")
    low, high = 1e-9, 2 / share
    for _ in range(200):
        middle = 0.5 * (low + high)
        if math.tanh(middle) / middle > share:
            low = middle
        else:
            high = middle
    return abs(above) / (0.5 * (low + high) * tau)


def fit_ramp(t, out, hit, vbl, frz, hit_level, idle):
    """Trip and release of slow ramps of OUT, as excursions below the held
    level (VBL less its idle offset), with their slopes, and the freeze
    timer from a trip longer than it."""
    t, out, hit, vbl, frz = series(t, out, hit, vbl, frz)
    offset = window_mean(t, vbl - out, *idle)
    excursion = vbl - offset - out
    rise = crossing(t, hit, hit_level, True, idle[1])
    fall = crossing(t, hit, hit_level, False, rise)
    frozen_until = crossing(t, frz, hit_level, False, rise)
    if frozen_until >= fall:
        raise MeasureError("the freeze outlasts HIT on the ramp, so its timer is not seen")
    # HIT's own edge kicks OUT and VBL, so each level is the line through
    # the half microsecond before the edge, taken at the edge
    levels = {}
    for name, at in (("trip", rise), ("release", fall)):
        selected = (t >= at - 0.5e-6) & (t <= at - 0.02e-6)
        if np.count_nonzero(selected) < 3:
            raise MeasureError(f"fewer than three samples before the {name} edge")
        slope, intercept = np.polyfit(t[selected] - at, excursion[selected], 1)
        levels[name] = (float(intercept), float(slope))
    return {
        "offset": offset,
        "trip": levels["trip"],
        "release": levels["release"],
        "freeze_max": frozen_until - rise,
    }


def fit_catch(t, out, vbl, offset, start, stop, tau_loop, slew_up):
    """Catch-up after OUT steps far above the held level, as a pull that
    grows from zero at catch_level to its slew at catch_level + catch_span.
    The loop's own share is taken out with its fitted law. Returns the
    slew, catch_level and catch_span."""
    t, out, vbl = series(t, out, vbl)
    above = out - (vbl - offset)
    selected = (t >= start) & (t <= stop)
    if np.count_nonzero(selected) < 3:
        raise MeasureError("no samples after the catch-up step")
    t, above = t[selected], above[selected]
    top = crossing(t, above, 0.8 * float(np.max(above)), False)
    grid = np.arange(top, t[-1], CATCH_SPAN)
    if len(grid) < 20:
        raise MeasureError("catch-up run too short after the pull starts")
    sampled = np.interp(grid, t, above)
    level = 0.5 * (sampled[1:] + sampled[:-1])
    loop = slew_up * np.tanh(level / (slew_up * tau_loop))
    pull = (sampled[:-1] - sampled[1:]) / CATCH_SPAN - loop
    slew = float(np.max(pull))
    if slew <= 0:
        raise MeasureError("catch-up does not pull the held level up")
    found = []
    for share in (0.9, 0.1):
        below = np.nonzero(pull < share * slew)[0]
        below = below[below > int(np.argmax(pull))]
        if len(below) == 0:
            raise MeasureError("catch-up never lets go")
        i = below[0]
        found.append(float(np.interp(share * slew, pull[i - 1:i + 1][::-1], level[i - 1:i + 1][::-1])))
    span = (found[0] - found[1]) / 0.8
    if span <= 0:
        raise MeasureError("catch-up pull does not fall with OUT's distance above the held level")
    return slew, found[1] - 0.1 * span, span


def trip_levels(trip, release, tau_preamp, delay_rise, delay_fall):
    """Static trip and release from the excursions and slopes at HIT's
    edges on a ramp, less what the ramp moved during the lag and the delay."""
    (trip_at, trip_slope), (release_at, release_slope) = trip, release
    v_trip = trip_at - trip_slope * (tau_preamp + delay_rise)
    v_release = release_at - release_slope * (tau_preamp + delay_fall)
    if not 0 < v_release < v_trip:
        raise MeasureError(f"release {v_release * 1e3:.2f} mV and trip {v_trip * 1e3:.2f} mV are out of order")
    return v_trip, v_release


def logic_delays(step, rise_time, fall_time, v_trip, v_release, tau_preamp):
    """Delays to HIT's edges after a step of OUT step below the held level
    and back, less the preamplifier lag's crossing of the trip and release."""
    if not 0 < v_release < v_trip < step:
        raise MeasureError(f"a step of {step * 1e3:.2f} mV does not pass the trip and release levels")
    delay_rise = rise_time - tau_preamp * math.log(step / (step - v_trip))
    delay_fall = fall_time - tau_preamp * math.log(step / v_release)
    if delay_rise < 0 or delay_fall < 0:
        raise MeasureError("HIT moves before the preamplifier lag allows")
    return delay_rise, delay_fall


def fit_disc(ac, ramp, steps, pulse, schedule):
    """pisfe_disc model parameters from its block runs."""
    frequency = measure.column(ac, "scale").real
    tau_loop = fit_loop_pole(frequency, measure.column(ac, "vbl"))
    _, tau_preamp = fit_preamp(frequency, measure.column(ac, "vbl"), measure.column(ac, "cmp"))

    def waves(table):
        names = ("out", "hit", "vddd", "vbl", "frz")
        t, out, hit, vddd, vbl, frz = series(table["scale"], *(measure.column(table, name) for name in names))
        return t, out, hit, float(np.median(vddd)) / 2, vbl, frz

    t, out, hit, hit_level, vbl, frz = waves(ramp)
    found = fit_ramp(t, out, hit, vbl, frz, hit_level, schedule["idle"])

    t, out, hit, hit_level, vbl, frz = waves(steps)
    offset = window_mean(t, vbl - out, *schedule["idle_steps"])
    held = vbl - offset
    slews = {}
    for name, start in (("slew_down", schedule["down"]), ("slew_up", schedule["up"])):
        stop = start + SLEW_WINDOW
        slews[name] = slew_limit(window_mean(t, out - held, start, stop), window_slope(t, held, start, stop), tau_loop)
    slew_catch, catch_level, catch_span = fit_catch(t, out, vbl, offset, schedule["catch"], schedule["catch_end"],
                                                    tau_loop, slews["slew_up"])
    rise = crossing(t, hit, hit_level, True, schedule["catch_end"])
    fall = crossing(t, hit, hit_level, False, rise)
    hold_after = crossing(t, frz, hit_level, False, fall) - fall

    t, out, hit, hit_level, _, _ = waves(pulse)
    bottom = window_mean(t, out, schedule["pulse_back"] - 0.1e-6, schedule["pulse_back"])
    step = window_mean(t, out, 0, schedule["pulse"]) - bottom
    rise_time = crossing(t, hit, hit_level, True, schedule["pulse"]) - schedule["pulse"] - OUT_RC
    fall_time = crossing(t, hit, hit_level, False, schedule["pulse_back"]) - schedule["pulse_back"] - OUT_RC

    delays = (0.0, 0.0)
    for _ in range(4):
        levels = trip_levels(found["trip"], found["release"], tau_preamp, *delays)
        delays = logic_delays(step, rise_time, fall_time, *levels, tau_preamp)

    parameters = dict(DISC_BIAS)
    parameters.update({
        "v_trip": levels[0],
        "v_release": levels[1],
        "tau_preamp": tau_preamp,
        "delay_rise": delays[0],
        "delay_fall": delays[1],
        "tau_loop": tau_loop,
        "slew_down": slews["slew_down"],
        "slew_up": slews["slew_up"],
        "catch_level": catch_level,
        "catch_span": catch_span,
        "slew_catch": slew_catch,
        "hold_after": hold_after,
        "freeze_max": found["freeze_max"],
    })
    return parameters


# ----------------------------------------------------------------------------
# Firing charge
# ----------------------------------------------------------------------------

def hit_edges(t, hit, start):
    """Rising edges of a model's HIT (0 or 1) after start, which must be low
    until then."""
    t, hit = series(t, hit)
    if not np.all((hit == 0) | (hit == 1)):
        raise MeasureError("HIT holds a value other than 0 and 1")
    if np.any(hit[t < start] != 0):
        raise MeasureError("HIT is high before the pulse")
    rising = np.nonzero((hit[1:] == 1) & (hit[:-1] == 0))[0] + 1
    return [float(t[i]) for i in rising if t[i] >= start]


def bisect_firing(fires, low, high, resolution):
    """Charge at which fires(q) first holds, by bisection from a bracket
    whose low end does not fire and whose high end does."""
    if not 0 < low < high or resolution <= 0:
        raise MeasureError(f"bracket {low:g} to {high:g} fC is not a rising pair of positive charges")
    if fires(low) or not fires(high):
        raise MeasureError(f"bracket {low:g} to {high:g} fC does not hold the firing charge")
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if fires(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high), high


def threshold_error_fc(model_charge, transistor_charge):
    if not (math.isfinite(model_charge) and math.isfinite(transistor_charge)):
        raise MeasureError("a firing charge is not finite")
    if model_charge <= 0 or transistor_charge <= 0:
        raise MeasureError("a firing charge is not positive")
    return abs(model_charge - transistor_charge)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(command, folder, log):
    with open(os.path.join(folder, log), "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"{' '.join(command)} exited with {result.returncode} (see {log})")


def ngspice(folder, name, text):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)
    run(["ngspice", "-b", name], folder, name.replace(".sp", ".log"))
    with open(os.path.join(folder, name.replace(".sp", ".log"))) as handle:
        for line in handle:
            if line.lower().startswith("error") or "fatal" in line.lower():
                raise MeasureError(f"{name}: {line.strip()}")


def build_model(folder, disc=False):
    """Verilate the driver with the channel model, or with the pixel model if disc."""
    objects = os.path.join(folder, "pixel_obj" if disc else "model_obj")
    log = "verilator_pixel.log" if disc else "verilator.log"
    shutil.rmtree(objects, ignore_errors=True)
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    run(["verilator", "--binary", "--timing", "-Wall", "-j", "1", "-Mdir", objects,
         "--top-module", "pisfe_drive", f"-GDISC=1'b{int(disc)}", *sources], folder, log)
    return os.path.join(objects, "Vpisfe_drive")


def disc_schedule():
    """Times of the discriminator's block runs, s."""
    ramp = RAMP_DEPTH / RAMP_RATE
    return {
        "idle": (4e-6, 5e-6),
        "ramp": (5e-6, 5e-6 + ramp, 35e-6, 35e-6 + ramp, 37.5e-6 + ramp),
        "idle_steps": (1.5e-6, 2e-6),
        "down_step": 2e-6,
        "down": 3.5e-6,
        "up_step": 6e-6,
        "up": 7.5e-6,
        "catch": 10e-6,
        "catch_end": 20e-6,
        "trip": 22e-6,
        "steps_end": 26e-6,
        "pulse": 0.2e-6,
        "pulse_back": 0.6e-6,
        "pulse_end": 1e-6,
    }


def run_disc_blocks(folder, header, netlist, base):
    """Ramp with the AC run, steps, and the trip pulse of pisfe_disc alone;
    the two later runs trip at twice the threshold seen on the ramp."""
    plan = disc_schedule()
    edge = 0.1e-9

    def fixture(points):
        return DISC_FIXTURE.format(wave=pwl(points), **DISC_BIAS)

    t_down, t_bottom, t_hold, t_top, t_end = plan["ramp"]
    ramp = [(0, base), (t_down, base), (t_bottom, base - RAMP_DEPTH), (t_hold, base - RAMP_DEPTH),
            (t_top, base), (t_end, base)]
    ngspice(folder, "disc_ramp.sp", DISC_RAMP_DECK.format(
        header=header, netlist=netlist, fixture=fixture(ramp), stop=f"{t_end:.6e}"))
    table = measure.read_table(os.path.join(folder, "disc_ramp.txt"))
    names = ("out", "hit", "vddd", "vbl", "frz")
    t, out, hit, vddd, vbl, frz = series(table["scale"], *(measure.column(table, name) for name in names))
    found = fit_ramp(t, out, hit, vbl, frz, float(np.median(vddd)) / 2, plan["idle"])
    depth = 2 * found["trip"][0]

    high = base + CATCH_STEP
    down, up = plan["down_step"], plan["up_step"]
    steps = [(0, base), (down, base), (down + edge, base - DOWN_STEP), (up, base - DOWN_STEP),
             (up + edge, base + UP_STEP), (plan["catch"], base + UP_STEP), (plan["catch"] + edge, high),
             (plan["trip"], high), (plan["trip"] + edge, high - depth), (plan["trip"] + 0.4e-6, high - depth),
             (plan["trip"] + 0.4e-6 + edge, high), (plan["steps_end"], high)]
    ngspice(folder, "disc_steps.sp", DISC_TRAN_DECK.format(
        header=header, netlist=netlist, fixture=fixture(steps), name="steps",
        step="10n", stop=f"{plan['steps_end']:.6e}"))

    pulse = [(0, base), (plan["pulse"], base), (plan["pulse"] + edge, base - depth),
             (plan["pulse_back"], base - depth), (plan["pulse_back"] + edge, base),
             (plan["pulse_end"], base)]
    ngspice(folder, "disc_pulse.sp", DISC_TRAN_DECK.format(
        header=header, netlist=netlist, fixture=fixture(pulse), name="pulse",
        step="0.5n", stop=f"{plan['pulse_end']:.6e}"))

    tables = [measure.read_table(os.path.join(folder, f"disc_{name}.txt")) for name in ("ac", "ramp", "steps", "pulse")]
    return fit_disc(*tables, plan)


class PixelModel:
    """Runs of the pixel model's binary, one pulse each."""

    def __init__(self, binary, folder, parameter_file, disc_file):
        self.binary = binary
        self.folder = folder
        self.files = (f"+pisfe_params={parameter_file}", f"+pisfe_disc_params={disc_file}")

    def pulse(self, charge, name, length_ns=1000, leakage_na=0):
        dump = os.path.join(self.folder, f"{name}.txt")
        if os.path.exists(dump):
            os.remove(dump)
        run([self.binary, *self.files, f"+charge_fc={charge:.6f}", f"+leak_na={leakage_na:g}",
             f"+length_ns={length_ns}", "+sample_ns=0.5", f"+dump={dump}"], self.folder, f"{name}.log")
        table = measure.read_table(dump)
        t = table["scale"]
        t_inject = measure.injection_time(t, measure.column(table, "drive", dump))
        return table, t_inject

    def fires(self, charge):
        table, t_inject = self.pulse(charge, "search_model")
        return len(hit_edges(table["scale"], measure.column(table, "hit"), t_inject)) > 0


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    for name, path in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path or not os.path.exists(path):
            print(f"model.py: {name} is not set or missing", file=sys.stderr)
            return 2
    for tool in ("ngspice", "verilator"):
        if shutil.which(tool) is None:
            print(f"model.py: {tool} is not installed", file=sys.stderr)
            return 2

    try:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        supply = SUPPLY.format(**BIAS)
        ngspice(folder, "blocks.sp", BLOCKS_DECK.format(
            header=header, netlist=netlist, supply=supply,
            leak_max=LAW_LEAKAGE_MAX, leak_step=LAW_LEAKAGE_MAX / 20))
        ngspice(folder, "pulse.sp", PULSE_DECK.format(
            header=header, netlist=netlist, supply=supply, charge=STANDARD_CHARGE_FC))

        dc = measure.read_table(os.path.join(folder, "blocks_dc.txt"))
        ac = measure.read_table(os.path.join(folder, "blocks_ac.txt"))
        limits = measure.read_table(os.path.join(folder, "blocks_limits.txt"))
        parameters = fit_parameters(dc, ac, limits)
        parameter_file = os.path.join(folder, "model_params.txt")
        write_parameters(parameter_file, parameters, corner)

        disc = run_disc_blocks(folder, header, netlist, parameters["out_idle"])
        disc_file = os.path.join(folder, "disc_params.txt")
        write_parameters(disc_file, disc, corner, "pisfe_disc")

        # the pixel model's OUT is the channel model's, so one build serves both
        pixel = PixelModel(build_model(folder, disc=True), folder, parameter_file, disc_file)
        pixel.pulse(STANDARD_CHARGE_FC, "pulse_model", length_ns=3000)

        peaks = {source: table_peak(os.path.join(folder, f"pulse_{source}.txt")) for source in ("model", "transistors")}
        error_pct = peak_error_pct(peaks["model"][0], peaks["transistors"][0])

        # the same over the channel's range of charge and leakage
        expected = [(charge, leakage) for leakage in SWEEP_LEAKAGES_NA for charge in SWEEP_CHARGES_FC]
        runs = "".join(SWEEP_RUN.format(charge=charge, leakage=leakage, length=SWEEP_LENGTH_NS,
                                         name=sweep_name(charge, leakage) + ".txt")
                       for charge, leakage in expected)
        ngspice(folder, "sweep.sp", SWEEP_DECK.format(header=header, netlist=netlist, supply=supply, runs=runs))
        cases = {}
        for charge, leakage in expected:
            name = sweep_name(charge, leakage)
            table, t_inject = pixel.pulse(charge, name + "_model", SWEEP_LENGTH_NS, leakage)
            model_peak = measure.pulse_peak(table["scale"], measure.column(table, "out"), t_inject)[0]
            cases[(charge, leakage)] = (model_peak, table_peak(os.path.join(folder, name + ".txt"))[0])
        sweep_error, (sweep_charge, sweep_leakage) = largest_peak_error(cases, expected)

        # firing charge of the standard pulse, model then transistors
        microamps = DISC_BIAS["ithr"] * 1e6
        model_charge, model_fired = bisect_firing(
            pixel.fires, MODEL_SEARCH_FC[0] * microamps, MODEL_SEARCH_FC[1] * microamps, MODEL_RESOLUTION_FC)
        table, t_inject = pixel.pulse(model_fired, "fired_model")
        out_peak = measure.pulse_peak(table["scale"], measure.column(table, "out"), t_inject)[0]
        table, t_inject = pixel.pulse(2 * model_charge, "delay_model")
        model_delay = measure.crossing_delay(table["scale"], measure.column(table, "out"),
                                             measure.column(table, "hit"), t_inject, out_peak, 0.5)

        bracket = TRANSISTOR_BRACKET_FC / microamps
        ngspice(folder, "pixel.sp", PIXEL_DECK.format(
            header=header, netlist=netlist, root=ROOT, **BIAS, **DISC_BIAS,
            qlow=f"{max(model_charge / microamps - bracket, MODEL_SEARCH_FC[0]):.6f}",
            qhigh=f"{model_charge / microamps + bracket:.6f}", halvings=TRANSISTOR_HALVINGS))
        groups = measure.read_search(os.path.join(folder, measure.SEARCH_FILE))
        if len(groups) != 1:
            raise MeasureError(f"{len(groups)} searches on the pixel, one expected")
        transistor_charge, fired = measure.firing_charge(groups[0][2])
        path = os.path.join(folder, "pixel_delay.txt")
        table = measure.read_table(path)
        hit_level = float(np.median(measure.column(table, "vddd", path))) / 2
        transistor_delay = measure.crossing_delay(
            table["scale"], measure.column(table, "out", path), measure.column(table, "hit", path),
            measure.DISC_T_INJECT, fired[3], hit_level)
        threshold_error = threshold_error_fc(model_charge, transistor_charge)
    except (MeasureError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    figures = [
        ("peak_error_pct", error_pct),
        ("peak_error_sweep_pct", abs(sweep_error)),
        ("peak_error_sweep_signed_pct", sweep_error),
        ("peak_error_sweep_charge_fc", sweep_charge),
        ("peak_error_sweep_leakage_na", sweep_leakage),
        ("model_peak_mv", peaks["model"][0] * 1e3),
        ("transistor_peak_mv", peaks["transistors"][0] * 1e3),
        ("gain_mv_fc", peaks["model"][0] * 1e3 / STANDARD_CHARGE_FC),
        ("model_peaking_ns", peaks["model"][1] * 1e9),
        ("transistor_peaking_ns", peaks["transistors"][1] * 1e9),
        ("imin_pa", parameters["imin"] * 1e12),
        ("n_ut_mv", parameters["n_ut"] * 1e3),
        ("cf_ff", parameters["cf"] * 1e15),
        ("tau_csa_ns", parameters["tau_csa"] * 1e9),
        ("n_replica_dc", parameters["n_replica_dc"]),
        ("n_replica_ac", parameters["n_replica_ac"]),
        ("tau_si_ns", parameters["tau_si"] * 1e9),
        ("r2_kohm", parameters["r2"] * 1e-3),
        ("tau_shaper_ns", parameters["tau_shaper"] * 1e9),
        ("q_shaper", parameters["q_shaper"]),
        ("tau_shaper3_ns", parameters["tau_shaper3"] * 1e9),
        ("gain_buffer", parameters["gain_buffer"]),
        ("disc_threshold_error_fc", threshold_error),
        ("model_threshold_fc", model_charge),
        ("transistor_threshold_fc", transistor_charge),
        ("model_delay_ns", model_delay * 1e9),
        ("transistor_delay_ns", transistor_delay * 1e9),
        ("v_trip_mv", disc["v_trip"] * 1e3),
        ("v_release_mv", disc["v_release"] * 1e3),
        ("tau_preamp_ns", disc["tau_preamp"] * 1e9),
        ("delay_rise_ns", disc["delay_rise"] * 1e9),
        ("delay_fall_ns", disc["delay_fall"] * 1e9),
        ("tau_loop_us", disc["tau_loop"] * 1e6),
        ("slew_down_mv_us", disc["slew_down"] * 1e-3),
        ("slew_up_mv_us", disc["slew_up"] * 1e-3),
        ("catch_level_mv", disc["catch_level"] * 1e3),
        ("catch_span_mv", disc["catch_span"] * 1e3),
        ("slew_catch_mv_us", disc["slew_catch"] * 1e-3),
        ("hold_after_us", disc["hold_after"] * 1e6),
        ("freeze_max_us", disc["freeze_max"] * 1e6),
    ]
    return measure.print_figures("model.py", figures)


if __name__ == "__main__":
    sys.exit(main())
