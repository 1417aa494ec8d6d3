import ast
import ctypes
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import core  # noqa: E402
import logic  # noqa: E402
from model import band_map, core_drift  # noqa: E402
from model import plant as plant_module  # noqa: E402
from model.plant import BandMap, Plant, PlantError  # noqa: E402
from fw.bringup import Bus, Stored, load  # noqa: E402

XML = """<testsuites><testsuite name="all">
<testcase name="reset_outputs" classname="logic_tb"/>
<testcase name="cold_start" classname="logic_tb"><failure message="cold_start: cal_fail, cause 1"/></testcase>
<testcase name="registers" classname="logic_tb"><error message="crashed"/></testcase>
<testcase name="test_hold" classname="logic_tb"/>
</testsuite></testsuites>"""


def write_results(tmp_path, xml=XML, records=({"case": "reset_outputs", "reset_unknowns": 3},)):
    xml_path = tmp_path / "results.xml"
    xml_path.write_text(xml)
    records_path = tmp_path / "records.jsonl"
    records_path.write_text("".join(json.dumps(r) + "\n" for r in records))
    return xml_path, records_path


# ---- RESULTS OF THE LOGIC BENCH ----

def test_results_count_cases_failures_and_unknowns(tmp_path):
    cases, failed, records, unknowns = logic.read_results(*write_results(tmp_path))
    assert cases == ["reset_outputs", "cold_start", "registers", "test_hold"]
    assert [name for name, _ in failed] == ["cold_start", "registers"]
    assert failed[0][1] == "cold_start: cal_fail, cause 1"
    assert unknowns == 3


def test_results_missing_file_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="did not finish"):
        logic.read_results(tmp_path / "none.xml", tmp_path / "none.jsonl")


def test_results_garbled_xml_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.read_results(*write_results(tmp_path, xml="<testsuites><testcase name="))


def test_results_without_cases_fail(tmp_path):
    with pytest.raises(logic.BenchError, match="no test case"):
        logic.read_results(*write_results(tmp_path, xml="<testsuites></testsuites>"))


def test_results_without_reset_count_fail(tmp_path):
    with pytest.raises(logic.BenchError, match="unknown outputs"):
        logic.read_results(*write_results(tmp_path, records=({"case": "registers"},)))


def test_map_label_names_the_run():
    assert "vco_core extracted" in logic.map_label(logic.MAP_FILE)


def test_map_label_of_a_missing_or_garbled_map_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="band map"):
        logic.map_label(tmp_path / "none.json")
    garbled = tmp_path / "map.json"
    garbled.write_text('{"corner": "tt"}\n')
    with pytest.raises(logic.BenchError, match="generated_by"):
        logic.map_label(garbled)


def test_drift_label_names_its_kind(tmp_path):
    with pytest.raises(logic.BenchError, match="core drift .*none.json"):
        logic.map_label(tmp_path / "none.json", "core drift")


def test_results_of_a_selection_need_no_reset_count(tmp_path):
    xml_path, records_path = write_results(tmp_path, records=({"case": "cold_start_start0"},))
    cases, failed, _, unknowns = logic.read_results(xml_path, records_path, reset_count=False)
    assert unknowns is None and len(cases) == 4 and len(failed) == 2


def test_selection_must_run_exactly_its_cases():
    logic.check_selection(list(reversed(logic.SEARCH_CASES)), logic.SEARCH_CASES)
    with pytest.raises(logic.BenchError, match="missing \\['start_timing'\\]"):
        logic.check_selection(logic.SEARCH_CASES[:-1], logic.SEARCH_CASES)
    with pytest.raises(logic.BenchError, match="extra \\['registers'\\]"):
        logic.check_selection([*logic.SEARCH_CASES, "registers"], logic.SEARCH_CASES)


def cocotb_cases():
    tree = ast.parse((ROOT / "benches" / "logic_tb.py").read_text())
    return [node.name for node in tree.body if isinstance(node, ast.AsyncFunctionDef)
            and any(ast.unparse(d) == "cocotb.test()" for d in node.decorator_list)]


def test_search_cases_are_cases_of_the_bench():
    cases = cocotb_cases()
    assert set(logic.SEARCH_CASES) <= set(cases)
    assert len(set(logic.SEARCH_CASES)) == len(logic.SEARCH_CASES)
    assert {"supply_step_up", "supply_step_down", "drift_cold_to_hot", "drift_hot_to_cold"} <= set(cases)


