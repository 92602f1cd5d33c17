# ============================================================================
# test_measure.py    known answers for the testbench measurements
# ============================================================================

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from disc_cases import search_lines  # noqa: E402

TAU = 130e-9
T_INJECT = 200e-9


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def shaped_pulse(t, amplitude, base=0.6, tau=TAU, t_inject=T_INJECT):
    """Negative-going CR-RC pulse whose peak is amplitude at tau after injection."""
    x = np.clip(t - t_inject, 0.0, None) / tau
    return base - amplitude * x * np.exp(1.0 - x)


def time_axis(stop=3e-6, step=1e-9):
    return np.arange(0.0, stop, step)


def drive(t, t_inject=T_INJECT):
    return np.where(t <= t_inject, 0.0, -1.0 + np.exp(-(t - t_inject) / 50e-9))


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_table_reads_real_and_complex(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency fb fb probe\n 1e3 1.0 -2.0 3.0\n 1e4 0.5 -1.0 4.0\n")
    table = measure.read_table(str(path))
    assert table["fb"][1] == pytest.approx(0.5 - 1.0j)
    assert table["probe"][0] == pytest.approx(3.0)


@pytest.mark.parametrize("text", ["", " time v(out)\n", " time v(out)\n 0 0.6\n 1e-9 nan\n",
                                  " time v(out)\n 0 0.6 0.7\n", " time v(out)\n 0 0.6x\n"])
def test_table_refuses_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


def test_table_refuses_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "none.txt"))


# ----------------------------------------------------------------------------
# Pulse shape
# ----------------------------------------------------------------------------

def test_injection_time_is_last_quiet_sample():
    t = time_axis()
    assert measure.injection_time(t, drive(t)) == pytest.approx(T_INJECT)


def test_peak_amplitude_and_peaking_time():
    t = time_axis()
    amplitude, peaking = measure.pulse_peak(t, shaped_pulse(t, 0.05), T_INJECT)
    assert amplitude == pytest.approx(0.05, rel=1e-4)
    assert peaking == pytest.approx(TAU, abs=1.1e-9)


@pytest.mark.parametrize("sizes", [(0.02, -0.05), (-0.05, 0.02)])
def test_peak_takes_the_larger_excursion_in_either_order(sizes):
    t = time_axis(stop=4e-6)
    first = shaped_pulse(t, sizes[0], t_inject=T_INJECT) - 0.6
    second = shaped_pulse(t, sizes[1], t_inject=T_INJECT + 2e-6) - 0.6
    amplitude, peaking = measure.pulse_peak(t, 0.6 + first + second, T_INJECT)
    assert amplitude == pytest.approx(0.05, rel=1e-4)
    later = 2e-6 if abs(sizes[1]) > abs(sizes[0]) else 0.0
    assert peaking == pytest.approx(later + TAU, abs=1.1e-9)


def test_line_fit_known_slope_and_residual():
    charges = np.array(measure.PULSE_CHARGES_FC, dtype=float)
    amplitudes = 25.0 * charges + 1.0
    slope, intercept, inl = measure.line_fit(charges, amplitudes)
    assert slope == pytest.approx(25.0, rel=1e-9)
    assert intercept == pytest.approx(1.0, abs=1e-9)
    assert inl == pytest.approx(0.0, abs=1e-9)

    bent = amplitudes.copy()
    bent[-1] -= 5.0
    slope, intercept, inl = measure.line_fit(charges, bent)
    n = len(charges)
    expected_slope = (n * np.sum(charges * bent) - charges.sum() * bent.sum()) / (
        n * np.sum(charges ** 2) - charges.sum() ** 2)
    expected_intercept = (bent.sum() - expected_slope * charges.sum()) / n
    residual = np.max(np.abs(bent - expected_slope * charges - expected_intercept))
    assert slope == pytest.approx(expected_slope, rel=1e-9)
    assert inl == pytest.approx(100.0 * residual / (expected_slope * 10 + expected_intercept), rel=1e-9)
    assert inl > 0.5


def test_line_fit_refuses_too_few_points():
    with pytest.raises(measure.MeasureError):
        measure.line_fit([1, 2], [25, 50])


def test_return_time_of_exponential_tail():
    t = time_axis(stop=15e-6, step=2e-9)
    v = 0.6 - 0.1 * np.where(t >= T_INJECT, np.exp(-(t - T_INJECT) / 1e-6), 0.0)
    assert measure.return_time(t, v, T_INJECT) * 1e6 == pytest.approx(math.log(100.0), abs=0.005)


def test_return_time_reads_window_when_never_settled():
    t = time_axis(stop=15e-6, step=2e-9)
    v = 0.6 - 0.1 * np.where(t >= T_INJECT, np.exp(-(t - T_INJECT) / 10e-6), 0.0)
    assert measure.return_time(t, v, T_INJECT) == pytest.approx(t[-1] - T_INJECT)


def test_tail_fraction_of_a_slow_tail():
    # a fast pulse of 0.1 V with a slow tail of its own sign, 0.3 % of the
    # peak at 5 us after injection and falling with 20 us
    t = time_axis(stop=15.3e-6, step=2e-9)
    after = np.where(t >= T_INJECT, t - T_INJECT, 0.0)
    pulse = np.where(t >= T_INJECT, (after / 0.2e-6) * np.exp(1 - after / 0.2e-6), 0.0)
    tail = np.where(t >= T_INJECT, 0.003 * np.exp(-(after - 5e-6) / 20e-6), 0.0)
    v = 0.6 - 0.1 * (pulse + tail)
    assert measure.tail_fraction(t, v, T_INJECT) == pytest.approx(0.003, rel=0.01)
    assert measure.tail_fraction(t, 1.2 - v, T_INJECT) == pytest.approx(0.003, rel=0.01)


def test_tail_fraction_refuses_a_short_run():
    t = time_axis(stop=10e-6, step=2e-9)
    v = 0.6 - 0.1 * np.where(t >= T_INJECT, np.exp(-(t - T_INJECT) / 1e-6), 0.0)
    with pytest.raises(measure.MeasureError):
        measure.tail_fraction(t, v, T_INJECT)


def test_settle_time_known_and_unsettled():
    t = np.linspace(0.0, 1e-3, 100001)
    v = 1.0 * np.exp(-t / 50e-6)
    assert measure.settle_time(t, v, 0.0, 2e-3) * 1e6 == pytest.approx(50 * math.log(500.0), abs=0.02)
    assert measure.settle_time(t, v, 0.1, 2e-3) == pytest.approx(1e-3)


def test_steady_mean_refuses_drift():
    t = np.linspace(0.0, 20e-6, 2001)
    assert measure.steady_mean(t, 0.6 + 0 * t) == pytest.approx(0.6)
    with pytest.raises(measure.MeasureError):
        measure.steady_mean(t, 0.6 + 1e3 * t)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def probe_runs(y11, y12, y21, y22):
    """The two Tian runs on a two-port whose ports L (return) and R (input)
    are joined through the probe."""
    total = y11 + y12 + y21 + y22
    v_node = 1.0 / total
    i_probe = -(y21 + y22) * v_node
    ratio = -(y12 + y22) / (y11 + y21)
    v_input = 1.0 / (1.0 - ratio)
    v_return = ratio * v_input
    return v_return, v_input, i_probe


