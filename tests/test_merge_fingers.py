import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_fingers  # noqa: E402
import merge_shift  # noqa: E402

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
Cb0 a r6 0.02f
Cb1 r6 b 0.02f
Cb2 r6 vss 0.3f
Rfloat0 r6 0 1e15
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
    # the body's couplings to its own ends land across the resistor, half of each shorted
    assert found[frozenset(("a", "b"))] == pytest.approx(1.52) and found[frozenset(("g", "vss"))] == pytest.approx(0.25)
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
    assert found[frozenset(("a", "b"))] == pytest.approx(1.82)


CHAIN = """.subckt top a b vss
X1 a g b vss sg13_lv_nmos w=1u l=0.13u
X2 a n1 vss rppd l=10u w=0.5u
X3 n1 n2 vss rppd l=20u w=0.5u
X4 b n2 vss rppd l=30u w=0.5u
X5 b n3 vss rppd l=50u w=1u
X6 n3 vss vss rppd l=50u w=0.5u
X7 g n4 vss rppd l=20u w=0.5u
X8 n4 vss vss rppd l=20u w=0.5u
C1 n1 vss 1f
C2 n1 n2 0.5f
C3 n4 vss 1f
.ends
"""


def with_bodies(text):
    """Each rppd segment given a body node as Magic writes it, coupled by 1 aF to both ends and to vss."""
    lines = []
    for line in text.splitlines():
        lines.append(line)
        fields = line.split()
        if len(fields) > 4 and fields[4] == "rppd":
            body = f"body_{fields[0]}"
            lines += [f"Cb{fields[0]}a {fields[1]} {body} 0.001f", f"Cb{fields[0]}b {body} {fields[2]} 0.001f",
                      f"Cb{fields[0]}c {body} vss 0.001f", f"Rfloat_{fields[0]} {body} 0 1e15"]
    return "\n".join(lines) + "\n"


def test_series_segments_join_and_their_node_capacitors_split_by_position():
    text = merge_fingers.merge(with_bodies(CHAIN))[0]
    resistors = [line for line in text.splitlines() if " rppd " in line]
    assert resistors[0] == "X2 a b vss rppd l=60u w=0.5u"
    found = caps(text)
    # n1 sits a sixth of the way from a, so a takes five sixths of its capacitance to vss
    assert found[frozenset(("a", "vss"))] == pytest.approx(5 / 6, abs=0.01)
    assert found[frozenset(("b", "vss"))] == pytest.approx(1 / 6, abs=0.01)
    assert "n1" not in text and "n2" not in text and "body_" not in text
    # a different width is a different resistor, so n3 stays
    assert "X5 b n3 vss rppd l=50u w=1u" in text and "X6 n3 vss vss rppd l=50u w=0.5u" in text


def test_a_joined_chain_carries_the_negative_coupling_of_its_exact_pi():
    text = merge_fingers.merge(with_bodies(CHAIN))[0]
    # C1 gives -C x (1 - x) = -5/36 fF and C2 +0.5 (1/3)^2; the segments' own model capacitance at n1
    # (half of 1.0567 and of 2.0067 fF) and at n2 (half of 2.0067 and of 2.9567 fF) gives the rest
    across = -5 / 36 + 0.5 / 9 - 1.5317 * 5 / 36 - 2.4817 / 4
    assert caps(text)[frozenset(("a", "b"))] == pytest.approx(across, abs=0.01)


def test_a_short_chain_joins_too():
    text = merge_fingers.merge(with_bodies(CHAIN))[0]
    assert "X7 g vss vss rppd l=40u w=0.5u" in text and "n4" not in text
    # g sees C3 as (1 - x)^2 = 1/4 with its far end at vss, less a quarter of the segments' 2.0067 fF at n4
    assert caps(text)[frozenset(("g", "vss"))] == pytest.approx(0.25 - 2.0067 / 4, abs=0.01)


def test_a_port_between_segments_stays():
    text = merge_fingers.merge(with_bodies(CHAIN.replace(".subckt top a b vss", ".subckt top a b vss n2")))[0]
    assert "X2 a n2 vss rppd l=30u w=0.5u" in text and "X4 b n2 vss rppd l=30u w=0.5u" in text


