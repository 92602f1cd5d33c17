#!/usr/bin/env python3
# ============================================================================
# plots.py    datasheet figures from the sign-off run and the model
# ============================================================================

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import model  # noqa: E402
import noise_records  # noqa: E402

CORNERS        = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
PULSE_CORNER   = "tt"
TAIL_CHARGE_FC = 10
TAIL_LEAKS_NA  = (0, 0.5, 1, 2, 5)
TAIL_LENGTH_NS = 6000
TAIL_FLOOR_MV  = 1e-3
PEAK_FLOOR_MV  = 1.0

RANGE_CORNER     = "tt"
RANGE_ROWS       = ("disc_range_low", "disc_range_high")
REFERENCE_ITHR_A = 1e-6
DISC_LEAKS_NA    = (0, 1, 5)
SUPPLIES         = (("vdd", "VDD", "supply_rejection_vdd"), ("vddd", "VDDD", "supply_rejection_vddd"))

WIDTH_IN           = 6.0
HEIGHT_IN          = 4.0
DPI                = 100
FIGURE_LIMIT_KB    = 100
LAYOUT_LIMIT_KB    = 300
CAPTION_CHARACTERS = 118


NETLIST_WORDS = {
    "layout":     "extracted layout",
    "extracted":  "extracted layout",
    "schematic":  "schematic for the cells that have no layout",
    "configured": "configured netlists",
}


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Sign-off values
# ----------------------------------------------------------------------------

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


