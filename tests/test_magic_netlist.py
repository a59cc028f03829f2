# ============================================================================
# test_magic_netlist.py      Magic's netlist read for simulation
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

from magic_netlist import ExtractError, magic_elements, merged_fingers, number, resistor_bodies  # noqa: E402

EXT = '''device rsubckt rppd 626 260 627 261 w=100 l=19200 "sub!" "a_626_260#" 0 0 "sub!" 100 8600,372 "xb_b" 100 8600,372
device rsubckt rppd 0 0 1 1 w=100 l=19200 "sub!" "a_0_0#" 0 0 "xa" 100 8600,372 "xb_b" 100 8600,372
'''


def capacitors(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words[0].startswith("Cw"):
            found[tuple(words[1:3])] = float(words[3])
    return found


def test_number_units():
    assert number("8.4u") == pytest.approx(8.4e-6)
    assert number("1.5f") == pytest.approx(1.5e-15)
    assert number("2") == 2.0
    with pytest.raises(ExtractError):
        number("4x")


def test_body_capacitance_split_to_both_ends():
    bodies = resistor_bodies(EXT)
    assert bodies["n_a_0_0"] == ("xa", "xb_b")
    text = "X1 xa g xb_b sub sg13_lv_nmos w=1u l=0.13u\nC0 a_0_0# band3 2f\nC1 xa band3 1f\n"
    found = capacitors(magic_elements(text, "sub!", bodies))
    assert found[("band3", "xa")] == pytest.approx(2e-15)       # 1 fF own and half of 2 fF
    assert found[("band3", "xb_b")] == pytest.approx(1e-15)
    assert "n_a_0_0" not in " ".join(magic_elements(text, "sub!", bodies))


def test_body_to_substrate_left_to_the_model():
    bodies = resistor_bodies(EXT)
    text = "X1 xa g xb_b sub sg13_lv_nmos w=1u l=0.13u\nC0 a_0_0# sub 2f\nC1 xa sub 1f\n"
    found = capacitors(magic_elements(text, "sub!", bodies))
    assert found == {("vss", "xa"): pytest.approx(1e-15)}


def test_substrate_named_vss():
    lines = magic_elements("X1 d g s sub sg13_lv_nmos w=1u l=0.13u\nC0 d sub 3f\n", "sub!", {})
    assert lines[0].split()[4] == "vss"
    assert capacitors(lines) == {("d", "vss"): pytest.approx(3e-15)}


def test_garbled_lines_fail():
    with pytest.raises(ExtractError):
        magic_elements("X1 d g s b sg13_lv_nmos\nC0 d 3f\n", None, {})
    with pytest.raises(ExtractError):
        magic_elements("L1 a b 1n\n", None, {})
    with pytest.raises(ExtractError):
        magic_elements("C0 a b 1f\n", None, {})        # no device at all


def test_fingers_merged_in_either_order():
    lines = [
        "X1 ip g vss vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=8u l=0.13u",
        "X2 vss g ip vss sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=8u l=0.13u",
        "X3 xa g2 xb vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u",
        "X4 xa vss vss rppd l=96u w=0.5u",
    ]
    merged = merged_fingers(lines)
    first = dict(word.split("=") for word in merged[0].split() if "=" in word)
    assert merged[0].split()[1:6] == ["ip", "g", "vss", "vss", "sg13_lv_nmos"]
    assert number(first["w"]) == pytest.approx(16e-6) and first["ng"] == "2"
    assert number(first["ad"]) == pytest.approx(8e-12)        # 1p drain, and the flipped finger's 7p source
    assert number(first["as"]) == pytest.approx(8e-12)
    assert number(first["pd"]) == pytest.approx(10e-6)
    assert "ng=1" in merged[1]
    assert merged[-1] == lines[-1]
    assert len(merged) == 3
