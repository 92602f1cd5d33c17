# ============================================================================
# test_plots.py    known answers for the datasheet plot inputs
# ============================================================================

import importlib.util
import os

import numpy as np
import pytest

import disc_cases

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


# ----------------------------------------------------------------------------
# Configuration with its included limits
# ----------------------------------------------------------------------------

CONFIG = os.path.join(ROOT, "signoff", "pisfe.toml")


def test_configuration_limits_with_include():
    rows = plots.read_limits(CONFIG)
    assert plots.limit(rows, "gain", "min") == 20
    assert plots.limit(rows, "disc_range_low", "max") == pytest.approx(0.22)
    assert plots.limit(rows, "disc_range_high", "min") == pytest.approx(1.8)
    assert plots.limit(rows, "supply_rejection_vdd", "max") == -20
    assert plots.limit(rows, "supply_rejection_vddd", "max") == -40
    assert plots.unit_of(rows, "baseline_shift") == "mV"
    assert os.path.samefile(plots.options([]).limits, CONFIG)


def test_include_known_answer_and_refusals(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[spec]]\nname = 'enc'\nmax = 300\nunit = 'e- rms'\n")
    config = tmp_path / "config.toml"
    config.write_text(f"include = '{limits}'\n[[spec]]\nname = 'psrr'\nmax = -20\nunit = 'dB'\n")
    rows = plots.read_limits(str(config))
    assert plots.limit(rows, "enc", "max") == 300
    assert plots.limit(rows, "psrr", "max") == -20

    config.write_text(f"include = '{limits}'\n[[spec]]\nname = 'enc'\nmax = 200\nunit = 'e- rms'\n")
    with pytest.raises(plots.PlotError, match="given again"):
        plots.read_limits(str(config))
    config.write_text(f"include = '{config}'\n")
    with pytest.raises(plots.PlotError, match="includes itself"):
        plots.read_limits(str(config))
    config.write_text(f"include = '{tmp_path / 'none.toml'}'\n")
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_limits(str(config))
    config.write_text("include = 3\n")
    with pytest.raises(plots.PlotError, match="include"):
        plots.read_limits(str(config))


# ----------------------------------------------------------------------------
# Discriminator searches
# ----------------------------------------------------------------------------

CELLS = ("* The cells of bench disc\n* pisfe_core, extracted by the project\n.subckt pisfe_core IN VSS\n.ends\n"
         "* pisfe_disc\n.subckt pisfe_disc OUT HIT\n.ends\n")
RANGE = {"0.4u": 0.19, "1u": 0.49, "2u": 0.99, "4u": 2.2}
LEAKAGE = {"0": 0.50, "1n": 0.53, "5n": 0.47}


def search_lines(threshold, ithr="1u", leak="0"):
    return disc_cases.search_lines(threshold, ithr=ithr, leak=leak, low=0.1, high=3.0, halvings=9)


def write_search(folder, groups, cells=CELLS):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "search.txt"), "w") as handle:
        for lines in groups:
            handle.write("\n".join(lines) + "\n")
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(cells)
    return os.path.join(folder, "search.txt")


def range_groups(thresholds=RANGE):
    return [search_lines(value, ithr=ithr) for ithr, value in thresholds.items()]


def leakage_groups(thresholds=LEAKAGE):
    return [search_lines(value, leak=leak) for leak, value in thresholds.items()]


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_range_charges_and_line_in_either_order(tmp_path, order):
    groups = range_groups()
    if order == "reversed":
        groups.reverse()
    charges = plots.range_charges(write_search(str(tmp_path), groups))
    assert list(charges) == pytest.approx([0.4e-6, 1e-6, 2e-6, 4e-6])
    assert list(charges.values()) == pytest.approx([0.19, 0.49, 0.99, 2.2], abs=0.01)
    slope = plots.proportional_slope(charges)
    assert slope * 4e-6 == pytest.approx(4 * 0.49, abs=0.04)


