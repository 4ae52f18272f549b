"""Finger merge on a small netlist with a known answer."""

import pathlib

import pytest

from layout.merge_fingers import NetlistError, merge

CASE = pathlib.Path(__file__).parent / "cases" / "fingers.spice"


def instances(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_known_merge():
    print("merging three fingers, a lone finger, two units and a dummy")
    lines, read, written = merge(CASE.read_text().splitlines(keepends=True))
    assert (read, written) == (8, 4)
    rows = instances(lines)
    fingers = next(row for row in rows if "w=10" in row)
    assert fingers[1:5] == ["A", "G", "S", "S"]
    assert "m=3" in fingers and "mult=3" in fingers
    assert "ad=1" in fingers and "as=2.66667" in fingers and "ps=7.33333" in fingers
    lone = next(row for row in rows if "w=5" in row)
    assert "m=1" in lone
    units = next(row for row in rows if "sky130_fd_pr__cap_mim_m3_1" in row)
    assert units[1:3] == ["A", "B"] and "m=2" in units
    assert any(line.startswith("Cw0 A B") for line in lines)
    assert any("res_high_po" in line for line in lines)


def test_turned_finger_keeps_its_junctions():
    print("the turned finger's drain junction must land on A")
    lines, _, _ = merge(CASE.read_text().splitlines(keepends=True)[:4] + [".ends pair\n"])
    row = instances(lines)[0]
    assert "ad=1" in row and "as=2.5" in row


@pytest.mark.parametrize("broken", [
    "X9 A G S sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=2 ps=6 w=10 l=0.5\n",
    "X9 A G S S sky130_fd_pr__nfet_g5v0d10v5 ad=one pd=4 as=2 ps=6 w=10 l=0.5\n",
    "X9 A G S S some_other_device w=10 l=0.5\n",
])
def test_garbled_line_fails(broken):
    lines = CASE.read_text().splitlines(keepends=True)
    lines.insert(2, broken)
    with pytest.raises(NetlistError):
        merge(lines)


def test_unclosed_subcircuit_fails():
    lines = CASE.read_text().splitlines(keepends=True)[:-1]
    with pytest.raises(NetlistError):
        merge(lines)
