"""Fits and comparison of the gc_lpf model bench on synthetic inputs with known answers"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

sys.path.insert(0, str(ROOT / "model"))

import gcfit  # noqa: E402
import model_bench  # noqa: E402
from gcfit import MeasureError  # noqa: E402


def butterworth(freq, cutoff):
    s = 1j * freq / cutoff
    return np.abs(1 / (s * s + math.sqrt(2) * s + 1))


def write_case(name, columns):
    CASES.mkdir(exist_ok=True)
    path = CASES / name
    np.savetxt(path, np.column_stack(columns), header="written by tests/test_model.py")
    print(f"case: wrote {path.relative_to(ROOT)}")
    return path


# transconductor

def test_kt_proportional_is_flat():
    ix = np.linspace(4e-6, 12e-6, 9)
    path = write_case("model_gm_table.txt", [ix, 7.5 * ix])
    table = np.loadtxt(path)
    assert gcfit.local_kt(table[:, 0], table[:, 1], 7e-6) == pytest.approx(7.5, rel=1e-9)
    assert gcfit.kt_spread(table[:, 0], table[:, 1], (4e-6, 12e-6)) == pytest.approx(0, abs=1e-12)


def test_kt_with_offset_is_local():
    ix = np.linspace(2e-6, 14e-6, 13)
    gm = 7.0 * ix + 6e-6
    assert gcfit.local_kt(ix, gm, 6e-6) == pytest.approx(8.0, rel=1e-6)
    assert gcfit.local_kt(ix, gm, 12e-6) == pytest.approx(7.5, rel=1e-6)
    # the spread is the same whichever end is named first
    assert gcfit.kt_spread(ix, gm, (6e-6, 12e-6)) == pytest.approx(1 / 16, rel=1e-6)
    assert gcfit.kt_spread(ix, gm, (12e-6, 6e-6)) == pytest.approx(1 / 16, rel=1e-6)


@pytest.mark.parametrize("gm", [
    [40e-6, float("nan"), 60e-6],
    [40e-6, -50e-6, 60e-6],
    [40e-6, 50e-6],
])
def test_kt_garbled(gm):
    with pytest.raises(MeasureError):
        gcfit.local_kt([4e-6, 6e-6, 8e-6], gm, 5e-6)


def test_kt_outside_sweep():
    with pytest.raises(MeasureError):
        gcfit.local_kt([4e-6, 6e-6, 8e-6], [30e-6, 45e-6, 60e-6], 9e-6)


def test_excess_phase_known():
    freq = np.logspace(3, 7, 81)
    pole = 2e6 / math.tan(math.radians(2.5))
    gm = 50e-6 / (1 + 1j * freq / pole)
    path = write_case("model_gm_phase.txt", [freq, gm.real, gm.imag])
    table = np.loadtxt(path)
    phase = gcfit.excess_phase_deg(table[:, 0], table[:, 1] + 1j * table[:, 2])
    assert phase == pytest.approx(2.5, abs=0.02)
    # a lead must come out negative, not as its magnitude
    assert gcfit.excess_phase_deg(freq, np.conj(gm)) == pytest.approx(-2.5, abs=0.02)


# DAC

def test_dac_step_known():
    codes = np.arange(64)
    path = write_case("model_dac.txt", [codes, 4.8e-6 + 114.3e-9 * codes])
    table = np.loadtxt(path)
    base, step = gcfit.fit_dac(table[:, 0], table[:, 1])
    assert base == pytest.approx(4.8e-6, rel=1e-9)
    assert step == pytest.approx(114.3e-9, rel=1e-9)


def test_dac_falling_fails():
    codes = np.arange(64)
    with pytest.raises(MeasureError):
        gcfit.fit_dac(codes, 12e-6 - 114.3e-9 * codes)


# capacitance

def test_capacitance_known():
    freq = np.logspace(5, 7, 41)
    admittance = 1e-6 + 2j * math.pi * freq * 12e-12
    assert gcfit.capacitance(freq, admittance) == pytest.approx(12e-12, rel=1e-9)
    with pytest.raises(MeasureError):
        gcfit.capacitance(freq, np.conj(admittance))


def test_node_parts_of_the_biquad():
    parts = model_bench.node_parts()
    assert parts["x"]["cmim"] == ("87u", "87u")
    assert parts["y"]["cmim"] == ("57u", "57u")
    assert parts["x"]["fixed"] == pytest.approx(40e-15)
    assert parts["y"]["fixed"] == pytest.approx(40e-15)


def test_node_parts_missing_file():
    with pytest.raises(MeasureError):
        model_bench.node_parts(CASES / "model_no_such_biquad.spice")


def test_node_parts_two_arrays_on_a_node():
    with pytest.raises(MeasureError, match="second cap_cmim on node XP"):
        model_bench.node_parts(CASES / "two_cmim.spice")


# comparison

def test_f3db_known():
    freq = np.logspace(5, 8, 121)
    path = write_case("model_ac.txt", [freq, butterworth(freq, 2.2e6)])
    table = gcfit.read_table(path, 2)
    assert gcfit.f3db(table[:, 0], table[:, 1]) == pytest.approx(2.2e6, rel=2e-3)


def test_error_both_orders():
    assert gcfit.error_pct(2.0e6, 2.1e6) == pytest.approx(100 * (1 - 2.0 / 2.1), rel=1e-9)
    assert gcfit.error_pct(2.1e6, 2.0e6) == pytest.approx(5.0, rel=1e-9)


@pytest.mark.parametrize("values", [(0.0, 2e6), (2e6, float("nan")), (-2e6, 2e6)])
def test_error_garbled(values):
    with pytest.raises(MeasureError):
        gcfit.error_pct(*values)


def test_f3db_no_crossing():
    freq = np.logspace(5, 6, 41)
    path = write_case("model_ac_flat.txt", [freq, np.ones_like(freq)])
    table = gcfit.read_table(path, 2)
    with pytest.raises(MeasureError):
        gcfit.f3db(table[:, 0], table[:, 1])


def test_nan_table_fails():
    freq = np.logspace(5, 8, 11)
    magnitude = butterworth(freq, 2e6)
    magnitude[4] = float("nan")
    path = write_case("model_ac_nan.txt", [freq, magnitude])
    with pytest.raises(MeasureError):
        gcfit.read_table(path, 2)


def test_missing_table_fails():
    with pytest.raises(MeasureError):
        gcfit.read_table(CASES / "model_no_such_table.txt", 2)


def test_ideal_line_garbled(tmp_path):
    log = tmp_path / "model.log"
    log.write_text("ideal: 1.0 nan 2.2e6\n", encoding="ascii")
    with pytest.raises(MeasureError):
        model_bench.read_ideal(log)
    log.write_text("ideal: 1.0 0.70 2.2e6\n", encoding="ascii")
    assert model_bench.read_ideal(log) == pytest.approx([1.0, 0.70, 2.2e6])


def test_bench_outside_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model/model_bench.py")], env=environment,
                            cwd=tmp_path, capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert "f3db_error_pct" not in result.stdout


def test_gm_line_known():
    ix = np.linspace(2e-6, 14e-6, 13)
    gm = 7.0 * ix + 6e-6
    kt, gm0, residual = gcfit.fit_gm_line(ix, gm, (4.8e-6, 12e-6))
    assert kt == pytest.approx(7.0, rel=1e-9)
    assert gm0 == pytest.approx(6e-6, rel=1e-6)
    assert residual < 1e-9
    # the span may be given either way round
    assert gcfit.fit_gm_line(ix, gm, (12e-6, 4.8e-6))[:2] == pytest.approx((kt, gm0), rel=1e-9)


def test_gm_line_falling_fails():
    ix = np.linspace(2e-6, 14e-6, 13)
    with pytest.raises(MeasureError):
        gcfit.fit_gm_line(ix, 100e-6 - 2.0 * ix, (4.8e-6, 12e-6))


def test_gm_line_too_few_points():
    with pytest.raises(MeasureError):
        gcfit.fit_gm_line([2e-6, 8e-6, 14e-6], [14e-6, 56e-6, 98e-6], (4.8e-6, 12e-6))
