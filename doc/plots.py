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
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import model  # noqa: E402

CORNERS        = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
PULSE_CORNER   = "tt"
TAIL_CHARGE_FC = 10
TAIL_LEAKS_NA  = (0, 0.5, 1, 2, 5)
TAIL_LENGTH_NS = 6000
TAIL_FLOOR_MV  = 1e-3
PEAK_FLOOR_MV  = 1.0

WIDTH_IN        = 6.0
HEIGHT_IN       = 4.0
DPI             = 100
FIGURE_LIMIT_KB = 100
LAYOUT_LIMIT_KB = 300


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

def read_limits(path):
    """[[spec]] entries of a limits file by name."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    try:
        with open(path, "rb") as handle:
            document = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}") from None
    rows = {entry.get("name"): entry for entry in document.get("spec", []) if isinstance(entry, dict)}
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
# Channel model
# ----------------------------------------------------------------------------

def build_model(work):
    """Verilate the drive and channel into work/model_obj unless the binary is
    newer than both sources."""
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


def save(plt, fig, path):
    """Write through a temporary file, so a failed figure leaves no file."""
    fig.tight_layout(rect=(0, 0.04, 1, 1))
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


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def options(argv):
    parser = argparse.ArgumentParser(prog="plots.py", description="Datasheet figures of the pisfe channel.")
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "pisfe"),
                        help="sign-off run folder (default build/signoff/pisfe)")
    parser.add_argument("--values", action="append",
                        help="values.csv to read, more than once for single-bench runs (default RUN/spec/values.csv)")
    parser.add_argument("--pulse-folder", help="pulse testbench folder at tt (default found under RUN/spec)")
    parser.add_argument("--params", default=os.path.join(ROOT, "build", "records", "model_params.txt"),
                        help="model parameter file (default build/records/model_params.txt)")
    parser.add_argument("--limits", default=os.path.join(ROOT, "signoff", "pisfe.limits.toml"),
                        help="specification limits (default signoff/pisfe.limits.toml)")
    parser.add_argument("--layout-png", default=os.path.join(ROOT, "doc", "pisfe_core_layout.png"),
                        help="core layout picture to check (default doc/pisfe_core_layout.png)")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for the figures (default doc)")
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "plots"),
                        help="folder for the model build and runs (default build/plots)")
    return parser.parse_args(argv)


def main(argv):
    args = options(argv)
    try:
        plt = pyplot()

        # every input is read before any figure is drawn
        folder = args.pulse_folder or find_pulse_folder(args.run)
        if not os.path.isdir(folder):
            raise PlotError(f"{folder}: missing")
        shapes = pulse_shapes(folder)
        extracted, schematic = cell_netlists(os.path.join(folder, "cells.spice"))

        rows = read_limits(args.limits)
        limits = {
            "gain_min":    limit(rows, "gain", "min"),
            "gain_max":    limit(rows, "gain", "max"),
            "enc_max":     limit(rows, "enc", "max"),
            "enc_stretch": limit(rows, "enc_stretch", "max"),
        }
        value_files = args.values or [os.path.join(args.run, "spec", "values.csv")]
        records = read_values(value_files)
        gain, _ = corner_series(records, "gain", unit_of(rows, "gain"))
        enc, _ = corner_series(records, "enc", unit_of(rows, "enc"))

        if not os.path.isfile(args.params):
            raise PlotError(f"{args.params}: missing (give the model parameter file with --params)")
        binary = build_model(args.work)
        dumps = {leak: run_model(binary, args.params, args.work, leak) for leak in TAIL_LEAKS_NA}
        tails = {leak: tail(dump) for leak, dump in dumps.items()}
        level = return_level(dumps[0])

        layout_kb = png_size_kb(args.layout_png, LAYOUT_LIMIT_KB)

        # figures
        os.makedirs(args.out, exist_ok=True)
        made = []
        note = f"Run {run_name(folder)}, pulse testbench at {PULSE_CORNER}, netlist: {cells_text(extracted, schematic)}"
        path = os.path.join(args.out, "pulse_shapes.png")
        made.append((path, draw_pulses(plt, shapes, path, note)))

        names = ", ".join(dict.fromkeys(run_name(path) for path in value_files))
        note = f"Run {names}, values.csv, netlist: {cells_text(extracted, schematic)}"
        path = os.path.join(args.out, "gain_enc_corners.png")
        made.append((path, draw_corners(plt, gain, enc, limits, path, note)))

        corner = parameter_corner(args.params)
        at = f" at {corner}" if corner else ""
        note = (f"Channel model (model/pisfe_channel.sv), parameters {os.path.basename(args.params)}{at}, "
                f"{TAIL_CHARGE_FC} fC injected")
        path = os.path.join(args.out, "tail_leakage.png")
        made.append((path, draw_tails(plt, tails, level, path, note)))
    except (PlotError, measure.MeasureError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1

    for path, size in made:
        print(f"{os.path.relpath(path)}: {size:.0f} kB")
    print(f"{os.path.relpath(args.layout_png)}: {layout_kb:.0f} kB, present (made by make layout-png)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