@pytest.mark.parametrize("charges", [
    {0.4e-6: 0.19, 1e-6: 0.5, 2e-6: 0.99, 4e-6: 2.2},
    {4e-6: 2.2, 2e-6: 0.99, 1e-6: 0.5, 0.4e-6: 0.19},
])
def test_proportional_slope_takes_the_reference_point(charges):
    assert plots.proportional_slope(charges) == pytest.approx(0.5e6)


def test_proportional_slope_refuses_a_missing_or_negative_point():
    with pytest.raises(plots.PlotError, match="no search"):
        plots.proportional_slope({0.4e-6: 0.19, 2e-6: 0.99})
    with pytest.raises(plots.PlotError):
        plots.proportional_slope({1e-6: -0.1})


@pytest.mark.parametrize("damage", ["missing", "no_ithr", "garbled", "twice"])
def test_range_charges_refuse_damage(tmp_path, damage):
    groups = range_groups()
    if damage == "no_ithr":
        groups = groups[:3]
    elif damage == "twice":
        groups.append(groups[0])
    path = write_search(str(tmp_path), groups)
    if damage == "missing":
        os.remove(path)
    elif damage == "garbled":
        with open(path, "a") as handle:
            handle.write("step 4u 0 1.2 1\n")
    with pytest.raises(plots.PlotError, match="search.txt"):
        plots.range_charges(path)


def test_range_limit_points_of_the_project():
    points = plots.range_limit_points(plots.read_limits(CONFIG))
    assert [(name, key) for name, _, key, _ in points] == [("disc_range_low", "max"), ("disc_range_high", "min")]
    assert [ithr for _, ithr, _, _ in points] == pytest.approx([0.4e-6, 4e-6])
    assert [value for *_, value in points] == pytest.approx([0.22, 1.8])


@pytest.mark.parametrize("entry", [
    {"figure": "disc_range.rise_min_fc", "max": 0.22, "unit": "fC"},
    {"figure": "disc_range.thr_3u_fc", "max": 0.22, "unit": "fC"},
    {"figure": "disc_range.thr_0u4_fc", "unit": "fC"},
    {"figure": "disc_range.thr_0u4_fc", "max": 0.22, "unit": "mV"},
    {"figure": "disc_range.thr_0u4_fc", "max": "0.22", "unit": "fC"},
])
def test_range_limit_points_refuse_garbled_rows(entry):
    rows = {"disc_range_low": dict(entry, name="disc_range_low")}
    with pytest.raises(plots.PlotError):
        plots.range_limit_points(rows, ("disc_range_low",))


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_leakage_charges_in_either_order(tmp_path, order):
    groups = leakage_groups()
    if order == "reversed":
        groups.reverse()
    charges = plots.leakage_charges(write_search(str(tmp_path), groups))
    assert charges == pytest.approx([0.50, 0.53, 0.47], abs=0.01)


def test_leakage_charges_refuse_a_missing_leakage_or_file(tmp_path):
    path = write_search(str(tmp_path), leakage_groups()[:2])
    with pytest.raises(plots.PlotError, match="search.txt"):
        plots.leakage_charges(path)
    os.remove(path)
    with pytest.raises(plots.PlotError, match="missing"):
        plots.leakage_charges(path)


def test_disc_run_folder_takes_the_run_without_leakage(tmp_path):
    for name in ("tt", "tt_ileak_1n", "tt_ileak_0", "ss_cold", "ss_cold_ileak_0.0", "ss_hot_ileak_0_sample_3",
                 "ss_hot", "ff_cold_ileak_1n"):
        (tmp_path / name).mkdir()
    assert plots.disc_run_folder(str(tmp_path), "tt") == str(tmp_path / "tt_ileak_0")
    assert plots.disc_run_folder(str(tmp_path), "ss_cold") == str(tmp_path / "ss_cold_ileak_0.0")
    assert plots.disc_run_folder(str(tmp_path), "ss_hot") == str(tmp_path / "ss_hot")
    with pytest.raises(plots.PlotError, match="no run at ff_cold"):
        plots.disc_run_folder(str(tmp_path), "ff_cold")
    with pytest.raises(plots.PlotError, match="missing"):
        plots.disc_run_folder(str(tmp_path / "none"), "tt")