def test_tian_gives_return_ratio_of_unilateral_loop():
    frequency = np.logspace(2, 9, 141)
    s = 2j * np.pi * frequency
    y11 = 1e-6 + s * 1e-12
    y22 = 2e-6 + s * 0.5e-12
    y12 = 1e-3 / (1 + s / (2 * np.pi * 1e4))
    expected = y12 / (y11 + y22)
    gain = measure.tian_loop_gain(*probe_runs(y11, y12, 0 * y11, y22))
    assert np.allclose(gain, expected, rtol=1e-9)


def two_pole_margin(a0, f1, f2):
    low, high = f1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = a0 / math.hypot(1, middle / f1) / math.hypot(1, middle / f2)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return 180.0 - math.degrees(math.atan(low / f1) + math.atan(low / f2))


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(1, 10, 2001)
    s = 1j * frequency
    gain = 1000.0 / ((1 + s / 1e3) * (1 + s / 1e6))
    assert measure.phase_margin(frequency, gain) == pytest.approx(two_pole_margin(1000.0, 1e3, 1e6), abs=0.1)


@pytest.mark.parametrize("phases", [(0, -100, -100, -120, -120, -140, -140, -140),
                                    (0, -140, -140, -120, -120, -100, -100, -100)])
def test_phase_margin_takes_worst_crossing_in_either_order(phases):
    frequency = np.arange(1.0, 9.0)
    magnitude = np.array([10.0, 10.0, 0.5, 0.5, 2.0, 2.0, 0.5, 0.5])
    gain = magnitude * np.exp(1j * np.radians(np.array(phases, dtype=float)))
    assert measure.phase_margin(frequency, gain) == pytest.approx(40.0, abs=1e-9)


