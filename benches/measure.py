#!/usr/bin/env python3
# ============================================================================
# measure.py    figures from pisfe testbench waveforms
# ============================================================================
"""Reads the tables that a pisfe deck writes with wrdata into its run folder
($SIGNOFF_DIR, or the folder given) and prints figures as "name = number".
Any missing file, column or undecided figure raises, so the run fails."""

import math
import os
import sys

import numpy as np

ELECTRON = 1.602176634e-19
PULSE_CHARGES_FC = (0.5, 1, 2, 3, 5, 7, 10)
PEAKING_CHARGE_FC = 2
NOISE_CHARGE_FC = 1
MARGIN_CHARGE_FC = 10
CASCODE_VDSAT_MV = 100.0
RETURN_FRACTION = 0.01
TAIL_WINDOW_S = (5e-6, 15e-6)
STARTUP_OUT_MV = 2.0
STARTUP_CSAOUT_MV = 5.0
BASELINE_DRIFT_MV = 0.5


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def read_table(path):
    """wrdata table with wr_singlescale and wr_vecnames: a header of names,
    then rows. A name given twice in a row is a complex vector."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0]
    try:
        rows = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed row ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: non-finite value")

    table = {"scale": rows[:, 0]}
    column = 1
    while column < len(names):
        name = names[column].lower()
        if column + 1 < len(names) and names[column + 1].lower() == name:
            table[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            table[name] = rows[:, column]
            column += 1
    return table


def column(table, name, path=""):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"{path}: no column {name}") from None


# ----------------------------------------------------------------------------
# Pulse shape
# ----------------------------------------------------------------------------

def injection_time(t, drive):
    """Last sample at which the test-charge drive still holds its first value."""
    moved = np.nonzero(np.abs(drive - drive[0]) > 1e-9)[0]
    if len(moved) == 0:
        raise MeasureError("test charge drive never moves")
    if moved[0] == 0:
        raise MeasureError("test charge drive moves at the first sample")
    return t[moved[0] - 1]


def baseline(t, v, t_inject):
    before = t < t_inject
    if np.count_nonzero(before) < 2:
        raise MeasureError("no baseline samples before injection")
    return float(np.mean(v[before]))


def pulse_peak(t, v, t_inject):
    """Amplitude (absolute) and time of the largest excursion after injection."""
    base = baseline(t, v, t_inject)
    after = t >= t_inject
    deviation = np.where(after, np.abs(v - base), -1.0)
    index = int(np.argmax(deviation))
    if deviation[index] <= 0:
        raise MeasureError("no excursion after injection")
    return float(deviation[index]), float(t[index] - t_inject)


def line_fit(charges, amplitudes):
    """Least-squares line; returns slope, intercept and the largest residual
    in percent of the fitted amplitude at the largest charge."""
    q = np.asarray(charges, dtype=float)
    a = np.asarray(amplitudes, dtype=float)
    if len(q) < 3 or len(q) != len(a):
        raise MeasureError("line fit needs three or more charge-amplitude pairs")
    slope, intercept = np.polyfit(q, a, 1)
    fitted = slope * q + intercept
    full_scale = slope * q.max() + intercept
    if full_scale <= 0:
        raise MeasureError("fitted full-scale amplitude is not positive")
    inl = float(np.max(np.abs(a - fitted)) / full_scale * 100.0)
    return float(slope), float(intercept), inl


def return_time(t, v, t_inject, fraction=RETURN_FRACTION):
    """Last time after injection that v lies outside fraction x peak around
    the baseline; the window length when it is still outside at the end."""
    base = baseline(t, v, t_inject)
    amplitude, _ = pulse_peak(t, v, t_inject)
    outside = (t >= t_inject) & (np.abs(v - base) > fraction * amplitude)
    if outside[-1]:
        return float(t[-1] - t_inject)
    return float(t[np.nonzero(outside)[0][-1]] - t_inject)


def tail_fraction(t, v, t_inject, window=TAIL_WINDOW_S):
    """Largest distance of v from its baseline over the window after
    injection, as a fraction of the pulse amplitude."""
    start, end = t_inject + window[0], t_inject + window[1]
    if t[-1] < end - 1e-9:
        raise MeasureError(f"run ends {(end - t[-1]) * 1e6:.2f} us before the tail window does")
    base = baseline(t, v, t_inject)
    amplitude, _ = pulse_peak(t, v, t_inject)
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no samples in the tail window")
    return float(np.max(np.abs(v[inside] - base)) / amplitude)


def settle_time(t, v, reference, tolerance):
    """Last time at which v lies outside reference +- tolerance; the window
    length when it never settles."""
    outside = np.abs(v - reference) > tolerance
    if outside[-1]:
        return float(t[-1] - t[0])
    index = np.nonzero(outside)[0]
    return float(t[index[-1]] - t[0]) if len(index) else 0.0


def steady_mean(t, v, share=0.25, drift=BASELINE_DRIFT_MV * 1e-3):
    """Mean over the last share of the window, refused while it still drifts."""
    window = t >= t[0] + (1.0 - share) * (t[-1] - t[0])
    if np.count_nonzero(window) < 2:
        raise MeasureError("too few samples in the averaging window")
    values = v[window]
    if values.max() - values.min() > drift:
        raise MeasureError(f"still drifting by {1e3 * (values.max() - values.min()):.2f} mV")
    return float(np.mean(values))


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def tian_loop_gain(v_return, v_input, i_probe):
    """Tian's loop gain from a voltage run (v_return, v_input) and a current
    run (i_probe, the current into the probe source's + terminal at the
    amplifier input side)."""
    tv = -v_return / v_input
    ti = (1.0 + i_probe) / (-i_probe)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(frequency, gain):
    """Worst phase margin over every unity crossing of |T|, in degrees."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if np.any(magnitude <= 0):
        raise MeasureError("loop gain of zero")
    if magnitude[0] <= 1.0:
        raise MeasureError("loop gain is below one at the lowest frequency")
    if abs(phase[0]) >= 90.0:
        raise MeasureError("loop gain is not negative feedback at the lowest frequency")
    margins = []
    for k in range(len(frequency) - 1):
        if (magnitude[k] - 1.0) * (magnitude[k + 1] - 1.0) <= 0 and magnitude[k] != magnitude[k + 1]:
            share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
            crossing = phase[k] + share * (phase[k + 1] - phase[k])
            margins.append(180.0 + crossing)
    if not margins:
        raise MeasureError("loop gain never crosses one")
    return float(min(margins))


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def enc_electrons(noise_rms_v, peak_v_per_fc):
    if peak_v_per_fc <= 0 or noise_rms_v <= 0:
        raise MeasureError("noise and gain must both be positive")
    return noise_rms_v / peak_v_per_fc * 1e-15 / ELECTRON


