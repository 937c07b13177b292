"""The finger merge of the extracted core, on small netlists with known answers"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from merge_fingers import MergeError, merge, number  # noqa: E402

CASES = ROOT / "tests" / "cases"


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("XF"):
            params = dict(word.split("=") for word in words[6:])
            values = {k: (number(v) if k != "pre_layout" else v) for k, v in params.items()}
            found[(words[0], *words[1:6])] = values
    return found


def test_numbers():
    assert number("3.25u") == pytest.approx(3.25e-6)
    assert number("0.41171n") == pytest.approx(4.1171e-10)
    assert number("1e-6") == pytest.approx(1e-6)
    assert number("2meg") == pytest.approx(2e6)
    with pytest.raises(MergeError):
        number("3.2x")


def test_fingers_add_up_by_net():
    lines = (CASES / "fingers.spice").read_text().splitlines()
    out, (found, merged, dropped) = merge(lines)
    assert (found, merged, dropped) == (5, 2, 1)
    got = devices(out)
    three = [v for v in got.values() if v["ng"] == 3][0]
    # the swapped finger's drain side (3p, 8u) lies on net B, its source side (5p, 12u) on A
    assert three["w"] == pytest.approx(6e-6)
    assert three["ng"] == 3
    assert three["ad"] == pytest.approx(1e-12 + 5e-12 + 1e-12)
    assert three["as"] == pytest.approx(2e-12 + 3e-12 + 2e-12)
    assert three["pd"] == pytest.approx(4e-6 + 12e-6 + 4e-6)
    assert three["ps"] == pytest.approx(6e-6 + 8e-6 + 6e-6)
    assert three["l"] == pytest.approx(1e-6)
    single = [v for k, v in got.items() if v["l"] == pytest.approx(0.5e-6)]
    assert len(single) == 1 and single[0]["ng"] == 1 and single[0]["w"] == pytest.approx(2e-6)
    assert "Cw0 A B 1.5e-16" in out and "Cw1 G VSS 2e-15" in out
    assert not any("VSS VSS VSS VSS" in line for line in out)
    assert out[-1] == ".ends pair"


def test_either_finger_first():
    lines = (CASES / "fingers.spice").read_text().splitlines()
    body = [line for line in lines if line.startswith("X")]
    rest = [line for line in lines if not line.startswith("X")]
    flipped = rest[:3] + [body[1], body[0], body[2], body[3], body[4]] + rest[3:]
    totals = []
    for case in (lines, flipped):
        out, _ = merge(case)
        for (_name, drain, _g, source, _b, _m), params in devices(out).items():
            if params["ng"] == 3:
                by_net = {drain: params["ad"], source: params["as"]}
                totals.append((by_net["A"], by_net["B"]))
    assert len(totals) == 2
    assert totals[0] == pytest.approx(totals[1])
    assert totals[0] == pytest.approx((7e-12, 7e-12))


def test_garbled_and_missing_fail(tmp_path):
    with pytest.raises(MergeError):
        merge((CASES / "garbled_fingers.spice").read_text().splitlines())
    with pytest.raises(MergeError):
        merge([".subckt pair A B", "X0 A G B VSS sg13_hv_nmos w=2u l=1u"])
    with pytest.raises(MergeError):
        merge([".subckt pair A B", "X0 A G B VSS sg13_hv_nmos l=1u", ".ends"])
    with pytest.raises(MergeError):
        merge([".subckt pair A B", ".ends"])
    with pytest.raises(MergeError):
        merge([])
    script = ROOT / "tools" / "merge_fingers.py"
    run = subprocess.run([sys.executable, str(script), str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                         capture_output=True, text=True)
    assert run.returncode == 1 and not (tmp_path / "out.spice").exists()
