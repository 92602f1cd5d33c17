# ============================================================================
# test_model.py    model testbench, pixel driver and parameter files
# ============================================================================

import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import model  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
KNOWN = os.path.join(CASES, "model_params_known.txt")
DISC_KNOWN = os.path.join(CASES, "disc_params_known.txt")
SOURCES = [os.path.join(ROOT, source) for source in model.MODEL_SOURCES]

COMPARED = ("step_csaout", "leak_csaout", "leak_out", "leak_csaout_drift", "leak_out_drift",
            "instant_peak", "instant_peaking", "standard_peak", "standard_peaking",
            "standard_peaking_fine", "quiet_csaout", "quiet_shout", "quiet_out", "step_error_pct",
            "hits_below", "hits_above", "hits_below_ithr2", "hits_above_ithr2", "hits_below_leak",
            "hits_above_leak", "hits_twice", "hits_10fc", "hits_50fc", "hits_1pc", "hits_train",
            "hit_rise_delay", "hit_fall_delay", "freeze_drift", "relax_down", "relax_up", "catch_rise")
LINE = re.compile(r"^compared: (\w+) model=(\S+) expected=(\S+) tolerance=(\S+)$", re.M)

GARBLED = {
    "text":     "line 10 is not 'name value'",
    "trailing": "line 10 is not 'name value'",
    "missing":  "lacks tau_si",
    "unknown":  "unknown parameter tau_buffer",
    "negative": "cf must be positive",
    "repeated": "r2 given twice",
    "infinite": "r2 is not finite",
    "bias":     "was taken at other IBCSA, IBSH or IBBUF",
    "idle":     "idle levels lie outside the saturation limits",
    "empty":    "lacks ifb",
}

DISC_GARBLED = {
    "text":     "line 6 is not 'name value'",
    "trailing": "line 6 is not 'name value'",
    "missing":  "lacks tau_preamp",
    "unknown":  "unknown parameter tau_lop",
    "negative": "tau_loop must be positive",
    "repeated": "v_trip given twice",
    "infinite": "slew_down is not finite",
    "bias":     "was taken at another IBDISC",
    "order":    "v_release must lie below v_trip",
    "range":    "a level above 0.2 V is out of range",
    "freeze":   "hold_after must be shorter than freeze_max",
    "empty":    "lacks ithr",
}


# ----------------------------------------------------------------------------
# Builds
# ----------------------------------------------------------------------------

def verilate(folder, top, sources, *options):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    command = ["verilator", "--binary", "--timing", "-Wall", "-j", "2", "-Mdir", str(folder),
               "--top-module", top, *options, *sources]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-4000:] + result.stderr[-4000:]
    return os.path.join(str(folder), "V" + top)


@pytest.fixture(scope="session")
def testbench(tmp_path_factory):
    sources = SOURCES + [os.path.join(ROOT, "model", "tb_pisfe_channel.sv")]
    return verilate(tmp_path_factory.mktemp("tb_pisfe_channel"), "tb_pisfe_channel", sources)


@pytest.fixture(scope="session")
def drive(tmp_path_factory):
    return verilate(tmp_path_factory.mktemp("pisfe_drive"), "pisfe_drive", SOURCES)


@pytest.fixture(scope="session")
def pixel_drive(tmp_path_factory):
    return verilate(tmp_path_factory.mktemp("pixel_drive"), "pisfe_drive", SOURCES, "-GDISC=1'b1")


def run(binary, *arguments, folder=None):
    result = subprocess.run([binary, *arguments], capture_output=True, text=True, cwd=folder, timeout=60)
    return result.returncode, result.stdout + result.stderr


def read_parameters(path):
    parameters = {}
    with open(path) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                name, value = line.split()
                parameters[name] = float(value)
    return parameters


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def check_known(testbench, parameter_file, disc_file=DISC_KNOWN):
    status, output = run(testbench, f"+pisfe_params={parameter_file}", f"+pisfe_disc_params={disc_file}")
    assert status == 0, output
    found = {name: (float(value), float(expected), float(tolerance))
             for name, value, expected, tolerance in LINE.findall(output)}
    assert sorted(found) == sorted(COMPARED), output
    for name, (value, expected, tolerance) in found.items():
        assert abs(value - expected) <= tolerance, name
    assert f"{len(COMPARED)} comparisons passed" in output