# ----------------------------------------------------------------------------
# Noise by source group
# ----------------------------------------------------------------------------

NETLIST_FILES = ("run.sp", "cells.spice")
CORE_CELL = "pisfe_core"
CHANNEL_PATH = "xdut."
PIXEL_CHANNEL_PATH = "xdut.xchannel."
DISC_PATH = "xdut.xdisc."
DETECTOR = "rshot"
GROUPS = ("input", "bias", "fold", "feedback", "detector", "shaper")
NOISE_TYPES = {"1overf", "id", "igb", "igs", "igd", "rd", "rs", "rg", "rbsb", "rbps",
               "rbpd", "rbpb", "rbdb", "thermal", "flicker", "shot"}
SUM_TOLERANCE = 0.02

# nets of the core, as the flat core names them
FEEDBACK_NETS = {"fb", "si", "ifb"}
FEEDBACK_PREFIXES = ("xmirror_", "xfeedback_")
FOLD_NETS = {"xcsa_fold", "xcsa_sink", "xcsa_fsrc"}


def device_noise(path):
    """Output noise power of each device, from ngspice's noise2 summary
    printed as name = value. A device's parts (rbody and rhead of a kit
    resistor) add. Per-mechanism entries are skipped."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    powers = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip() or not line.startswith("onoise_total"):
                continue
            parts = line.split("=")
            if len(parts) != 2:
                raise MeasureError(f"{path}: unparsed line {line.strip()!r}")
            name = parts[0].strip().lower()
            try:
                value = float(parts[1])
            except ValueError:
                raise MeasureError(f"{path}: unparsed value in {line.strip()!r}") from None
            if not math.isfinite(value) or value < 0:
                raise MeasureError(f"{path}: bad value in {line.strip()!r}")
            if name == "onoise_total":
                continue
            element = name[len("onoise_total") + 1:]
            if not element:
                raise MeasureError(f"{path}: unparsed line {line.strip()!r}")
            last = element.replace("_", ".").split(".")[-1]
            if last in NOISE_TYPES:
                continue
            if "." in element:
                device = element.split(".", 1)[1].rsplit(".", 1)[0]
            else:
                device = element
            powers[device] = powers.get(device, 0.0) + value * value
    if not powers:
        raise MeasureError(f"{path}: no device noise")
    return powers


def read_subcircuits(paths):
    """Subcircuits of the given netlists: name -> (ports, element lines)."""
    lines = []
    for path in paths:
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: missing")
        with open(path) as handle:
            for line in handle:
                line = line.strip()
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:]
                elif line and not line.startswith("*"):
                    lines.append(line)
    subcircuits = {}
    current = None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            subcircuits[current] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            subcircuits[current][1].append(words)
    return subcircuits


def flatten(subcircuits, cell, prefix="", nets=None):
    """Devices of cell as {path: (kind, nodes)} with nodes named as in the
    cell at the top (child nets become INSTANCE_NET)."""
    ports, body = subcircuits[cell]
    nets = nets or {port: port for port in ports}
    devices = {}
    for words in body:
        name = words[0]
        if name[0] not in "xrmd":
            continue
        tokens = [word for word in words[1:] if "=" not in word]
        mapped = [nets.get(node, f"{prefix}{node}".replace(".", "_")) for node in tokens]
        model, nodes = tokens[-1], mapped[:-1]
        if name[0] == "r" and len(tokens) in (2, 3):
            devices[prefix + name] = ("r", mapped[:2])
        elif name[0] == "x" and model in subcircuits:
            child_ports = subcircuits[model][0]
            if len(child_ports) != len(nodes):
                raise MeasureError(f"{prefix}{name}: {len(nodes)} nodes for {len(child_ports)} ports of {model}")
            devices.update(flatten(subcircuits, model, f"{prefix}{name}.", dict(zip(child_ports, nodes))))
        elif model.startswith("sky130_fd_pr__"):
            kind = ("d" if name[0] == "d" or "diode" in model else "c" if "cap" in model
                    else "r" if "res" in model else "m")
            devices[prefix + name] = (kind, nodes)
        else:
            raise MeasureError(f"{prefix}{name}: unknown model {model}")
    return devices


def named(net, ports):
    return net in ports or net.startswith(("xcsa_",) + FEEDBACK_PREFIXES)


def core_devices(paths):
    """Flat core devices. A resistor drawn as series segments has unnamed
    nets between them, so each segment takes the named nets at the ends of
    its chain."""
    subcircuits = read_subcircuits(paths)
    if CORE_CELL not in subcircuits:
        raise MeasureError(f"no subcircuit {CORE_CELL} in {', '.join(paths)}")
    devices = flatten(subcircuits, CORE_CELL)
    ports = set(subcircuits[CORE_CELL][0])

    chains = {}
    for kind, nodes in devices.values():
        if kind == "r":
            for net in nodes[:2]:
                chains.setdefault(net, set()).update(nodes[:2])

    def ends(net):
        seen, stack, found = {net}, [net], set()
        while stack:
            current = stack.pop()
            if named(current, ports):
                found.add(current)
                continue
            for other in chains.get(current, ()):
                if other not in seen:
                    seen.add(other)
                    stack.append(other)
        return found

    resolved = {}
    for path, (kind, nodes) in devices.items():
        if kind == "r" and not all(named(net, ports) for net in nodes[:2]):
            nets = set()
            for net in nodes[:2]:
                nets.update(ends(net))
            resolved[path] = (kind, sorted(nets) or nodes[:2])
        else:
            resolved[path] = (kind, nodes[:2] if kind == "r" else nodes)
    return resolved


def core_group(kind, nodes):
    """Source group of a core device from the nets it touches."""
    terminals = nodes[:3] if kind == "m" else nodes
    if kind == "m" and len(nodes) >= 3 and nodes[1] == "in":
        return "input"
    if kind == "d" and "in" in nodes:
        return "input"
    if any(node in FEEDBACK_NETS or node.startswith(FEEDBACK_PREFIXES) for node in terminals):
        return "feedback"
    if any(node in FOLD_NETS for node in terminals):
        return "fold"
    if kind == "m" and "csaout" in (nodes[0], nodes[2]):
        return "fold"
    return "bias"


def noise_groups(powers, core, total, channel=CHANNEL_PATH):
    """Share of the output noise power of each group; the shares add to one.
    channel is the channel's instance path, and a discriminator beside it
    (the pixel) forms a group of its own."""
    sums = dict.fromkeys(GROUPS, 0.0)
    core_path = channel + "xcore."
    for device, power in powers.items():
        if device == DETECTOR:
            group = "detector"
        elif device.startswith((channel + "xshaper.", channel + "xbuffer.")):
            group = "shaper"
        elif device.startswith(DISC_PATH):
            group = "disc"
            sums.setdefault(group, 0.0)
        elif device.startswith(core_path):
            # a kit resistor of fixed width is a subcircuit around the
            # generic one, so its elements sit one level deeper
            inner = device[len(core_path):]
            while inner not in core and "." in inner:
                inner = inner.rsplit(".", 1)[0]
            if inner not in core:
                raise MeasureError(f"noise source {device} is not in the core netlist")
            group = core_group(*core[inner])
        else:
            raise MeasureError(f"noise source {device} belongs to no group")
        sums[group] += power
    whole = sum(sums.values())
    if total <= 0 or abs(whole - total * total) > SUM_TOLERANCE * total * total:
        raise MeasureError(f"device noise adds to {math.sqrt(whole) * 1e6:.1f} uV, "
                           f"not the total {total * 1e6:.1f} uV")
    return {group: value / whole for group, value in sums.items()}


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def _pulse(folder, name):
    path = os.path.join(folder, name)
    table = read_table(path)
    t = table["scale"]
    t_inject = injection_time(t, column(table, "drive", path))
    return table, t, t_inject, path


def bench_pulse(folder):
    amplitudes = {}
    for charge in PULSE_CHARGES_FC:
        table, t, t_inject, path = _pulse(folder, f"pulse_{charge:g}.txt")
        amplitude, peaking = pulse_peak(t, column(table, "out", path), t_inject)
        amplitudes[charge] = amplitude
        if charge == PEAKING_CHARGE_FC:
            yield "peaking_ns", peaking * 1e9
        if charge == MARGIN_CHARGE_FC:
            after = t >= t_inject
            headroom = column(table, "fold", path) - column(table, "csaout", path)
            yield "csaout_margin_mv", float(np.min(headroom[after])) * 1e3 - CASCODE_VDSAT_MV
            si = column(table, "si", path)
            yield "si_excursion_mv", float(np.max(np.abs(si[after] - baseline(t, si, t_inject)))) * 1e3
            yield "out_min_v", float(np.min(column(table, "out", path)))
    slope, _, inl = line_fit(list(amplitudes), [amplitudes[q] * 1e3 for q in amplitudes])
    yield "gain_mv_fc", slope
    yield "inl_pct", inl


def bench_recovery(folder):
    table, t, t_inject, path = _pulse(folder, "recovery.txt")
    out = column(table, "out", path)
    yield "t_return_us", return_time(t, out, t_inject) * 1e6
    yield "tail_pct", tail_fraction(t, out, t_inject) * 100


def bench_noise(folder, channel=CHANNEL_PATH):
    table, t, t_inject, path = _pulse(folder, "noise_pulse.txt")
    amplitude, _ = pulse_peak(t, column(table, "out", path), t_inject)
    noise_path = os.path.join(folder, "noise_total.txt")
    noise = read_table(noise_path)
    total = float(column(noise, "onoise_total", noise_path)[0])
    enc = enc_electrons(total, amplitude / NOISE_CHARGE_FC)
    yield "onoise_uv", total * 1e6
    yield "enc_e", enc

    powers = device_noise(os.path.join(folder, "noise_devices.txt"))
    core = core_devices([os.path.join(folder, name) for name in NETLIST_FILES])
    for group, share in noise_groups(powers, core, total, channel).items():
        yield f"enc_{group}_e", enc * math.sqrt(share)


def bench_noise_pixel(folder):
    yield from bench_noise(folder, PIXEL_CHANNEL_PATH)


def bench_baseline(folder):
    levels = {}
    for leak in ("0", "1n"):
        path = os.path.join(folder, f"baseline_{leak}.txt")
        table = read_table(path)
        t = table["scale"]
        levels[leak] = steady_mean(t, column(table, "out", path))
        if leak == "0":
            offset = steady_mean(t, column(table, "vref", path) - column(table, "input", path))
            yield "vref_minus_in_mv", offset * 1e3
    yield "out_mv", levels["0"] * 1e3
    yield "shift_mv", abs(levels["1n"] - levels["0"]) * 1e3


def bench_power(folder):
    path = os.path.join(folder, "power.txt")
    table = read_table(path)
    t = table["scale"]
    current = steady_mean(t, column(table, "supply_current", path), drift=1e-6)
    supply = steady_mean(t, column(table, "vdd", path))
    yield "total_uw", current * supply * 1e6


STARTUP_NODES_MV = (("out", STARTUP_OUT_MV), ("csaout", STARTUP_CSAOUT_MV))


def settle_times(reference, reference_path, table, path, nodes_mv):
    """Settling time of each node of a start-up run against its level at the
    operating point, within its tolerance in mV."""
    t = table["scale"]
    times = {}
    for node, tolerance in nodes_mv:
        level = float(column(reference, node, reference_path)[0])
        times[node] = settle_time(t, column(table, node, path), level, tolerance * 1e-3)
    return times


def bench_startup(folder):
    reference_path = os.path.join(folder, "startup_op.txt")
    path = os.path.join(folder, "startup.txt")
    times = settle_times(read_table(reference_path), reference_path, read_table(path), path, STARTUP_NODES_MV)
    for node, value in times.items():
        yield f"t_settle_{node}_us", value * 1e6
    yield "t_settle_us", max(times.values()) * 1e6


def loop_margin(folder, loop, returned, injected):
    voltage_path = os.path.join(folder, f"loop_{loop}_v.txt")
    current_path = os.path.join(folder, f"loop_{loop}_i.txt")
    voltage = read_table(voltage_path)
    current = read_table(current_path)
    frequency = voltage["scale"]
    if len(frequency) != len(current["scale"]) or not np.allclose(frequency, current["scale"]):
        raise MeasureError(f"{loop}: the two runs have other frequencies")
    gain = tian_loop_gain(column(voltage, returned, voltage_path),
                          column(voltage, injected, voltage_path),
                          column(current, "probe", current_path))
    return phase_margin(frequency, gain)


def bench_loop(folder):
    for loop, returned, injected in (("csa", "fb", "input"), ("shaper", "sfb", "si")):
        yield f"pm_{loop}_deg", loop_margin(folder, loop, returned, injected)


def bench_core_loop(folder):
    yield "pm_csa_deg", loop_margin(folder, "csa", "fb", "input")


# ----------------------------------------------------------------------------
# Noise crossings of the comparator
# ----------------------------------------------------------------------------

NOISE_HITS_TOTAL_TOLERANCE = 0.01
NOISE_HITS_LOG_RATE_FLOOR = -300.0
HIT_OP_V = 0.1


def operating_point(path):
    """Operating-point table of a pixel deck, refused unless HIT idles low."""
    op = read_table(path)
    hit = float(column(op, "hit", path)[0])
    if abs(hit) > HIT_OP_V:
        raise MeasureError(f"HIT idles at {hit:.3f} V, not low")
    return op


def spectrum_moments(frequency, density):
    """rms and mean upcrossing frequency of a one-sided noise density in
    V/sqrt(Hz): sigma^2 = int S df and f0^2 = int f^2 S df / sigma^2. Also
    the share of int f^2 S df that falls in the top decade of the sweep."""
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(density, dtype=float) ** 2
    if len(f) < 3 or len(f) != len(s) or np.any(np.diff(f) <= 0) or f[0] < 0:
        raise MeasureError("frequencies must start at zero or above, rise and pair up with the density")
    if np.iscomplexobj(density) or not np.all(np.isfinite(s)):
        raise MeasureError("noise density is not a finite real vector")
    power = float(np.sum(0.5 * (s[1:] + s[:-1]) * np.diff(f)))
    weighted = f * f * s
    moment = 0.5 * (weighted[1:] + weighted[:-1]) * np.diff(f)
    if power <= 0 or np.sum(moment) <= 0:
        raise MeasureError("noise density integrates to zero")
    top = float(np.sum(moment[f[1:] > f[-1] / 10.0]) / np.sum(moment))
    return math.sqrt(power), math.sqrt(float(np.sum(moment)) / power), top


def log_crossing_rate(f0, sigma, margin):
    """log10 of Rice's rate f0 exp(-m^2 / (2 sigma^2)) at which Gaussian noise
    of rms sigma crosses a level margin above its mean, in Hz. The log
    stands because the rate itself can fall below the range of a double."""
    if f0 <= 0 or sigma <= 0:
        raise MeasureError("f0 and sigma must both be positive")
    if margin <= 0:
        raise MeasureError(f"margin of {margin * 1e3:.3f} mV: the trip point is crossed at idle")
    return math.log10(f0) - margin * margin / (2.0 * sigma * sigma) / math.log(10.0)


def bench_noise_hits(folder):
    op_path = os.path.join(folder, "noise_hits_op.txt")
    op = operating_point(op_path)
    margin = float(column(op, "t2", op_path)[0] - column(op, "t1", op_path)[0])

    path = os.path.join(folder, "noise_hits_spectrum.txt")
    spectrum = read_table(path)
    sigma, f0, top = spectrum_moments(spectrum["scale"], column(spectrum, "onoise_spectrum", path))

    # a cut or thinned spectrum shows up against ngspice's own integral
    total_path = os.path.join(folder, "noise_hits_total.txt")
    total = float(column(read_table(total_path), "onoise_total", total_path)[0])
    if abs(sigma / total - 1.0) > NOISE_HITS_TOTAL_TOLERANCE:
        raise MeasureError(f"spectrum integrates to {sigma * 1e6:.1f} uV, "
                           f"not the total {total * 1e6:.1f} uV")

    log_rate = log_crossing_rate(f0, sigma, margin)
    yield "margin_mv", margin * 1e3
    yield "sigma_uv", sigma * 1e6
    yield "margin_sigma", margin / sigma
    yield "f0_mhz", f0 * 1e-6
    yield "f0_top_decade_pct", top * 100.0
    yield "log10_rate_hz", log_rate

    # below about 1e-300 Hz the rate would print as zero, so only its log stands
    if log_rate > NOISE_HITS_LOG_RATE_FLOOR:
        yield "rate_hz", 10.0 ** log_rate


# ----------------------------------------------------------------------------
# Supply rejection
# ----------------------------------------------------------------------------

PSRR_BAND_HZ = (1e4, 1e7)
PSRR_POINTS_PER_DECADE = 20


def largest_gain(frequency, response, band=PSRR_BAND_HZ):
    """Largest 20 log10 |response| over the band, in dB, and its frequency.
    The sweep must cover the band at PSRR_POINTS_PER_DECADE or more."""
    low, high = band
    if not np.iscomplexobj(response):
        raise MeasureError("response is not complex, so not an AC run")
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies do not rise")
    # ngspice's decade points miss the band edges by rounding only
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise MeasureError(f"sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz "
                           f"does not cover {low:.4g} to {high:.4g} Hz")
    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    decades = math.log10(high / low)
    if np.count_nonzero(inside) < PSRR_POINTS_PER_DECADE * decades:
        raise MeasureError(f"{np.count_nonzero(inside)} points over {decades:g} decades")
    magnitude = np.abs(response[inside])
    if np.any(magnitude <= 0):
        raise MeasureError("response of zero")
    index = int(np.argmax(magnitude))
    return 20.0 * math.log10(magnitude[index]), float(frequency[inside][index])


def bench_psrr(folder):
    operating_point(os.path.join(folder, "psrr_op.txt"))
    for supply_name in ("vdd", "vddd"):
        path = os.path.join(folder, f"psrr_{supply_name}.txt")
        table = read_table(path)
        gain_db, peak_hz = largest_gain(table["scale"], column(table, "out", path))
        yield f"{supply_name}_db", gain_db
        yield f"{supply_name}_peak_hz", peak_hz


PSRR_BLOCKS = ("core", "shaper", "buffer", "disc", "all")


def bench_psrr_split(folder):
    operating_point(os.path.join(folder, "psrr_split_op.txt"))
    for block in PSRR_BLOCKS:
        path = os.path.join(folder, f"psrr_split_{block}.txt")
        table = read_table(path)
        gain_db, peak_hz = largest_gain(table["scale"], column(table, "out", path))
        yield f"{block}_db", gain_db
        yield f"{block}_peak_hz", peak_hz


# ----------------------------------------------------------------------------
# Discriminator firing charge
# ----------------------------------------------------------------------------

SEARCH_FILE = "search.txt"
DISC_T_INJECT = 200e-9
SEARCH_RESOLUTION_FC = 0.01
HIT_LOW_V = 0.5
HIT_HIGH_V = 1.2
SI_PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def si_number(text):
    """A number as ngspice writes a parameter: 1n, 0.4u, 2e-6 or 0."""
    text = text.strip().lower()
    scale = 1.0
    if text and text[-1] in SI_PREFIXES:
        scale = SI_PREFIXES[text[-1]]
        text = text[:-1]
    try:
        value = float(text) * scale
    except ValueError:
        raise MeasureError(f"unparsed number {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"non-finite number {text!r}")
    return value


def read_search(path):
    """Search steps grouped by (ITHR, leakage) in the order written:
    [(ithr, leak, [(q, fired, pre, out_peak, cmp_peak), ...]), ...]."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    groups = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 8 or words[0].lower() != "step":
                raise MeasureError(f"{path} line {number}: unparsed {line.strip()!r}")
            ithr, leak = si_number(words[1]), si_number(words[2])
            q, fired, pre, out_peak, cmp_peak = (si_number(word) for word in words[3:])
            if fired not in (0.0, 1.0):
                raise MeasureError(f"{path} line {number}: fired flag {words[4]!r}")
            if not groups or groups[-1][:2] != (ithr, leak):
                groups.append((ithr, leak, []))
            groups[-1][2].append((q, bool(fired), pre, out_peak, cmp_peak))
    if not groups:
        raise MeasureError(f"{path}: no search steps")
    return groups


