import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import core_drift  # noqa: E402
from model.plant import BandMap, CoreDrift, PlantError  # noqa: E402

RUN_LOG = ROOT / "tests" / "cases" / "core_drift_run.log"
PRESENT_LOG = ROOT / "tests" / "cases" / "core_drift_present.log"


def fixture_text():
    return RUN_LOG.read_text()


def with_line(text, name, line):
    """The log with the figure line of name replaced by line, or dropped when line is None."""
    lines = [row for row in text.splitlines() if not row.startswith(f"{name} =")]
    assert len(lines) == len(text.splitlines()) - 1, f"the fixture has no single {name} line"
    if line is not None:
        lines.append(line)
    return "\n".join(lines) + "\n"


# ---- KNOWN ANSWERS ----

def test_drift_is_hot_minus_cold_at_each_vtune():
    record = core_drift.core_drift(fixture_text(), "tt", "log")
    assert record["vtune_v"] == [0.3, 0.6, 0.9]
    assert record["drift_hz"] == [-12_000_000, -13_000_000, -15_000_000]
    assert record["temps_c"] == [-40.0, 105.0] and record["span_k"] == 145.0
    assert record["band"] == 6


def test_pushing_is_signed_over_the_whole_40_mv():
    record = core_drift.core_drift(fixture_text(), "tt", "log")
    assert record["pushing_hz_per_v"] == -50_000_000


def test_present_core_gives_the_recorded_drift():
    record = core_drift.core_drift(PRESENT_LOG.read_text(), "tt", "log")
    assert record["drift_hz"] == [-63_640_000, -68_240_000, -75_810_000]
    assert record["pushing_hz_per_v"] == -880_000_000


def test_rising_frequencies_give_positive_figures():
    text = with_line(fixture_text(), "f_hot_v0p9_ghz", "f_hot_v0p9_ghz = 6.53500")
    text = with_line(text, "f_vdd_high_ghz", "f_vdd_high_ghz = 6.44300")
    record = core_drift.core_drift(text, "tt", "log")
    assert record["drift_hz"][2] == 15_000_000
    assert record["pushing_hz_per_v"] == 50_000_000


def test_generated_by_names_the_log_corner_and_core():
    record = core_drift.core_drift(fixture_text(), "tt", "tests/cases/core_drift_run.log")
    first = next(iter(record))
    assert first == "generated_by"
    assert record[first].startswith("model/core_drift.py from tests/cases/core_drift_run.log, core run at tt (")
    assert "netlist build/extracted/vco_core_sim.spice" in record[first]
    assert record[first].endswith("regenerate, never edit")


# ---- REFUSED LOGS ----

@pytest.mark.parametrize("name", core_drift.FIGURES)
def test_a_missing_figure_fails(name):
    with pytest.raises(ValueError, match=f"lacks {name}"):
        core_drift.core_drift(with_line(fixture_text(), name, None), "tt", "log")


@pytest.mark.parametrize("value", ["6.4x1", "", "six", "6.44 GHz"])
def test_a_garbled_value_fails(value):
    text = with_line(fixture_text(), "f_hot_v0p6_ghz", f"f_hot_v0p6_ghz = {value}")
    with pytest.raises(ValueError, match="not a number"):
        core_drift.core_drift(text, "tt", "log")


@pytest.mark.parametrize("value, problem", [("nan", "not finite"), ("inf", "not finite"), ("0", "not a frequency"),
                                            ("-6.437", "not a frequency")])
def test_a_frequency_that_is_not_one_fails(value, problem):
    text = with_line(fixture_text(), "f_cold_v0p3_ghz", f"f_cold_v0p3_ghz = {value}")
    with pytest.raises(ValueError, match=problem):
        core_drift.core_drift(text, "tt", "log")


def test_pushing_figure_of_nan_fails():
    text = with_line(fixture_text(), "pushing_mhz_per_v", "pushing_mhz_per_v = nan")
    with pytest.raises(ValueError, match="not finite"):
        core_drift.core_drift(text, "tt", "log")


def test_a_band_that_is_no_code_fails():
    for value in ("6.5", "16", "-1"):
        text = with_line(fixture_text(), "drift_band", f"drift_band = {value}")
        with pytest.raises(ValueError, match="band code"):
            core_drift.core_drift(text, "tt", "log")


def test_two_values_of_one_figure_fail():
    text = fixture_text() + "drift_mhz = 16.0\n"
    with pytest.raises(ValueError, match="different values"):
        core_drift.core_drift(text, "tt", "log")