def test_phase_margin_refuses_positive_feedback_and_no_crossing():
    frequency = np.logspace(1, 6, 51)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, -100.0 / (1 + 1j * frequency / 1e3))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e3))


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_enc_known_answer():
    assert measure.enc_electrons(1e-3, 25e-3) == pytest.approx(0.04e-15 / measure.ELECTRON, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.enc_electrons(1e-3, -25e-3)



CORE_NETLIST = """* core
.subckt pisfe_core IN FB CSAOUT SI VREF IBCSA IFB VDD VSS
xcsa IN CSAOUT VREF IBCSA VDD VSS pisfe_csa
xfeedback FB CSAOUT SI VSS pisfe_feedback
.ends pisfe_core
"""

CELLS = """* cells
.subckt pisfe_csa IN CSAOUT VREF IBCSA VDD VSS
XM1 fold IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.7
XMPF fold vbp fsrc VDD sky130_fd_pr__pfet_01v8
+ w=392 l=0.5
XRF0 VDD fsrc VSS sky130_fd_pr__res_high_po w=1.41 l=11.2
XMPC CSAOUT vcp fold VDD sky130_fd_pr__pfet_01v8 w=20 l=0.3
XMPB pref vbpref bsrc VDD sky130_fd_pr__pfet_01v8 w=14 l=0.5
XCBP0 vbp VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends pisfe_csa
.subckt pisfe_feedback FB CSAOUT SI VSS
XMF CSAOUT CSAOUT FB VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8
.ends pisfe_feedback
"""

# output noise of each source in volts rms, one per group and two in fold
SOURCES = {
    "m.xdut.xcore.xcsa.xm1.msky130_fd_pr__nfet_01v8_lvt": 4e-4,
    "m.xdut.xcore.xcsa.xmpb.msky130_fd_pr__pfet_01v8": 1e-4,
    "m.xdut.xcore.xcsa.xmpf.msky130_fd_pr__pfet_01v8": 2e-4,
    "m.xdut.xcore.xcsa.xmpc.msky130_fd_pr__pfet_01v8": 1e-4,
    "m.xdut.xcore.xfeedback.xmf.msky130_fd_pr__nfet_01v8_lvt": 3e-4,
    "m.xdut.xshaper.xm1.msky130_fd_pr__nfet_01v8_lvt": 2.5e-4,
}


def write_noise_folder(folder, sources=SOURCES, extra="", total_scale=1.0):
    lines = []
    power = 0.0
    for name, value in sources.items():
        lines.append(f"onoise_total.{name} = {value:.10e}")
        lines.append(f"onoise_total.{name}.id = {value:.10e}")
        lines.append(f"onoise_total.{name}.1overf = 0.0000000000e+00")
        power += value * value
    # a kit resistor is two elements, rbody and rhead, whose powers add
    for part, value in (("rbody", 1.2e-4), ("rhead", 0.5e-4)):
        lines.append(f"onoise_total_r.xdut.xcore.xcsa.xrf0.{part} = {value:.10e}")
        lines.append(f"onoise_total_r.xdut.xcore.xcsa.xrf0.{part}_thermal = {value:.10e}")
        power += value * value
    lines.append("onoise_total_rshot = 1.5000000000e-04")
    lines.append("onoise_total_rshot_thermal = 1.5000000000e-04")
    power += 1.5e-4 ** 2
    total = math.sqrt(power) * total_scale
    text = f"onoise_total = {total:.10e}\ninoise_total = 1.0e-3\n" + "\n".join(lines) + "\n" + extra
    (folder / "noise_devices.txt").write_text(text)
    (folder / "run.sp").write_text("pisfe noise\n.include cells.spice\n" + CORE_NETLIST)
    (folder / "cells.spice").write_text(CELLS)
    return total, power


def test_noise_groups_known_shares(tmp_path):
    total, power = write_noise_folder(tmp_path)
    powers = measure.device_noise(str(tmp_path / "noise_devices.txt"))
    core = measure.core_devices([str(tmp_path / "run.sp"), str(tmp_path / "cells.spice")])
    shares = measure.noise_groups(powers, core, total)
    fold = 2e-4 ** 2 + 1e-4 ** 2 + 1.2e-4 ** 2 + 0.5e-4 ** 2
    expected = {"input": 4e-4 ** 2, "bias": 1e-4 ** 2, "fold": fold, "feedback": 3e-4 ** 2,
                "detector": 1.5e-4 ** 2, "shaper": 2.5e-4 ** 2}
    for group, value in expected.items():
        assert shares[group] == pytest.approx(value / power, rel=1e-6), group
    assert sum(shares.values()) == pytest.approx(1.0)


def test_noise_groups_follow_the_gate_not_the_name(tmp_path):
    # swap the gates of the input device and the bias reference
    total, _ = write_noise_folder(tmp_path)
    cells = CELLS.replace("XM1 fold IN VSS", "XM1 fold vbpref VSS").replace("XMPB pref vbpref", "XMPB pref IN")
    (tmp_path / "cells.spice").write_text(cells)
    powers = measure.device_noise(str(tmp_path / "noise_devices.txt"))
    core = measure.core_devices([str(tmp_path / "run.sp"), str(tmp_path / "cells.spice")])
    shares = measure.noise_groups(powers, core, total)
    assert shares["input"] < shares["fold"]


def test_noise_groups_refuse_unknown_source(tmp_path):
    total, _ = write_noise_folder(tmp_path, extra="onoise_total.m.xdut.xcore.xcsa.xnew.msky130_fd_pr__nfet_01v8 = 1e-9\n")
    powers = measure.device_noise(str(tmp_path / "noise_devices.txt"))
    core = measure.core_devices([str(tmp_path / "run.sp"), str(tmp_path / "cells.spice")])
    with pytest.raises(measure.MeasureError):
        measure.noise_groups(powers, core, total)


def test_noise_groups_refuse_a_sum_off_the_total(tmp_path):
    total, _ = write_noise_folder(tmp_path, total_scale=1.2)
    powers = measure.device_noise(str(tmp_path / "noise_devices.txt"))
    core = measure.core_devices([str(tmp_path / "run.sp"), str(tmp_path / "cells.spice")])
    with pytest.raises(measure.MeasureError):
        measure.noise_groups(powers, core, total)


@pytest.mark.parametrize("extra", ["onoise_total.m.xdut.xcore.xcsa.xm1.msky130_fd_pr__nfet_01v8_lvt = 4e-4x\n",
                                   "onoise_total.m.xdut.xcore.xcsa.xm1 4e-4\n"])
def test_device_noise_refuses_garbled(tmp_path, extra):
    write_noise_folder(tmp_path, extra=extra)
    with pytest.raises(measure.MeasureError):
        measure.device_noise(str(tmp_path / "noise_devices.txt"))


def test_device_noise_refuses_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.device_noise(str(tmp_path / "noise_devices.txt"))


EXTRACTED_CORE = """* extracted core, flat
.subckt pisfe_core IN FB CSAOUT SI VREF IBCSA IFB VDD VSS
X0 xcsa_fold IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12.5 l=0.7
X1 IFB net_1_2 VSS sky130_fd_pr__res_high_po_0p35 l=25.68
X2 net_1_2 net_3_4 VSS sky130_fd_pr__res_high_po_0p35 l=25.68
X3 net_3_4 xmirror_s2 VSS sky130_fd_pr__res_high_po_0p35 l=25.68
X4 xcsa_vbpref net_5_6 VSS sky130_fd_pr__res_high_po_0p35 l=90
X5 net_5_6 xcsa_vbp VSS sky130_fd_pr__res_high_po_0p35 l=90
R6 FB net_7_8 r=1k
R7 net_7_8 VSS 1k
C0 IN VSS 10.7f
.ends pisfe_core
"""


def test_core_devices_follow_resistor_chains_of_an_extracted_core(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED_CORE)
    core = measure.core_devices([str(tmp_path / "cells.spice")])
    assert measure.core_group(*core["x2"]) == "feedback"
    assert measure.core_group(*core["x5"]) == "bias"
    assert measure.core_group(*core["x0"]) == "input"
    assert measure.core_group(*core["r6"]) == "feedback"
    assert measure.core_group(*core["r7"]) == "feedback"

    # a kit resistor of fixed width nests the generic one one level deeper
    lines = ["onoise_total = 5.0000000000e-04",
             "onoise_total.m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8_lvt = 4.0000000000e-04",
             "onoise_total_r.xdut.xcore.x2.x0.rbody = 3.0000000000e-04",
             "onoise_total_r.xdut.xcore.x2.x0.rbody_thermal = 3.0000000000e-04"]
    (tmp_path / "noise_devices.txt").write_text("\n".join(lines) + "\n")
    powers = measure.device_noise(str(tmp_path / "noise_devices.txt"))
    shares = measure.noise_groups(powers, core, 5e-4)
    assert shares["input"] == pytest.approx(0.64)
    assert shares["feedback"] == pytest.approx(0.36)


def test_noise_groups_of_the_pixel(tmp_path):
    # the channel one level down, the discriminator and the antenna diode
    # beside the input device
    core = EXTRACTED_CORE.replace("C0 IN VSS 10.7f", "X9 VSS IN sky130_fd_pr__diode_pw2nd_05v5 area=0.2\nC0 IN VSS 10.7f")
    (tmp_path / "cells.spice").write_text(core)
    devices = measure.core_devices([str(tmp_path / "cells.spice")])
    assert measure.core_group(*devices["x9"]) == "input"
    lines = ["onoise_total = 5.0000000000e-04",
             "onoise_total.m.xdut.xchannel.xcore.x0.msky130_fd_pr__nfet_01v8_lvt = 3.0000000000e-04",
             "onoise_total_d.xdut.xchannel.xcore.x9.dsky130_fd_pr__diode_pw2nd_05v5 = 2.0000000000e-04",
             "onoise_total.m.xdut.xdisc.xmp1.msky130_fd_pr__nfet_01v8_lvt = 1.0000000000e-04",
             "onoise_total.m.xdut.xchannel.xshaper.xm1.msky130_fd_pr__nfet_01v8_lvt = 2.0000000000e-04",
             "onoise_total_rshot = 2.0000000000e-04"]
    (tmp_path / "noise_devices.txt").write_text("\n".join(lines) + "\n")
    powers = measure.device_noise(str(tmp_path / "noise_devices.txt"))
    shares = measure.noise_groups(powers, devices, 5e-4 * math.sqrt(0.22 / 0.25), measure.PIXEL_CHANNEL_PATH)
    assert shares["input"] == pytest.approx(0.13 / 0.22)
    assert shares["disc"] == pytest.approx(0.01 / 0.22)
    assert shares["shaper"] == pytest.approx(0.04 / 0.22)
    assert shares["detector"] == pytest.approx(0.04 / 0.22)

    # read as the channel testbench, the pixel's sources belong to no group
    with pytest.raises(measure.MeasureError):
        measure.noise_groups(powers, devices, 5e-4 * math.sqrt(0.22 / 0.25))


def test_core_devices_refuse_missing_core(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    with pytest.raises(measure.MeasureError):
        measure.core_devices([str(tmp_path / "cells.spice")])


# ----------------------------------------------------------------------------
# Bench folders
# ----------------------------------------------------------------------------

def write_pulse_folder(folder, gain_v_per_fc):
    t = time_axis()
    for charge in measure.PULSE_CHARGES_FC:
        out = shaped_pulse(t, gain_v_per_fc * charge)
        csaout = 1.5 - shaped_pulse(t, 0.01 * charge, base=0.6)
        write_table(os.path.join(folder, f"pulse_{charge:g}.txt"),
                    ["time", "out", "drive", "csaout", "fold", "si"],
                    [t, out, drive(t), csaout, 1.6 + 0 * t, 0.55 + 0.002 * (t > T_INJECT)])


def test_pulse_bench_figures(tmp_path):
    write_pulse_folder(str(tmp_path), 0.025)
    figures = dict(measure.bench_pulse(str(tmp_path)))
    assert figures["gain_mv_fc"] == pytest.approx(25.0, rel=1e-3)
    assert figures["inl_pct"] < 0.05
    assert figures["peaking_ns"] == pytest.approx(130.0, abs=1.1)
    assert figures["si_excursion_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["csaout_margin_mv"] == pytest.approx(1e3 * (1.6 - 1.0) - 100.0, abs=1.0)


def test_pulse_bench_fails_on_missing_charge(tmp_path):
    write_pulse_folder(str(tmp_path), 0.025)
    os.remove(os.path.join(str(tmp_path), "pulse_7.txt"))
    assert measure.main(["measure.py", "pulse", str(tmp_path)]) == 1


def test_startup_takes_the_later_node_in_either_order(tmp_path):
    t = np.linspace(0.0, 1e-3, 10001)
    for slow, fast in (("out", "csaout"), ("csaout", "out")):
        columns = {slow: 1.0 + np.exp(-t / 100e-6), fast: 1.0 + np.exp(-t / 10e-6)}
        write_table(os.path.join(str(tmp_path), "startup.txt"), ["time", "out", "csaout"],
                    [t, columns["out"], columns["csaout"]])
        write_table(os.path.join(str(tmp_path), "startup_op.txt"), ["vdd", "out", "csaout"],
                    [[1.8], [1.0], [1.0]])
        figures = dict(measure.bench_startup(str(tmp_path)))
        tolerance = measure.STARTUP_OUT_MV if slow == "out" else measure.STARTUP_CSAOUT_MV
        assert figures["t_settle_us"] == pytest.approx(100 * math.log(1e3 / tolerance), abs=0.2)


def write_loop_runs(folder, loop, returned, injected, y11, y12, y22, frequency):
    v_return, v_input, i_probe = probe_runs(y11, y12, 0 * y11, y22)
    write_table(os.path.join(folder, f"loop_{loop}_v.txt"),
                ["frequency", returned, returned, injected, injected],
                [frequency, v_return.real, v_return.imag, v_input.real, v_input.imag])
    write_table(os.path.join(folder, f"loop_{loop}_i.txt"),
                ["frequency", "probe", "probe"], [frequency, i_probe.real, i_probe.imag])


def test_core_loop_bench_known_margin(tmp_path):
    frequency = np.logspace(0, 10, 201)
    s = 2j * np.pi * frequency
    y11 = 1e-6 + s * 1e-12
    y22 = 1e-6 + s * 1e-15
    # T = y12 / (y11 + y22): 1000 at low frequency, poles at 318 kHz and 50 MHz
    y12 = 2e-3 / (1 + s / (2 * np.pi * 50e6))
    write_loop_runs(str(tmp_path), "csa", "fb", "input", y11, y12, y22, frequency)
    figures = dict(measure.bench_core_loop(str(tmp_path)))
    f1 = 2e-6 / (2 * np.pi * 1.001e-12)
    assert figures["pm_csa_deg"] == pytest.approx(two_pole_margin(1000.0, f1, 50e6), abs=0.5)


def test_core_loop_bench_fails_without_current_run(tmp_path):
    frequency = np.logspace(0, 10, 201)
    s = 2j * np.pi * frequency
    write_loop_runs(str(tmp_path), "csa", "fb", "input", 1e-6 + s * 1e-12, 2e-3 + 0 * s, 1e-6 + 0 * s, frequency)
    os.remove(os.path.join(str(tmp_path), "loop_csa_i.txt"))
    assert measure.main(["measure.py", "core_loop", str(tmp_path)]) == 1


# ----------------------------------------------------------------------------
# Supply rejection
# ----------------------------------------------------------------------------

def sweep(start=1e3, stop=100e6, per_decade=40):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def single_pole(frequency, gain, pole_hz):
    return gain / (1 + 1j * frequency / pole_hz)


def bumps(frequency, first, second):
    """Two unequal peaks, first at 50 kHz and second at 2 MHz."""
    def shape(centre):
        return np.exp(-(np.log10(frequency / centre) / 0.2) ** 2)
    return (1e-3 + first * shape(50e3) + second * shape(2e6)) * np.exp(1j * 0.3)


def write_psrr_folder(folder, vdd, vddd, frequency=None, hit=0.0):
    frequency = sweep() if frequency is None else frequency
    write_table(os.path.join(folder, "psrr_op.txt"), ["out", "out", "hit"], [[0.6], [0.6], [hit]])
    for name, response in (("vdd", vdd(frequency)), ("vddd", vddd(frequency))):
        write_table(os.path.join(folder, f"psrr_{name}.txt"), ["frequency", "out", "out"],
                    [frequency, response.real, response.imag])


def test_psrr_single_pole_peaks_at_the_band_edge(tmp_path):
    # 1.5 with a pole at 20 kHz: 3.52 dB at 1 kHz lies outside the band,
    # so the figure is the 10 kHz value
    write_psrr_folder(str(tmp_path), lambda f: single_pole(f, 1.5, 20e3),
                      lambda f: single_pole(f, 0.01, 20e3))
    figures = dict(measure.bench_psrr(str(tmp_path)))
    assert figures["vdd_db"] == pytest.approx(20 * math.log10(1.5 / math.sqrt(1.25)), abs=1e-6)
    assert figures["vdd_peak_hz"] == pytest.approx(1e4, rel=1e-6)
    assert figures["vddd_db"] == pytest.approx(20 * math.log10(0.01 / math.sqrt(1.25)), abs=1e-6)


@pytest.mark.parametrize("heights", [(2.0, 0.5), (0.5, 2.0)])
def test_psrr_takes_the_larger_peak_in_either_order(tmp_path, heights):
    write_psrr_folder(str(tmp_path), lambda f: bumps(f, *heights),
                      lambda f: bumps(f, heights[1] / 100, heights[0] / 100))
    figures = dict(measure.bench_psrr(str(tmp_path)))
    louder = 50e3 if heights[0] > heights[1] else 2e6
    assert figures["vdd_db"] == pytest.approx(20 * math.log10(2.0 + 1e-3), abs=0.01)
    assert figures["vdd_peak_hz"] == pytest.approx(louder, rel=0.03)
    assert figures["vddd_db"] == pytest.approx(20 * math.log10(0.02 + 1e-3), abs=0.01)
    assert figures["vddd_peak_hz"] == pytest.approx(2e6 if louder == 50e3 else 50e3, rel=0.03)


@pytest.mark.parametrize("frequency", [sweep(stop=5e6), sweep(start=20e3), sweep(per_decade=10)])
def test_psrr_refuses_a_sweep_short_of_the_band(tmp_path, frequency):
    write_psrr_folder(str(tmp_path), lambda f: single_pole(f, 1.0, 1e6),
                      lambda f: single_pole(f, 1.0, 1e6), frequency=frequency)
    assert measure.main(["measure.py", "psrr", str(tmp_path)]) == 1


@pytest.mark.parametrize("name", ["psrr_vdd.txt", "psrr_vddd.txt", "psrr_op.txt"])
def test_psrr_fails_on_a_missing_file(tmp_path, name):
    write_psrr_folder(str(tmp_path), lambda f: single_pole(f, 1.0, 1e6),
                      lambda f: single_pole(f, 1.0, 1e6))
    os.remove(os.path.join(str(tmp_path), name))
    assert measure.main(["measure.py", "psrr", str(tmp_path)]) == 1


def test_psrr_refuses_a_garbled_row(tmp_path):
    write_psrr_folder(str(tmp_path), lambda f: single_pole(f, 1.0, 1e6),
                      lambda f: single_pole(f, 1.0, 1e6))
    with open(os.path.join(str(tmp_path), "psrr_vdd.txt"), "a") as handle:
        handle.write(" 2e8 0.1\n")
    assert measure.main(["measure.py", "psrr", str(tmp_path)]) == 1


def test_psrr_refuses_a_real_column_and_a_high_hit(tmp_path):
    write_psrr_folder(str(tmp_path), lambda f: single_pole(f, 1.0, 1e6),
                      lambda f: single_pole(f, 1.0, 1e6), hit=1.8)
    assert measure.main(["measure.py", "psrr", str(tmp_path)]) == 1

    write_psrr_folder(str(tmp_path), lambda f: single_pole(f, 1.0, 1e6),
                      lambda f: single_pole(f, 1.0, 1e6))
    frequency = sweep()
    write_table(os.path.join(str(tmp_path), "psrr_vddd.txt"), ["frequency", "out"],
                [frequency, np.abs(single_pole(frequency, 1.0, 1e6))])
    assert measure.main(["measure.py", "psrr", str(tmp_path)]) == 1


def write_split_folder(folder, responses, frequency=None, hit=0.0):
    frequency = sweep() if frequency is None else frequency
    write_table(os.path.join(folder, "psrr_split_op.txt"), ["out", "hit"], [[0.6], [hit]])
    for block, response in responses.items():
        values = response(frequency)
        write_table(os.path.join(folder, f"psrr_split_{block}.txt"), ["frequency", "out", "out"],
                    [frequency, values.real, values.imag])


def split_responses(**overrides):
    responses = {"core": lambda f: single_pole(f, 2.0, 1e5),
                 "shaper": lambda f: single_pole(f, 0.03, 1e5),
                 "buffer": lambda f: single_pole(f, 0.01, 1e5),
                 "disc": lambda f: single_pole(f, 1e-4, 1e5),
                 "all": lambda f: single_pole(f, 2.04, 1e5)}
    responses.update(overrides)
    return responses


def test_psrr_split_gives_each_block_its_own_figure(tmp_path):
    # a pole at 100 kHz is 0.0432 dB down at the 10 kHz edge
    write_split_folder(str(tmp_path), split_responses())
    figures = dict(measure.bench_psrr_split(str(tmp_path)))
    edge = 10 * math.log10(1.01)
    assert figures["core_db"] == pytest.approx(20 * math.log10(2.0) - edge, abs=1e-6)
    assert figures["shaper_db"] == pytest.approx(20 * math.log10(0.03) - edge, abs=1e-6)
    assert figures["buffer_db"] == pytest.approx(-40.0 - edge, abs=1e-6)
    assert figures["disc_db"] == pytest.approx(-80.0 - edge, abs=1e-6)
    assert figures["all_db"] == pytest.approx(20 * math.log10(2.04) - edge, abs=1e-6)
    assert figures["buffer_peak_hz"] == pytest.approx(1e4, rel=1e-6)


@pytest.mark.parametrize("heights", [(0.2, 0.05), (0.05, 0.2)])
def test_psrr_split_takes_the_larger_peak_in_either_order(tmp_path, heights):
    write_split_folder(str(tmp_path), split_responses(buffer=lambda f: bumps(f, *heights)))
    figures = dict(measure.bench_psrr_split(str(tmp_path)))
    assert figures["buffer_db"] == pytest.approx(20 * math.log10(0.2 + 1e-3), abs=0.01)
    assert figures["buffer_peak_hz"] == pytest.approx(50e3 if heights[0] > heights[1] else 2e6, rel=0.03)


@pytest.mark.parametrize("name", ["psrr_split_op.txt", "psrr_split_core.txt", "psrr_split_shaper.txt",
                                  "psrr_split_buffer.txt", "psrr_split_disc.txt", "psrr_split_all.txt"])
def test_psrr_split_fails_on_a_missing_file(tmp_path, name):
    write_split_folder(str(tmp_path), split_responses())
    os.remove(os.path.join(str(tmp_path), name))
    assert measure.main(["measure.py", "psrr_split", str(tmp_path)]) == 1


def test_psrr_split_refuses_garbled_input(tmp_path):
    write_split_folder(str(tmp_path), split_responses())
    with open(os.path.join(str(tmp_path), "psrr_split_shaper.txt"), "a") as handle:
        handle.write(" 2e8 0.1 x\n")
    assert measure.main(["measure.py", "psrr_split", str(tmp_path)]) == 1

    write_split_folder(str(tmp_path), split_responses())
    frequency = sweep()
    write_table(os.path.join(str(tmp_path), "psrr_split_disc.txt"), ["frequency", "out"],
                [frequency, np.abs(single_pole(frequency, 1e-4, 1e5))])
    assert measure.main(["measure.py", "psrr_split", str(tmp_path)]) == 1


@pytest.mark.parametrize("frequency", [sweep(stop=5e6), sweep(per_decade=10)])
def test_psrr_split_refuses_a_short_sweep_and_a_high_hit(tmp_path, frequency):
    write_split_folder(str(tmp_path), split_responses(), frequency=frequency)
    assert measure.main(["measure.py", "psrr_split", str(tmp_path)]) == 1

    write_split_folder(str(tmp_path), split_responses(), hit=1.8)
    assert measure.main(["measure.py", "psrr_split", str(tmp_path)]) == 1


# ----------------------------------------------------------------------------
# Noise crossings
# ----------------------------------------------------------------------------

# white density of 1 uV/sqrt(Hz) cut at 3 MHz: sigma = 1 uV sqrt(B) and
# f0 = B / sqrt(3), on a linear grid so the cut is a sample edge
WHITE_BAND_HZ = 3e6
WHITE_DENSITY = 1e-6


def white_spectrum(stop=10 * WHITE_BAND_HZ, points=30001):
    frequency = np.linspace(0.0, stop, points)
    density = np.where(frequency <= WHITE_BAND_HZ, WHITE_DENSITY, 0.0)
    return frequency, density


def write_noise_hits_folder(folder, t1=0.60, t2=0.64, hit=0.0, total=None, spectrum=None):
    frequency, density = spectrum or white_spectrum()
    if total is None:
        total = WHITE_DENSITY * math.sqrt(WHITE_BAND_HZ)
    write_table(os.path.join(folder, "noise_hits_op.txt"), ["vdd_s", "t1", "t2", "hit"],
                [[1.8], [t1], [t2], [hit]])
    write_table(os.path.join(folder, "noise_hits_total.txt"), ["onoise_total", "onoise_total"],
                [[total], [total]])
    write_table(os.path.join(folder, "noise_hits_spectrum.txt"), ["frequency", "onoise_spectrum"],
                [frequency, density])


def test_white_band_gives_known_sigma_and_f0():
    sigma, f0, top = measure.spectrum_moments(*white_spectrum())
    assert sigma == pytest.approx(WHITE_DENSITY * math.sqrt(WHITE_BAND_HZ), rel=1e-3)
    assert f0 == pytest.approx(WHITE_BAND_HZ / math.sqrt(3.0), rel=1e-3)
    assert top < 1e-3

    # a sweep ending at the band edge holds 1 - 1e-3 of the f^2 moment in its top decade
    _, _, top = measure.spectrum_moments(*white_spectrum(stop=WHITE_BAND_HZ))
    assert top == pytest.approx(0.999, abs=1e-3)


def test_crossing_rate_known_answer():
    # 3 sigma: 1 MHz exp(-4.5) = 11.1 kHz
    log_rate = measure.log_crossing_rate(1e6, 1e-3, 3e-3)
    assert 10 ** log_rate == pytest.approx(1e6 * math.exp(-4.5), rel=1e-9)


@pytest.mark.parametrize("margins", [(2e-3, 4e-3), (4e-3, 2e-3)])
def test_crossing_rate_falls_as_the_margin_rises(margins):
    rates = [measure.log_crossing_rate(1e6, 1e-3, margin) for margin in margins]
    assert (rates[0] > rates[1]) == (margins[0] < margins[1])


@pytest.mark.parametrize("margin", [-4e-3, 0.0])
def test_crossing_rate_refuses_a_margin_at_or_past_the_trip_point(margin):
    with pytest.raises(measure.MeasureError):
        measure.log_crossing_rate(1e6, 1e-3, margin)


def test_noise_hits_bench_figures(tmp_path):
    write_noise_hits_folder(str(tmp_path))
    figures = dict(measure.bench_noise_hits(str(tmp_path)))
    sigma = WHITE_DENSITY * math.sqrt(WHITE_BAND_HZ)
    f0 = WHITE_BAND_HZ / math.sqrt(3.0)
    assert figures["margin_mv"] == pytest.approx(40.0, rel=1e-6)
    assert figures["sigma_uv"] == pytest.approx(sigma * 1e6, rel=1e-3)
    assert figures["margin_sigma"] == pytest.approx(0.04 / sigma, rel=1e-3)
    assert figures["f0_mhz"] == pytest.approx(f0 * 1e-6, rel=1e-3)
    expected = math.log10(f0) - (0.04 / sigma) ** 2 / 2 / math.log(10)
    assert figures["log10_rate_hz"] == pytest.approx(expected, abs=0.01 * abs(expected))
    assert figures["rate_hz"] == pytest.approx(10 ** figures["log10_rate_hz"], rel=1e-9)


def test_noise_hits_leaves_out_a_rate_below_double_range(tmp_path):
    write_noise_hits_folder(str(tmp_path), t2=1.6)
    figures = dict(measure.bench_noise_hits(str(tmp_path)))
    assert figures["log10_rate_hz"] < -300
    assert "rate_hz" not in figures


@pytest.mark.parametrize("levels", [dict(t1=0.64, t2=0.60), dict(hit=1.8)])
def test_noise_hits_refuses_a_swapped_margin_and_a_high_hit(tmp_path, levels):
    write_noise_hits_folder(str(tmp_path), **levels)
    assert measure.main(["measure.py", "noise_hits", str(tmp_path)]) == 1


@pytest.mark.parametrize("name", ["noise_hits_op.txt", "noise_hits_total.txt", "noise_hits_spectrum.txt"])
def test_noise_hits_fails_on_a_missing_file(tmp_path, name):
    write_noise_hits_folder(str(tmp_path))
    os.remove(os.path.join(str(tmp_path), name))
    assert measure.main(["measure.py", "noise_hits", str(tmp_path)]) == 1


def test_noise_hits_refuses_a_garbled_or_cut_spectrum(tmp_path):
    write_noise_hits_folder(str(tmp_path))
    path = os.path.join(str(tmp_path), "noise_hits_spectrum.txt")
    with open(path, "a") as handle:
        handle.write(" 4e7 1e-6x\n")
    assert measure.main(["measure.py", "noise_hits", str(tmp_path)]) == 1

    frequency, density = white_spectrum()
    # cut at half the band, so it holds half the power of the total
    cut = len(frequency) // 20
    write_noise_hits_folder(str(tmp_path), spectrum=(frequency[:cut], density[:cut]))
    assert measure.main(["measure.py", "noise_hits", str(tmp_path)]) == 1


def test_main_refuses_missing_folder_and_unknown_bench(tmp_path):
    assert measure.main(["measure.py", "pulse", str(tmp_path / "none")]) == 2
    assert measure.main(["measure.py", "nobench", str(tmp_path)]) == 2


# ----------------------------------------------------------------------------
# Discriminator firing charge
# ----------------------------------------------------------------------------

def write_search(folder, groups):
    with open(os.path.join(folder, "search.txt"), "w") as handle:
        for lines in groups:
            handle.write("\n".join(lines) + "\n")


@pytest.mark.parametrize("text, value", [("1n", 1e-9), ("0.4u", 0.4e-6), ("2e-6", 2e-6), ("0", 0.0),
                                         ("1E-06", 1e-6), ("5N", 5e-9)])
def test_si_number_reads_ngspice_parameters(text, value):
    assert measure.si_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["x", "1q", "nan", "", "1..2"])
def test_si_number_refuses_garbled(text):
    with pytest.raises(measure.MeasureError):
        measure.si_number(text)


def test_firing_charge_of_a_known_search():
    fields = [[measure.si_number(word) for word in line.split()[3:]] for line in search_lines(0.4731)]
    steps = [(q, bool(fired), pre, out, cmp) for q, fired, pre, out, cmp in fields]
    charge, smallest = measure.firing_charge(steps)
    assert abs(charge - 0.4731) <= 0.01
    assert smallest[1] and smallest[0] >= 0.4731
    assert smallest[0] == min(step[0] for step in steps if step[1])


def test_firing_charge_refuses_a_bracket_that_misses():
    steps = [(q, True, 0.0, 0.0, 0.0) for q in (0.2, 1.2, 0.7)]
    with pytest.raises(measure.MeasureError):
        measure.firing_charge(steps)
    steps = [(0.2, False, 0.0, 0.0, 0.0), (1.2, False, 0.0, 0.0, 0.0), (0.7, False, 0.0, 0.0, 0.0)]
    with pytest.raises(measure.MeasureError):
        measure.firing_charge(steps)


def test_firing_charge_refuses_a_high_hit_before_the_pulse_a_stray_step_and_a_wide_bracket():
    base = [(0.2, False, 0.0, 0.0, 0.0), (1.2, True, 0.0, 0.0, 0.0)]
    with pytest.raises(measure.MeasureError):
        measure.firing_charge([(0.2, False, 1.8, 0.0, 0.0)] + base[1:] + [(0.7, True, 0.0, 0.0, 0.0)])
    with pytest.raises(measure.MeasureError):
        measure.firing_charge(base + [(0.6, True, 0.0, 0.0, 0.0)])
    with pytest.raises(measure.MeasureError):
        measure.firing_charge(base + [(0.7, True, 0.0, 0.0, 0.0), (0.45, False, 0.0, 0.0, 0.0)])


def test_read_search_groups_and_refuses_garbled(tmp_path):
    write_search(str(tmp_path), [search_lines(0.5), search_lines(0.52, leak="1n")])
    groups = measure.read_search(str(tmp_path / "search.txt"))
    assert [(ithr, leak) for ithr, leak, _ in groups] == [(1e-6, 0.0), (1e-6, 1e-9)]
    for text in ("step 1u 0 0.2 0 0 0\n", "step 1u 0 0.2 0.5 0 0 0\n", "stop 1u 0 0.2 0 0 0 0\n", ""):
        (tmp_path / "search.txt").write_text(text)
        with pytest.raises(measure.MeasureError):
            measure.read_search(str(tmp_path / "search.txt"))
    os.remove(str(tmp_path / "search.txt"))
    with pytest.raises(measure.MeasureError):
        measure.read_search(str(tmp_path / "search.txt"))


@pytest.mark.parametrize("at_zero, at_one", [(0.50, 0.53), (0.53, 0.50)])
def test_disc_bench_tracking_in_either_order(tmp_path, at_zero, at_one):
    write_search(str(tmp_path), [search_lines(at_zero), search_lines(at_one, leak="1n"),
                                 search_lines(0.47, leak="5n")])
    figures = dict(measure.bench_disc(str(tmp_path)))
    assert figures["threshold_fc"] == pytest.approx(at_zero, abs=0.01)
    assert figures["tracking_fc"] == pytest.approx(0.03, abs=0.011)
    assert figures["tracking5_fc"] == pytest.approx(abs(0.47 - at_zero), abs=0.011)


def test_disc_bench_takes_the_first_search_as_the_row(tmp_path):
    write_search(str(tmp_path), [search_lines(0.58, leak="1n"), search_lines(0.50)])
    figures = dict(measure.bench_disc(str(tmp_path)))
    assert figures["threshold_fc"] == pytest.approx(0.58, abs=0.01)
    assert "tracking5_fc" not in figures


def test_disc_bench_refuses_a_missing_leakage_and_a_repeated_search(tmp_path):
    write_search(str(tmp_path), [search_lines(0.5)])
    assert measure.main(["measure.py", "disc", str(tmp_path)]) == 1
    write_search(str(tmp_path), [search_lines(0.5), search_lines(0.52, leak="1n"), search_lines(0.5)])
    assert measure.main(["measure.py", "disc", str(tmp_path)]) == 1


def test_idle_margin_known_answer_and_refusal():
    assert measure.idle_margin(0.80, 0.84, 0.002) == pytest.approx(0.04 / 0.042)
    assert measure.idle_margin(0.84, 0.80, 0.05) == pytest.approx(-0.04 / 0.01)
    with pytest.raises(measure.MeasureError):
        measure.idle_margin(0.80, 0.84, -0.05)


def test_crossing_delay_known_answer_and_sign():
    t = np.arange(0.0, 1e-6, 0.1e-9)
    out = 0.65 - np.clip(t - 200e-9, 0.0, None) * 0.1e6
    hit = np.where(t >= 350e-9, 1.8, 0.0)
    # OUT is 12 mV down 120 ns after injection, HIT rises 150 ns after it
    assert measure.crossing_delay(t, out, hit, 200e-9, 12e-3, 0.9) == pytest.approx(30e-9, abs=0.2e-9)
    early = np.where(t >= 300e-9, 1.8, 0.0)
    assert measure.crossing_delay(t, out, early, 200e-9, 12e-3, 0.9) == pytest.approx(-20e-9, abs=0.2e-9)
    with pytest.raises(measure.MeasureError):
        measure.crossing_delay(t, out, np.zeros_like(t), 200e-9, 12e-3, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.crossing_delay(t, out, hit, 200e-9, 1.0, 0.9)


def test_disc_range_bench_figures(tmp_path):
    thresholds = {"0.4u": 0.19, "1u": 0.49, "2u": 0.99, "4u": 2.2}
    write_search(str(tmp_path), [search_lines(value, ithr=ithr, low=0.2 * measure.si_number(ithr) * 1e6,
                                              high=1.2 * measure.si_number(ithr) * 1e6, halvings=9)
                                 for ithr, value in thresholds.items()])
    figures = dict(measure.bench_disc_range(str(tmp_path)))
    assert figures["thr_0u4_fc"] == pytest.approx(0.19, abs=0.01)
    assert figures["thr_4u_fc"] == pytest.approx(2.2, abs=0.01)
    assert figures["rise_min_fc"] == pytest.approx(0.30, abs=0.02)


def test_disc_range_bench_shows_a_fall_as_a_negative_rise(tmp_path):
    thresholds = {"0.4u": 0.19, "1u": 0.49, "2u": 0.45, "4u": 2.2}
    write_search(str(tmp_path), [search_lines(value, ithr=ithr, low=0.1, high=3.0, halvings=9)
                                 for ithr, value in thresholds.items()])
    assert dict(measure.bench_disc_range(str(tmp_path)))["rise_min_fc"] == pytest.approx(-0.04, abs=0.02)


# ----------------------------------------------------------------------------
# Drag, single hits, pixel start-up and power
# ----------------------------------------------------------------------------

def logic(t, edges, high=1.8):
    v = np.zeros_like(t)
    for start, stop in edges:
        v[(t >= start) & (t < stop)] = high
    return v


def test_count_pulses_known_answers():
    t = np.arange(0.0, 10e-6, 1e-9)
    assert measure.count_pulses(logic(t, [(1e-6, 2e-6), (3e-6, 3.2e-6)])) == 2
    assert measure.count_pulses(logic(t, [(1e-6, 2e-6)], high=1.0)) == 0
    assert measure.count_pulses(logic(t, [])) == 0
    with pytest.raises(measure.MeasureError):
        measure.count_pulses(logic(t, [(0.0, 1e-6)]))


@pytest.mark.parametrize("train, shift", [(0.010, 0.0625), (0.030, -0.0625)])
def test_drag_shift_known_answer_and_sign(train, shift):
    assert measure.drag_shift(0.020, 0.060, train, step=0.25) == pytest.approx(shift)


def test_drag_shift_refuses_a_flat_slope():
    with pytest.raises(measure.MeasureError):
        measure.drag_shift(0.020, 0.020, 0.01)


def write_drag_folder(folder, train_pulses=6, peaks=(0.02, 0.06, 0.018)):
    for run, peak in zip(("lone", "lone_high", "train"), peaks):
        start = measure.DRAG_PROBE_T[run]
        t = np.arange(0.0, start + 1.2e-6, 2e-9)
        cmp = -0.08 + (peak + 0.08) * np.exp(-((t - start - 200e-9) / 100e-9) ** 2)
        edges = [(0.3e-6 + 10e-6 * k, 1.0e-6 + 10e-6 * k) for k in range(train_pulses if run == "train" else 0)]
        write_table(os.path.join(folder, f"drag_{run}.txt"), ["time", "cmp", "hit"], [t, cmp, logic(t, edges)])


def test_disc_drag_bench_figures(tmp_path):
    write_drag_folder(str(tmp_path))
    figures = dict(measure.bench_disc_drag(str(tmp_path)))
    assert figures["drag_signed_fc"] == pytest.approx(0.0125, rel=0.01)
    assert figures["drag_fc"] == pytest.approx(0.0125, rel=0.01)


def test_disc_drag_bench_refuses_a_missing_train_and_a_missing_file(tmp_path):
    write_drag_folder(str(tmp_path), train_pulses=5)
    assert measure.main(["measure.py", "disc_drag", str(tmp_path)]) == 1
    write_drag_folder(str(tmp_path))
    os.remove(os.path.join(str(tmp_path), "drag_lone_high.txt"))
    assert measure.main(["measure.py", "disc_drag", str(tmp_path)]) == 1


def write_hits_folder(folder, extra=None):
    t = np.arange(0.0, 12e-6, 5e-9)
    for leak in measure.HITS_LEAKAGES:
        for charge in measure.HITS_CHARGES_FC:
            edges = [(0.3e-6, 0.3e-6 + 0.1e-6 * charge)]
            if extra == (leak, charge):
                edges.append((8e-6, 8.05e-6))
            write_table(os.path.join(folder, f"hits_{leak}_{charge}.txt"), ["time", "hit"], [t, logic(t, edges)])


def test_disc_hits_bench_counts_every_run(tmp_path):
    write_hits_folder(str(tmp_path))
    assert dict(measure.bench_disc_hits(str(tmp_path))) == {"hits_min": 1, "hits_max": 1}
    write_hits_folder(str(tmp_path), extra=("1n", 50))
    assert dict(measure.bench_disc_hits(str(tmp_path))) == {"hits_min": 1, "hits_max": 2}


def test_disc_hits_bench_refuses_a_missing_run(tmp_path):
    write_hits_folder(str(tmp_path))
    os.remove(os.path.join(str(tmp_path), "hits_0_30.txt"))
    assert measure.main(["measure.py", "disc_hits", str(tmp_path)]) == 1


def test_count_pulses_skips_a_running_pulse_only_when_asked():
    t = np.arange(0.0, 4e-6, 1e-9)
    hit = logic(t, [(0.0, 1e-6), (2e-6, 3e-6)])
    assert measure.count_pulses(hit, running=True) == 1
    with pytest.raises(measure.MeasureError):
        measure.count_pulses(hit)


def write_step_folder(folder, edges=None):
    """One HIT pulse for each step and one for each probe, unless edges
    gives a case its own."""
    t = np.arange(0.0, 45e-6, 20e-9)
    probe = measure.STEP_PROBE_T
    for case in measure.STEP_CASES:
        case_edges = (edges or {}).get(case, [(2.8e-6, 16e-6), (probe + 0.1e-6, probe + 0.8e-6)])
        write_table(os.path.join(folder, f"step_{case}.txt"), ["time", "hit"], [t, logic(t, case_edges)])


def test_disc_step_bench_known_answer(tmp_path):
    write_step_folder(str(tmp_path))
    figures = dict(measure.bench_disc_step(str(tmp_path)))
    assert figures["step_hits"] == 1
    assert figures["probe_hits"] == 1
    assert figures["step_hits_0u4_1n"] == 1
    assert figures["probe_hits_1u_2n"] == 1


CHATTER = [(2.8e-6, 30e-6), (30.2e-6, 30.3e-6), (30.5e-6, 30.6e-6), (42.1e-6, 42.8e-6)]
LOST_PROBE = [(2.8e-6, 44e-6)]


@pytest.mark.parametrize("case", ["0u4_1n", "1u_2n"])
def test_disc_step_bench_takes_the_worst_case_in_either_order(tmp_path, case):
    write_step_folder(str(tmp_path), edges={case: CHATTER})
    figures = dict(measure.bench_disc_step(str(tmp_path)))
    assert figures["step_hits"] == 3
    assert figures["probe_hits"] == 1
    write_step_folder(str(tmp_path), edges={case: LOST_PROBE})
    figures = dict(measure.bench_disc_step(str(tmp_path)))
    assert figures["step_hits"] == 1
    assert figures["probe_hits"] == 0


def test_disc_step_bench_counts_a_pulse_before_the_step(tmp_path):
    write_step_folder(str(tmp_path), edges={"1u_2n": [(1e-6, 1.2e-6), (2.8e-6, 16e-6), (42.1e-6, 42.8e-6)]})
    assert dict(measure.bench_disc_step(str(tmp_path)))["step_hits"] == 2


def test_disc_step_bench_refuses_a_missing_run(tmp_path):
    write_step_folder(str(tmp_path))
    os.remove(os.path.join(str(tmp_path), "step_0u4_1n.txt"))
    assert measure.main(["measure.py", "disc_step", str(tmp_path)]) == 1


def test_disc_step_bench_refuses_a_garbled_or_cut_run(tmp_path):
    write_step_folder(str(tmp_path))
    path = os.path.join(str(tmp_path), "step_1u_2n.txt")
    with open(path, "a") as handle:
        handle.write("4.5e-05 1.8x\n")
    assert measure.main(["measure.py", "disc_step", str(tmp_path)]) == 1
    t = np.arange(0.0, 43e-6, 20e-9)
    write_table(path, ["time", "hit"], [t, logic(t, [(2.8e-6, 16e-6), (42.1e-6, 42.8e-6)])])
    assert measure.main(["measure.py", "disc_step", str(tmp_path)]) == 1
    write_step_folder(str(tmp_path))
    t = np.arange(0.0, 45e-6, 20e-9)
    write_table(path, ["time", "out"], [t, np.full_like(t, 0.65)])
    assert measure.main(["measure.py", "disc_step", str(tmp_path)]) == 1


def write_pixel_startup(folder, settle=(50e-6, 120e-6, 180e-6), hit_edges=((5e-6, 9e-6),), hit_op=0.0):
    t = np.arange(0.0, 1e-3, 100e-9)
    levels = {"out": 0.65, "csaout": 0.9, "vbl": 0.66}
    columns = [t]
    for (name, level), stop in zip(levels.items(), settle):
        columns.append(np.where(t < stop, level + 0.05, level))
    columns.append(logic(t, hit_edges))
    write_table(os.path.join(folder, "pixel_startup.txt"), ["time", "out", "csaout", "vbl", "hit"], columns)
    write_table(os.path.join(folder, "pixel_startup_op.txt"), ["time", "out", "csaout", "vbl", "hit"],
                [[0.0], [0.65], [0.9], [0.66], [hit_op]])


@pytest.mark.parametrize("settle, latest", [((50e-6, 120e-6, 180e-6), 180e-6), ((50e-6, 220e-6, 180e-6), 220e-6)])
def test_pixel_startup_takes_the_latest_part(tmp_path, settle, latest):
    write_pixel_startup(str(tmp_path), settle=settle)
    figures = dict(measure.bench_pixel_startup(str(tmp_path)))
    assert figures["t_settle_us"] == pytest.approx(latest * 1e6, abs=0.2)
    assert figures["t_settle_hit_us"] == pytest.approx(9.0, abs=0.2)


def test_pixel_startup_counts_a_late_hit(tmp_path):
    write_pixel_startup(str(tmp_path), hit_edges=((300e-6, 301e-6),))
    assert dict(measure.bench_pixel_startup(str(tmp_path)))["t_settle_us"] == pytest.approx(301.0, abs=0.2)


def test_pixel_startup_refuses_hit_high_at_the_end_or_at_the_operating_point(tmp_path):
    write_pixel_startup(str(tmp_path), hit_edges=((900e-6, 2e-3),))
    assert measure.main(["measure.py", "pixel_startup", str(tmp_path)]) == 1
    write_pixel_startup(str(tmp_path), hit_op=1.8)
    assert measure.main(["measure.py", "pixel_startup", str(tmp_path)]) == 1


def test_pixel_power_known_answer_and_missing_file(tmp_path):
    t = np.arange(0.0, 20e-6, 20e-9)
    write_table(os.path.join(str(tmp_path), "pixel_power.txt"),
                ["time", "supply_current", "vdd", "digital_current", "vddd"],
                [t, np.full_like(t, 290e-6), np.full_like(t, 1.8), np.full_like(t, 2e-6), np.full_like(t, 1.8)])
    assert dict(measure.bench_pixel_power(str(tmp_path)))["total_uw"] == pytest.approx(292e-6 * 1.8 * 1e6)
    os.remove(os.path.join(str(tmp_path), "pixel_power.txt"))
    assert measure.main(["measure.py", "pixel_power", str(tmp_path)]) == 1
