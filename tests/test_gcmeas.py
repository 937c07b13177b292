"""Known-answer tests of the measurements"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import gcmeas  # noqa: E402

CASES = Path(__file__).resolve().parents[1] / "tests/cases"


def butterworth(freq, cutoff):
    s = 1j * freq / cutoff
    return np.abs(1 / (s * s + math.sqrt(2) * s + 1))


def test_f3db_butterworth():
    freq = np.logspace(3, 8, 251)
    assert gcmeas.f3db(freq, butterworth(freq, 2e6)) == pytest.approx(2e6, rel=2e-3)
    assert gcmeas.f3db(freq, 3.0 * butterworth(freq, 1e6)) == pytest.approx(1e6, rel=2e-3)


def test_f3db_first_order():
    freq = np.logspace(3, 8, 101)
    magnitude = np.abs(1 / (1 + 1j * freq / 4e6))
    assert gcmeas.f3db(freq, magnitude) == pytest.approx(4e6, rel=5e-3)


def test_f3db_garbled():
    freq = np.logspace(3, 5, 21)
    with pytest.raises(gcmeas.MeasureError):
        gcmeas.f3db(freq, np.ones_like(freq))
    with pytest.raises(gcmeas.MeasureError):
        gcmeas.f3db(freq[::-1], butterworth(freq, 1e4))
    magnitude = butterworth(freq, 1e4)
    magnitude[3] = np.nan
    with pytest.raises(gcmeas.MeasureError):
        gcmeas.f3db(freq, magnitude)


def sine(distortion_ratio, harmonic=3, periods=2, tone=1e5, start=1e-5):
    time = np.linspace(0, start + periods / tone + 1e-6, 20001)
    phase = 2 * math.pi * tone * time
    return time, 0.15 * np.sin(phase) + 0.15 * distortion_ratio * np.sin(harmonic * phase) + 0.02


def test_thd_known():
    time, value = sine(0.01)
    assert gcmeas.thd_db(time, value, 1e5, 1e-5, 2) == pytest.approx(-40.0, abs=0.1)
    time, value = sine(0.02, harmonic=2)
    assert gcmeas.thd_db(time, value, 1e5, 1e-5, 2) == pytest.approx(-33.98, abs=0.1)
    time, value = sine(0.0)
    assert gcmeas.thd_db(time, value, 1e5, 1e-5, 2) < -80


def test_thd_garbled():
    time, value = sine(0.01)
    with pytest.raises(gcmeas.MeasureError):
        gcmeas.thd_db(time, value, 1e5, 1e-5, 1.5)
    with pytest.raises(gcmeas.MeasureError):
        gcmeas.thd_db(time, value, 1e5, 1e-5, 5)
    with pytest.raises(gcmeas.MeasureError):
        gcmeas.thd_db(time, value[:-1], 1e5, 1e-5, 2)


def test_mean_over():
    time = np.linspace(0, 1e-5, 1001)
    value = 1e-3 + 2e-4 * np.sin(2 * math.pi * 1e5 * time)
    assert gcmeas.mean_over(time, value, 0, 1e-5) == pytest.approx(1e-3, rel=1e-4)
    assert gcmeas.mean_over(time, -value, 0, 1e-5) == pytest.approx(-1e-3, rel=1e-4)


def step(tau, final, t0=1e-6, stop=20e-6):
    time = np.linspace(0, stop, 40001)
    value = np.where(time < t0, 0.0, final * (1 - np.exp(-(time - t0) / tau)))
    return time, value


def test_settle_time_known():
    time, value = step(1e-6, 0.1)
    expected = 1e-6 + 1e-6 * math.log(100)
    assert gcmeas.settle_time(time, value, 0, 20e-6) == pytest.approx(expected, rel=1e-2)
    time, value = step(2e-6, -0.1)
    expected = 1e-6 + 2e-6 * math.log(100)
    assert gcmeas.settle_time(time, value, 0, 20e-6) == pytest.approx(expected, rel=1e-2)


def test_settle_time_unsettled():
    time, value = step(50e-6, 0.1)
    with pytest.raises(gcmeas.MeasureError):
        gcmeas.settle_time(time, value, 0, 20e-6)


def test_crossing_edges():
    time = np.linspace(0, 4e-6, 401)
    value = np.where((time > 1e-6) & (time < 3e-6), 1.2, 0.0)
    assert gcmeas.crossing(time, value, 0.6) == pytest.approx(1.005e-6, abs=1e-8)
    assert gcmeas.crossing(time, value, 0.6, rising=False) == pytest.approx(3.005e-6, abs=1e-8)
    with pytest.raises(gcmeas.MeasureError):
        gcmeas.crossing(time, value, 0.6, after=3.5e-6)


def test_integrated_noise_white():
    freq = np.logspace(3, 7, 81)
    density = np.full_like(freq, 10e-9)
    expected = 10e-9 * math.sqrt(1e7 - 1e3)
    assert gcmeas.integrated_noise(freq, density, 1e3, 1e7) == pytest.approx(expected, rel=1e-3)
    assert gcmeas.integrated_noise(freq, 2 * density, 1e3, 1e7) == pytest.approx(2 * expected, rel=1e-3)


def test_integrated_noise_pink():
    freq = np.logspace(3, 7, 161)
    density = 1e-6 / np.sqrt(freq)
    expected = 1e-6 * math.sqrt(math.log(1e4))
    assert gcmeas.integrated_noise(freq, density, 1e3, 1e7) == pytest.approx(expected, rel=1e-3)


def test_integrated_noise_garbled():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(gcmeas.MeasureError):
        gcmeas.integrated_noise(freq, np.ones_like(freq), 1e3, 1e7)
    with pytest.raises(gcmeas.MeasureError):
        gcmeas.integrated_noise(freq, -np.ones_like(freq), 1e3, 1e6)


def test_line_deviation_worst_either_order():
    codes = np.array([0, 9, 18, 27, 36, 45, 54, 63])
    line = 1.5 + 0.02 * codes
    assert gcmeas.line_deviation_pct(codes, line) == pytest.approx(0, abs=1e-9)
    first = line.copy()
    first[0] *= 1.06
    last = line.copy()
    last[-1] *= 1.06
    assert 3 < gcmeas.line_deviation_pct(codes, first) < 6
    assert 3 < gcmeas.line_deviation_pct(codes, last) < 6
    small_then_big = line.copy()
    small_then_big[2] *= 1.01
    small_then_big[5] *= 0.95
    big_then_small = line.copy()
    big_then_small[2] *= 0.95
    big_then_small[5] *= 1.01
    assert gcmeas.line_deviation_pct(codes, small_then_big) > 3
    assert gcmeas.line_deviation_pct(codes, big_then_small) > 3


def test_line_deviation_garbled():
    with pytest.raises(gcmeas.MeasureError):
        gcmeas.line_deviation_pct([1, 2], [1, 2])
    with pytest.raises(gcmeas.MeasureError):
        gcmeas.line_deviation_pct([1, 1, 2], [1, 2, 3])


def test_code_from_bits():
    assert gcmeas.code_from_bits([1.2, 0, 1.2, 1.2, 0, 0], 0.6) == 44
    assert gcmeas.code_from_bits([0, 0, 1.2, 1.2, 0, 1.2], 0.6) == 13
    with pytest.raises(gcmeas.MeasureError):
        gcmeas.code_from_bits([float("nan")], 0.6)


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("1 2\n3 4\n")
    assert gcmeas.read_table(good, 2).shape == (2, 2)
    bad = tmp_path / "bad.txt"
    bad.write_text("1 2\n3 x\n")
    with pytest.raises(gcmeas.MeasureError):
        gcmeas.read_table(bad, 2)
    with pytest.raises(gcmeas.MeasureError):
        gcmeas.read_table(tmp_path / "missing.txt", 2)


def test_read_table_with_names(tmp_path):
    named = tmp_path / "named.txt"
    named.write_text(" time vout\n 1.0e-9 2.0\n 2.0e-9 3.0\n")
    assert gcmeas.read_table(named, 2)[1, 1] == 3.0


def test_read_table_of_ngspice():
    # wrdata_rc.sp wrote it, an RC low-pass of 1 kOhm and 1 nF with wr_vecnames
    table = gcmeas.read_table(CASES / "wrdata_rc_named.txt", 2)
    assert table.shape == (81, 2)
    assert gcmeas.f3db(table[:, 0], table[:, 1]) == pytest.approx(1 / (2 * math.pi * 1e-6), rel=1e-3)


@pytest.mark.parametrize("name, columns, reason", [
    ("wrdata_no_singlescale.txt", 3, "holds 4 columns, expected 3"),
    ("wrdata_rc_named.txt", 3, "2 names on line 1"),
    ("nan_first_row.txt", 2, "line 1 holds a value that is not a number"),
    ("empty_table.txt", 2, "0 rows of data"),
    ("no_such_table.txt", 2, "No such file"),
])
def test_read_table_garbled(name, columns, reason):
    with pytest.raises(gcmeas.MeasureError, match=reason):
        gcmeas.read_table(CASES / name, columns)


def test_phase_margin_known():
    freq = np.logspace(2, 10, 801)
    s = 2j * math.pi * freq
    single = 1e6 * 2 * math.pi / s
    assert gcmeas.phase_margin_deg(freq, single) == pytest.approx(90, abs=0.5)
    wp = 2 * math.pi * 1e6
    two_pole = 1e3 / ((1 + s / (wp / 1e3)) * (1 + s / wp))
    assert gcmeas.phase_margin_deg(freq, two_pole) == pytest.approx(
        180 - math.degrees(math.atan(0.786e6 / 1e3)) - math.degrees(math.atan(0.786)), abs=1.5)
    assert gcmeas.phase_margin_deg(freq, -single) == pytest.approx(-90, abs=0.5)


def test_phase_margin_garbled():
    freq = np.logspace(2, 6, 41)
    with pytest.raises(gcmeas.MeasureError):
        gcmeas.phase_margin_deg(freq, np.full(freq.shape, 0.5 + 0j))
    with pytest.raises(gcmeas.MeasureError):
        gcmeas.phase_margin_deg(freq, np.full(freq.shape, 5 + 0j))


TONES = np.array([200e3, 1.8e6, 2.0e6, 2.2e6])


def biquad_magnitude(freq, cutoff, q=1 / math.sqrt(2), gain=1.0):
    x = np.asarray(freq) / cutoff
    return gain / np.sqrt((1 - x * x) ** 2 + (x / q) ** 2)


@pytest.mark.parametrize("cutoff", [1.0e6, 2.0e6, 2.1e6])
def test_biquad_f3db_butterworth(cutoff):
    print(f"biquad fit: Butterworth at {cutoff:g} Hz")
    fitted = gcmeas.biquad_f3db(TONES, biquad_magnitude(TONES, cutoff, gain=0.8))
    assert fitted == pytest.approx(cutoff, rel=1e-6)


def test_biquad_f3db_other_q():
    print("biquad fit: Q of 1 against a dense sweep")
    freq = np.logspace(4, 8, 8001)
    dense = gcmeas.f3db(freq, biquad_magnitude(freq, 2e6, q=1.0))
    assert gcmeas.biquad_f3db(TONES, biquad_magnitude(TONES, 2e6, q=1.0)) == pytest.approx(dense, rel=1e-4)


def test_biquad_f3db_garbled():
    print("biquad fit: too few tones, a zero and a high-pass")
    with pytest.raises(gcmeas.MeasureError):
        gcmeas.biquad_f3db(TONES[:2], [1.0, 0.7])
    with pytest.raises(gcmeas.MeasureError):
        gcmeas.biquad_f3db(TONES, [1.0, 0.0, 0.7, 0.6])
    with pytest.raises(gcmeas.MeasureError):
        gcmeas.biquad_f3db(TONES, 1 / biquad_magnitude(TONES, 2e6))


def test_tone_amplitudes_known():
    print("tone amplitudes: four tones of known size")
    time = np.linspace(0, 7.5e-6, 15001)
    sizes = [0.01, 0.02, 0.03, 0.04]
    value = 0.3 + sum(a * np.sin(2 * math.pi * f * time + 0.4) for a, f in zip(sizes, TONES))
    found = gcmeas.tone_amplitudes(time, value, TONES, 2.5e-6, 7.5e-6)
    assert found == pytest.approx(sizes, rel=1e-4)


def test_tone_amplitudes_partial_period():
    print("tone amplitudes: a window that cuts a period")
    time = np.linspace(0, 7.5e-6, 15001)
    with pytest.raises(gcmeas.MeasureError):
        gcmeas.tone_amplitudes(time, np.sin(2 * math.pi * 1.9e6 * time), [300e3], 2.5e-6, 7.5e-6)


def test_tone_envelope_step():
    print("tone envelope: a 2 MHz tone that grows from 20 to 50 mV at 5 us")
    time = np.linspace(0, 10e-6, 20001)
    size = np.where(time < 5e-6, 0.02, 0.05)
    ends, amplitudes = gcmeas.tone_envelope(time, size * np.sin(2 * math.pi * 2e6 * time), 2e6, 1e-6, 10e-6, 50e-9)
    assert amplitudes[ends <= 5e-6] == pytest.approx(0.02, rel=1e-3)
    assert amplitudes[ends >= 5.5e-6] == pytest.approx(0.05, rel=1e-3)
    assert gcmeas.settle_time(ends, amplitudes, 2e-6, ends[-1]) == pytest.approx(5.5e-6, abs=0.06e-6)


def test_tone_envelope_short():
    print("tone envelope: a window shorter than a period")
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(gcmeas.MeasureError):
        gcmeas.tone_envelope(time, np.sin(2 * math.pi * 2e6 * time), 2e6, 0.6e-6, 0.9e-6, 50e-9)