def test_a_metal_island_leaves_the_series_capacitance_between_its_neighbours():
    island = NETLIST.replace("C1 g vss 0.25f", "C1 g vss 0.25f\nC4 a f 2f\nC5 f b 2f\nRfloat0 f 0 1e15")
    # f couples to both ends of X6 but not to vss, so it is no body
    text = merge_fingers.merge(island)[0]
    assert " f " not in text and "Rfloat0" not in text
    assert caps(text)[frozenset(("a", "b"))] == pytest.approx(1.52 + 1.0)
    assert text.rstrip().endswith(".ends")


# CUTS OF MAGIC'S NETLIST

CASES = Path(__file__).resolve().parent / "cases" / "merge"


def totals(text):
    """Capacitance to each net from the capacitors that touch it, in fF."""
    found = {}
    for pair, farads in caps(text).items():
        for net in pair:
            found[net] = found.get(net, 0.0) + farads
    return found


def merged_case(name):
    tally = merge_fingers.Tally()
    text = merge_fingers.merge((CASES / name).read_text(), tally)[0]
    return text, tally


def magic_caps(text):
    """Capacitance between each pair of nets in Magic's netlist, whose values carry no unit, in fF."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].startswith("Cw"):
            found[frozenset(fields[1:3])] = found.get(frozenset(fields[1:3]), 0.0) + float(fields[3]) * 1e15
    return found


def test_a_body_goes_half_to_each_end_less_what_the_rppd_model_holds():
    before = magic_caps((CASES / "body.spice").read_text())
    assert sum(value for pair, value in before.items() if "net_12_n4_015" in pair) == pytest.approx(4.26)
    text, tally = merged_case("body.spice")
    found = caps(text)
    # the model holds (10.86 x 0.5 x 0.09 + 2 x 11.36 x 0.025) = 1.0567 fF of the body's 3 fF to vss;
    # the body's couplings to its own ends (30 aF each) go half across the segment, then to vss
    assert found[frozenset(("bp", "vss"))] == pytest.approx(0.5 + (3 - 1.0567) / 2 + 0.03, abs=1e-4)
    assert found[frozenset(("bias_0", "vss"))] == pytest.approx((3 - 1.0567) / 2 + 0.03, abs=1e-4)
    assert found[frozenset(("bp", "tank_n"))] == pytest.approx(0.6, abs=1e-4)
    assert found[frozenset(("bias_0", "tank_n"))] == pytest.approx(0.6, abs=1e-4)
    assert totals(text)["tank_n"] == pytest.approx(before[frozenset(("net_12_n4_015", "tank_n"))])
    assert "net_12_n4_015" not in text and "Rfloat" not in text
    assert tally.held * 1e15 == pytest.approx(1.0567, abs=1e-4)
    assert tally.bodies * 1e15 == pytest.approx(4.26 - 1.0567, abs=1e-4)
    assert tally.shorted * 1e15 == pytest.approx(0.03, abs=1e-4)


def test_two_bodies_that_touch_both_segments_go_by_their_stronger_couplings():
    text, tally = merged_case("chain.spice")
    found = caps(text)
    assert "X1 wp vg vss rppd l=28u w=0.5u" in text and "net_20_n15_42" not in text
    # net_20_n14_99 couples 120 aF to wp and so is X1's body: its 1 fF to tank_n goes half to wp, and
    # the inner node's share of both bodies, 0.8 fF, half to each end of the joined resistor
    assert found[frozenset(("wp", "tank_n"))] == pytest.approx(0.9, abs=1e-4)
    assert found[frozenset(("vg", "tank_n"))] == pytest.approx(0.7, abs=1e-4)
    assert found[frozenset(("wp", "vss"))] == pytest.approx(0.3, abs=1e-4)
    assert found[frozenset(("vg", "vss"))] == pytest.approx(0.3, abs=1e-4)
    # across: the inner node's couplings to its ends (+0.02, +0.0225), to tank_n and vss (-0.2, -0.15),
    # the bodies' couplings to the far ends (+0.02), the segments' model capacitance at the node (-1.4367/4)
    assert found[frozenset(("wp", "vg"))] == pytest.approx(0.0625 - 0.35 - 1.4367 / 4, abs=1e-4)
    assert tally.held * 1e15 == pytest.approx(2.0) and tally.joined == 1 and tally.kept == 0


def test_a_chain_deep_at_the_tank_frequency_stays_as_segments():
    text, tally = merged_case("ladder.spice")
    rows = [line for line in text.splitlines() if " rppd " in line]
    assert rows == ["X1 bp net_30_n14_445 vss rppd l=30u w=0.5u", "X2 net_30_n14_445 net_31_4_39 vss rppd l=30u w=0.5u",
                    "X3 net_31_4_39 bias_0 vss rppd l=30u w=0.5u"]
    found = caps(text)
    # the bodies' 2.5 fF to vss is under the model's 2.9567 fF; their 30 aF couplings end up at vss
    assert found[frozenset(("net_30_n14_445", "vss"))] == pytest.approx(5.06, abs=1e-4)
    assert found[frozenset(("net_31_4_39", "vss"))] == pytest.approx(5.06, abs=1e-4)
    assert found[frozenset(("bp", "vss"))] == pytest.approx(0.03, abs=1e-4)
    assert "net_30_n14_015" not in text and "net_31_4_39a" not in text
    assert (tally.kept, tally.joined, tally.segments) == (1, 0, 3)


def test_a_deep_chain_between_quiet_nets_joins():
    text = (CASES / "ladder.spice").read_text()
    assert "X4 tank_p bp cap_cmim" in text
    tally = merge_fingers.Tally()
    merged = merge_fingers.merge(text.replace("X4 tank_p bp cap_cmim", "X4 vdd bp cap_cmim"), tally)[0]
    assert "X1 bp bias_0 vss rppd l=90u w=0.5u" in merged and "net_30_n14_445" not in merged
    # the inner nodes' 5 fF to vss sit at a third and at two thirds: each end takes 2/3 of one and 1/3 of
    # the other, and -2/9 of each lands across, with -2/9 of the segments' 2.9567 fF at each inner node
    found = caps(merged)
    assert found[frozenset(("bp", "vss"))] == pytest.approx(5.0, abs=1e-3)
    assert found[frozenset(("bias_0", "vss"))] == pytest.approx(5.0, abs=1e-3)
    assert found[frozenset(("bp", "bias_0"))] == pytest.approx(-10 / 9 * 2 + 0.01 - 2.9567 * 4 / 9, abs=1e-3)
    assert (tally.kept, tally.joined) == (0, 1)


def differential(found):
    """Capacitance that the tank sees in its odd mode, in fF of one side: the p side's nets at +1, the n
    side's at -1 and the rest quiet."""
    side = {"tank_p": 1, "xpair0_dp": 1, "bp0": 1, "wp0": 1, "tank_n": -1, "xpair0_dn": -1}
    return sum(farads * (side.get(min(pair), 0) - side.get(max(pair), 0)) ** 2 for pair, farads in found.items()) / 2


