"""The project's SPICE decks avoid an expression that ngspice evaluates with the wrong sign

ngspice reads {c ? -x : 0} as +x without a warning (a four-line deck gave +3.6 for
{a > 0 ? -b : 0}), which once held the lpf bench's late supply at twice its value.
"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = sorted([*ROOT.glob("benches/*.sp"), *ROOT.glob("benches/*.spice"), *ROOT.glob("ip/*.spice")])


def negated_branches(text):
    """The brace expressions of a deck whose branch after '?' starts with a minus sign,
    outside comment lines ('*') and end-of-line comments (';')"""
    text = "\n".join(line.split(";")[0] for line in text.splitlines() if not line.lstrip().startswith("*"))
    found = []
    depth = 0
    start = 0
    for index, char in enumerate(text):
        if char == "{":
            if depth == 0:
                start = index
            depth += 1
        elif char == "}":
            depth -= 1
            if depth < 0:
                raise ValueError(f"unbalanced '}}' at character {index}")
            if depth == 0:
                expression = text[start:index + 1]
                if re.search(r"\?\s*-", expression):
                    found.append(expression)
    if depth != 0:
        raise ValueError("unbalanced '{' at the end of the deck")
    return found


def test_flags_a_negated_then_branch():
    assert negated_branches("V1 a 0 pwl(0 {late > 0 ? -vdd*(1 - f) : 0} 1u 0)") == [
        "{late > 0 ? -vdd*(1 - f) : 0}"]


def test_passes_the_written_out_forms():
    assert negated_branches("V1 a 0 {-vdd*(1 - f)*(late > 0)} {late > 0 ? (-vdd) : 0} {a ? b : c}") == []


def test_ignores_comments():
    assert negated_branches("* ngspice reads {c ? -x : 0} as +x\nR1 a b 1k ; not {c ? -x : 0}\n") == []


def test_garbled_braces_fail():
    with pytest.raises(ValueError):
        negated_branches("V1 a 0 {late > 0 ? 1 : 0")
    with pytest.raises(ValueError):
        negated_branches("V1 a 0 late}")


def test_project_decks():
    assert DECKS, "no decks found"
    bad = {deck.name: negated_branches(deck.read_text()) for deck in DECKS}
    assert not {name: found for name, found in bad.items() if found}


def subckt_lines(text, name):
    """Element lines of one subcircuit, continuations joined and comments dropped"""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    body = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            inside, body = True, []
        elif words[0].lower() == ".ends" and inside:
            return body
        elif inside:
            body.append(words)
    raise ValueError(f"no complete subcircuit {name}")


def master_differences(master_text, bench_text):
    """Elements of gc_master that the cmfb bench's open master lacks or writes otherwise;
    its CMFB must sit on the bench's SP and SN in place of MOP and MON"""
    master = {words[0]: words for words in subckt_lines(master_text, "gc_master")}
    bench = {words[0]: words for words in subckt_lines(bench_text, "gc_master_open")}
    cmfb = master.get("XCM")
    if cmfb is not None:
        master["XCM"] = [{"MOP": "SP", "MON": "SN"}.get(word, word) for word in cmfb]
    return sorted(name for name in master.keys() | bench.keys() if master.get(name) != bench.get(name))


def test_open_master_follows_gc_master():
    master = (ROOT / "ip/gc_master.spice").read_text()
    bench = (ROOT / "benches/cmfb.sp").read_text()
    assert master_differences(master, bench) == []


def test_open_master_catches_a_change():
    master = (ROOT / "ip/gc_master.spice").read_text()
    bench = (ROOT / "benches/cmfb.sp").read_text()
    assert master_differences(master.replace("w=90.2u", "w=93u", 1), bench) == ["XCMP"]
    assert master_differences(master, bench.replace("CWON MON VSS 20f\n", "")) == ["CWON"]
    assert master_differences(master.replace("MOP MON VCM ICM", "MON MOP VCM ICM"), bench) == ["XCM"]
    with pytest.raises(ValueError):
        master_differences(master, bench.replace(".ends gc_master_open", ""))
