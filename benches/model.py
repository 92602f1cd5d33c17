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
MODEL_SOURCES = ("model/pisfe_channel.sv", "model/pisfe_drive.sv")

BIAS = {"ifb": 2e-6, "ibcsa": 10e-6, "ibsh": 5e-6, "ibbuf": 2e-6}
STANDARD_CHARGE_FC = 5
LAW_LEAKAGE_MAX = 5e-9
CSA_BAND_HZ = (1e5, 3e6)
SHAPER_BAND_HZ = (1e5, 3e6)
REPLICA_BAND_HZ = (1e5, 3e6)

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

PULSE_DECK = """model pulse
.include {header}
.include {netlist}
{supply}
.param qfc={charge}

Cdet   in 0 1p
Ileak  in 0 {{ileak}}
Vdecay decay 0     EXP(0 {{-qfc/5*50/48}} 200n 50n 1 1)
Vrise  drive decay EXP(0 {{qfc/5*2/48}}   200n 2n  1 1)
Ctest  drive in 5f

xcore   in in csaout si vref ibcsa ifb vdd 0 pisfe_core
xshaper si si vref shout ibsh vdd 0 pisfe_shaper
xbuffer shout out ibbuf vdd 0 pisfe_buffer
Cload   out 0 0.5p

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
    if n_ut <= 0:
        raise MeasureError("feedback voltage does not rise with leakage")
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
    """V_SHOUT / I_SI = -R2 / (1 + s tau / Q + s^2 tau^2). Returns r2, tau, q."""
    frequency, transimpedance = sweep(frequency, transimpedance)
    if np.any(transimpedance == 0):
        raise MeasureError("shaper response has a zero")
    w = 2 * np.pi * frequency
    r2 = -float(transimpedance[0].real)
    selected = band(frequency, SHAPER_BAND_HZ)
    s = 1j * w[selected]
    normalised = transimpedance[0].real / transimpedance[selected]
    first, second = complex_lstsq([s, s * s], normalised - 1)
    if r2 <= 0 or first <= 0 or second <= 0:
        raise MeasureError("shaper response is not an inverting pole pair")
    tau = math.sqrt(second)
    return r2, tau, float(tau / first)


def fit_parameters(dc, ac, limits):
    leakage = measure.column(dc, "scale")
    imin, n_ut, _ = fit_law(leakage[leakage <= LAW_LEAKAGE_MAX], measure.column(dc, "vf")[leakage <= LAW_LEAKAGE_MAX])
    frequency = measure.column(ac, "scale").real
    rf, cf, tau_csa = fit_csa(frequency, measure.column(ac, "vf"))
    n_dc, n_ac, tau_si = fit_replica(frequency, measure.column(ac, "isi"), rf, cf, tau_csa)
    r2, tau_shaper, q_shaper = fit_shaper(frequency, measure.column(ac, "shout") / measure.column(ac, "isi"))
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
        "shout_low": float(np.min(measure.column(limits, "shout"))),
        "shout_high": float(np.max(measure.column(limits, "shout"))),
        "gain_buffer": gain_buffer,
        "out_low": float(np.min(measure.column(limits, "out"))),
        "csaout_idle": float(measure.column(dc, "csaout")[0]),
        "shout_idle": float(measure.column(dc, "shout")[0]),
        "out_idle": float(measure.column(dc, "out")[0]),
    })
    return parameters


def write_parameters(path, parameters, corner):
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise MeasureError(f"model parameter {name} is not finite")
    with open(path, "w") as handle:
        handle.write(f"# pisfe_channel model parameters at {corner}, written by benches/model.py\n")
        for name, value in parameters.items():
            handle.write(f"{name:<14s} {value:.9e}\n")


def peak_error_pct(model_peak, transistor_peak):
    if not (math.isfinite(model_peak) and math.isfinite(transistor_peak)):
        raise MeasureError("a peak amplitude is not finite")
    if transistor_peak <= 0 or model_peak <= 0:
        raise MeasureError("a peak amplitude is not positive")
    return abs(model_peak / transistor_peak - 1) * 100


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


def build_model(folder):
    objects = os.path.join(folder, "model_obj")
    shutil.rmtree(objects, ignore_errors=True)
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    run(["verilator", "--binary", "--timing", "-Wall", "-j", "1", "-Mdir", objects,
         "--top-module", "pisfe_drive", *sources], folder, "verilator.log")
    return os.path.join(objects, "Vpisfe_drive")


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

        binary = build_model(folder)
        run([binary, f"+pisfe_params={parameter_file}", f"+charge_fc={STANDARD_CHARGE_FC}",
             "+dump=pulse_model.txt"], folder, "model_run.log")

        peaks = {}
        for source in ("model", "transistors"):
            path = os.path.join(folder, f"pulse_{source}.txt")
            table = measure.read_table(path)
            t = table["scale"]
            t_inject = measure.injection_time(t, measure.column(table, "drive", path))
            peaks[source] = measure.pulse_peak(t, measure.column(table, "out", path), t_inject)
        error_pct = peak_error_pct(peaks["model"][0], peaks["transistors"][0])
    except (MeasureError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    figures = [
        ("peak_error_pct", error_pct),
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
        ("gain_buffer", parameters["gain_buffer"]),
    ]
    return measure.print_figures("model.py", figures)


if __name__ == "__main__":
    sys.exit(main())