def test_results_garbled_record_fails(tmp_path):
    xml_path, records_path = write_results(tmp_path)
    records_path.write_text('{"case": "reset_outputs", "reset_unknowns": 0}\n{"case": \n')
    with pytest.raises(logic.BenchError, match="unreadable"):
        logic.read_results(xml_path, records_path)


# ---- PLANT ----

def flat_map(centre=6.4e9, kvco=250e6):
    return BandMap.from_centres([centre - band * 65e6 for band in range(16)], [kvco] * 16)


def plant(band_map, **kw):
    return Plant(band_map, [200e-6, 255e-6, 316e-6, 376e-6], 13.37e3, 21.64e-12, **kw)


def test_fb2_runs_at_a_64th_of_the_oscillator():
    p = plant(flat_map())
    p.apply(bias_en=1, vco_en=1, div_rst_n=1, hold=1, band=0)
    toggles = 0
    while p.time < 1e-6 - 1e-12:
        toggles += p.advance(min(p.step_length(), 1e-6 - p.time))
    assert toggles == 200          # 100 MHz, both edges


def test_loop_settles_at_the_lock_voltage_from_either_side():
    for centre, side in ((6.45e9, -1), (6.35e9, +1)):
        p = plant(flat_map(centre))
        p.apply(bias_en=1, vco_en=1, div_rst_n=1, hold=0, band=0)
        target = p.lock_vtune()
        assert (target - p.vmid) * side == pytest.approx(0.2, abs=1e-9)
        while p.time < 4e-6:
            p.advance(p.step_length())
        assert p.vtune == pytest.approx(target, abs=1e-3)
        assert abs(p.phase_error_s()) < 1e-12


def test_pump_current_scales_the_pull_in():
    times = []
    for icp in (0, 3):
        p = plant(flat_map(6.45e9))
        p.apply(bias_en=1, vco_en=1, div_rst_n=1, hold=0, band=0, icp=icp)
        while abs(p.vtune - p.lock_vtune()) > 0.02:
            p.advance(p.step_length())
        times.append(p.time)
    assert times[1] < 0.8 * times[0]


def test_hold_pins_vtune_to_vmid_and_dead_tank_ignores_the_band():
    p = plant(flat_map(6.45e9), dead_fb2_hz=118.75e6)
    p.apply(bias_en=1, vco_en=1, div_rst_n=1, hold=0, band=0)
    f0 = p.f_fb2()
    p.apply(band=15)
    assert p.f_fb2() == f0 == pytest.approx(118.75e6)
    p.apply(hold=1)
    p.vtune = p.v1 = 0.9
    p.advance(200e-9)
    assert p.vtune == pytest.approx(p.vmid, abs=1e-4)


def test_comparators_hysteresis_both_ways():
    p = plant(flat_map())
    vdd = p.vdd
    p.vtune = 0.25 * vdd - 0.004      # inside the hysteresis: stays clear
    p._compare()
    assert p.comparators()["vt_lo"] == 0
    p.vtune = 0.25 * vdd - 0.006
    p._compare()
    assert p.comparators()["vt_lo"] == 1
    p.vtune = 0.25 * vdd + 0.004      # inside the hysteresis: stays set
    p._compare()
    assert p.comparators()["vt_lo"] == 1
    p.vtune = 0.65 * vdd + 0.006
    p._compare()
    assert p.comparators() == {"vt_lo": 0, "vt_hi": 0, "va_lo": 0, "va_hi": 1}


def test_plant_refuses_unknown_controls_and_wrong_masks():
    p = plant(flat_map())
    with pytest.raises(PlantError, match="unknown"):
        p.apply(band=None)
    with pytest.raises(PlantError, match="unknown control"):
        p.apply(trim=1)
    for wrong in (0x01FF, 0x07FF, 0x00FF):
        with pytest.raises(PlantError, match="pairs"):
            p.apply(bias_en=1, vco_en=1, mask=wrong)


def test_plant_runs_the_lowest_ten_pairs_and_any_other_ten():
    p = plant(flat_map())
    assert p.controls["mask"] == 0x03FF
    for mask in (0x03FF, 0xFFC0, 0x555F):
        p.apply(bias_en=1, vco_en=1, mask=mask)
        assert p.running()


def test_band_map_refuses_a_falling_band():
    bands = [[6.4e9, 6.5e9]] * 15 + [[6.5e9, 6.4e9]]
    with pytest.raises(PlantError, match="rising"):
        BandMap(bands, (0.3, 0.9))


