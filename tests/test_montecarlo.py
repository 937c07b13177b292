"""The mismatch yield table on made-up run folders with known figures"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import gcmeas  # noqa: E402
import montecarlo_table  # noqa: E402

FIGURES = ("code", "f3db_mhz", "thd_db", "hd2_pct", "offset_mv", "noise_uvrms",
           "f3db_drift_min_mhz", "f3db_drift_max_mhz")


def write_sample(folder, number, values, post=True):
    run = folder / f"tt_sample_{number}"
    run.mkdir(parents=True)
    (run / "run.log").write_text(f"Doing analysis at TEMP = 27\ncode = {values['code']:g}\n")
    if post:
        lines = [f"{name} = {values[name]:g}" for name in FIGURES if name != "code"]
        (run / "post.log").write_text("progress: transient\n" + "\n".join(lines) + "\n")
    return run


def sample(code=24, f3db=2.0, thd=-45.0, hd2=0.5, offset=10.0, noise=280.0, low=1.95, high=2.05):
    return dict(zip(FIGURES, (code, f3db, thd, hd2, offset, noise, low, high)))


def summary_row(text, heading):
    lines = text.splitlines()
    start = lines.index(f"   * - {heading}", lines.index("   * - Figure"))
    return [line.split("- ", 1)[1] for line in lines[start + 1:start + 5]]


def test_statistics_known(tmp_path):
    print("montecarlo: two samples with known mean and sigma")
    write_sample(tmp_path, 1, sample(f3db=1.98, noise=290))
    write_sample(tmp_path, 2, sample(f3db=2.02, noise=310))
    text = montecarlo_table.table(tmp_path, "test")
    mean, sigma, worst, _ = summary_row(text, "f3dB (MHz)")
    assert float(mean) == pytest.approx(2.0, abs=1e-4)
    assert float(sigma) == pytest.approx(0.02 * 2 ** 0.5, abs=1e-4)
    assert "1 have noise at or below 300 uVrms" in text
    assert "2 of 2 samples gave every figure" in text


@pytest.mark.parametrize("order", [(-45.0, -35.0), (-35.0, -45.0)])
def test_worst_both_orders(tmp_path, order):
    print(f"montecarlo: THD worst with samples in the order {order}")
    write_sample(tmp_path, 1, sample(thd=order[0], offset=-30.0 if order[0] > order[1] else 5.0))
    write_sample(tmp_path, 2, sample(thd=order[1], offset=-30.0 if order[1] > order[0] else 5.0))
    text = montecarlo_table.table(tmp_path, "test")
    assert float(summary_row(text, "THD (dB)")[2]) == -35.0
    assert float(summary_row(text, "Offset (mV)")[2]) == -30.0
    assert "1 have THD at or below -40 dB" in text


def test_failed_sample_listed(tmp_path):
    print("montecarlo: a sample without its post figures is listed as failed")
    write_sample(tmp_path, 1, sample())
    run = write_sample(tmp_path, 2, sample(), post=False)
    (run / "run.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
    text = montecarlo_table.table(tmp_path, "test")
    assert "1 of 2 samples gave every figure" in text
    assert "- sample 2: doAnalyses: TRAN:  Timestep too small" in text


def test_garbled_figure_fails(tmp_path):
    print("montecarlo: an unreadable figure must fail")
    run = write_sample(tmp_path, 1, sample())
    (run / "post.log").write_text("thd_db = -4O.1\n")
    with pytest.raises(gcmeas.MeasureError):
        montecarlo_table.table(tmp_path, "test")


def test_no_samples_fails(tmp_path):
    print("montecarlo: a folder without samples must fail")
    with pytest.raises(gcmeas.MeasureError):
        montecarlo_table.table(tmp_path, "test")
