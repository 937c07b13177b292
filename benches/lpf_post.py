"""Figures of the lpf bench from the files its deck wrote"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import gcmeas  # noqa: E402

EN_RISE = 0.5e-6
TONE_START = 22e-6
THD_START = 24e-6
TONE_HZ = 100e3
TEST_TONE_HZ = 2e6
ENVELOPE_STEP = 25e-9
VDDD_DEFAULT = 1.2
DRIFT_ENDS = ("cold_low", "cold_high", "hot_low", "hot_high")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddd = float(os.environ.get("SIGNOFF_VDDD", VDDD_DEFAULT))

    # read the transient
    tran = gcmeas.read_table(folder / "tran.txt", 6)
    time, vout, done, ivdda, preset, residual = tran[:, :6].T
    print(f"progress: transient of {time.size} points to {time[-1] * 1e6:.1f} us", file=sys.stderr)

    # calibration time, to the 2 MHz test tone's size settled after done
    t_done = gcmeas.crossing(time, done, vddd / 2, after=EN_RISE)
    ends, sizes = gcmeas.tone_envelope(time, vout, TEST_TONE_HZ, EN_RISE, TONE_START, ENVELOPE_STEP)
    t_settled = gcmeas.settle_time(ends, sizes, t_done, ends[-1])
    print(f"t_done_us = {(t_done - EN_RISE) * 1e6:.4f}")
    print(f"t_ready_us = {(t_settled - EN_RISE) * 1e6:.4f}")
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
    thd = gcmeas.thd_db(time, vout, TONE_HZ, THD_START, 1)
    print(f"thd_db = {thd:.3f}")
    offset = gcmeas.mean_over(time, vout, THD_START, THD_START + 1 / TONE_HZ)
    print(f"offset_mv = {offset * 1e3:.3f}")
    idd = gcmeas.mean_over(time, ivdda, THD_START, THD_START + 1 / TONE_HZ)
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