def test_reference_stopped_pumps_vtune_to_the_low_clamp_and_fb2_runs_on():
    p = plant(flat_map(6.4e9))
    p.apply(bias_en=1, vco_en=1, div_rst_n=1, hold=0, band=0)
    p.reference = False
    while p.time < 2e-6:
        p.advance(p.step_length())
    assert p.vtune == pytest.approx(p.v_low)
    assert p.comparators()["vt_lo"] == 1
    assert p.f_fb2() == pytest.approx(p.map.frequency(0, p.v_low) / 64)
    assert p.f_fb2() > 90e6


def present_drift(tmp_path):
    """The array core's recorded drift and pushing, through the generator as the bench takes them."""
    path = tmp_path / "core_drift.json"
    record = core_drift.core_drift((ROOT / "tests" / "cases" / "core_drift_present.log").read_text(), "tt", "log")
    path.write_text(json.dumps(record))
    return path


def test_measured_map_drifts_down_as_it_heats(tmp_path):
    measured, _ = BandMap.measured(drift_path=present_drift(tmp_path))
    cold = measured.frequency(6, 0.6, -40)
    hot = measured.frequency(6, 0.6, 105)
    assert cold - hot == pytest.approx(68.24e6, rel=1e-3)
    assert measured.frequency(6, 0.6, 27) == measured.frequency(6, 0.6)


def test_supply_step_pushes_the_oscillator_and_moves_the_windows(tmp_path):
    measured, record = BandMap.measured(drift_path=present_drift(tmp_path))
    p = Plant(measured, record["icp_a"], record["r1_ohm"], record["c1_f"])
    p.apply(bias_en=1, vco_en=1, div_rst_n=1, hold=0, band=6)
    p.vtune = p.v1 = 0.6
    before = p.f_vco()
    p.set_supply(1.26)
    assert p.vtune == 0.6
    assert p.f_vco() - before == pytest.approx(-880e6 * 0.06, abs=1.0)
    assert p.vmid == pytest.approx(0.63)
    assert {name: c.threshold for name, c in p.monitor.items()} == pytest.approx(
        {"vt_lo": 0.315, "vt_hi": 0.945, "va_lo": 0.441, "va_hi": 0.819})
    assert p.v_high == pytest.approx(1.239)

    # the thresholds moved under a vtune that stayed put
    p.vtune = 0.31
    p._compare()
    assert p.comparators()["vt_lo"] == 0
    p.vtune = 0.6
    p.set_supply(1.14)
    assert p.f_vco() - before == pytest.approx(880e6 * 0.06, abs=1.0)
    p.vtune = 0.29
    p._compare()
    assert p.comparators() == {"vt_lo": 0, "vt_hi": 0, "va_lo": 1, "va_hi": 0}
    with pytest.raises(PlantError, match="supply"):
        p.set_supply(0.0)


def test_own_maps_neither_drift_nor_push():
    p = plant(flat_map())
    p.apply(bias_en=1, vco_en=1, div_rst_n=1, hold=0, band=0)
    before = p.f_vco()
    p.temp = 105.0
    p.set_supply(1.26)
    assert p.f_vco() == before


def test_committed_map_is_the_extracted_core_at_tt():
    record = json.loads(plant_module.MAP_FILE.read_text())
    assert record["corner"] == "tt" and record["core"] == "vco_core extracted"
    assert "blocks run at tt, vco_core extracted" in record["generated_by"]

    # the drawn core steps 36 to 76 MHz over the three runs, 42 to 65 MHz at tt
    centres = [sum(band) / 2 for band in record["bands_hz"]]
    steps = [a - b for a, b in zip(centres, centres[1:])]
    assert 38e6 < min(steps) and max(steps) < 70e6
    bench = (ROOT / "benches" / "logic_tb.py").read_text()
    smallest = float(re.search(r"^SMALLEST_STEP = ([\d.e]+)$", bench, re.M)[1])
    assert smallest <= min(steps)


# ---- BAND MAP FROM A BLOCKS LOG ----

HEADER = "# bench blocks at tt: mask 0x03ff of 10 pairs, every figure schematic, vco_core extracted unless it says model"


def blocks_log(bands=16, filter_line=True, header=HEADER):
    lines = [header] if header else []
    lines += [f"# band {b}: {6.9 - 0.065 * b:.4f} to {7.05 - 0.065 * b:.4f} GHz over vtune 0.25 to 0.75 vdd"
              for b in range(bands)]
    if filter_line:
        lines.append("# filter fitted to the .ac run: R1 13.37 k, C1 21.64 p, C2 0.463 p, R3 2.17 k, C3 0.509 p")
    for code, current in enumerate((227.0, 298.0, 369.0, 439.0)):
        lines += [f"icp_up_ua_{code} = {current}", f"icp_dn_ua_{code} = {current}"]
    lines += ["icp_pulse_up_ua = 250", "icp_pulse_dn_ua = 262"]
    return "\n".join(lines) + "\n"