@pytest.mark.parametrize("series", [
    {"ileak=0": [24.8, 22.6], "ileak=1n": [24.7, 22.5]},
    {"ileak=1n": [24.7, 22.5], "ileak=0.0": [24.8, 22.6]},
])
def test_zero_leak_series_in_either_order(series):
    assert plots.zero_leak_series(series, "gain") == [24.8, 22.6]


@pytest.mark.parametrize("series", [
    {"ileak=1n": [24.7]},
    {"": [24.7]},
    {"ileak=0": [24.8], "ileak=0.0": [24.9]},
    {"ileak=zero": [24.8]},
])
def test_zero_leak_series_refuses(series):
    with pytest.raises(plots.PlotError):
        plots.zero_leak_series(series, "gain")


def test_fixed_voltage_charges_known_answer():
    charges = plots.fixed_voltage_charges(0.5, 8.82, 24.81)
    assert charges == pytest.approx([0.5, 0.5 + 8.82 / 24.81, 0.5 + 5 * 8.82 / 24.81])
    assert charges[2] == pytest.approx(2.2775, abs=1e-3)
    assert plots.fixed_voltage_charges(0.5, 4.41, 24.81)[2] == pytest.approx(1.3888, abs=1e-3)
    with pytest.raises(plots.PlotError):
        plots.fixed_voltage_charges(0.5, 8.82, 0.0)


def test_same_netlist(tmp_path):
    write_search(str(tmp_path / "a"), leakage_groups())
    write_search(str(tmp_path / "b"), leakage_groups())
    folders = [str(tmp_path / "a"), str(tmp_path / "b")]
    assert plots.same_netlist(folders) == "pisfe_core extracted, pisfe_disc schematic"
    (tmp_path / "b" / "cells.spice").write_text(".subckt pisfe_core IN VSS\n.ends\n.subckt pisfe_disc OUT HIT\n.ends\n")
    with pytest.raises(plots.PlotError, match="one netlist"):
        plots.same_netlist(folders)
    (tmp_path / "b" / "cells.spice").unlink()
    with pytest.raises(plots.PlotError, match="missing"):
        plots.same_netlist(folders)


SHIFT = {"tt": 8.82, "ss_cold": 9.68, "ss_hot": 9.89, "ff_cold": 7.67, "ff_hot": 7.85}


def write_disc_run(run, drop=""):
    for index, corner in enumerate(plots.CORNERS):
        thresholds = {leak: value + 0.01 * index for leak, value in LEAKAGE.items()}
        write_search(str(run / "spec" / "disc" / f"{corner}_ileak_0"), leakage_groups(thresholds))
        write_search(str(run / "spec" / "disc" / f"{corner}_ileak_1n"), leakage_groups({"1n": 0.9, "0": 0.9}))
    lines = [line for line in sample_lines() if not line.startswith("enc")]
    lines += [f"baseline_shift,{corner},{SHIFT[corner]},mV,layout" for corner in plots.CORNERS]
    write_values(run / "spec" / "values.csv", [line for line in lines if not line.startswith(drop or "-")])


def test_leakage_figure_data(tmp_path):
    write_disc_run(tmp_path / "pisfe")
    args = plots.options(["--run", str(tmp_path / "pisfe")])
    draw, (simulated, fixed), note = plots.plan_disc_threshold_leakage(args, plots.read_limits(CONFIG))
    assert draw is plots.draw_leakage
    assert list(simulated) == list(plots.CORNERS)
    assert simulated["ss_hot"] == pytest.approx([0.52, 0.55, 0.49], abs=0.01)
    zero = simulated["ss_cold"][0]
    assert fixed["ss_cold"] == pytest.approx([zero, zero + 9.68 / 26.89, zero + 5 * 9.68 / 26.89])
    assert fixed["ff_hot"][2] == pytest.approx(simulated["ff_hot"][0] + 5 * 7.85 / 22.55)
    assert note.startswith("Run pisfe, disc testbench and values.csv, netlist: pisfe_core extracted")
    assert "computed, not simulated" in note


