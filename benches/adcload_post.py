"""Figures of the adcload bench: f3dB with the sampler against its equivalent load"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import gcmeas  # noqa: E402

TONES_HZ = (200e3, 1.8e6, 2.0e6, 2.2e6)
WINDOW = (2.5e-6, 7.5e-6)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # tones through the sampler
    tran = gcmeas.read_table(folder / "tran.txt", 2)
    print(f"progress: transient of {tran.shape[0]} points", file=sys.stderr)
    amplitudes = gcmeas.tone_amplitudes(tran[:, 0], tran[:, 1], TONES_HZ, *WINDOW)
    sampler = gcmeas.biquad_f3db(TONES_HZ, amplitudes) / 1e6

    # the same tones from the AC run with the equivalent load
    ac = gcmeas.read_table(folder / "ac.txt", 2)
    magnitudes = []
    for tone in TONES_HZ:
        match = abs(ac[:, 0] - tone) < 1e-6 * tone
        if match.sum() != 1:
            raise gcmeas.MeasureError(f"the AC run has no point at {tone:g} Hz")
        magnitudes.append(float(ac[match, 1][0]))
    equivalent = gcmeas.biquad_f3db(TONES_HZ, magnitudes) / 1e6

    print(f"f3db_sampler_mhz = {sampler:.5f}")
    print(f"f3db_equivalent_mhz = {equivalent:.5f}")
    print(f"f3db_shift_pct = {100 * (sampler / equivalent - 1):.4f}")


if __name__ == "__main__":
    gcmeas.run_post(main)