def test_band_map_reads_a_blocks_log():
    record = band_map.band_map(blocks_log(), "tt", "log", 1.2)
    assert record["window_v"] == [0.3, 0.9]
    assert record["bands_hz"][2] == [pytest.approx(6.77e9), pytest.approx(6.92e9)]
    assert record["r1_ohm"] == pytest.approx(13.37e3)
    assert record["c1_f"] == pytest.approx(21.64e-12)
    assert record["icp_a"][1] == pytest.approx(256e-6)
    assert record["icp_a"][3] == pytest.approx(256e-6 * 439 / 298)
    assert record["core"] == "vco_core extracted"
    assert record["generated_by"].startswith("model/band_map.py from log, blocks run at tt, vco_core extracted")


def test_band_map_tells_a_schematic_core():
    header = "# bench blocks at tt: mask 0x03ff of 10 pairs, every figure schematic"
    record = band_map.band_map(blocks_log(header=header), "tt", "log", 1.2)
    assert record["core"] == "vco_core schematic"
    assert "vco_core schematic" in record["generated_by"]


def test_band_map_refuses_a_log_without_its_header_or_of_another_corner():
    with pytest.raises(ValueError, match="bench blocks"):
        band_map.band_map(blocks_log(header=None), "tt", "log", 1.2)
    with pytest.raises(ValueError, match="slow_hot"):
        band_map.band_map(blocks_log(), "slow_hot", "log", 1.2)


def test_band_map_refuses_a_short_log():
    with pytest.raises(ValueError, match="codes"):
        band_map.band_map(blocks_log(bands=15), "tt", "log", 1.2)
    with pytest.raises(ValueError, match="filter"):
        band_map.band_map(blocks_log(filter_line=False), "tt", "log", 1.2)
    with pytest.raises(ValueError, match="icp_pulse_dn_ua"):
        band_map.band_map(blocks_log().replace("icp_pulse_dn_ua = 262\n", ""), "tt", "log", 1.2)


# ---- ONE PAIR COUNT EVERYWHERE ----

def ones(mask):
    return bin(mask).count("1")