@pytest.mark.parametrize("drop", ["baseline_shift,ss_hot", "baseline_shift", "gain,tt ileak=0,"])
def test_leakage_figure_refuses_missing_rows(tmp_path, drop):
    write_disc_run(tmp_path / "pisfe", drop)
    args = plots.options(["--run", str(tmp_path / "pisfe")])
    with pytest.raises(plots.PlotError):
        plots.plan_disc_threshold_leakage(args, plots.read_limits(CONFIG))


def test_leakage_figure_refuses_a_missing_corner(tmp_path):
    write_disc_run(tmp_path / "pisfe")
    os.remove(str(tmp_path / "pisfe" / "spec" / "disc" / "ff_cold_ileak_0" / "search.txt"))
    args = plots.options(["--run", str(tmp_path / "pisfe")])
    with pytest.raises(plots.PlotError, match="ff_cold_ileak_0"):
        plots.plan_disc_threshold_leakage(args, plots.read_limits(CONFIG))


def test_leakage_figure_at_chosen_corners(tmp_path):
    write_disc_run(tmp_path / "pisfe")
    args = plots.options(["--disc-folder", str(tmp_path / "pisfe" / "spec" / "disc"), "--corners", "ff_hot,tt",
                          "--values", str(tmp_path / "pisfe" / "spec" / "values.csv")])
    _, (simulated, fixed), _ = plots.plan_disc_threshold_leakage(args, plots.read_limits(CONFIG))
    assert list(simulated) == ["tt", "ff_hot"]
    assert list(fixed) == ["tt", "ff_hot"]


def test_range_figure_data(tmp_path):
    write_search(str(tmp_path / "pisfe" / "spec" / "disc_range" / "tt"), range_groups())
    args = plots.options(["--run", str(tmp_path / "pisfe")])
    draw, (charges, slope, points), note = plots.plan_disc_threshold_ithr(args, plots.read_limits(CONFIG))
    assert draw is plots.draw_range
    assert charges[4e-6] == pytest.approx(2.2, abs=0.01)
    assert slope == pytest.approx(0.49e6, rel=0.02)
    assert len(points) == 2
    assert note.startswith("Run pisfe, disc_range testbench at tt")
    with pytest.raises(plots.PlotError, match="missing"):
        plots.plan_disc_threshold_ithr(plots.options(["--run", str(tmp_path / "other")]), {})


# ----------------------------------------------------------------------------
# Supply rejection
# ----------------------------------------------------------------------------

def sweep(start=1e3, stop=1e8, per_decade=40):
    return 10 ** np.linspace(np.log10(start), np.log10(stop), int(round(np.log10(stop / start) * per_decade)) + 1)


def bumps(frequency, low_height, high_height):
    """A floor of -60 dB with two bumps in the band, at 100 kHz and 3 MHz."""
    x = np.log10(frequency)
    magnitude = 1e-3 * (1 + low_height * np.exp(-(x - 5) ** 2 / 0.02) + high_height * np.exp(-(x - 6.5) ** 2 / 0.02))
    return magnitude * np.exp(-1j * x)


def write_response(path, frequency, response, names=("frequency", "out", "out")):
    columns = [frequency, response.real, response.imag][:len(names)]
    write_table(str(path), list(names), columns)
    return str(path)


def test_supply_response_known_answer(tmp_path):
    frequency = sweep()
    response = 0.1 / (1 + 1j * frequency / 20e3)
    path = write_response(tmp_path / "psrr_vdd.txt", frequency, response)
    f, gain_db, (peak_hz, peak_db) = plots.supply_response(path)
    assert gain_db[0] == pytest.approx(-20.0, abs=0.02)
    assert np.interp(2e6, f, gain_db) == pytest.approx(-60.0, abs=0.1)
    assert peak_hz == pytest.approx(1e4, rel=1e-3)
    assert peak_db == pytest.approx(-20.0 - 10 * np.log10(1 + 0.25), abs=0.01)


