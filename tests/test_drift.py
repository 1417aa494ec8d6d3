import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import drift  # noqa: E402
from drift import DriftError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_figures_are_read_from_a_run_log():
    figures = drift.parse_figures((CASES / "drift_run.log").read_text())
    assert figures["f_b7_v0p6_ghz"] == pytest.approx(6.41234)
    assert figures["amp_b7_v0p6_v"] == pytest.approx(1.08983)
    assert "vdmax" not in figures


def test_drift_is_the_largest_change_over_temperature():
    freqs = {(-40.0, 0.6): 6.400, (27.0, 0.6): 6.390, (105.0, 0.6): 6.375,
             (-40.0, 0.3): 6.330, (27.0, 0.3): 6.325, (105.0, 0.3): 6.322}
    by_tune, worst = drift.worst_drift(freqs)
    assert by_tune[0.6] == pytest.approx(25.0)
    assert by_tune[0.3] == pytest.approx(8.0)
    assert worst == pytest.approx(25.0)


def test_drift_takes_the_worst_vtune_in_either_order():
    low_first = {(-40.0, 0.3): 6.30, (105.0, 0.3): 6.34, (-40.0, 0.9): 6.50, (105.0, 0.9): 6.51}
    high_first = {(-40.0, 0.3): 6.30, (105.0, 0.3): 6.31, (-40.0, 0.9): 6.50, (105.0, 0.9): 6.54}
    assert drift.worst_drift(low_first)[1] == pytest.approx(40.0)
    assert drift.worst_drift(high_first)[1] == pytest.approx(40.0)


def test_a_rising_and_a_falling_frequency_give_the_same_drift():
    rising = {(-40.0, 0.6): 6.38, (105.0, 0.6): 6.41}
    falling = {(-40.0, 0.6): 6.41, (105.0, 0.6): 6.38}
    assert drift.worst_drift(rising)[1] == pytest.approx(30.0)
    assert drift.worst_drift(falling)[1] == pytest.approx(30.0)


def test_a_missing_or_dead_point_fails():
    with pytest.raises(DriftError):
        drift.worst_drift({(-40.0, 0.6): 6.40, (105.0, 0.6): 6.38, (-40.0, 0.9): 6.45})
    with pytest.raises(DriftError):
        drift.worst_drift({(-40.0, 0.6): 6.40, (105.0, 0.6): 0.0})
    with pytest.raises(DriftError):
        drift.worst_drift({(27.0, 0.6): 6.40})


def test_a_garbled_log_gives_no_figure():
    assert drift.parse_figures("f_b7_v0p6_ghz = six\nloop gain 2.7\n") == {}


def test_the_deck_simulates_the_given_core_with_its_pair_count(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt vco_core\n.ends\n")
    text = drift.deck_text(8, 0.6, 10, netlist)
    assert f".include {netlist}" in text.splitlines()
    assert ".include cells/vco_core.sp" not in text
    assert ".param band=8 vtune=0.6 pairs=10 first=0" in text.splitlines()


def test_a_missing_extraction_fails(tmp_path):
    with pytest.raises(drift.DriftError):
        drift.deck_text(8, 0.6, 10, tmp_path / "none.spice")
