"""The latch-up and wide-metal checks on small generated layouts"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]

LAYERS = {
    "activ": (1, 0),
    "nsd_block": (7, 21),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "psd": (14, 0),
    "ind": (27, 0),
    "nwell": (31, 0),
    "pwell_block": (46, 21),
    "topmetal2": (134, 0),
    "other": (99, 0),
}


def tie(x1, y1, x2, y2):
    return [("activ", (x1, y1, x2, y2)), ("psd", (x1, y1, x2, y2))]


def nplus(x1, y1, x2, y2):
    return [("activ", (x1, y1, x2, y2))]


def write_layout(path, shapes, cell="gc_ota"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run_rules(path, *options):
    result = subprocess.run([sys.executable, str(ROOT / "tools/kitrules.py"), str(path), *options],
                            capture_output=True, text=True, check=False)
    figures = {}
    listing = []
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = int(value)
        elif line.split(" ")[0] in {"LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "TM2.bR"}:
            listing.append(line)
    return result.returncode, figures, listing


# Latch-up cases, with a tie 2 um wide and 40 um tall at the origin
TIE = tie(0, 0, 2, 40)

LATCHUP_CLEAN = TIE + [
    *nplus(10, 0, 21, 10),                      # far edge 19 um from the tie
    *nplus(10, 15, 22, 20),                     # far edge exactly 20 um
    *nplus(10, 45, 14, 49),                     # far corner 15 um off the tie's corner
    ("nwell", (40, 0, 60, 40)),
    *nplus(45, 5, 55, 15),                      # NWell tie
    *tie(45, 20, 55, 35),                       # P+ in NWell
    ("pwell_block", (70, 0, 80, 10)),
    *nplus(72, 2, 78, 8),
    ("activ", (90, 0, 95, 5)), ("nsd_block", (90, 0, 95, 5)),
]

LATCHUP_FAILING = TIE + [
    *nplus(10, 0, 23, 10),                      # far edge 21 um from the tie
    *nplus(23, 15, 25, 20),                     # 21 um gap
    *nplus(14, 52, 18, 56),                     # far corner 22.6 um off the tie's corner
    *nplus(10, 25, 21, 30),                     # 19 um, passes
    ("nwell", (100, 0, 120, 40)),
    *tie(101, 5, 119, 35),                      # P+ in NWell is no substrate tie
    *nplus(122, 0, 124, 10),
]


def test_latchup_clean(tmp_path):
    print("case: LU.b clean, N+ at 19 and 20 um, NWell and blocked areas")
    code, figures, listing = run_rules(write_layout(tmp_path / "clean.gds", LATCHUP_CLEAN))
    assert code == 0
    assert figures == {"kitrules.lub_violations": 0, "kitrules.metal_space_violations": 0}
    assert listing == []


def test_latchup_failing(tmp_path):
    print("case: LU.b with four N+ areas out of reach")
    code, figures, listing = run_rules(write_layout(tmp_path / "failing.gds", LATCHUP_FAILING))
    assert code == 0
    assert figures["kitrules.lub_violations"] == 4
    assert figures["kitrules.metal_space_violations"] == 0
    assert listing[0].startswith("LU.b (14.000, 52.000) to (18.000, 56.000) um")
    assert listing[1].startswith("LU.b (22.000, 0.000) to (23.000, 10.000) um")
    assert listing[2].startswith("LU.b (23.000, 15.000) to (25.000, 20.000) um")
    assert listing[3].startswith("LU.b (122.000, 0.000) to (124.000, 10.000) um")


def test_latchup_without_ties(tmp_path):
    print("case: LU.b with N+ and no tie at all")
    path = write_layout(tmp_path / "no_tie.gds", nplus(0, 0, 1, 1) + nplus(10, 0, 11, 1))
    code, figures, _ = run_rules(path)
    assert code == 0
    assert figures["kitrules.lub_violations"] == 2


# Wide-metal cases, Metal1 lines 5 um long unless stated
METAL_CLEAN = [
    ("metal1", (0, 0, 1, 5)), ("metal1", (1.23, 0, 1.39, 5)),          # 0.23 beside 1 um
    ("metal1", (10, 0, 10.3, 5)), ("metal1", (10.51, 0, 10.67, 5)),    # 0.3 um is not wide
    ("metal1", (20, 0, 21, 5)), ("metal1", (21.21, 0, 21.37, 1)),      # run of 1 um
    ("metal1", (30, 0, 40, 20)), ("metal1", (40.5, 0, 40.66, 20)),     # 10 um is not wide
    ("metal1", (50, 0, 62, 20)), ("metal1", (62.6, 0, 62.76, 20)),     # 0.6 beside 12 um
    ("metal1", (70, 0, 71, 5)), ("metal1", (70.4, 5, 70.6, 9)),        # narrow line joining
    ("metal2", (0, 30, 0.5, 35)), ("metal2", (0.74, 30, 0.94, 35)),    # 0.24 beside 0.5 um
    ("topmetal2", (0, 100, 6, 160)), ("topmetal2", (11, 100, 13, 160)),
    ("topmetal2", (30, 100, 36, 160)), ("topmetal2", (40, 100, 42, 160)),
    ("ind", (29, 99, 37, 161)),
]

METAL_FAILING = [
    ("metal1", (0, 0, 1, 5)), ("metal1", (1.21, 0, 1.37, 5)),          # 0.21 beside 1 um
    ("metal1", (10, 0, 10.31, 5)), ("metal1", (10.52, 0, 10.68, 5)),   # 0.21 beside 0.31 um
    ("metal1", (20, 0, 21, 5)), ("metal1", (21.21, 0, 22.21, 5)),      # two wide lines
    ("metal1", (30, 0, 31, 5)), ("metal1", (30, -1, 31.4, 0)),         # notch of a U
    ("metal1", (31.2, 0, 31.4, 5)),
    ("metal1", (40, 0, 41, 5)), ("metal1", (41.21, 0, 41.37, 1.01)),   # run of 1.01 um
    ("metal1", (50, 0, 60.01, 20)), ("metal1", (60.51, 0, 60.67, 20)), # 0.5 beside 10.01 um
    ("metal1", (70, 0, 82, 20)), ("metal1", (82.21, 0, 82.37, 20)),    # M1.e and M1.f at once
    ("metal2", (0, 30, 0.4, 35)), ("metal2", (0.63, 30, 0.83, 35)),    # 0.23 beside 0.4 um
    ("topmetal2", (0, 100, 6, 160)), ("topmetal2", (10.9, 100, 12.9, 160)),
]


def test_metal_clean(tmp_path):
    print("case: wide-metal clean, 0.23 um beside Metal1, runs and widths at their limits")
    code, figures, listing = run_rules(write_layout(tmp_path / "clean.gds", METAL_CLEAN))
    assert code == 0
    assert figures == {"kitrules.lub_violations": 0, "kitrules.metal_space_violations": 0}
    assert listing == []


def test_metal_failing(tmp_path):
    print("case: wide-metal with ten violations on Metal1, Metal2 and TopMetal2")
    code, figures, listing = run_rules(write_layout(tmp_path / "failing.gds", METAL_FAILING))
    assert code == 0
    assert figures["kitrules.lub_violations"] == 0
    assert figures["kitrules.metal_space_violations"] == 10
    rules = [line.split(" ")[0] for line in listing]
    assert rules == ["M1.e"] * 6 + ["M1.f"] * 2 + ["M2.e", "TM2.bR"]
    assert "M1.e (1.000, 0.000) to (1.210, 5.000) um: space 0.210 um beside a line wider than 0.3 um" in listing
    assert any(line.startswith("M1.e (21.000, 0.000) to (21.210, 5.000) um") for line in listing)
    assert any(line.startswith("M1.e (31.000, 0.000) to (31.200, 5.000) um") for line in listing)
    assert any(line.startswith("M1.f (60.010, 0.000) to (60.510, 20.000) um") for line in listing)
    assert any(line.startswith("TM2.bR (6.000, 100.000) to (10.900, 160.000) um") for line in listing)


def test_listing_either_order(tmp_path):
    print("case: the same violations placed first to last and last to first")
    shapes = LATCHUP_FAILING + METAL_FAILING
    forward = run_rules(write_layout(tmp_path / "forward.gds", shapes))
    backward = run_rules(write_layout(tmp_path / "backward.gds", shapes[::-1]))
    assert forward[0] == backward[0] == 0
    assert forward[1] == backward[1] == {"kitrules.lub_violations": 4, "kitrules.metal_space_violations": 10}
    assert len(forward[2]) == 14
    assert forward[2] == backward[2]


def test_cell_choice(tmp_path):
    print("case: two top cells, picked by --cell")
    path = tmp_path / "two.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    for name, gap in (("gc_ota", 0.21), ("spare", 0.3)):
        cell = layout.create_cell(name)
        metal = layout.layer(*LAYERS["metal1"])
        cell.shapes(metal).insert(db.DBox(0, 0, 1, 5))
        cell.shapes(metal).insert(db.DBox(1 + gap, 0, 1.16 + gap, 5))
    layout.write(str(path))
    assert run_rules(path)[0] != 0
    assert run_rules(path, "--cell", "gc_ota")[1]["kitrules.metal_space_violations"] == 1
    assert run_rules(path, "--cell", "spare")[1]["kitrules.metal_space_violations"] == 0


def assert_fails(path, *options):
    code, figures, listing = run_rules(path, *options)
    assert code != 0
    assert figures == {} and listing == []


def test_missing_file(tmp_path):
    print("case: missing file")
    assert_fails(tmp_path / "absent.gds")


def test_garbled_files(tmp_path):
    print("case: text and a cut GDS")
    text = tmp_path / "text.gds"
    text.write_text("this is not a layout\n" * 20)
    assert_fails(text)
    whole = write_layout(tmp_path / "whole.gds", LATCHUP_FAILING + METAL_FAILING).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[: len(whole) // 2])
    assert_fails(cut)


def test_missing_cell_and_layers(tmp_path):
    print("case: no such cell, and a cell without kit layers")
    path = write_layout(tmp_path / "clean.gds", METAL_CLEAN)
    assert_fails(path, "--cell", "nokit_top")
    assert_fails(write_layout(tmp_path / "other.gds", [("other", (0, 0, 5, 5)), ("nwell", (0, 0, 5, 5))]))
    assert_fails(write_layout(tmp_path / "empty.gds", []))
