"""Figures of the lpf bench from the files its deck wrote"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import gcmeas  # noqa: E402

EN_RISE = 0.5e-6
RUN_END = 34e-6
TONE_START = 22e-6
THD_START = 24e-6
VDDA_IN_RANGE = 2.99
VREF_IN_RANGE = 1.0
TONE_HZ = 100e3
TEST_TONE_HZ = 2e6
ENVELOPE_STEP = 25e-9
VDDD_DEFAULT = 1.2
DRIFT_ENDS = ("cold_low", "cold_high", "hot_low", "hot_high")


def entered(time, value, level, before):
    """Last time the value rose through level before the given time, or the first sample if it never fell below."""
    inside = value >= level
    last = np.searchsorted(time, before, side="right") - 1
    if last < 0 or not inside[last]:
        raise gcmeas.MeasureError(f"the supply is below {level:g} V at {before * 1e6:.2f} us")
    outside = np.nonzero(~inside[: last + 1])[0]
    if outside.size == 0:
        return float(time[0])
    k = outside[-1] + 1
    return float(time[k - 1] + (level - value[k - 1]) * (time[k] - time[k - 1]) / (value[k] - value[k - 1]))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddd = float(os.environ.get("SIGNOFF_VDDD", VDDD_DEFAULT))

    # read the transient
    tran = gcmeas.read_table(folder / "tran.txt", 8)
    time, vout, done, ivdda, preset, residual, vdda, vref = tran[:, :8].T
    print(f"progress: transient of {time.size} points to {time[-1] * 1e6:.1f} us", file=sys.stderr)

    # the deck lengthens its run by the time it delays the tones for a slow supply
    shift = round((time[-1] - RUN_END) * 1e9) * 1e-9
    if shift < 0:
        raise gcmeas.MeasureError(f"the transient ends at {time[-1] * 1e6:.2f} us, before {RUN_END * 1e6:g} us")
    if shift > 0:
        print(f"progress: tones delayed by {shift * 1e6:.2f} us", file=sys.stderr)

    # calibration time, to the 2 MHz test tone's size settled after done
    t_done = gcmeas.crossing(time, done, vddd / 2, after=EN_RISE)
    ends, sizes = gcmeas.tone_envelope(time, vout, TEST_TONE_HZ, EN_RISE, TONE_START + shift, ENVELOPE_STEP)
    t_settled = gcmeas.settle_time(ends, sizes, t_done, ends[-1])
    print(f"t_done_us = {(t_done - EN_RISE) * 1e6:.4f}")
    print(f"t_ready_us = {(t_settled - EN_RISE) * 1e6:.4f}")

    # the same from the last of EN, VDDA and VREF to enter its operating range
    # VDDA is taken at 10 mV below 3.0 V, so that a supply set to exactly 3.0 V counts as inside.
    t_vdda = entered(time, vdda, VDDA_IN_RANGE, t_settled)
    t_vref = entered(time, vref, VREF_IN_RANGE, t_settled)
    t_supplies = max(EN_RISE, t_vdda, t_vref)
    print(f"progress: VDDA in range at {t_vdda * 1e6:.3f} us, VREF at {t_vref * 1e6:.3f} us", file=sys.stderr)
    print(f"t_ready_supplies_us = {(t_settled - t_supplies) * 1e6:.4f}")
    print(f"test_tone_gain = {sizes[-1] / 0.05:.5f}")

    # preset residual at the end of the last trial's preset
    t_last_preset = None
    after = EN_RISE
    while True:
        try:
            t_last_preset = gcmeas.crossing(time, preset, vddd / 2, rising=False, after=after)
        except gcmeas.MeasureError:
            break
        after = t_last_preset + 10e-9
    if t_last_preset is None:
        raise gcmeas.MeasureError("the preset never ended")
    print(f"preset_residual_mv = {abs(float(residual[time <= t_last_preset][-1])) * 1e3:.4f}")

    # tone
    thd_start = THD_START + shift
    thd = gcmeas.thd_db(time, vout, TONE_HZ, thd_start, 1)
    print(f"thd_db = {thd:.3f}")
    fundamental, second = gcmeas.tone_amplitudes(time, vout, (TONE_HZ, 2 * TONE_HZ), thd_start, thd_start + 1 / TONE_HZ)
    if fundamental <= 0:
        raise gcmeas.MeasureError("no tone in the waveform")
    print(f"hd2_pct = {100 * second / fundamental:.5f}")
    offset = gcmeas.mean_over(time, vout, thd_start, thd_start + 1 / TONE_HZ)
    print(f"offset_mv = {offset * 1e3:.3f}")
    idd = gcmeas.mean_over(time, ivdda, thd_start, thd_start + 1 / TONE_HZ)
    print(f"idd_ma = {idd * 1e3:.4f}")

    # AC and noise at the found code
    ac = gcmeas.read_table(folder / "ac.txt", 2)
    print(f"f3db_mhz = {gcmeas.f3db(ac[:, 0], ac[:, 1]) / 1e6:.5f}")
    noise = gcmeas.read_table(folder / "noise.txt", 2)
    print(f"noise_uvrms = {gcmeas.integrated_noise(noise[:, 0], noise[:, 1], 1e3, 10e6) * 1e6:.3f}")

    # the found code at the far ends of temperature and supply
    drift = []
    for end in DRIFT_ENDS:
        ac = gcmeas.read_table(folder / f"drift_{end}.txt", 2)
        drift.append(gcmeas.f3db(ac[:, 0], ac[:, 1]) / 1e6)
        print(f"f3db_{end}_mhz = {drift[-1]:.5f}")
    print(f"f3db_drift_min_mhz = {min(drift):.5f}")
    print(f"f3db_drift_max_mhz = {max(drift):.5f}")


if __name__ == "__main__":
    gcmeas.run_post(main)