def read_values(paths):
    """Rows of one or more values.csv files as dicts. Every line must have
    the five fields; values are parsed later, for the rows that are used."""
    records = []
    for path in paths:
        if not os.path.isfile(path):
            raise PlotError(f"{path}: missing")
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
        if not lines or [field.strip() for field in lines[0]] != VALUES_HEADER:
            raise PlotError(f"{path}: header is not {','.join(VALUES_HEADER)}")
        for number, fields in enumerate(lines[1:], 2):
            if not fields:
                continue
            if len(fields) != len(VALUES_HEADER):
                raise PlotError(f"{path} line {number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
            record = dict(zip(VALUES_HEADER, (field.strip() for field in fields)))
            record["origin"] = f"{path} line {number}"
            records.append(record)
    return records


def split_where(where):
    """Corner and setting of a where field: "tt ileak=1n" gives ("tt", "ileak=1n")."""
    words = where.replace(",", " ").split()
    if not words:
        raise PlotError("empty where field")
    return words[0], " ".join(words[1:])


def corner_series(records, name, unit, corners=CORNERS):
    """Values of row name at every corner, one list in corner order for each
    setting, and the netlist words of those rows. Rows at other corners are
    left out. A corner that a setting lacks, a repeated point, a garbled
    value or a foreign unit raises."""
    found = {}
    netlists = set()
    for record in records:
        if record["row"] != name:
            continue
        corner, setting = split_where(record["where"])
        if corner not in corners:
            continue
        origin = record["origin"]
        if record["unit"] != unit:
            raise PlotError(f"{origin}: {name} in {record['unit']!r}, not {unit!r}")
        try:
            value = float(record["value"])
        except ValueError:
            raise PlotError(f"{origin}: {name} value {record['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{origin}: {name} value is not finite")
        if record["netlist"] not in NETLIST_WORDS:
            raise PlotError(f"{origin}: unknown netlist {record['netlist']!r}")
        values = found.setdefault(setting, {})
        if corner in values:
            raise PlotError(f"{origin}: {name} at {record['where']} is given twice")
        values[corner] = value
        netlists.add(record["netlist"])

    if not found:
        raise PlotError(f"no {name} row at {', '.join(corners)}")
    series = {}
    for setting in sorted(found):
        lacking = [corner for corner in corners if corner not in found[setting]]
        if lacking:
            label = f" ({setting})" if setting else ""
            raise PlotError(f"{name}{label} has no value at {', '.join(lacking)}")
        series[setting] = [found[setting][corner] for corner in corners]
    return series, netlists


def setting_label(setting, plain):
    """Legend text of a setting, with the leakage written in amperes; plain
    where the row has no setting."""
    if not setting:
        return plain
    match = re.fullmatch(r"ileak=([0-9.]+)([fpnum]?)", setting)
    if match:
        return f"leakage {match[1]} {match[2]}A"
    return setting


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def read_limits(path, seen=()):
    """[[spec]] entries of a configuration or limits file by name, with those
    of the files it includes. Included paths are taken from the project root,
    as signoff takes them."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    try:
        with open(path, "rb") as handle:
            document = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}") from None
    rows = {entry.get("name"): entry for entry in document.get("spec", []) if isinstance(entry, dict)}

    included = document.get("include", [])
    if isinstance(included, str):
        included = [included]
    if not isinstance(included, list) or not all(isinstance(name, str) for name in included):
        raise PlotError(f"{path}: include is not a path or a list of paths")
    chain = seen + (os.path.realpath(path),)
    for name in included:
        other = name if os.path.isabs(name) else os.path.join(ROOT, name)
        if os.path.realpath(other) in chain:
            raise PlotError(f"{path}: {name} includes itself")
        for row, entry in read_limits(other, chain).items():
            if row in rows:
                raise PlotError(f"{path}: row {row} is given again in {name}")
            rows[row] = entry
    return rows


def limit(rows, name, key):
    try:
        value = rows[name][key]
    except KeyError:
        raise PlotError(f"the limits give no {key} for row {name}") from None
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlotError(f"the {key} of row {name} is not a number")
    return float(value)


def unit_of(rows, name):
    try:
        return rows[name]["unit"]
    except KeyError:
        raise PlotError(f"the limits give no unit for row {name}") from None


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def pulse_files(charges=measure.PULSE_CHARGES_FC):
    return [f"pulse_{charge:g}.txt" for charge in charges]


def find_pulse_folder(run, corner=PULSE_CORNER):
    """The pulse testbench folder of a corner: spec/pulse/CORNER, else the
    one folder of that name under spec/ that holds every pulse table."""
    spec = os.path.join(run, "spec")
    if not os.path.isdir(spec):
        raise PlotError(f"{spec}: missing (no sign-off run there, give another with --run)")
    expected = os.path.join(spec, "pulse", corner)
    if os.path.isdir(expected):
        return expected
    found = []
    for folder, _, files in os.walk(spec):
        if os.path.basename(folder) == corner and all(name in files for name in pulse_files()):
            found.append(folder)
    if not found:
        raise PlotError(f"no folder {corner} with {', '.join(pulse_files())} under {spec}")
    if len(found) > 1:
        raise PlotError(f"several pulse folders at {corner} under {spec}: {', '.join(sorted(found))}")
    return found[0]


def run_name(path):
    """Run folder name taken from a path inside it (the part before spec)."""
    parts = os.path.normpath(os.path.abspath(path)).split(os.sep)
    if "spec" in parts[1:]:
        index = len(parts) - 1 - parts[::-1].index("spec")
        if index > 0:
            return parts[index - 1]
    return os.path.basename(os.path.normpath(path))


def cell_netlists(path):
    """Cells of a testbench's cells.spice split into extracted and schematic."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing, so the netlist of the run is unknown")
    with open(path) as handle:
        text = handle.read()
    extracted = re.findall(r"(?m)^\*\s*(\S+), extracted by\b", text)
    subcircuits = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
    if not subcircuits:
        raise PlotError(f"{path}: no subcircuit")
    schematic = [name for name in subcircuits if name not in extracted]
    return extracted, schematic


def cells_text(extracted, schematic):
    if not extracted:
        return "schematic"
    if not schematic:
        return "extracted layout"
    return f"{' and '.join(extracted)} extracted, {' and '.join(schematic)} schematic"


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def excursion(path):
    """Time after injection (s) and OUT less its baseline (V) of one table."""
    try:
        table = measure.read_table(path)
        t = table["scale"]
        out = measure.column(table, "out", path)
        t_inject = measure.injection_time(t, measure.column(table, "drive", path))
        base = measure.baseline(t, out, t_inject)
    except measure.MeasureError as error:
        message = str(error)
        raise PlotError(message if message.startswith(path) else f"{path}: {message}") from None
    return t - t_inject, out - base


def pulse_shapes(folder, charges=measure.PULSE_CHARGES_FC):
    """{charge: (time in ns, OUT less baseline in mV)} of the pulse testbench."""
    shapes = {}
    for charge, name in zip(charges, pulse_files(charges)):
        t, v = excursion(os.path.join(folder, name))
        shapes[charge] = (t * 1e9, v * 1e3)
    return shapes


def tail(path):
    """Time after injection in us and |OUT - baseline| in mV, from injection on."""
    t, v = excursion(path)
    after = t >= 0
    return t[after] * 1e6, np.abs(v[after]) * 1e3


def return_level(path, fraction=measure.RETURN_FRACTION):
    """fraction of the pulse peak in mV, the return band of the recovery row."""
    t, v = excursion(path)
    peak_mv = float(np.max(np.abs(v[t >= 0]))) * 1e3
    if peak_mv < PEAK_FLOOR_MV:
        raise PlotError(f"{path}: no pulse after injection (peak {peak_mv:.3g} mV)")
    return fraction * peak_mv


def parameter_corner(path):
    """Corner named on the title line of a model parameter file, or ""."""
    with open(path) as handle:
        first = handle.readline()
    match = re.match(r"#.*\bat (\w+)", first)
    return match[1] if match else ""


# ----------------------------------------------------------------------------
# Discriminator searches
# ----------------------------------------------------------------------------

def reading_error(path, error):
    message = str(error)
    return PlotError(message if message.startswith(path) else f"{path}: {message}")


def range_charges(path):
    """Firing charge in fC at every ITHR of the range testbench, without
    leakage, by ITHR in A."""
    try:
        charges = measure.firing_charges(measure.read_search(path))
        return {ithr: measure.charge_at(charges, ithr, 0.0) for ithr in measure.RANGE_ITHR.values()}
    except measure.MeasureError as error:
        raise reading_error(path, error) from None


def proportional_slope(charges, reference=REFERENCE_ITHR_A):
    """fC per A of the line through the origin and the reference point."""
    for ithr, charge in charges.items():
        if math.isclose(ithr, reference, rel_tol=1e-6):
            if charge <= 0:
                raise PlotError(f"firing charge of {charge:g} fC at {reference:g} A")
            return charge / reference
    raise PlotError(f"no search at ITHR {reference:g} A")


def range_limit_points(rows, names=RANGE_ROWS):
    """(row, ITHR in A, min or max, limit in fC) of the range rows. The ITHR
    is read from the figure that the row judges (disc_range.thr_0u4_fc)."""
    points = []
    for name in names:
        if unit_of(rows, name) != "fC":
            raise PlotError(f"row {name} is in {unit_of(rows, name)!r}, not fC")
        figure_name = rows[name].get("figure", "")
        match = re.fullmatch(r"disc_range\.thr_(\w+)_fc", figure_name)
        if not match or match[1] not in measure.RANGE_ITHR:
            raise PlotError(f"row {name} judges {figure_name!r}, not a firing charge of the ITHR range")
        keys = [key for key in ("min", "max") if key in rows[name]]
        if not keys:
            raise PlotError(f"row {name} has no min or max")
        for key in keys:
            points.append((name, measure.RANGE_ITHR[match[1]], key, limit(rows, name, key)))
    return points


def leakage_charges(path, leaks_na=DISC_LEAKS_NA):
    """Firing charge in fC at each leakage, at the ITHR of the first search."""
    try:
        groups = measure.read_search(path)
        charges = measure.firing_charges(groups)
        ithr = groups[0][0]
        return [measure.charge_at(charges, ithr, leak * 1e-9) for leak in leaks_na]
    except measure.MeasureError as error:
        raise reading_error(path, error) from None


def disc_run_folder(bench, corner):
    """Run of the disc testbench at a corner without leakage, which searches
    at every leakage. CORNER_ileak_0 is taken, else the plain CORNER folder."""
    if not os.path.isdir(bench):
        raise PlotError(f"{bench}: missing")
    plain = None
    for name in sorted(os.listdir(bench)):
        match = re.fullmatch(re.escape(corner) + r"_ileak_([0-9.]+[fpnum]?)", name)
        if match and measure.si_number(match[1]) == 0.0:
            return os.path.join(bench, name)
        if name == corner:
            plain = os.path.join(bench, name)
    if plain is None:
        raise PlotError(f"no run at {corner} without leakage under {bench}")
    return plain


def zero_leak_series(series, name):
    """The series of a row at ileak=0, however the zero is written."""
    found = []
    for setting, values in series.items():
        match = re.fullmatch(r"ileak=(\S+)", setting)
        if match:
            try:
                leak = measure.si_number(match[1])
            except measure.MeasureError:
                raise PlotError(f"{name} at {setting}: unparsed leakage") from None
            if leak == 0.0:
                found.append(values)
    if not found:
        raise PlotError(f"no {name} row at ileak=0")
    if len(found) > 1:
        raise PlotError(f"several {name} rows at ileak=0")
    return found[0]


def fixed_voltage_charges(charge_fc, shift_mv, gain_mv_fc, leaks_na=DISC_LEAKS_NA):
    """Firing charge of a threshold held at a fixed voltage, which is the
    charge without leakage plus the baseline shift over the gain. The shift
    is given in mV per nA and taken as linear in the leakage."""
    if not gain_mv_fc > 0:
        raise PlotError(f"gain of {gain_mv_fc:g} mV/fC")
    return [charge_fc + shift_mv * leak / gain_mv_fc for leak in leaks_na]


def same_netlist(folders):
    """Netlist words of runs that must share one netlist."""
    found = [cell_netlists(os.path.join(folder, "cells.spice")) for folder in folders]
    if any(netlist != found[0] for netlist in found[1:]):
        raise PlotError(f"{', '.join(folders)} do not share one netlist")
    return cells_text(*found[0])


# ----------------------------------------------------------------------------
# Supply rejection
# ----------------------------------------------------------------------------

def supply_response(path):
    """Frequency in Hz, 20 log10 |V(OUT)| in dB, and the largest gain in the
    band as (Hz, dB), of one AC table."""
    try:
        table = measure.read_table(path)
        frequency = table["scale"]
        response = measure.column(table, "out", path)
        peak_db, peak_hz = measure.largest_gain(frequency, response)
    except measure.MeasureError as error:
        raise reading_error(path, error) from None
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise PlotError(f"{path}: response of zero")
    return frequency, 20.0 * np.log10(magnitude), (peak_hz, peak_db)


# ----------------------------------------------------------------------------
# ENC against detector capacitance
# ----------------------------------------------------------------------------

def read_enc_cdet(path):
    """Detector capacitance in pF and ENC in e- rms of the enc-cdet record."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing (make enc-cdet writes it)")
    with open(path, newline="") as handle:
        lines = [fields for fields in csv.reader(handle) if fields]
    if not lines:
        raise PlotError(f"{path}: empty")
    header = [field.strip() for field in lines[0]]
    if "cdet_pf" not in header or "enc_e" not in header:
        raise PlotError(f"{path}: no cdet_pf and enc_e columns")
    cdet, enc = [], []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise PlotError(f"{path} line {number}: {len(fields)} fields, not {len(header)}")
        try:
            row = [float(fields[header.index(name)]) for name in ("cdet_pf", "enc_e")]
        except ValueError:
            raise PlotError(f"{path} line {number}: unparsed number") from None
        if not all(math.isfinite(value) and value > 0 for value in row):
            raise PlotError(f"{path} line {number}: capacitance and ENC must be positive")
        cdet.append(row[0])
        enc.append(row[1])
    if len(cdet) < 2:
        raise PlotError(f"{path}: {len(cdet)} rows, at least 2 needed")
    if any(later <= earlier for earlier, later in zip(cdet, cdet[1:])):
        raise PlotError(f"{path}: capacitances do not rise")
    return cdet, enc


def enc_cdet_folders(path, cdet):
    """Run folders of the record, one for each capacitance, beside the table."""
    base = os.path.dirname(os.path.abspath(path))
    folders = [os.path.join(base, f"cdet_{value:g}p") for value in cdet]
    for folder in folders:
        if not os.path.isdir(folder):
            raise PlotError(f"{folder}: missing, so the netlist of the record is unknown")
    return folders


# ----------------------------------------------------------------------------
# Channel model
# ----------------------------------------------------------------------------

def build_model(work):
    """Verilate the drive and channel into work/model_obj unless the binary is
    newer than all model sources."""
    binary = os.path.join(work, "model_obj", "Vpisfe_drive")
    sources = [os.path.join(ROOT, name) for name in model.MODEL_SOURCES]
    if os.path.isfile(binary) and all(os.path.getmtime(binary) > os.path.getmtime(source) for source in sources):
        return binary
    if shutil.which("verilator") is None:
        raise PlotError("verilator is not installed")
    os.makedirs(work, exist_ok=True)
    return model.build_model(work)


def run_model(binary, params, work, leak_na):
    dump = os.path.join(work, f"tail_{leak_na:g}na.txt")
    if os.path.exists(dump):
        os.remove(dump)
    command = [binary, f"+pisfe_params={os.path.abspath(params)}", f"+charge_fc={TAIL_CHARGE_FC}",
               f"+leak_na={leak_na:g}", f"+length_ns={TAIL_LENGTH_NS}", f"+dump={dump}"]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not os.path.isfile(dump):
        lines = result.stdout.strip().splitlines()
        reasons = [line for line in lines if "%Fatal" in line or "%Error" in line] or lines[-1:]
        raise PlotError(f"model at {leak_na:g} nA failed: {reasons[0] if reasons else 'no output'}")
    return dump


# ----------------------------------------------------------------------------
# Layout picture
# ----------------------------------------------------------------------------

def png_size_kb(path, limit_kb):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    with open(path, "rb") as handle:
        if handle.read(8) != b"\x89PNG\r\n\x1a\n":
            raise PlotError(f"{path}: not a PNG file")
    size = os.path.getsize(path) / 1024
    if size > limit_kb:
        raise PlotError(f"{path}: {size:.0f} kB, over {limit_kb} kB")
    return size


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed (make plots installs it)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def figure(plt, columns=1):
    fig, axes = plt.subplots(1, columns, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    return fig, axes


def caption(fig, text):
    fig.text(0.01, 0.01, text, fontsize=7.5, color="0.25", ha="left", va="bottom")


def wrapped_caption(fig, note):
    """Caption broken into lines that fit the width. Returns the share of the
    figure height that it takes, for save."""
    lines = [line for paragraph in note.split("\n") for line in textwrap.wrap(paragraph, CAPTION_CHARACTERS)]
    caption(fig, "\n".join(lines))
    return 0.015 + 0.027 * len(lines)


def save(plt, fig, path, bottom=0.04):
    """Write through a temporary file, so a failed figure leaves no file."""
    fig.tight_layout(rect=(0, bottom, 1, 1))
    partial = path + ".partial.png"
    fig.savefig(partial, dpi=DPI)
    plt.close(fig)
    try:
        size = png_size_kb(partial, FIGURE_LIMIT_KB)
    except PlotError:
        os.remove(partial)
        raise
    os.replace(partial, path)
    return size


def draw_pulses(plt, shapes, path, note):
    fig, axes = figure(plt)
    colors = plt.cm.viridis(np.linspace(0.0, 0.9, len(shapes)))
    for color, (charge, (t_ns, v_mv)) in zip(colors, shapes.items()):
        axes.plot(t_ns, v_mv, color=color, linewidth=1.2, label=f"{charge:g} fC")
    axes.set_xlim(-50, 1200)
    axes.set_xlabel("Time after injection (ns)")
    axes.set_ylabel("OUT - baseline (mV)")
    axes.set_title("Output pulse against injected charge", fontsize=11)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=8, loc="lower right", ncol=2)
    caption(fig, note)
    return save(plt, fig, path)


def draw_corners(plt, gain, enc, limits, path, note):
    fig, (left, right) = figure(plt, 2)
    positions = np.arange(len(CORNERS))
    markers = ("o", "s", "^", "D", "v")

    shift = 0.12 * (np.arange(len(gain)) - (len(gain) - 1) / 2)
    for offset, marker, (setting, values) in zip(shift, markers, gain.items()):
        left.plot(positions + offset, values, marker, markersize=6, label=setting_label(setting, "gain"))
    left.axhline(limits["gain_min"], color="tab:red", linewidth=1.0,
                 label=f"limits {limits['gain_min']:g} to {limits['gain_max']:g} mV/fC")
    left.axhline(limits["gain_max"], color="tab:red", linewidth=1.0)
    left.set_ylim(limits["gain_min"] - 2, limits["gain_max"] + 2)
    left.set_ylabel("Gain (mV/fC)")
    left.set_title("Conversion gain", fontsize=10)

    shift = 0.12 * (np.arange(len(enc)) - (len(enc) - 1) / 2)
    for offset, marker, (setting, values) in zip(shift, markers, enc.items()):
        right.plot(positions + offset, values, marker, markersize=6, label=setting_label(setting, "ENC"))
    right.axhline(limits["enc_max"], color="tab:red", linewidth=1.0, label=f"limit {limits['enc_max']:g} e-")
    right.axhline(limits["enc_stretch"], color="tab:red", linewidth=1.0, linestyle="--",
                  label=f"stretch {limits['enc_stretch']:g} e- (tt)")
    right.set_ylim(0, 1.15 * limits["enc_max"])
    right.set_ylabel("ENC (electrons rms)")
    right.set_title("Equivalent noise charge", fontsize=10)

    for axes in (left, right):
        axes.set_xticks(positions, CORNERS, rotation=30, fontsize=8)
        axes.set_xlabel("Corner")
        axes.set_xlim(-0.5, len(CORNERS) - 0.5)
        axes.grid(True, axis="y", linewidth=0.4, alpha=0.5)
        axes.legend(fontsize=7, loc="upper right" if axes is left else "lower right")
    caption(fig, note)
    return save(plt, fig, path)


def draw_tails(plt, tails, level_mv, path, note):
    fig, axes = figure(plt)
    colors = plt.cm.plasma(np.linspace(0.0, 0.8, len(tails)))
    for color, (leak, (t_us, v_mv)) in zip(colors, tails.items()):
        axes.plot(t_us, np.maximum(v_mv, TAIL_FLOOR_MV / 10), color=color, linewidth=1.1, label=f"{leak:g} nA")
    axes.axhline(level_mv, color="tab:red", linewidth=1.0, linestyle="--",
                 label=f"1 % of peak ({level_mv:.2f} mV)")
    axes.set_yscale("log")
    axes.set_ylim(TAIL_FLOOR_MV, 1000)
    axes.set_xlim(0, max(t_us[-1] for t_us, _ in tails.values()))
    axes.set_xlabel("Time after injection (us)")
    axes.set_ylabel("|OUT - baseline| (mV)")
    axes.set_title(f"Output tail after {TAIL_CHARGE_FC} fC against detector leakage", fontsize=11)
    axes.grid(True, which="major", linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=8, loc="upper right", title="leakage", title_fontsize=8)
    caption(fig, note)
    return save(plt, fig, path)


def draw_range(plt, charges, slope, points, path, note):
    fig, axes = figure(plt)
    ithr_ua = np.array(list(charges)) * 1e6
    axes.plot(ithr_ua, list(charges.values()), "o-", color="tab:blue", linewidth=1.2, label="firing charge")
    span = np.array([0.0, 1.05 * max(charges)])
    axes.plot(span * 1e6, slope * span, "--", color="0.45", linewidth=1.0,
              label=f"proportional to ITHR from the {REFERENCE_ITHR_A * 1e6:g} uA point")
    for name, ithr, key, value in points:
        marker, words = ("v", "at most") if key == "max" else ("^", "at least")
        axes.plot(ithr * 1e6, value, marker, color="tab:red", markersize=9,
                  label=f"{name}, {words} {value:g} fC")
    axes.set_xlim(0, span[-1] * 1e6)
    axes.set_ylim(0, 1.1 * max(max(charges.values()), *(value for *_, value in points)))
    axes.set_xlabel("ITHR (uA)")
    axes.set_ylabel("Firing charge (fC)")
    axes.set_title("Firing charge of the standard pulse against ITHR", fontsize=11)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=8, loc="upper left")
    bottom = wrapped_caption(fig, note)
    return save(plt, fig, path, bottom)


def draw_leakage(plt, simulated, fixed, path, note):
    fig, (left, right) = figure(plt, 2)
    colors = plt.cm.tab10(np.arange(len(simulated)))
    for color, (corner, charges) in zip(colors, simulated.items()):
        left.plot(DISC_LEAKS_NA, charges, "o-", color=color, linewidth=1.2, label=corner)
        right.plot(DISC_LEAKS_NA, charges, "o-", color=color, linewidth=0.8, markersize=3)
        right.plot(DISC_LEAKS_NA, fixed[corner], "s--", color=color, linewidth=1.2, markersize=4)
    right.plot([], [], "o-", color="0.3", linewidth=0.8, markersize=3, label="simulated")
    right.plot([], [], "s--", color="0.3", linewidth=1.2, markersize=4, label="fixed voltage, computed")

    low = min(min(charges) for charges in simulated.values())
    high = max(max(charges) for charges in simulated.values())
    left.set_ylim(low - 0.05, high + 0.05 + 0.5 * (high - low + 0.1))
    right.set_ylim(0, 1.1 * max(max(charges) for charges in fixed.values()))
    left.set_title("Simulated threshold", fontsize=10)
    right.set_title("Threshold at a fixed voltage", fontsize=10)
    for axes in (left, right):
        axes.set_xlabel("Detector leakage (nA)")
        axes.set_ylabel("Firing charge (fC)")
        axes.set_xlim(-0.25, DISC_LEAKS_NA[-1] + 0.25)
        axes.set_xticks(DISC_LEAKS_NA)
        axes.grid(True, linewidth=0.4, alpha=0.5)
    left.legend(fontsize=7, loc="upper left", ncol=2)
    right.legend(fontsize=7, loc="upper left")
    bottom = wrapped_caption(fig, note)
    return save(plt, fig, path, bottom)


def draw_psrr(plt, responses, limits, path, note):
    fig, panels = figure(plt, 2)
    low, high = measure.PSRR_BAND_HZ
    for axes, (key, label, _) in zip(panels, SUPPLIES):
        colors = plt.cm.tab10(np.arange(len(responses[key])))
        for color, (corner, (frequency, gain_db, (peak_hz, peak_db))) in zip(colors, responses[key].items()):
            axes.semilogx(frequency, gain_db, color=color, linewidth=1.1, label=corner)
            axes.plot(peak_hz, peak_db, "o", color=color, markersize=4)
        row, value = limits[key]
        axes.hlines(value, low, high, color="tab:red", linewidth=1.2, label=f"{row}, {value:g} dB")

        # the top two fifths are kept free for the legend
        bottom_db = min(float(np.min(gain_db)) for _, gain_db, _ in responses[key].values())
        top_db = max(value, *(float(np.max(gain_db)) for _, gain_db, _ in responses[key].values()))
        span_db = top_db - bottom_db
        axes.set_ylim(bottom_db - 0.05 * span_db, top_db + 0.67 * span_db)
        axes.set_xlabel("Frequency (Hz)")
        axes.set_ylabel("20 log10 |V(OUT)| (dB)")
        axes.set_title(f"{label} to OUT", fontsize=10)
        axes.grid(True, which="major", linewidth=0.4, alpha=0.5)
        axes.legend(fontsize=6.5, loc="upper left")
    bottom = wrapped_caption(fig, note)
    return save(plt, fig, path, bottom)


def draw_enc_cdet(plt, cdet, enc, limits, path, note):
    fig, axes = figure(plt)
    axes.plot(cdet, enc, "o-", color="tab:blue", linewidth=1.2, label="ENC at tt")
    axes.axhline(limits["enc_max"], color="tab:red", linewidth=1.0, label=f"limit {limits['enc_max']:g} e-")
    axes.axhline(limits["enc_stretch"], color="tab:red", linewidth=1.0, linestyle="--",
                 label=f"stretch {limits['enc_stretch']:g} e-")
    axes.set_xlim(0, 1.05 * cdet[-1])
    axes.set_ylim(0, 1.15 * max(limits["enc_max"], max(enc)))
    axes.set_xlabel("Detector capacitance (pF)")
    axes.set_ylabel("ENC (electrons rms)")
    axes.set_title("Equivalent noise charge against detector capacitance", fontsize=11)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=8, loc="lower right")
    bottom = wrapped_caption(fig, note)
    return save(plt, fig, path, bottom)


# ----------------------------------------------------------------------------
# Inputs of each figure
# ----------------------------------------------------------------------------

def spec_folder(run):
    spec = os.path.join(run, "spec")
    if not os.path.isdir(spec):
        raise PlotError(f"{spec}: missing (no sign-off run there, give another with --run)")
    return spec


def value_files(args):
    return args.values or [os.path.join(args.run, "spec", "values.csv")]


def pulse_inputs(args):
    folder = args.pulse_folder or find_pulse_folder(args.run)
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: missing")
    return folder, pulse_shapes(folder), cells_text(*cell_netlists(os.path.join(folder, "cells.spice")))


def plan_pulse_shapes(args, rows):
    folder, shapes, netlist = pulse_inputs(args)
    note = f"Run {run_name(folder)}, pulse testbench at {PULSE_CORNER}, netlist: {netlist}"
    return draw_pulses, (shapes,), note


def plan_gain_enc_corners(args, rows):
    _, _, netlist = pulse_inputs(args)
    limits = {
        "gain_min":    limit(rows, "gain", "min"),
        "gain_max":    limit(rows, "gain", "max"),
        "enc_max":     limit(rows, "enc", "max"),
        "enc_stretch": limit(rows, "enc_stretch", "max"),
    }
    files = value_files(args)
    records = read_values(files)
    gain, _ = corner_series(records, "gain", unit_of(rows, "gain"))
    enc, _ = corner_series(records, "enc", unit_of(rows, "enc"))
    names = ", ".join(dict.fromkeys(run_name(path) for path in files))
    note = f"Run {names}, values.csv, netlist: {netlist}"
    return draw_corners, (gain, enc, limits), note


def plan_tail_leakage(args, rows):
    if not os.path.isfile(args.params):
        raise PlotError(f"{args.params}: missing (give the model parameter file with --params)")
    binary = build_model(args.work)
    dumps = {leak: run_model(binary, args.params, args.work, leak) for leak in TAIL_LEAKS_NA}
    tails = {leak: tail(dump) for leak, dump in dumps.items()}
    level = return_level(dumps[0])
    corner = parameter_corner(args.params)
    at = f" at {corner}" if corner else ""
    note = (f"Channel model (model/pisfe_channel.sv), parameters {os.path.basename(args.params)}{at}, "
            f"{TAIL_CHARGE_FC} fC injected")
    return draw_tails, (tails, level), note


def plan_disc_threshold_ithr(args, rows):
    folder = args.disc_range_folder or os.path.join(spec_folder(args.run), "disc_range", RANGE_CORNER)
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: missing")
    charges = range_charges(os.path.join(folder, measure.SEARCH_FILE))
    slope = proportional_slope(charges)
    points = range_limit_points(rows)
    note = (f"Run {run_name(folder)}, disc_range testbench at {RANGE_CORNER}, no leakage, "
            f"netlist: {same_netlist([folder])}")
    return draw_range, (charges, slope, points), note


def plan_disc_threshold_leakage(args, rows):
    bench = args.disc_folder or os.path.join(spec_folder(args.run), "disc")
    folders = {corner: disc_run_folder(bench, corner) for corner in args.corners}
    simulated = {corner: leakage_charges(os.path.join(folder, measure.SEARCH_FILE))
                 for corner, folder in folders.items()}

    if unit_of(rows, "gain") != "mV/fC" or unit_of(rows, "baseline_shift") != "mV":
        raise PlotError("the rows gain and baseline_shift are not in mV/fC and mV")
    files = value_files(args)
    records = read_values(files)
    gain_series, _ = corner_series(records, "gain", "mV/fC", args.corners)
    gain = zero_leak_series(gain_series, "gain")
    shift_series, _ = corner_series(records, "baseline_shift", "mV", args.corners)
    if "" not in shift_series:
        raise PlotError("no baseline_shift row without a setting")
    fixed = {corner: fixed_voltage_charges(simulated[corner][0], shift, slope)
             for corner, shift, slope in zip(args.corners, shift_series[""], gain)}

    runs = ", ".join(dict.fromkeys(run_name(path) for path in files))
    if runs == run_name(bench):
        source = f"Run {runs}, disc testbench and values.csv"
    else:
        source = f"Run {run_name(bench)}, disc testbench, and {runs}, values.csv"
    note = (f"{source}, netlist: {same_netlist(list(folders.values()))}\n"
            f"The fixed-voltage line is computed, not simulated: the 0 nA firing charge plus "
            f"baseline_shift at 1 nA, scaled with the leakage, over the gain at 0 nA")
    return draw_leakage, (simulated, fixed), note


def plan_psrr(args, rows):
    bench = args.psrr_folder or os.path.join(spec_folder(args.run), "psrr")
    responses = {}
    limits = {}
    for key, _, row in SUPPLIES:
        if unit_of(rows, row) != "dB":
            raise PlotError(f"row {row} is not in dB")
        limits[key] = (row, limit(rows, row, "max"))
        responses[key] = {corner: supply_response(os.path.join(bench, corner, f"psrr_{key}.txt"))
                          for corner in args.corners}
    netlist = same_netlist([os.path.join(bench, corner) for corner in args.corners])
    note = f"Run {run_name(bench)}, psrr testbench, 1 V AC on one supply at a time, netlist: {netlist}"
    return draw_psrr, (responses, limits), note


def plan_enc_cdet(args, rows):
    cdet, enc = read_enc_cdet(args.enc_cdet)
    netlist = same_netlist(enc_cdet_folders(args.enc_cdet, cdet))
    for name in ("enc", "enc_stretch"):
        if unit_of(rows, name) != "e- rms":
            raise PlotError(f"row {name} is not in e- rms")
    limits = {"enc_max": limit(rows, "enc", "max"), "enc_stretch": limit(rows, "enc_stretch", "max")}
    record = os.path.basename(os.path.dirname(os.path.abspath(args.enc_cdet)))
    note = (f"Run {record} (make enc-cdet), noise_cdet testbench at {noise_records.CORNER}, "
            f"1 nA leakage, netlist: {netlist}")
    return draw_enc_cdet, (cdet, enc, limits), note


FIGURES = {
    "pulse_shapes":           plan_pulse_shapes,
    "gain_enc_corners":       plan_gain_enc_corners,
    "tail_leakage":           plan_tail_leakage,
    "disc_threshold_ithr":    plan_disc_threshold_ithr,
    "disc_threshold_leakage": plan_disc_threshold_leakage,
    "psrr":                   plan_psrr,
    "enc_cdet":               plan_enc_cdet,
}


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def corner_list(text):
    names = [name for name in text.replace(",", " ").split() if name]
    unknown = [name for name in names if name not in CORNERS]
    if not names or unknown:
        raise argparse.ArgumentTypeError(f"corners must be among {', '.join(CORNERS)}")
    return tuple(corner for corner in CORNERS if corner in names)


def options(argv):
    parser = argparse.ArgumentParser(prog="plots.py", description="Datasheet figures of the pisfe channel.")
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "pisfe"),
                        help="sign-off run folder (default build/signoff/pisfe)")
    parser.add_argument("--values", action="append",
                        help="values.csv to read, more than once for single-bench runs (default RUN/spec/values.csv)")
    parser.add_argument("--pulse-folder", help="pulse testbench folder at tt (default found under RUN/spec)")
    parser.add_argument("--disc-range-folder",
                        help="disc_range testbench folder at tt (default RUN/spec/disc_range/tt)")
    parser.add_argument("--disc-folder", help="disc testbench folder holding the corners (default RUN/spec/disc)")
    parser.add_argument("--psrr-folder", help="psrr testbench folder holding the corners (default RUN/spec/psrr)")
    parser.add_argument("--enc-cdet", default=os.path.join(noise_records.ENC_FOLDER, "enc_cdet.csv"),
                        help="ENC against detector capacitance (default build/enc_cdet/enc_cdet.csv)")
    parser.add_argument("--corners", type=corner_list, default=CORNERS,
                        help="corners of the disc and psrr figures, comma separated (default all five)")
    parser.add_argument("--figure", action="append", choices=list(FIGURES),
                        help="figure to draw, more than once for several (default every figure)")
    parser.add_argument("--params", default=os.path.join(ROOT, "build", "records", "model_params.txt"),
                        help="model parameter file (default build/records/model_params.txt)")
    parser.add_argument("--limits", default=os.path.join(ROOT, "signoff", "pisfe.toml"),
                        help="configuration holding the limits (default signoff/pisfe.toml)")
    parser.add_argument("--layout-png", default=os.path.join(ROOT, "doc", "pisfe_core_layout.png"),
                        help="core layout picture to check (default doc/pisfe_core_layout.png)")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for the figures (default doc)")
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "plots"),
                        help="folder for the model build and runs (default build/plots)")
    return parser.parse_args(argv)


def main(argv):
    args = options(argv)
    names = list(dict.fromkeys(args.figure or FIGURES))
    try:
        plt = pyplot()

        # every input is read before any figure is drawn
        rows = read_limits(args.limits)
        plans = [(name, FIGURES[name](args, rows)) for name in names]
        layout_kb = png_size_kb(args.layout_png, LAYOUT_LIMIT_KB)

        os.makedirs(args.out, exist_ok=True)
        made = []
        for name, (draw, data, note) in plans:
            path = os.path.join(args.out, f"{name}.png")
            made.append((path, draw(plt, *data, path, note)))
    except (PlotError, measure.MeasureError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1

    for path, size in made:
        print(f"{os.path.relpath(path)}: {size:.0f} kB")
    print(f"{os.path.relpath(args.layout_png)}: {layout_kb:.0f} kB, present (made by make layout-png)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