def firing_charge(steps, resolution=SEARCH_RESOLUTION_FC):
    """Bisection of one search: the two bracket ends, then halvings. Returns
    the firing charge (middle of the last bracket) and the step of the
    smallest charge that fired."""
    if len(steps) < 3:
        raise MeasureError("a search needs its two bracket ends and one halving")
    for q, _, pre, _, _ in steps:
        if pre > HIT_LOW_V:
            raise MeasureError(f"HIT at {pre:.2f} V before the {q:g} fC pulse")
    (low, low_fired, *_), (high, high_fired, *_) = steps[:2]
    if low_fired or not high_fired or not low < high:
        raise MeasureError(f"bracket {low:g} to {high:g} fC does not hold the firing charge")
    smallest = steps[1]
    for step in steps[2:]:
        q, fired = step[0], step[1]
        if abs(q - (low + high) / 2) > 1e-4 * high:
            raise MeasureError(f"step at {q:g} fC is not the middle of {low:g} to {high:g} fC")
        if fired:
            high, smallest = q, step
        else:
            low = q
    if high - low > resolution:
        raise MeasureError(f"bracket {low:g} to {high:g} fC is wider than {resolution:g} fC")
    return (low + high) / 2, smallest


def firing_charges(groups):
    """Firing charge by (ITHR, leakage) from every search of a run."""
    charges = {}
    for ithr, leak, steps in groups:
        if (ithr, leak) in charges:
            raise MeasureError(f"two searches at {ithr:g} A and {leak:g} A")
        charges[(ithr, leak)] = firing_charge(steps)[0]
    return charges


