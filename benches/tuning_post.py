"""Linearity of f3dB against code from the tuning bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import gcmeas  # noqa: E402

CODES = (0, 9, 18, 27, 36, 45, 54, 63)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    frequencies = []
    for code in CODES:
        ac = gcmeas.read_table(folder / f"ac_{code}", 2)
        frequency = gcmeas.f3db(ac[:, 0], ac[:, 1])
        frequencies.append(frequency)
        print(f"f3db_code{code}_mhz = {frequency / 1e6:.5f}")
    print(f"linearity_pct = {gcmeas.line_deviation_pct(CODES, frequencies):.4f}")


if __name__ == "__main__":
    gcmeas.run_post(main)
