# ============================================================================
# test_plots.py    known answers for the datasheet plot inputs
# ============================================================================

import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
spec = importlib.util.spec_from_file_location("plots", os.path.join(ROOT, "doc", "plots.py"))
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

HEADER = "row,where,value,unit,netlist"
GAIN = {"tt": 24.81, "ss_cold": 26.89, "ss_hot": 25.42, "ff_cold": 23.71, "ff_hot": 22.55}
ENC = {"tt": 164.65, "ss_cold": 152.9, "ss_hot": 189.5, "ff_cold": 158.3, "ff_hot": 176.1}


def sample_lines():
    lines = []
    for corner in plots.CORNERS:
        lines.append(f"enc,{corner},{ENC[corner]},e- rms,layout")
        lines.append(f"gain,{corner} ileak=0,{GAIN[corner]},mV/fC,layout")
        lines.append(f"gain,{corner} ileak=1n,{GAIN[corner] - 0.1:.2f},mV/fC,layout")
        lines.append(f"nonlinearity,{corner} ileak=0,0.04,%,layout")
    lines += [
        "gain_ibsh,tt ibsh=4u,24.9,mV/fC,layout",
        "gain_mismatch,tt ileak=1n sample 3,24.96,mV/fC,layout",
        "gain,sf_cold ileak=0,25.0,mV/fC,layout",
        "enc_stretch,tt,164.65,e- rms,layout",
        "offset,\"tt, sigma of 30 samples\",2.1,mV,layout",
    ]
    return lines


def write_values(path, lines, header=HEADER):
    path.write_text("\n".join([header, *lines]) + "\n")
    return str(path)


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def pulse_columns(amplitude_v, base=0.65, t_inject=200e-9, step=1e-9, stop=1.6e-6):
    """Time, OUT and drive of a negative CR-RC pulse peaking 200 ns after injection."""
    t = np.arange(0.0, stop, step)
    x = np.clip(t - t_inject, 0.0, None) / 200e-9
    out = base - amplitude_v * x * np.exp(1.0 - x)
    drive = np.where(t <= t_inject, 0.0, -1.0 + np.exp(-(t - t_inject) / 50e-9))
    return t, out, drive


def write_pulse_folder(folder, gain_mv_fc=25.0):
    os.makedirs(folder, exist_ok=True)
    for charge, name in zip(plots.measure.PULSE_CHARGES_FC, plots.pulse_files()):
        t, out, drive = pulse_columns(gain_mv_fc * charge * 1e-3)
        write_table(os.path.join(folder, name), ["time", "out", "drive", "csaout", "fold", "si"],
                    [t, out, drive, out, out, out])


# ----------------------------------------------------------------------------
# Sign-off values
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_gain_and_enc_by_corner(tmp_path, order):
    lines = sample_lines()
    if order == "reversed":
        lines.reverse()
    records = plots.read_values([write_values(tmp_path / "values.csv", lines)])

    gain, netlists = plots.corner_series(records, "gain", "mV/fC")
    assert list(gain) == ["ileak=0", "ileak=1n"]
    assert gain["ileak=0"] == pytest.approx([24.81, 26.89, 25.42, 23.71, 22.55])
    assert gain["ileak=1n"] == pytest.approx([24.71, 26.79, 25.32, 23.61, 22.45])
    assert netlists == {"layout"}

    enc, _ = plots.corner_series(records, "enc", "e- rms")
    assert list(enc) == [""]
    assert enc[""] == pytest.approx([164.65, 152.9, 189.5, 158.3, 176.1])


def test_values_from_two_single_bench_runs(tmp_path):
    lines = sample_lines()
    first = write_values(tmp_path / "pulse.csv", [line for line in lines if line.startswith("gain,")])
    second = write_values(tmp_path / "noise.csv", [line for line in lines if line.startswith("enc,")])
    records = plots.read_values([first, second])
    assert plots.corner_series(records, "gain", "mV/fC")[0]["ileak=0"][0] == pytest.approx(24.81)
    assert plots.corner_series(records, "enc", "e- rms")[0][""][2] == pytest.approx(189.5)


@pytest.mark.parametrize("drop", ["enc,ss_hot,", "gain,ff_cold ileak=1n,", "gain,tt ileak=0,"])
def test_missing_corner_raises(tmp_path, drop):
    lines = [line for line in sample_lines() if not line.startswith(drop)]
    records = plots.read_values([write_values(tmp_path / "values.csv", lines)])
    name = drop.split(",")[0]
    unit = "e- rms" if name == "enc" else "mV/fC"
    with pytest.raises(plots.PlotError, match="has no value at"):
        plots.corner_series(records, name, unit)