def test_small_couplings_between_nets_that_swing_with_the_tank_stay():
    text = (CASES / "antiphase.spice").read_text()
    lines = merge_fingers.fingers_joined(merge_fingers.checked(merge_fingers.joined(text.splitlines())))[0]
    assert merge_fingers.swinging(lines) == {"tank_p", "tank_n", "xpair0_dp", "xpair0_dn", "bp0", "wp0"}
    merged, tally = merged_case("antiphase.spice")
    found = caps(merged)
    # a unit's drain against the other tank net is in antiphase and counts twice, plates on one side not at all
    assert found[frozenset(("tank_n", "xpair0_dp"))] == pytest.approx(0.19673, abs=1e-5)
    assert found[frozenset(("tank_p", "xpair0_dn"))] == pytest.approx(0.19493, abs=1e-5)
    assert found[frozenset(("xpair0_dn", "xpair0_dp"))] == pytest.approx(0.00463, abs=1e-5)
    assert found[frozenset(("bp0", "wp0"))] == pytest.approx(0.07848, abs=1e-5)
    # vg1 sits on its 5 pF, so its coupling to the tank goes to vss at both ends
    assert found[frozenset(("tank_p", "vss"))] == pytest.approx(0.17436, abs=1e-5)
    assert found[frozenset(("vg1", "vss"))] == pytest.approx(0.17436, abs=1e-5)
    assert frozenset(("tank_p", "vg1")) not in found
    assert tally.swung * 1e15 == pytest.approx(0.47477, abs=1e-5)
    assert tally.grounded * 1e15 == pytest.approx(0.17436, abs=1e-5)
    # 2 x 10.2502 + 2 x (0.19673 + 0.19493 + 0.00463) + 0.17436 / 2, as in Magic's netlist
    assert differential(found) == pytest.approx(differential(magic_caps(text)), abs=1e-5)
    assert differential(found) == pytest.approx(21.38016, abs=1e-5)