def charge_at(charges, ithr, leak):
    for (run_ithr, run_leak), charge in charges.items():
        if math.isclose(run_ithr, ithr, rel_tol=1e-6) and math.isclose(run_leak, leak, rel_tol=1e-6, abs_tol=1e-15):
            return charge
    raise MeasureError(f"no search at ITHR {ithr:g} A and {leak:g} A of leakage")


def bench_disc(folder):
    groups = read_search(os.path.join(folder, SEARCH_FILE))
    charges = firing_charges(groups)
    ithr, leak, _ = groups[0]
    yield "threshold_fc", charges[(ithr, leak)]
    at_zero = charge_at(charges, ithr, 0.0)
    yield "tracking_fc", abs(charge_at(charges, ithr, 1e-9) - at_zero)
    if leak == 0.0:
        yield "tracking5_fc", abs(charge_at(charges, ithr, 5e-9) - at_zero)


def idle_margin(t1, t2, cmp_peak):
    """Idle distance of the comparator input t1 - t2 from its trip point, as
    a share of the excursion that the pulse at the firing charge gives it."""
    margin = t2 - t1
    excursion = cmp_peak + margin
    if excursion <= 0:
        raise MeasureError("the pulse at the firing charge does not move the comparator input up")
    return margin / excursion


def crossing_delay(t, out, hit, t_inject, level, hit_level):
    """Time from OUT falling level below its value at injection to HIT
    rising through hit_level."""
    base = float(np.interp(t_inject, t, out))
    after = t >= t_inject
    fallen = np.nonzero(after & (base - out >= level))[0]
    risen = np.nonzero(after & (hit >= hit_level))[0]
    if len(fallen) == 0:
        raise MeasureError(f"OUT never falls {level * 1e3:.2f} mV")
    if len(risen) == 0:
        raise MeasureError("HIT never rises")
    cross = np.interp(level, base - out[fallen[0] - 1:fallen[0] + 1], t[fallen[0] - 1:fallen[0] + 1])
    fire = np.interp(hit_level, hit[risen[0] - 1:risen[0] + 1], t[risen[0] - 1:risen[0] + 1])
    return float(fire - cross)


