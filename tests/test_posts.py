"""The bench post scripts on synthetic runs with known figures"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

NGSPICE = shutil.which("ngspice")

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"


def run_post(script, folder, vddd="1.2"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDDD=vddd)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script)], env=environment,
                            capture_output=True, text=True, check=False)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return result.returncode, figures


def butterworth(freq, cutoff):
    s = 1j * freq / cutoff
    return np.abs(1 / (s * s + math.sqrt(2) * s + 1))


DRIFT = {"cold_low": 2.2e6, "cold_high": 2.1e6, "hot_low": 1.8e6, "hot_high": 1.9e6}


def envelope_settled(start=14e-6, span=0.2e-6, step=0.015, final=0.05, period=0.5e-6):
    """End of the first one-period window whose mean size stays within 1% of final."""
    # the window mean of step * exp(-(t - start)/span) over [end - period, end]
    for end in np.arange(start + period, start + 10 * period, 1e-9):
        mean = step * span / period * (np.exp(-(end - period - start) / span) - np.exp(-(end - start) / span))
        if mean <= 0.01 * final:
            return end
    raise AssertionError("no settling found")


READY_US = (envelope_settled() - 0.5e-6) * 1e6


def write_lpf_run(folder, sign=1.0, shift=0.0, second=0.0, vdda=None, vref=None):
    """A synthetic lpf run; shift delays the calibration and lengthens the run as the deck does
    for a slow supply, and vdda and vref are functions of time (3.3 V and 1.2 V throughout by default)."""
    time = np.linspace(0, 34e-6 + shift, round((34e-6 + shift) / 0.5e-9) + 1)
    start = 14e-6 + shift
    size = 0.035 + np.where(time < start, 0.0, 0.015 * (1 - np.exp(-(time - start) / 0.2e-6)))
    test_tone = size * np.sin(2 * math.pi * 2e6 * time)
    phase = 2 * math.pi * 1e5 * (time - 22e-6 - shift)
    tone = 0.15 * np.sin(phase) + second * np.sin(2 * phase) + 0.0015 * np.sin(3 * phase) + 0.004
    vout = sign * np.where(time < 22e-6 + shift, test_tone, tone)
    done = np.where(time < start, 0.0, 1.2)
    ivdda = np.full_like(time, 0.8e-3)
    preset = np.where((time > 10e-6 + shift) & (time < 12e-6 + shift), 1.2, 0.0)
    residual = np.where(time < 12e-6 + shift, 0.5e-3, 0.3)
    supply = np.full_like(time, 3.3) if vdda is None else vdda(time)
    reference = np.full_like(time, 1.2) if vref is None else vref(time)
    np.savetxt(folder / "tran.txt", np.column_stack([time, vout, done, ivdda, preset, residual, supply, reference]))
    freq = np.logspace(3, 8, 201)
    np.savetxt(folder / "ac.txt", np.column_stack([freq, butterworth(freq, 2e6)]))
    freq = np.logspace(3, 7, 81)
    np.savetxt(folder / "noise.txt", np.column_stack([freq, np.full_like(freq, 50e-9)]))
    freq = np.logspace(5, 8, 121)
    for end, cutoff in DRIFT.items():
        np.savetxt(folder / f"drift_{end}.txt", np.column_stack([freq, butterworth(freq, cutoff)]))


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_lpf_post_known(tmp_path, sign):
    write_lpf_run(tmp_path, sign)
    code, figures = run_post("lpf_post.py", tmp_path)
    assert code == 0
    assert figures["f3db_mhz"] == pytest.approx(2.0, rel=3e-3)
    assert figures["thd_db"] == pytest.approx(-40.0, abs=0.2)
    assert figures["idd_ma"] == pytest.approx(0.8, rel=1e-3)
    assert figures["noise_uvrms"] == pytest.approx(50e-3 * math.sqrt(1e7 - 1e3), rel=2e-3)
    assert figures["t_done_us"] == pytest.approx(13.5, abs=0.01)
    assert figures["t_ready_us"] == pytest.approx(READY_US, abs=0.05)
    assert figures["t_ready_supplies_us"] == pytest.approx(READY_US, abs=0.05)
    assert figures["hd2_pct"] < 0.01
    assert figures["test_tone_gain"] == pytest.approx(1.0, rel=1e-3)
    assert figures["offset_mv"] == pytest.approx(4.0 * sign, abs=0.01)
    assert figures["preset_residual_mv"] == pytest.approx(0.5, rel=1e-3)
    assert figures["f3db_drift_min_mhz"] == pytest.approx(1.8, rel=3e-3)
    assert figures["f3db_drift_max_mhz"] == pytest.approx(2.2, rel=3e-3)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_lpf_post_second_harmonic(tmp_path, sign):
    write_lpf_run(tmp_path, sign, second=0.0045)
    code, figures = run_post("lpf_post.py", tmp_path)
    assert code == 0
    assert figures["hd2_pct"] == pytest.approx(3.0, abs=0.03)
    assert figures["thd_db"] == pytest.approx(20 * math.log10(math.sqrt(0.03**2 + 0.01**2)), abs=0.2)


SETTLED_LATE = envelope_settled(start=34e-6)


@pytest.mark.parametrize("vdda_in, vref_in", [(9.06e-6, 20e-6), (25e-6, 20e-6)])
def test_lpf_post_slow_supplies(tmp_path, vdda_in, vref_in):
    # VDDA rises linearly through 2.99 V at vdda_in, VREF exponentially through 1.0 V at vref_in
    slope = 2.99 / vdda_in
    tau = vref_in / math.log(6)
    write_lpf_run(tmp_path, shift=20e-6, vdda=lambda t: np.minimum(slope * t, 3.3),
                  vref=lambda t: 1.2 * (1 - np.exp(-t / tau)))
    code, figures = run_post("lpf_post.py", tmp_path)
    assert code == 0
    assert figures["t_done_us"] == pytest.approx(33.5, abs=0.01)
    assert figures["t_ready_us"] == pytest.approx((SETTLED_LATE - 0.5e-6) * 1e6, abs=0.05)
    assert figures["t_ready_supplies_us"] == pytest.approx((SETTLED_LATE - max(vdda_in, vref_in)) * 1e6, abs=0.05)
    assert figures["thd_db"] == pytest.approx(-40.0, abs=0.2)
    assert figures["offset_mv"] == pytest.approx(4.0, abs=0.01)


def test_lpf_post_supply_out_of_range(tmp_path):
    write_lpf_run(tmp_path, vdda=lambda t: np.full_like(t, 2.9))
    assert run_post("lpf_post.py", tmp_path)[0] == 1
    write_lpf_run(tmp_path, vref=lambda t: np.where(t < 10e-6, 1.2, 0.9))
    assert run_post("lpf_post.py", tmp_path)[0] == 1


def test_lpf_post_without_supply_columns(tmp_path):
    write_lpf_run(tmp_path)
    tran = np.loadtxt(tmp_path / "tran.txt")
    np.savetxt(tmp_path / "tran.txt", tran[:, :6])
    assert run_post("lpf_post.py", tmp_path)[0] == 1


def test_lpf_post_drift_worst_either_order(tmp_path):
    write_lpf_run(tmp_path)
    freq = np.logspace(5, 8, 121)
    np.savetxt(tmp_path / "drift_cold_low.txt", np.column_stack([freq, butterworth(freq, 1.7e6)]))
    np.savetxt(tmp_path / "drift_hot_high.txt", np.column_stack([freq, butterworth(freq, 2.3e6)]))
    figures = run_post("lpf_post.py", tmp_path)[1]
    assert figures["f3db_drift_min_mhz"] == pytest.approx(1.7, rel=3e-3)
    assert figures["f3db_drift_max_mhz"] == pytest.approx(2.3, rel=3e-3)


def test_lpf_post_missing_and_garbled(tmp_path):
    write_lpf_run(tmp_path)
    (tmp_path / "noise.txt").unlink()
    assert run_post("lpf_post.py", tmp_path)[0] == 1
    shutil.copy(CASES / "garbled_table.txt", tmp_path / "noise.txt")
    assert run_post("lpf_post.py", tmp_path)[0] == 1


def test_lpf_post_never_done(tmp_path):
    write_lpf_run(tmp_path)
    tran = np.loadtxt(tmp_path / "tran.txt")
    tran[:, 2] = 0.0
    np.savetxt(tmp_path / "tran.txt", tran)
    assert run_post("lpf_post.py", tmp_path)[0] == 1


def write_loop(folder, name, crossover, extra_pole):
    freq = np.logspace(3, 9, 241)
    s = 2j * math.pi * freq
    gain = (2 * math.pi * crossover / s) / (1 + s / (2 * math.pi * extra_pole))
    np.savetxt(folder / f"loop_{name}.txt", np.column_stack([freq, gain.real, gain.imag]))


CMFB_LOOPS = [f"{loop}_{code}" for loop in ("x", "y", "m0", "m1", "m2") for code in (0, 32, 63)]


def write_cmfb(folder, worst=None, crossover=1e6):
    for loop in CMFB_LOOPS:
        write_loop(folder, loop, crossover, crossover if loop == worst else 100e6)


@pytest.mark.parametrize("worst, figure", [("x_0", "pm_x_deg"), ("y_63", "pm_y_deg"), ("m0_32", "pm_m_deg"),
                                           ("m1_63", "pm_m_deg"), ("m2_0", "pm_preset_deg"),
                                           ("m2_63", "pm_preset_deg")])
def test_cmfb_post_picks_worst(tmp_path, worst, figure):
    write_cmfb(tmp_path, worst)
    code, figures = run_post("cmfb_post.py", tmp_path)
    assert code == 0
    assert figures["phase_margin_deg"] == pytest.approx(180 - 90 - math.degrees(math.atan(0.786)), abs=1.5)
    assert figures[figure] == figures["phase_margin_deg"]
    assert min(value for name, value in figures.items() if name not in (figure, "phase_margin_deg")) > 85


def test_cmfb_post_positive_feedback(tmp_path):
    write_cmfb(tmp_path)
    freq, real, imag = np.loadtxt(tmp_path / "loop_m2_32.txt", unpack=True)
    np.savetxt(tmp_path / "loop_m2_32.txt", np.column_stack([freq, -real, -imag]))
    code, figures = run_post("cmfb_post.py", tmp_path)
    assert code == 0
    assert figures["pm_preset_deg"] == pytest.approx(-90, abs=1)
    assert figures["phase_margin_deg"] == figures["pm_preset_deg"]


def test_cmfb_post_garbled(tmp_path):
    write_cmfb(tmp_path)
    (tmp_path / "loop_m2_63.txt").unlink()
    assert run_post("cmfb_post.py", tmp_path)[0] == 1
    shutil.copy(CASES / "nan_loop.txt", tmp_path / "loop_m2_63.txt")
    assert run_post("cmfb_post.py", tmp_path)[0] == 1


def write_tuning(folder, bend_code=None):
    freq = np.logspace(5, 8, 121)
    for code in (0, 9, 18, 27, 36, 45, 54, 63):
        cutoff = 1e6 + 0.04e6 * code
        if code == bend_code:
            cutoff *= 1.08
        np.savetxt(folder / f"ac_{code}", np.column_stack([freq, butterworth(freq, cutoff)]))


def test_tuning_post_known(tmp_path):
    write_tuning(tmp_path)
    code, figures = run_post("tuning_post.py", tmp_path)
    assert code == 0
    assert figures["linearity_pct"] < 0.3
    assert figures["f3db_code63_mhz"] == pytest.approx(3.52, rel=3e-3)
    write_tuning(tmp_path, bend_code=36)
    assert run_post("tuning_post.py", tmp_path)[1]["linearity_pct"] > 5


def test_tuning_post_missing(tmp_path):
    write_tuning(tmp_path)
    (tmp_path / "ac_45").unlink()
    assert run_post("tuning_post.py", tmp_path)[0] == 1


ADC_TONES = (200e3, 1.8e6, 2.0e6, 2.2e6)


def write_adcload_run(folder, sampler_cutoff, equivalent_cutoff):
    time = np.linspace(0, 7.5e-6, 7501)
    vout = sum(0.005 * butterworth(np.array([f]), sampler_cutoff)[0] * np.sin(2 * math.pi * f * time)
               for f in ADC_TONES)
    np.savetxt(folder / "tran.txt", np.column_stack([time, vout]))
    freq = np.linspace(0.2e6, 2.4e6, 12)
    np.savetxt(folder / "ac.txt", np.column_stack([freq, butterworth(freq, equivalent_cutoff)]))


@pytest.mark.parametrize("sampler, equivalent", [(1.98e6, 2.0e6), (2.0e6, 1.98e6)])
def test_adcload_post_known(tmp_path, sampler, equivalent):
    write_adcload_run(tmp_path, sampler, equivalent)
    code, figures = run_post("adcload_post.py", tmp_path)
    assert code == 0
    assert figures["f3db_sampler_mhz"] == pytest.approx(sampler / 1e6, rel=1e-4)
    assert figures["f3db_equivalent_mhz"] == pytest.approx(equivalent / 1e6, rel=1e-4)
    assert figures["f3db_shift_pct"] == pytest.approx(100 * (sampler / equivalent - 1), abs=0.01)


def test_adcload_post_missing_and_garbled(tmp_path):
    write_adcload_run(tmp_path, 2e6, 2e6)
    (tmp_path / "ac.txt").unlink()
    assert run_post("adcload_post.py", tmp_path)[0] == 1
    shutil.copy(CASES / "garbled_table.txt", tmp_path / "ac.txt")
    assert run_post("adcload_post.py", tmp_path)[0] == 1
    freq = np.logspace(5, 7, 50)
    np.savetxt(tmp_path / "ac.txt", np.column_stack([freq, butterworth(freq, 2e6)]))
    assert run_post("adcload_post.py", tmp_path)[0] == 1


def ready_ramp_figures(tmp_path, rdyd_points):
    """The ready deck's slow-ramp measures run on a VDDA ramp of 0.1 V/us from 50 us and a
    made-up RDYD, printed as the deck prints them."""
    deck = (ROOT / "benches/ready.sp").read_text()
    start = deck.index("* VDDA at the ready edges on the slow ramp")
    block = deck[start:deck.index(".endc", start)]
    (tmp_path / "ramp.sp").write_text(f"""ready ramp measures on made-up waveforms