def test_known_answers(testbench):
    check_known(testbench, KNOWN)


def test_known_answers_from_written_file(testbench, tmp_path):
    path = tmp_path / "model_params.txt"
    model.write_parameters(str(path), read_parameters(KNOWN), "known")
    disc_path = tmp_path / "disc_params.txt"
    model.write_parameters(str(disc_path), read_parameters(DISC_KNOWN), "known", "pisfe_disc")
    check_known(testbench, path, disc_path)


def test_other_feedback_capacitance_fails_the_run(testbench, tmp_path):
    with open(KNOWN) as handle:
        text = handle.read()
    path = tmp_path / "model_params.txt"
    path.write_text(text.replace("cf             100.0e-15", "cf             200.0e-15"))
    status, output = run(testbench, f"+pisfe_params={path}", f"+pisfe_disc_params={DISC_KNOWN}")
    assert status != 0
    assert "comparisons failed" in output
    assert "tb_pisfe_channel: step_csaout is off by" in output


@pytest.mark.parametrize("line, changed, caught", [
    ("v_trip         10.0e-3", "v_trip         20.0e-3", "hits_above"),
    ("v_trip         10.0e-3", "v_trip         7.0e-3", "hits_below"),
    ("slew_catch     10.0e3", "slew_catch     5.0e3", "catch_rise"),
    ("slew_down      500.0", "slew_down      1000.0", "relax_down"),
    ("delay_rise     20.0e-9", "delay_rise     40.0e-9", "hit_rise_delay"),
], ids=["trip doubled", "trip lowered", "catch-up halved", "loop slew doubled", "delay doubled"])
def test_other_disc_parameter_fails_the_run(testbench, tmp_path, line, changed, caught):
    with open(DISC_KNOWN) as handle:
        text = handle.read()
    assert line in text
    path = tmp_path / "disc_params.txt"
    path.write_text(text.replace(line, changed))
    status, output = run(testbench, f"+pisfe_params={KNOWN}", f"+pisfe_disc_params={path}")
    assert status != 0
    assert "comparisons failed" in output
    assert f"tb_pisfe_channel: {caught} is off by" in output


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("block, case", [("pisfe_channel", case) for case in sorted(GARBLED)]
                         + [("pisfe_disc", case) for case in sorted(DISC_GARBLED)])
def test_garbled_file_refused(testbench, block, case):
    channel, disc = KNOWN, DISC_KNOWN
    if block == "pisfe_channel":
        channel = path = os.path.join(CASES, f"model_params_garbled_{case}.txt")
        message = GARBLED[case]
    else:
        disc = path = os.path.join(CASES, f"disc_params_garbled_{case}.txt")
        message = DISC_GARBLED[case]
    status, output = run(testbench, f"+pisfe_params={channel}", f"+pisfe_disc_params={disc}")
    assert status != 0, output
    assert f"{block}: {path}" in output
    assert message in output
    assert "compared:" not in output


def test_missing_file_refused(testbench, tmp_path):
    status, output = run(testbench, f"+pisfe_params={tmp_path / 'none.txt'}", f"+pisfe_disc_params={DISC_KNOWN}")
    assert status != 0
    assert "pisfe_channel: cannot open" in output


def test_missing_disc_file_refused(testbench, tmp_path):
    status, output = run(testbench, f"+pisfe_params={KNOWN}", f"+pisfe_disc_params={tmp_path / 'none.txt'}")
    assert status != 0
    assert "pisfe_disc: cannot open" in output


def test_absent_disc_file_refused(testbench):
    status, output = run(testbench, f"+pisfe_params={KNOWN}")
    assert status != 0
    assert "pisfe_disc: no parameter file" in output