def bench_disc_margin(folder):
    groups = read_search(os.path.join(folder, SEARCH_FILE))
    if len(groups) != 1:
        raise MeasureError(f"{len(groups)} searches, one expected")
    charge, (_, _, _, out_peak, cmp_peak) = firing_charge(groups[0][2])
    yield "threshold_fc", charge

    op_path = os.path.join(folder, "margin_op.txt")
    op = read_table(op_path)
    t1, t2 = (float(column(op, name, op_path)[0]) for name in ("t1", "t2"))
    yield "idle_margin_mv", (t2 - t1) * 1e3
    yield "idle_margin_vth", idle_margin(t1, t2, cmp_peak)

    path = os.path.join(folder, "delay.txt")
    table = read_table(path)
    t = table["scale"]
    hit_level = float(column(op, "vddd", op_path)[0]) / 2
    delay = crossing_delay(t, column(table, "out", path), column(table, "hit", path),
                           DISC_T_INJECT, out_peak, hit_level)
    yield "delay_ns", delay * 1e9


RANGE_ITHR = {"0u4": 0.4e-6, "1u": 1e-6, "2u": 2e-6, "4u": 4e-6}


def bench_disc_range(folder):
    charges = firing_charges(read_search(os.path.join(folder, SEARCH_FILE)))
    series = [charge_at(charges, ithr, 0.0) for ithr in RANGE_ITHR.values()]
    for label, charge in zip(RANGE_ITHR, series):
        yield f"thr_{label}_fc", charge
    yield "rise_min_fc", float(np.min(np.diff(series)))