@pytest.mark.parametrize("garble", [
    ("Cw4 bp vss 5e-16", "Cw4 bp vss"),                     # a capacitor without its value
    ("Cw4 bp vss 5e-16", "Cw4 bp vss 5e-16x"),              # a value with a unit that is none
    ("Cw4 bp vss 5e-16", "D4 bp vss dantenna"),             # an element no step accounts for
    ("X1 bp bias_0 vss rppd l=10u w=0.5u", "X1 bp bias_0 vss rppd l=10u 0.5u"),
])
def test_a_garbled_line_fails(garble):
    text = (CASES / "body.spice").read_text()
    assert garble[0] in text
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(text.replace(*garble))


def test_a_segment_without_its_body_fails():
    text = (CASES / "body.spice").read_text()
    with pytest.raises(merge_fingers.MergeError, match="X1"):
        merge_fingers.merge(text.replace("Cw2 net_12_n4_015 vss 3e-15\n", ""))


def run_script(*args):
    return subprocess.run([sys.executable, *args], cwd=Path(__file__).resolve().parent.parent,
                          capture_output=True, text=True)


def test_the_script_reports_its_capacitance_and_fails_on_a_missing_input(tmp_path):
    done = run_script("layout/merge_fingers.py", str(CASES / "body.spice"), str(tmp_path / "out.spice"))
    assert done.returncode == 0
    assert "bodies of 1 rppd segments 3.20 fF" in done.stderr and "rppd model holds 1.06 fF" in done.stderr
    missing = run_script("layout/merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out2.spice"))
    assert missing.returncode != 0 and not (tmp_path / "out2.spice").exists()


def test_the_shift_measurement_fails_on_a_missing_netlist(tmp_path):
    done = run_script("layout/merge_shift.py", str(tmp_path / "none.spice"), "--run", str(tmp_path / "run"))
    assert done.returncode == 1 and "merge_shift" in done.stderr


# SHIFT MEASUREMENT


def test_shifts_are_merged_less_joined_at_each_band_edge():
    results = {("tt", "joined"): {"f_high_ghz": 6.7319, "f_low_ghz": 6.0422},
               ("tt", "merged"): {"f_high_ghz": 6.7289, "f_low_ghz": 6.0428}}
    rows = merge_shift.shifts(results)
    assert [row[1] for row in rows] == ["band 0 at 0.9 V", "band 15 at 0.3 V"]
    assert rows[0][4] == pytest.approx(-3.0e6, abs=1e3) and rows[1][4] == pytest.approx(0.6e6, abs=1e3)


@pytest.mark.parametrize("first, second, expected", [(-3e6, 2e6, -3e6), (2e6, -3e6, -3e6), (6e6, -1e6, 6e6),
                                                     (-1e6, 6e6, 6e6)])
def test_the_largest_shift_keeps_its_sign_in_either_order(first, second, expected):
    rows = [("tt", "a", 0, 0, first), ("fast_cold", "b", 0, 0, second)]
    assert merge_shift.largest(rows) == expected


def test_no_shift_is_no_result():
    with pytest.raises(ValueError):
        merge_shift.largest([])