@pytest.mark.parametrize("heights, where", [((9.0, 3.0), 1e5), ((3.0, 9.0), 10 ** 6.5)])
def test_supply_response_marks_the_larger_peak_in_either_order(tmp_path, heights, where):
    frequency = sweep()
    path = write_response(tmp_path / "psrr_vddd.txt", frequency, bumps(frequency, *heights))
    _, _, (peak_hz, peak_db) = plots.supply_response(path)
    assert peak_hz == pytest.approx(where, rel=0.03)
    assert peak_db == pytest.approx(-40.0, abs=0.05)


@pytest.mark.parametrize("damage", ["missing", "real", "short", "text", "zero"])
def test_supply_response_refuses_damage(tmp_path, damage):
    frequency = sweep(stop=1e6) if damage == "short" else sweep()
    response = 0.1 / (1 + 1j * frequency / 20e3)
    if damage == "zero":
        response[-1] = 0
    names = ("frequency", "out") if damage == "real" else ("frequency", "out", "out")
    path = write_response(tmp_path / "psrr_vdd.txt", frequency, response, names)
    if damage == "missing":
        os.remove(path)
    elif damage == "text":
        with open(path, "a") as handle:
            handle.write("1e9 x 0\n")
    with pytest.raises(plots.PlotError, match="psrr_vdd.txt"):
        plots.supply_response(path)


def write_psrr_run(run, cells=CELLS):
    frequency = sweep()
    for index, corner in enumerate(plots.CORNERS):
        folder = run / "spec" / "psrr" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(cells)
        write_response(folder / "psrr_vdd.txt", frequency, 0.1 * (index + 1) / (1 + 1j * frequency / 20e3))
        write_response(folder / "psrr_vddd.txt", frequency, bumps(frequency, 1.0, 2.0))


def test_psrr_figure_data(tmp_path):
    write_psrr_run(tmp_path / "pisfe")
    args = plots.options(["--run", str(tmp_path / "pisfe")])
    draw, (responses, limits), note = plots.plan_psrr(args, plots.read_limits(CONFIG))
    assert draw is plots.draw_psrr
    assert limits == {"vdd": ("supply_rejection_vdd", -20.0), "vddd": ("supply_rejection_vddd", -40.0)}
    assert list(responses["vdd"]) == list(plots.CORNERS)
    assert responses["vdd"]["ss_cold"][1][0] == pytest.approx(20 * np.log10(0.2), abs=0.02)
    assert note.startswith("Run pisfe, psrr testbench")
    os.remove(str(tmp_path / "pisfe" / "spec" / "psrr" / "ff_hot" / "psrr_vddd.txt"))
    with pytest.raises(plots.PlotError, match="ff_hot"):
        plots.plan_psrr(args, plots.read_limits(CONFIG))


# ----------------------------------------------------------------------------
# ENC against detector capacitance
# ----------------------------------------------------------------------------

ENC_HEADER = ("cdet_pf,enc_e,enc_input_e,enc_bias_e,enc_fold_e,enc_feedback_e,enc_detector_e,enc_shaper_e,"
              "onoise_uv,peak_mv_fc")
ENC_ROWS = [
    "0.5,139.667,64.9475,28.0574,46.1724,63.2428,41.4895,81.5381,555.919,24.8433",
    "1,164.646,94.6408,36.6982,66.2621,63.3094,41.524,81.7423,651.875,24.7117",
    "3,281.23,202.885,74.9196,139.807,63.8263,41.8214,83.3467,1081.88,24.0108",
]


def write_enc_record(folder, rows=ENC_ROWS, header=ENC_HEADER, cells=CELLS):
    folder.mkdir(parents=True, exist_ok=True)
    for row in rows:
        run = folder / f"cdet_{float(row.split(',')[0]):g}p"
        run.mkdir(exist_ok=True)
        (run / "cells.spice").write_text(cells)
    path = folder / "enc_cdet.csv"
    path.write_text("\n".join([header, *rows]) + "\n")
    return str(path)


