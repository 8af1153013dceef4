import pathlib

import pytest

from gerspan.fingers import NetlistError, merge

CASE = pathlib.Path(__file__).parent / "cases" / "fingers" / "extracted.spice"


def instances(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def fields(line):
    return dict(word.split("=", 1) for word in line.split() if "=" in word)


def test_four_fingers_become_one_instance_with_m():
    text, before, after = merge(CASE.read_text())
    assert (before, after) == (6, 3)
    mirror = fields(instances(text)["X0"])
    assert mirror["m"] == "4"
    assert "X1" not in instances(text) and "X3" not in instances(text)


def test_junction_totals_follow_their_net_whichever_way_a_finger_faces():
    text, _, _ = merge(CASE.read_text())
    line = instances(text)["X0"]
    nodes = line.split()[1:5]
    mirror = fields(line)
    # out: 0.76 + 0.76 + 0.76 + 0.76 pF, vss: 1.36 + 0.76 + 0.76 + 1.36 pF
    first = float(mirror["ad"]) * 4
    second = float(mirror["as"]) * 4
    on_out, on_vss = (first, second) if nodes[0] == "out" else (second, first)
    assert on_out == pytest.approx(3.04e-12)
    assert on_vss == pytest.approx(4.24e-12)


def test_other_gate_and_other_width_stay_apart_and_other_lines_pass():
    text, _, _ = merge(CASE.read_text())
    found = instances(text)
    assert "m" not in fields(found["X4"]) and found["X4"].split()[2] == "other"
    assert fields(found["X5"])["w"] == "2u"
    assert found["Xq"] == "Xq vdd ib out vss npn13g2 nx=1"
    assert "Cw0 out vss 1.5e-15" in text.splitlines()
    assert text.splitlines()[-1] == ".ends cell"


def test_garbled_value_and_existing_multiplier_fail():
    garbled = CASE.read_text().replace("ad=1.36p", "ad=1.36q", 1)
    with pytest.raises(NetlistError):
        merge(garbled)
    multiplied = CASE.read_text().replace("pre_layout=0\nX1", "pre_layout=0 m=2\nX1", 1)
    with pytest.raises(NetlistError):
        merge(multiplied)


def test_partly_given_areas_fail():
    partial = CASE.read_text().replace(" pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0\nX2",
                                       " pd=4.38u ps=4.38u w=4u l=1u pre_layout=0\nX2", 1)
    with pytest.raises(NetlistError):
        merge(partial)