def test_third_pole_known_answer(drive, tmp_path):
    """With the known file's lags at 10 ps and N_ac = N_dc, SHOUT is -R2 N
    times the test current through (1 + s tau)^-2 (1 + s tau_3)^-1. That
    convolution, by FFT on a 5 ps grid, gives the standard pulse's peak."""
    tau_3 = 20e-9
    with open(KNOWN) as handle:
        text = handle.read()
    assert "tau_shaper3    10.0e-12" in text
    path = tmp_path / "model_params.txt"
    path.write_text(text.replace("tau_shaper3    10.0e-12", f"tau_shaper3    {tau_3:.1e}"))
    known = read_parameters(KNOWN)
    status, output = run(drive, f"+pisfe_params={path}", f"+charge_fc={model.STANDARD_CHARGE_FC}",
                         "+sample_ns=0.5", "+dump=pulse.txt", folder=str(tmp_path))
    assert status == 0, output
    table = measure.read_table(str(tmp_path / "pulse.txt"))
    t = table["scale"]
    amplitude, peaking = measure.pulse_peak(t, measure.column(table, "shout"),
                                            measure.injection_time(t, measure.column(table, "drive")))

    dt, points = 5e-12, 2 ** 19
    grid = np.arange(points) * dt
    rise, decay, tau = 2e-9, 50e-9, known["tau_shaper"]
    current = model.STANDARD_CHARGE_FC * 1e-15 * (np.exp(-grid / decay) - np.exp(-grid / rise)) / (decay - rise)
    pair = grid / tau ** 2 * np.exp(-grid / tau)
    pole = np.exp(-grid / tau_3) / tau_3
    pole[0] *= 0.5      # its step at zero, by the trapezoidal rule
    spectrum = np.fft.rfft(current) * np.fft.rfft(pair) * np.fft.rfft(pole) * dt * dt
    shout = known["r2"] * known["n_replica_dc"] * np.fft.irfft(spectrum, points)
    assert known["q_shaper"] == 0.5 and known["n_replica_ac"] == known["n_replica_dc"]
    assert amplitude == pytest.approx(float(np.max(shout)), rel=5e-4)
    assert peaking == pytest.approx(float(grid[np.argmax(shout)]), abs=1e-9)


def test_corner_file_gives_standard_pulse(drive, tmp_path):
    path = os.path.join(CASES, "model_params_tt.txt")
    status, output = run(drive, f"+pisfe_params={path}", f"+charge_fc={model.STANDARD_CHARGE_FC}",
                         "+dump=pulse.txt", folder=str(tmp_path))
    assert status == 0, output
    table = measure.read_table(str(tmp_path / "pulse.txt"))
    t = table["scale"]
    t_inject = measure.injection_time(t, measure.column(table, "drive"))
    amplitude, peaking = measure.pulse_peak(t, measure.column(table, "out"), t_inject)
    assert t_inject == pytest.approx(200e-9, abs=1e-9)
    assert measure.column(table, "out")[0] == pytest.approx(read_parameters(path)["out_idle"], abs=1e-9)
    assert 20.0 <= amplitude * 1e3 / model.STANDARD_CHARGE_FC <= 30.0
    assert 140e-9 <= peaking <= 280e-9


def test_corner_files_fire_the_pixel(pixel_drive, tmp_path):
    channel = os.path.join(CASES, "model_params_tt.txt")
    disc = os.path.join(CASES, "disc_params_tt.txt")
    fired = {}
    for charge in (0.3, 1.0):
        dump = f"pixel_{charge:g}.txt"
        status, output = run(pixel_drive, f"+pisfe_params={channel}", f"+pisfe_disc_params={disc}",
                             f"+charge_fc={charge:g}", "+length_ns=2000", "+sample_ns=0.5", f"+dump={dump}",
                             folder=str(tmp_path))
        assert status == 0, output
        table = measure.read_table(str(tmp_path / dump))
        t = table["scale"]
        t_inject = measure.injection_time(t, measure.column(table, "drive"))
        fired[charge] = model.hit_edges(t, measure.column(table, "hit"), t_inject)
        assert measure.column(table, "held")[0] == pytest.approx(measure.column(table, "out")[0], abs=1e-9)
    assert fired[0.3] == []
    assert len(fired[1.0]) == 1
    assert 200e-9 < fired[1.0][0] < 500e-9