# ----------------------------------------------------------------------------
# Baseline drag, single hits, pixel start-up and power
# ----------------------------------------------------------------------------

DRAG_PROBE_FC = 0.5
DRAG_STEP_FC = 0.25
DRAG_PROBE_T = {"lone": 200e-9, "lone_high": 200e-9, "train": 60.2e-6}
DRAG_WINDOW = 1e-6
DRAG_TRAIN_PULSES = 6
HITS_CHARGES_FC = (1, 3, 10, 30, 50)
HITS_LEAKAGES = ("0", "1n")
STARTUP_VBL_MV = 1.0
STEP_CASES = ("0u4_1n", "1u_2n")
STEP_PROBE_T = 42e-6
STEP_PROBE_WINDOW = 2e-6


def count_pulses(v, low=HIT_LOW_V, high=HIT_HIGH_V, running=False):
    """Rising edges of a logic waveform, each counted when it passes high
    after it was last below low. It must start low, unless running, when a
    pulse already under way at the start is not counted."""
    if v[0] > low and not running:
        raise MeasureError(f"starts at {v[0]:.2f} V, not low")
    count, armed = 0, bool(v[0] <= low)
    for value in v:
        if armed and value > high:
            count, armed = count + 1, False
        elif not armed and value < low:
            armed = True
    return count


