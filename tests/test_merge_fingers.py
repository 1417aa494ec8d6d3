import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_fingers  # noqa: E402

NETLIST = """* extracted
.subckt vco_core a b g vss
X0 a g b vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u
X1 b g a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u
X2 a g b vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=3u l=0.15u
X3 a b g vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.13u
X4 a g b a sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=1.5u
+ l=0.5u
X5 b g a a sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=1.5u l=0.5u
X6 a b vss rppd w=0.5u l=20u
C0 a b 1.5f
C1 g vss 0.25f
.ends
"""


def caps(text):
    """Capacitance between each pair of nets, in fF."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0][0] == "C":
            pair = frozenset(fields[1:3])
            found[pair] = found.get(pair, 0.0) + float(fields[3].rstrip("f"))
    return found


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_fingers_with_the_same_nets_join_in_either_orientation():
    text, before, after = merge_fingers.merge(NETLIST)
    rows = devices(text)
    assert (before, after) == (6, 4)
    first = rows[0]
    params = dict(item.split("=") for item in first[6:])
    assert first[1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert params["w"] == "4u" and params["ng"] == "2" and params["l"] == "0.13u"
    assert params["ad"] == "1.36p" and params["as"] == "0.76p"
    assert params["pd"] == "9.36u" and params["ps"] == "4.76u"


def test_other_length_gate_or_model_stays_apart():
    rows = devices(merge_fingers.merge(NETLIST)[0])
    models = [(row[5], dict(item.split("=") for item in row[6:])["l"], row[2]) for row in rows if row[5] in merge_fingers.MOS_MODELS]
    assert models == [("sg13_lv_nmos", "0.13u", "g"), ("sg13_lv_nmos", "0.15u", "g"),
                      ("sg13_lv_nmos", "0.13u", "b"), ("sg13_lv_pmos", "0.5u", "g")]
    pmos = dict(item.split("=") for item in rows[3][6:])
    assert pmos["w"] == "3u" and pmos["ng"] == "2"


def test_capacitors_and_resistors_are_kept():
    text = merge_fingers.merge(NETLIST)[0]
    found = caps(text)
    assert found[frozenset(("a", "b"))] == pytest.approx(1.5) and found[frozenset(("g", "vss"))] == pytest.approx(0.25)
    assert "X6 a b vss rppd l=20u w=0.5u" in text


def test_garbled_value_and_missing_width_fail():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(NETLIST.replace("w=3u", "w=3x"))
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(NETLIST.replace(" w=3u", ""))


def test_netlist_without_mos_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge("* empty\n.subckt vco_core a\nC0 a 0 1f\n.ends\n")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge("+ w=1u\n")


def test_small_couplings_go_to_vss_at_both_ends():
    text = merge_fingers.merge(NETLIST.replace("C1 g vss 0.25f", "C1 g vss 0.05f\nC2 a g 0.05f\nC3 a b 0.3f"))[0]
    found = caps(text)
    # the small coupling's g end joins the capacitor g already had to vss
    assert found[frozenset(("g", "vss"))] == pytest.approx(0.1)
    assert found[frozenset(("a", "vss"))] == pytest.approx(0.05)
    assert frozenset(("a", "g")) not in found
    assert found[frozenset(("a", "b"))] == pytest.approx(1.8)


CHAIN = """.subckt top a b vss
X1 a g b vss sg13_lv_nmos w=1u l=0.13u
X2 a n1 vss rppd l=100u w=0.5u
X3 n1 n2 vss rppd l=200u w=0.5u
X4 b n2 vss rppd l=300u w=0.5u
X5 b n3 vss rppd l=500u w=1u
X6 n3 vss vss rppd l=500u w=0.5u
X7 g n4 vss rppd l=20u w=0.5u
X8 n4 vss vss rppd l=20u w=0.5u
C1 n1 vss 2f
C2 n1 n2 1f
C3 n4 vss 2f
.ends
"""


def test_series_segments_join_and_their_node_capacitors_split_onto_the_ends():
    text = merge_fingers.merge(CHAIN)[0]
    resistors = [line for line in text.splitlines() if " rppd " in line]
    assert resistors[0] == "X2 a b vss rppd l=600u w=0.5u"
    found = caps(text)
    assert found[frozenset(("a", "vss"))] == pytest.approx(1.0) and found[frozenset(("b", "vss"))] == pytest.approx(1.0)
    assert "n1" not in text and "n2" not in text
    # a different width is a different resistor, so n3 stays
    assert "X5 b n3 vss rppd l=500u w=1u" in text and "X6 n3 vss vss rppd l=500u w=0.5u" in text


def test_a_short_chain_joins_too():
    text = merge_fingers.merge(CHAIN)[0]
    assert "X7 g vss vss rppd l=40u w=0.5u" in text and "n4" not in text
    assert caps(text)[frozenset(("g", "vss"))] == pytest.approx(1.0)


def test_a_port_between_segments_stays():
    text = merge_fingers.merge(CHAIN.replace(".subckt top a b vss", ".subckt top a b vss n2"))[0]
    assert "X2 a n2 vss rppd l=300u w=0.5u" in text and "X4 b n2 vss rppd l=300u w=0.5u" in text


def test_a_metal_island_leaves_the_series_capacitance_between_its_neighbours():
    island = NETLIST.replace("C1 g vss 0.25f", "C1 g vss 0.25f\nC4 a f 2f\nC5 f b 2f\nRfloat0 f 0 1e15")
    text = merge_fingers.merge(island)[0]
    assert " f " not in text and "Rfloat0" not in text
    assert caps(text)[frozenset(("a", "b"))] == pytest.approx(1.5 + 1.0)
    assert text.rstrip().endswith(".ends")