.csparam half_d = 0.6
VDDA vdda 0 pwl(0 0 4u 0 5u 3.3 46u 3.3 47u 0 50u 0 83u 3.3 84u 3.3 99u 1.8)
VRDYD rdyd 0 pwl({rdyd_points})
RVDDA vdda 0 1k
RRDYD rdyd 0 1k
.control
set num_threads=1
tran 10n 100u 0 10n
let missing = 1e30
{block}.endc
.end
""")
    result = subprocess.run([NGSPICE, "-b", "ramp.sp"], cwd=tmp_path, capture_output=True, text=True, check=False)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value and name.strip() in ("vdda_ready_v", "vdda_drop_v"):
            figures[name.strip()] = float(value)
    return figures


@pytest.mark.skipif(NGSPICE is None, reason="ngspice is not installed")
def test_ready_ramp_levels(tmp_path):
    # ready at 5.5 us and lost at 36 us in the first part, then up at 78 us (2.8 V) and down at 94 us (2.3 V)
    points = "0 0 5.5u 0 5.51u 1.2 36u 1.2 36.01u 0 78u 0 78.01u 1.2 94u 1.2 94.01u 0"
    figures = ready_ramp_figures(tmp_path, points)
    assert figures["vdda_ready_v"] == pytest.approx(2.8, abs=0.01)
    assert figures["vdda_drop_v"] == pytest.approx(2.3, abs=0.01)


@pytest.mark.skipif(NGSPICE is None, reason="ngspice is not installed")
def test_ready_ramp_never_ready(tmp_path):
    figures = ready_ramp_figures(tmp_path, "0 0 5.5u 0 5.51u 1.2 36u 1.2 36.01u 0")
    assert figures == {}