def rtl_mask_constants(tmp_path):
    """K_SEL and MASK_RESET as Icarus elaborates them from the timing file."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog, vvp) is not installed")
    source = tmp_path / "mask_constants.sv"
    source.write_text('module mask_constants;\n`include "pll_timing.svh"\n'
                      'initial $display("%0d %0d", K_SEL, MASK_RESET);\nendmodule\n')
    build = tmp_path / "mask_constants.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(build), str(source)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    found = re.fullmatch(r"(\d+) (\d+)", run.stdout.strip())
    assert found, f"unexpected output {run.stdout!r}"
    return int(found[1]), int(found[2])


def test_pair_count_agrees_across_rtl_firmware_and_benches(tmp_path):
    header = (ROOT / "fw" / "pll_regs.h").read_text()
    rtl, reset = rtl_mask_constants(tmp_path)
    firmware = int(re.search(r"#define PLL_K_SEL\s+(\d+)u", header)[1])
    assert rtl == firmware == core.K_SEL == plant_module.K_SEL == 10
    assert reset == core.default_mask() == 0x03FF
    assert Plant(flat_map(), [200e-6] * 4, 13.37e3, 21.64e-12).controls["mask"] == reset


def test_logic_bench_masks_have_the_counts_their_cases_need():
    tree = ast.parse((ROOT / "benches" / "logic_tb.py").read_text())
    masks = {node.targets[0].id: ast.literal_eval(node.value) for node in tree.body
             if isinstance(node, ast.Assign) and len(node.targets) == 1 and isinstance(node.targets[0], ast.Name)
             and node.targets[0].id in ("MASK_STORED", "MASK_TEST", "WRONG_MASKS")}
    reset = (1 << plant_module.K_SEL) - 1
    stored, test, wrong = masks["MASK_STORED"], masks["MASK_TEST"], masks["WRONG_MASKS"]
    assert ones(stored) == ones(test) == plant_module.K_SEL
    assert len({stored, test, reset}) == 3
    counts = [ones(mask) for mask in wrong]
    assert plant_module.K_SEL not in counts
    assert {0, plant_module.K_SEL - 1, plant_module.K_SEL + 1, 16} <= set(counts)
    assert any(ones(mask) == plant_module.K_SEL - 1 and mask > 0xFF for mask in wrong)
    assert any(ones(mask) == plant_module.K_SEL + 1 and mask & 0xF000 for mask in wrong)


# ---- BRING-UP CODE'S MASK CHECK ----

@pytest.fixture(scope="module")
def bringup_library(tmp_path_factory):
    if shutil.which("gcc") is None:
        pytest.fail("gcc is not installed")
    library = tmp_path_factory.mktemp("fw") / "libpll_bringup.so"
    built = subprocess.run(["gcc", "-std=c99", "-O2", "-Wall", "-Wextra", "-Werror", "-shared", "-fPIC",
                            "-o", str(library), str(ROOT / "fw" / "pll_bringup.c")], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    return load(library)


def bring_up(library, mask):
    """pll_bringup against registers that take any mask and lock at once, with the writes it made."""
    registers = {0x0C: 0x03FF, 0x04: 0}
    writes = []

    def read(address):
        return 0x64170001 if address == 0x14 else registers.get(address, 0)

    def write(address, data):
        writes.append((address, data))
        if address == 0x00:
            registers[0x04] = 1 if data & 2 else 0
        elif address == 0x0C:
            registers[0x0C] = data

    bus = Bus(Bus._fields_[0][1](read), Bus._fields_[1][1](write), Bus._fields_[2][1](lambda cycles: None))
    status = ctypes.c_uint32(0)
    result = library.pll_bringup(ctypes.byref(bus), ctypes.byref(Stored(mask, -1)), ctypes.byref(status))
    return result, writes


def test_bringup_loads_a_mask_of_ten_pairs(bringup_library):
    for mask in (0x1F1F, 0xFFC0):
        result, writes = bring_up(bringup_library, mask)
        assert result == 0
        assert (0x0C, mask) in writes


def test_bringup_refuses_a_stored_mask_of_nine_or_eleven_pairs(bringup_library):
    for mask in (0x01FF, 0x1F0F, 0x07FF, 0x3F1F, 0x00FF, 0x0000, 0xFFFF):
        result, writes = bring_up(bringup_library, mask)
        assert result == -2, f"mask {mask:#06x} of {ones(mask)} pairs gave {result}"
        assert writes == [], f"mask {mask:#06x} reached the bus"


# ---- WINDOW PLACEMENT IN THE RTL ----

def placed(fast, slow):
    """Code where a straight line through the counts of codes 0 and 15 crosses 128, half rounded up."""
    if fast <= 128:
        return 0
    if slow >= 128:
        return 15
    return math.floor(15 * (fast - 128) / (fast - slow) + 0.5)


@pytest.fixture(scope="module")
def rtl_crossings(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog, vvp) is not installed")
    build = tmp_path_factory.mktemp("crossing") / "crossing.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(build),
                               str(ROOT / "tests" / "cases" / "logic_crossing.sv"), str(ROOT / "rtl" / "pll_search.sv")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    rows = [tuple(int(field) for field in line.split()) for line in run.stdout.splitlines()
            if re.fullmatch(r"\d+ \d+ \d+ \d+", line)]
    assert len(rows) == 73 * 73 + 2
    return {(fast, slow): (code, apart) for fast, slow, code, apart in rows}


def test_placement_known_answers():
    assert placed(132, 122) == 6          # 15 * 4 / 10
    assert placed(133, 122) == 7          # 6.82
    assert placed(129, 127) == 8          # 7.5, half up
    assert placed(128, 100) == 0 and placed(160, 128) == 15


def test_rtl_places_the_window_as_the_straight_line(rtl_crossings):
    wrong = {pair: got[0] for pair, got in rtl_crossings.items() if got[0] != placed(*pair)}
    assert not wrong, f"RTL crossing differs at {sorted(wrong.items())[:5]}"
    assert rtl_crossings[(511, 0)][0] == 11 and rtl_crossings[(0, 511)][0] == 0


def test_rtl_dead_tank_test_is_signed_and_four_counts(rtl_crossings):
    timing = (ROOT / "rtl" / "pll_timing.svh").read_text()
    dead_diff = int(re.search(r"localparam int DEAD_DIFF\s*=\s*(\d+);", timing)[1])
    assert dead_diff == 4
    assert rtl_crossings[(132, 128)][1] == 1 and rtl_crossings[(131, 128)][1] == 0
    assert rtl_crossings[(128, 132)][1] == 0, "a band map that rises with the code passed"
    assert rtl_crossings[(152, 152)][1] == 0 and rtl_crossings[(153, 152)][1] == 0
    wrong = [pair for pair, got in rtl_crossings.items() if got[1] != (pair[0] - pair[1] >= dead_diff)]
    assert not wrong, f"dead-tank test differs at {wrong[:5]}"