def test_missing_row_raises(tmp_path):
    lines = [line for line in sample_lines() if not line.startswith("enc,")]
    records = plots.read_values([write_values(tmp_path / "values.csv", lines)])
    with pytest.raises(plots.PlotError, match="no enc row"):
        plots.corner_series(records, "enc", "e- rms")


@pytest.mark.parametrize("line", [
    "enc,tt,164.65,e- rms,layout",
    "enc,tt,,e- rms,layout",
    "enc,tt,nan,e- rms,layout",
    "enc,tt,1.6e2x,e- rms,layout",
    "enc,tt,164.65,uV,layout",
    "enc,tt,164.65,e- rms,guessed",
])
def test_garbled_enc_raises(tmp_path, line):
    records = plots.read_values([write_values(tmp_path / "values.csv", sample_lines() + [line])])
    with pytest.raises(plots.PlotError):
        plots.corner_series(records, "enc", "e- rms")


@pytest.mark.parametrize("header, lines", [
    ("row,where,value,unit", ["gain,tt ileak=0,24.8,mV/fC"]),
    ("", []),
    (HEADER, ["gain,tt ileak=0,24.8,mV/fC"]),
    (HEADER, ["gain,tt ileak=0,24.8,mV/fC,layout,extra"]),
])
def test_garbled_file_raises(tmp_path, header, lines):
    path = write_values(tmp_path / "values.csv", lines, header)
    with pytest.raises(plots.PlotError):
        plots.read_values([path])


