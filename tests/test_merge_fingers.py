"""Finger merge on a small netlist with a known answer."""

import pathlib

import pytest

from layout.merge_fingers import NetlistError, merge, number, resolve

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


SCHEMATIC = pathlib.Path(__file__).parent / "cases" / "fingers_schematic.spice"


def test_names_and_drains_follow_the_schematic():
    print("merged instances named after the schematic, the lone finger turned to its drain")
    lines, _, _ = merge(CASE.read_text().splitlines(keepends=True), SCHEMATIC.read_text().splitlines(keepends=True))
    rows = {row[0]: row for row in instances(lines)}
    assert set(rows) >= {"XMAIN", "XLONE", "XCAP"}
    assert rows["XMAIN"][1:5] == ["A", "G", "S", "S"] and "m=3" in rows["XMAIN"]
    assert rows["XLONE"][1:5] == ["S", "G", "A", "S"]
    assert "ad=2" in rows["XLONE"] and "as=1" in rows["XLONE"] and "pd=6" in rows["XLONE"]
    assert rows["XCAP"][1:3] == ["A", "B"]


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("XLONE S G A S", "XLONE S G A A"),
    lambda text: text.replace("m=3 mult=3", "m=2 mult=2"),
    lambda text: text.replace("XCAP A B", "XCAP A B sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 mult=2\nXCAP2 A B"),
])
def test_unmatched_or_doubled_device_fails(edit):
    print("a group that no schematic device, or two, stand for")
    schematic = edit(SCHEMATIC.read_text()).splitlines(keepends=True)
    with pytest.raises(NetlistError):
        merge(CASE.read_text().splitlines(keepends=True), schematic)


BITS = pathlib.Path(__file__).parent / "cases" / "bits.spice"
BITS_SCHEMATIC = pathlib.Path(__file__).parent / "cases" / "bits_schematic.spice"


def test_scaled_numbers():
    print("SPICE scale suffixes as Magic writes them")
    assert number("1.2348k") == pytest.approx(1234.8)
    assert number("3meg") == pytest.approx(3e6)
    assert number("2.5e-14") == pytest.approx(2.5e-14)
    assert number("0.5u") == pytest.approx(5e-7)
    with pytest.raises(NetlistError):
        number("1.2kk")


def test_bits_fold_back_to_their_units():
    print("each bit's units fold to m = mult = 2^k under the flattened schematic's names, the dummy dropped")
    lines, read, written = merge(BITS.read_text().splitlines(keepends=True),
                                 BITS_SCHEMATIC.read_text().splitlines(keepends=True))
    assert (read, written) == (8, 5)
    rows = {row[0]: row for row in instances(lines)}
    assert set(rows) == {"XREF", "XBIT0_XMIR", "XBIT0_XCAS", "XBIT1_XMIR", "XBIT1_XCAS"}
    assert rows["XBIT1_XMIR"][1:5] == ["xbit1_tail", "VB", "VSS", "VSS"] and "m=2" in rows["XBIT1_XMIR"]
    assert rows["XBIT1_XCAS"][1:5] == ["N", "G1", "xbit1_tail", "VSS"] and "mult=2" in rows["XBIT1_XCAS"]
    assert "ps=601.195" in rows["XBIT1_XCAS"] and "as=100.445" in rows["XBIT1_XCAS"]
    assert "m=1" in rows["XBIT0_XMIR"] and "m=1" in rows["XREF"]
    assert not any(row[1:5] == ["VSS"] * 4 for row in rows.values())


def test_unset_parameter_fails():
    print("a subcircuit parameter that nothing sets")
    schematic = BITS_SCHEMATIC.read_text().replace("m={units}", "m={count}").splitlines(keepends=True)
    with pytest.raises(NetlistError):
        merge(BITS.read_text().splitlines(keepends=True), schematic)


def test_parameter_expressions():
    print("junctions and counts written as arithmetic of the instance's parameters")
    schematic = BITS_SCHEMATIC.read_text().replace("m={units} mult={units}", "m={2*units/2} mult={units}")
    schematic = schematic.replace("XMIR TAIL VB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=7.5 ad=0.928 as=0.928",
                                  "XMIR TAIL VB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=7.5 ad={units*0.29+(1-units)} as={-0.5*units}")
    lines, _, _ = merge(BITS.read_text().splitlines(keepends=True), schematic.splitlines(keepends=True))
    rows = {row[0]: row for row in instances(lines)}
    assert "m=2" in rows["XBIT1_XMIR"] and "m=1" in rows["XBIT0_XMIR"]
    assert resolve("{(kw + 1) * 0.29}", {"kw": "16"}) == "4.93"
    assert resolve("{2*units}", {"units": "64"}) == "128"
    for broken in ("{units**2}", "{units +}", "{__import__('os')}", "{count}"):
        with pytest.raises(NetlistError):
            resolve(broken, {"units": "2"})


def test_missing_unit_fails():
    print("a bit drawn one unit short matches no schematic device")
    lines = [line for line in BITS.read_text().splitlines(keepends=True) if not line.startswith("X1 ")]
    with pytest.raises(NetlistError):
        merge(lines, BITS_SCHEMATIC.read_text().splitlines(keepends=True))


def test_small_wiring_capacitors_dropped():
    print("wiring capacitors under the given value are dropped, the rest kept")
    lines, _, _ = merge(BITS.read_text().splitlines(keepends=True), smallest=1e-13)
    assert not any(line.startswith("Cw") for line in lines)
    lines, _, _ = merge(BITS.read_text().splitlines(keepends=True), smallest=1e-16)
    assert any(line.startswith("Cw0 N VSS") for line in lines)
