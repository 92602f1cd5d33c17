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
CORE_PATH = "xdut.xcore."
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
        if name[0] not in "xrm":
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
            kind = "c" if "cap" in model else "r" if "res" in model else "m"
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
    if any(node in FEEDBACK_NETS or node.startswith(FEEDBACK_PREFIXES) for node in terminals):
        return "feedback"
    if any(node in FOLD_NETS for node in terminals):
        return "fold"
    if kind == "m" and "csaout" in (nodes[0], nodes[2]):
        return "fold"
    return "bias"


def noise_groups(powers, core, total):
    """Share of the output noise power of each group; the shares add to one."""
    sums = dict.fromkeys(GROUPS, 0.0)
    for device, power in powers.items():
        if device == DETECTOR:
            group = "detector"
        elif device.startswith(("xdut.xshaper.", "xdut.xbuffer.")):
            group = "shaper"
        elif device.startswith(CORE_PATH):
            # a kit resistor of fixed width is a subcircuit around the
            # generic one, so its elements sit one level deeper
            inner = device[len(CORE_PATH):]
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
    yield "t_return_us", return_time(t, column(table, "out", path), t_inject) * 1e6


def bench_noise(folder):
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
    for group, share in noise_groups(powers, core, total).items():
        yield f"enc_{group}_e", enc * math.sqrt(share)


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


def bench_startup(folder):
    reference_path = os.path.join(folder, "startup_op.txt")
    reference = read_table(reference_path)
    path = os.path.join(folder, "startup.txt")
    table = read_table(path)
    t = table["scale"]
    times = []
    for node, tolerance in (("out", STARTUP_OUT_MV), ("csaout", STARTUP_CSAOUT_MV)):
        level = float(column(reference, node, reference_path)[0])
        times.append(settle_time(t, column(table, node, path), level, tolerance * 1e-3))
    yield "t_settle_out_us", times[0] * 1e6
    yield "t_settle_csaout_us", times[1] * 1e6
    yield "t_settle_us", max(times) * 1e6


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


BENCHES = {
    "pulse": bench_pulse,
    "recovery": bench_recovery,
    "noise": bench_noise,
    "baseline": bench_baseline,
    "power": bench_power,
    "startup": bench_startup,
    "loop": bench_loop,
    "core_loop": bench_core_loop,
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