def window_peak(t, v, start, length=DRAG_WINDOW):
    inside = (t >= start) & (t <= start + length)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples from {start * 1e6:.2f} us")
    return float(np.max(v[inside]))


def drag_shift(peak_lone, peak_high, peak_train, step=DRAG_STEP_FC):
    """Rise of the firing charge under the train, from the comparator input
    peaks of a lone probe, a lone probe larger by step, and the same probe
    after the train."""
    slope = (peak_high - peak_lone) / step
    if slope <= 0:
        raise MeasureError("a larger probe does not move the comparator input further")
    return (peak_lone - peak_train) / slope


def bench_disc_drag(folder):
    peaks = {}
    for run, start in DRAG_PROBE_T.items():
        path = os.path.join(folder, f"drag_{run}.txt")
        table = read_table(path)
        t = table["scale"]
        hit = column(table, "hit", path)
        before = t < start
        if count_pulses(hit[before]) != (DRAG_TRAIN_PULSES if run == "train" else 0):
            raise MeasureError(f"{run}: {count_pulses(hit[before])} HIT pulses before the probe")
        if hit[before][-1] > HIT_LOW_V:
            raise MeasureError(f"{run}: HIT high when the probe arrives")
        peaks[run] = window_peak(t, column(table, "cmp", path), start)
    shift = drag_shift(peaks["lone"], peaks["lone_high"], peaks["train"])
    yield "drag_signed_fc", shift
    yield "drag_fc", abs(shift)