def test_enc_cdet_known_answer(tmp_path):
    cdet, enc = plots.read_enc_cdet(write_enc_record(tmp_path))
    assert cdet == [0.5, 1.0, 3.0]
    assert enc == pytest.approx([139.667, 164.646, 281.23])


@pytest.mark.parametrize("header, rows", [
    (ENC_HEADER, list(reversed(ENC_ROWS))),
    (ENC_HEADER, ENC_ROWS[:1]),
    (ENC_HEADER, ENC_ROWS + ["3.5,x,1,1,1,1,1,1,1,1"]),
    (ENC_HEADER, ENC_ROWS + ["3.5,300,1,1"]),
    (ENC_HEADER, ENC_ROWS + ["3.5,nan,1,1,1,1,1,1,1,1"]),
    (ENC_HEADER, ENC_ROWS + ["3.5,-300,1,1,1,1,1,1,1,1"]),
    (ENC_HEADER.replace("enc_e", "enc"), ENC_ROWS),
    ("", []),
])
def test_enc_cdet_refuses_garbled(tmp_path, header, rows):
    path = tmp_path / "enc_cdet.csv"
    path.write_text("\n".join([header, *rows]) + "\n")
    with pytest.raises(plots.PlotError):
        plots.read_enc_cdet(str(path))


def test_enc_cdet_refuses_a_missing_file(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_enc_cdet(str(tmp_path / "enc_cdet.csv"))


def test_enc_cdet_figure_data(tmp_path):
    path = write_enc_record(tmp_path / "enc_cdet")
    args = plots.options(["--enc-cdet", path])
    draw, (cdet, enc, limits), note = plots.plan_enc_cdet(args, plots.read_limits(CONFIG))
    assert draw is plots.draw_enc_cdet
    assert cdet == [0.5, 1.0, 3.0]
    assert limits == {"enc_max": 300, "enc_stretch": 200}
    assert note.startswith("Run enc_cdet (make enc-cdet), noise_cdet testbench at tt")
    assert note.endswith("netlist: pisfe_core extracted, pisfe_disc schematic")
    (tmp_path / "enc_cdet" / "cdet_1p" / "cells.spice").unlink()
    with pytest.raises(plots.PlotError, match="cdet_1p"):
        plots.plan_enc_cdet(args, plots.read_limits(CONFIG))
    os.rmdir(str(tmp_path / "enc_cdet" / "cdet_1p"))
    with pytest.raises(plots.PlotError, match="cdet_1p"):
        plots.plan_enc_cdet(args, plots.read_limits(CONFIG))


# ----------------------------------------------------------------------------
# Options and captions
# ----------------------------------------------------------------------------

def test_corner_option():
    assert plots.options(["--corners", "ff_hot,tt"]).corners == ("tt", "ff_hot")
    assert plots.options([]).corners == plots.CORNERS
    with pytest.raises(SystemExit):
        plots.options(["--corners", "tt,sf_cold"])
    with pytest.raises(SystemExit):
        plots.options(["--figure", "noise"])
    assert plots.options(["--figure", "psrr", "--figure", "enc_cdet"]).figure == ["psrr", "enc_cdet"]


class Canvas:
    def __init__(self):
        self.texts = []

    def text(self, x, y, text, **style):
        self.texts.append(text)


def test_wrapped_caption():
    canvas = Canvas()
    note = "Run pisfe, disc testbench and values.csv, netlist: " + "pisfe_core extracted, " * 6 + "\nsecond line"
    bottom = plots.wrapped_caption(canvas, note)
    lines = canvas.texts[0].split("\n")
    assert len(lines) == 3
    assert all(len(line) <= plots.CAPTION_CHARACTERS for line in lines)
    assert lines[-1] == "second line"
    assert bottom == pytest.approx(0.015 + 3 * 0.027)