def test_another_corner_or_no_header_fails():
    with pytest.raises(ValueError, match="corner tt, not slow_hot"):
        core_drift.core_drift(fixture_text(), "slow_hot", "log")
    headless = "\n".join(row for row in fixture_text().splitlines() if not row.startswith("# bench")) + "\n"
    with pytest.raises(ValueError, match="0 '# bench core at' lines"):
        core_drift.core_drift(headless, "tt", "log")
    with pytest.raises(ValueError, match="2 '# bench core at' lines"):
        core_drift.core_drift(fixture_text() + fixture_text().splitlines()[0] + "\n", "tt", "log")


def test_figures_that_disagree_with_the_frequencies_fail():
    with pytest.raises(ValueError, match="drift_mhz"):
        core_drift.core_drift(with_line(fixture_text(), "drift_mhz", "drift_mhz = 7.5"), "tt", "log")
    with pytest.raises(ValueError, match="pushing_mhz_per_v"):
        core_drift.core_drift(with_line(fixture_text(), "pushing_mhz_per_v", "pushing_mhz_per_v = 25.0"), "tt", "log")
    with pytest.raises(ValueError, match="rises with the supply"):
        text = with_line(fixture_text(), "f_vdd_high_ghz", "f_vdd_high_ghz = 6.44300")
        core_drift.core_drift(with_line(text, "pushing_mhz_per_v", "pushing_mhz_per_v = -50.0"), "tt", "log")


# ---- COMMAND ----

def run_generator(*args):
    return subprocess.run([sys.executable, str(ROOT / "model" / "core_drift.py"), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


def test_command_writes_what_the_plant_reads(tmp_path):
    out = tmp_path / "core_drift.json"
    done = run_generator(RUN_LOG, "--out", out)
    assert done.returncode == 0, done.stderr
    assert json.loads(out.read_text())["pushing_hz_per_v"] == -50_000_000
    drift, _ = CoreDrift.measured(out)
    measured, _ = BandMap.measured(drift_path=out)

    # a fixed code slows as the die heats and as the supply rises
    cold = measured.frequency(6, 0.6, -40.0)
    hot = measured.frequency(6, 0.6, 105.0)
    assert cold - hot == pytest.approx(13e6, abs=1.0)
    assert measured.frequency(6, 0.6, 27.0, 1.26) - measured.frequency(6, 0.6) == pytest.approx(-3e6, abs=1.0)
    assert drift.offset(0.45, 105.0, 0.0) == pytest.approx(-12.5e6 * 78 / 145, abs=1.0)


def test_command_fails_with_a_message(tmp_path):
    log = tmp_path / "core.log"
    log.write_text(with_line(fixture_text(), "f_vdd_low_ghz", None))
    out = tmp_path / "core_drift.json"
    done = run_generator(log, "--out", out)
    assert done.returncode != 0
    assert "core_drift: the log lacks f_vdd_low_ghz" in done.stderr
    assert not out.exists()
    done = run_generator(RUN_LOG, "--corner", "fast_cold", "--out", out)
    assert done.returncode != 0 and "not fast_cold" in done.stderr
    done = run_generator(tmp_path / "none.log", "--out", out)
    assert done.returncode != 0 and "core_drift:" in done.stderr


# ---- PLANT'S READING ----

def test_plant_refuses_a_missing_or_broken_drift_file(tmp_path):
    with pytest.raises(PlantError, match="core drift"):
        BandMap.measured(drift_path=tmp_path / "none.json")
    record = core_drift.core_drift(fixture_text(), "tt", "log")
    for key, value in (("drift_hz", [-12e6, None, -15e6]), ("span_k", 0.0), ("pushing_hz_per_v", "fast"),
                       ("vtune_v", [0.3, 0.9, 0.6]), ("drift_hz", [-12e6, -13e6])):
        broken = tmp_path / "broken.json"
        broken.write_text(json.dumps({**record, key: value}))
        with pytest.raises(PlantError, match="core drift"):
            CoreDrift.measured(broken)
    broken.write_text(json.dumps({k: v for k, v in record.items() if k != "pushing_hz_per_v"}))
    with pytest.raises(PlantError, match="pushing_hz_per_v"):
        CoreDrift.measured(broken)


def test_committed_drift_is_a_core_run_at_tt():
    path = ROOT / "model" / "core_drift.json"
    assert path.is_file(), "model/core_drift.json is not generated yet: python3 model/core_drift.py LOG --corner tt"
    record = json.loads(path.read_text())
    assert record["corner"] == "tt"
    assert "core run at tt" in record["generated_by"]
    assert "tests/cases/" not in record["generated_by"], "the committed drift comes from a test fixture"
    CoreDrift.measured(path)