def test_missing_file_raises(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_values([str(tmp_path / "values.csv")])


def test_where_and_labels():
    assert plots.split_where("tt") == ("tt", "")
    assert plots.split_where("ss_cold ileak=1n") == ("ss_cold", "ileak=1n")
    assert plots.split_where("tt, sigma of 30 samples") == ("tt", "sigma of 30 samples")
    with pytest.raises(plots.PlotError):
        plots.split_where("  ")
    assert plots.setting_label("ileak=1n", "gain") == "leakage 1 nA"
    assert plots.setting_label("ileak=0", "gain") == "leakage 0 A"
    assert plots.setting_label("", "ENC") == "ENC"
    assert plots.setting_label("ibsh=4u", "gain") == "ibsh=4u"


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def test_project_limits():
    rows = plots.read_limits(os.path.join(ROOT, "signoff", "pisfe.limits.toml"))
    assert plots.limit(rows, "gain", "min") == 20
    assert plots.limit(rows, "gain", "max") == 30
    assert plots.limit(rows, "enc", "max") == 300
    assert plots.limit(rows, "enc_stretch", "max") == 200
    assert plots.unit_of(rows, "gain") == "mV/fC"
    with pytest.raises(plots.PlotError):
        plots.limit(rows, "enc", "min")


def test_garbled_limits_raise(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = 'gain'\n")
    with pytest.raises(plots.PlotError):
        plots.read_limits(str(path))
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_limits(str(tmp_path / "none.toml"))


# ----------------------------------------------------------------------------
# Run folders and waveforms
# ----------------------------------------------------------------------------

def test_pulse_folder_in_place(tmp_path):
    folder = tmp_path / "pisfe" / "spec" / "pulse" / "tt"
    write_pulse_folder(str(folder))
    assert plots.find_pulse_folder(str(tmp_path / "pisfe")) == str(folder)
    assert plots.run_name(str(folder)) == "pisfe"


def test_pulse_folder_searched(tmp_path):
    folder = tmp_path / "run" / "spec" / "benches" / "pulse" / "tt"
    write_pulse_folder(str(folder))
    write_pulse_folder(str(tmp_path / "run" / "spec" / "benches" / "pulse" / "tt_ileak_1n"))
    assert plots.find_pulse_folder(str(tmp_path / "run")) == str(folder)


def test_pulse_folder_absent_or_ambiguous(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.find_pulse_folder(str(tmp_path / "run"))
    (tmp_path / "run" / "spec" / "pulse" / "ss_cold").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="no folder tt"):
        plots.find_pulse_folder(str(tmp_path / "run"))
    write_pulse_folder(str(tmp_path / "run" / "spec" / "a" / "tt"))
    write_pulse_folder(str(tmp_path / "run" / "spec" / "b" / "tt"))
    with pytest.raises(plots.PlotError, match="several"):
        plots.find_pulse_folder(str(tmp_path / "run"))


def test_pulse_shapes_known_answer(tmp_path):
    write_pulse_folder(str(tmp_path), gain_mv_fc=25.0)
    shapes = plots.pulse_shapes(str(tmp_path))
    assert list(shapes) == list(plots.measure.PULSE_CHARGES_FC)
    t_ns, v_mv = shapes[10]
    assert t_ns[0] == pytest.approx(-200.0)
    assert np.all(v_mv[t_ns <= 0] == pytest.approx(0.0, abs=1e-9))
    index = int(np.argmin(v_mv))
    assert v_mv[index] == pytest.approx(-250.0, rel=1e-6)
    assert t_ns[index] == pytest.approx(200.0, abs=1.0)


@pytest.mark.parametrize("damage", ["missing", "no_drive", "text"])
def test_pulse_shapes_refuse_damage(tmp_path, damage):
    write_pulse_folder(str(tmp_path))
    path = tmp_path / "pulse_3.txt"
    if damage == "missing":
        path.unlink()
    elif damage == "no_drive":
        t, out, _ = pulse_columns(0.075)
        write_table(str(path), ["time", "out"], [t, out])
    else:
        path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(plots.PlotError, match="pulse_3.txt"):
        plots.pulse_shapes(str(tmp_path))


def test_tail_and_return_level(tmp_path):
    t, out, drive = pulse_columns(0.25, base=0.6)
    path = str(tmp_path / "tail.txt")
    write_table(path, ["time", "out", "drive", "csaout", "shout"], [t, out, drive, out, out])
    t_us, v_mv = plots.tail(path)
    assert t_us[0] == pytest.approx(0.0)
    assert np.all(v_mv >= 0)
    assert v_mv.max() == pytest.approx(250.0, rel=1e-6)
    assert plots.return_level(path) == pytest.approx(2.5, rel=1e-6)


def test_flat_tail_raises(tmp_path):
    t = np.arange(0.0, 1e-6, 1e-9)
    drive = np.where(t <= 200e-9, 0.0, -1.0)
    path = str(tmp_path / "flat.txt")
    write_table(path, ["time", "out", "drive"], [t, np.full_like(t, 0.6), drive])
    with pytest.raises(plots.PlotError):
        plots.return_level(path)


def test_cell_netlists(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench pulse\n* pisfe_core, extracted by the project\n"
                    ".subckt pisfe_core IN VSS\n.ends pisfe_core\n\n* pisfe_shaper\n"
                    ".subckt pisfe_shaper SI VSS\n.ends\n.SUBCKT pisfe_buffer SHOUT OUT\n.ends\n")
    extracted, schematic = plots.cell_netlists(str(path))
    assert extracted == ["pisfe_core"]
    assert schematic == ["pisfe_shaper", "pisfe_buffer"]
    assert plots.cells_text(extracted, schematic) == "pisfe_core extracted, pisfe_shaper and pisfe_buffer schematic"
    assert plots.cells_text([], schematic) == "schematic"
    assert plots.cells_text(extracted, []) == "extracted layout"
    with pytest.raises(plots.PlotError, match="missing"):
        plots.cell_netlists(str(tmp_path / "none.spice"))


def test_parameter_corner(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# pisfe_channel model parameters at ss_hot, written by benches/model.py\nifb 2e-6\n")
    assert plots.parameter_corner(str(path)) == "ss_hot"
    path.write_text("ifb 2e-6\n")
    assert plots.parameter_corner(str(path)) == ""


# ----------------------------------------------------------------------------
# Layout picture
# ----------------------------------------------------------------------------

def test_png_size(tmp_path):
    path = tmp_path / "layout.png"
    path.write_bytes(b"\x89PNG\r\n\x1a\n" + bytes(2048))
    assert plots.png_size_kb(str(path), 300) == pytest.approx(2056 / 1024)
    with pytest.raises(plots.PlotError, match="over"):
        plots.png_size_kb(str(path), 1)
    path.write_bytes(b"GIF89a" + bytes(16))
    with pytest.raises(plots.PlotError, match="not a PNG"):
        plots.png_size_kb(str(path), 300)
    with pytest.raises(plots.PlotError, match="missing"):
        plots.png_size_kb(str(tmp_path / "none.png"), 300)