def bench_disc_hits(folder):
    counts = []
    for leak in HITS_LEAKAGES:
        for charge in HITS_CHARGES_FC:
            path = os.path.join(folder, f"hits_{leak}_{charge}.txt")
            table = read_table(path)
            try:
                counts.append(count_pulses(column(table, "hit", path)))
            except MeasureError as error:
                raise MeasureError(f"{path}: {error}") from None
    yield "hits_min", min(counts)
    yield "hits_max", max(counts)


def step_hits(t, hit, probe=STEP_PROBE_T, window=STEP_PROBE_WINDOW):
    """HIT pulses from the start to the probe, and from the probe to the end
    of its window. A HIT still high at the probe gives no probe pulse."""
    if t[-1] < probe + window:
        raise MeasureError(f"run ends at {t[-1] * 1e6:.2f} us, inside the probe window")
    before = t < probe
    inside = (t >= probe) & (t <= probe + window)
    if np.count_nonzero(before) < 2 or np.count_nonzero(inside) < 2:
        raise MeasureError("too few samples before or after the probe")
    return count_pulses(hit[before]), count_pulses(hit[inside], running=True)


def bench_disc_step(folder):
    steps, probes = [], []
    for case in STEP_CASES:
        path = os.path.join(folder, f"step_{case}.txt")
        table = read_table(path)
        try:
            counts = step_hits(table["scale"], column(table, "hit", path))
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        yield f"step_hits_{case}", counts[0]
        yield f"probe_hits_{case}", counts[1]
        steps.append(counts[0])
        probes.append(counts[1])
    yield "step_hits", max(steps)
    yield "probe_hits", min(probes)


def bench_pixel_startup(folder):
    reference_path = os.path.join(folder, "pixel_startup_op.txt")
    path = os.path.join(folder, "pixel_startup.txt")
    table = read_table(path)
    t = table["scale"]
    times = settle_times(operating_point(reference_path), reference_path, table, path,
                         STARTUP_NODES_MV + (("vbl", STARTUP_VBL_MV),))
    hit = column(table, "hit", path)
    high = np.nonzero(hit > HIT_LOW_V)[0]
    if len(high) and high[-1] == len(t) - 1:
        raise MeasureError("HIT is high at the end of the run")
    times["hit"] = float(t[high[-1]] - t[0]) if len(high) else 0.0
    for node, value in times.items():
        yield f"t_settle_{node}_us", value * 1e6
    yield "t_settle_us", max(times.values()) * 1e6


def bench_pixel_power(folder):
    path = os.path.join(folder, "pixel_power.txt")
    table = read_table(path)
    t = table["scale"]
    total = 0.0
    for current, supply in (("supply_current", "vdd"), ("digital_current", "vddd")):
        total += steady_mean(t, column(table, current, path), drift=1e-6) * steady_mean(t, column(table, supply, path))
    yield "total_uw", total * 1e6


BENCHES = {
    "pulse": bench_pulse,
    "recovery": bench_recovery,
    "noise": bench_noise,
    "noise_pixel": bench_noise_pixel,
    "baseline": bench_baseline,
    "power": bench_power,
    "startup": bench_startup,
    "loop": bench_loop,
    "core_loop": bench_core_loop,
    "noise_hits": bench_noise_hits,
    "psrr": bench_psrr,
    "psrr_split": bench_psrr_split,
    "disc": bench_disc,
    "disc_margin": bench_disc_margin,
    "disc_range": bench_disc_range,
    "disc_drag": bench_disc_drag,
    "disc_hits": bench_disc_hits,
    "disc_step": bench_disc_step,
    "pixel_startup": bench_pixel_startup,
    "pixel_power": bench_pixel_power,
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}} [folder]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    if not folder or not os.path.isdir(folder):
        print("measure.py: no run folder (give one or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        figures = list(BENCHES[argv[1]](folder))
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return print_figures(f"measure.py {argv[1]}", figures)


def print_figures(tag, figures):
    """Prints "name = number" lines; a non-finite figure prints nothing and fails."""
    for name, value in figures:
        if not math.isfinite(value):
            print(f"{tag}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
