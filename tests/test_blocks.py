import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402
import sim  # noqa: E402


def ladder(top=7.0e9, step=60e6, span=100e6):
    """Sixteen bands falling by one step a code, each spanning span over the window."""
    return {band: (top - band * step - span, top - band * step) for band in range(16)}


# COVERAGE

def test_coverage_of_an_even_ladder():
    edges = ladder()
    fmin, fmax, (overlap, _) = blocks.coverage(edges)
    assert fmin == pytest.approx(7.0e9 - 15 * 60e6 - 100e6)
    assert fmax == pytest.approx(7.0e9)
    # each band spans 100 MHz and the step is 60 MHz, so neighbours share 40 MHz
    assert overlap == pytest.approx(100 * 40 / 60)


@pytest.mark.parametrize("narrow", [8, 9])
def test_coverage_finds_the_smallest_overlap_on_either_side(narrow):
    edges = ladder()
    low, high = edges[narrow]
    edges[narrow] = (low + 20e6, high - 20e6)
    _, _, (overlap, boundary) = blocks.coverage(edges)
    assert overlap < 100 * 40 / 60 - 10
    assert boundary in (narrow - 1, narrow)


def test_coverage_ignores_bands_far_from_the_covered_span():
    edges = ladder()
    low, high = edges[15]
    edges[15] = (low + 30e6, high)      # lowest band, far below 6.25 GHz
    _, _, (overlap, _) = blocks.coverage(edges)
    assert overlap == pytest.approx(100 * 40 / 60)


def test_coverage_with_a_missing_band_fails():
    edges = ladder()
    del edges[3]
    with pytest.raises(blocks.BenchError):
        blocks.coverage(edges)


@pytest.mark.parametrize("bad", [(6.4e9, 6.3e9), (float("nan"), 6.4e9)])
def test_coverage_with_a_garbled_band_fails(bad):
    edges = ladder()
    edges[5] = bad
    with pytest.raises(blocks.BenchError):
        blocks.coverage(edges)


def test_coverage_with_bands_in_the_wrong_order_fails():
    edges = ladder()
    edges[6], edges[7] = edges[7], edges[6]
    with pytest.raises(blocks.BenchError):
        blocks.coverage(edges)


# KVCO

def test_kvco_of_a_known_curve():
    volts = np.linspace(0.3, 0.9, 7)
    freqs = 6.3e9 + 200e6 * (volts - 0.3) + 100e6 * (volts - 0.3) ** 2
    low, high, lock, at_lock = blocks.kvco_range(np.column_stack([volts, freqs]))
    # secants of a parabola are its slope at each segment's middle
    assert low == pytest.approx(200e6 + 200e6 * 0.05, rel=1e-6)
    assert high == pytest.approx(200e6 + 200e6 * 0.55, rel=1e-6)
    assert lock == pytest.approx(0.3 + (np.sqrt(4 + 4) - 2) / 2, rel=1e-2)
    assert 200e6 < at_lock < 320e6


@pytest.mark.parametrize("flat_end", ["low", "high"])
def test_kvco_sees_a_flat_end_of_either_side(flat_end):
    volts = np.linspace(0.3, 0.9, 7)
    slopes = np.full(6, 250e6)
    slopes[0 if flat_end == "low" else -1] = 130e6
    freqs = 6.25e9 + np.concatenate([[0], np.cumsum(slopes * 0.1)])
    low, high, _, _ = blocks.kvco_range(np.column_stack([volts, freqs]))
    assert low == pytest.approx(130e6)
    assert high == pytest.approx(250e6)


def test_kvco_of_a_curve_out_of_order_fails():
    volts = np.array([0.3, 0.5, 0.4, 0.6])
    with pytest.raises(blocks.BenchError):
        blocks.kvco_range(np.column_stack([volts, 6.3e9 + 2e8 * volts]))


def test_kvco_of_a_falling_curve_fails():
    volts = np.linspace(0.3, 0.9, 7)
    with pytest.raises(blocks.BenchError):
        blocks.kvco_range(np.column_stack([volts, 6.5e9 - 200e6 * volts]))


# FM NOISE AND SPREAD

def test_fm_noise_of_a_known_source():
    # 100 MHz/V times 10 nV/rtHz is 1 Hz/rtHz; at 1 MHz that is 1e-6 rad/rtHz, so L = 1e-12 / 2
    assert blocks.fm_noise_dbc(100e6, 10e-9, 1e6) == pytest.approx(-120 - 3.0103, abs=1e-3)


def test_spread_in_both_orders():
    assert blocks.spread_pct([90, 100, 110]) == pytest.approx(20.0)
    assert blocks.spread_pct([110, 100, 90]) == pytest.approx(20.0)


# PUMP NOISE SWEEP

SWEEP_F = np.logspace(4, 8, 81)
WHITE = (10.2e-12) ** 2       # A²/Hz


def pump_sweep(corner=3e6, gate=4e-20, gate_pole=265e3):
    """A floor, 1/f of the sources above it and a gate noise behind a one-pole filter, like the pump's sweep."""
    return WHITE * (1 + corner / SWEEP_F) + gate / (1 + (SWEEP_F / gate_pole) ** 2)


def test_pump_floor_of_a_known_sweep():
    floor, slope, rms = blocks.pump_floor(SWEEP_F, pump_sweep())
    assert floor == pytest.approx(WHITE, rel=0.01)
    assert slope == pytest.approx(WHITE * 3e6, rel=0.05)
    assert rms < 0.03


def test_pump_floor_of_a_white_sweep_is_all_of_it():
    floor, _, _ = blocks.pump_floor(SWEEP_F, np.full(SWEEP_F.shape, WHITE))
    assert floor == pytest.approx(WHITE, rel=1e-9)


def test_pump_noise_reaches_the_model_as_floor_and_excess():
    # the model's output current at 10 kHz and 100 MHz against floor·d + excess·d² with the fitted floor
    density = pump_sweep()
    floor, _, _ = blocks.pump_floor(SWEEP_F, density)
    loop = blocks.Loop(300e-6, 250e6, FILTER)
    duty = loop.t_reset * loop.f_ref
    f = np.array([1e4, 1e8])
    sources = {"pump": (SWEEP_F, density), "pump_floor": floor, "reference": False, "filter": False}
    level = loop.noise(f, sources)["pump"]
    transfer = np.abs(loop.pump_transfer(f)) ** 2 / 2
    excess = density[[0, -1]] - floor
    assert level == pytest.approx(10 * np.log10((duty * floor + duty ** 2 * excess) * transfer), abs=0.01)
    for wrong in ((2 * duty * floor + duty ** 2 * excess), (duty * floor + 2 * duty ** 2 * excess),
                  (duty * floor + duty * excess)):
        assert np.max(np.abs(level - 10 * np.log10(wrong * transfer))) > 1.0


@pytest.mark.parametrize("garble", ["nan", "zero", "rising", "short_top", "starts_late", "one_point", "unsorted",
                                    "still_falling", "below_floor"])
def test_a_garbled_pump_sweep_fails(garble):
    f, density = SWEEP_F.copy(), pump_sweep()
    if garble == "nan":
        density[30] = np.nan
    elif garble == "zero":
        density[50] = 0.0
    elif garble == "rising":
        density = density * (1 + (f / 1e7) ** 2)
    elif garble == "short_top":
        f, density = f[:-10], density[:-10]
    elif garble == "starts_late":
        f, density = f[10:], density[10:]
    elif garble == "one_point":
        f, density = f[:1], density[:1]
    elif garble == "unsorted":
        f[[3, 4]] = f[[4, 3]]
    elif garble == "still_falling":
        density = pump_sweep(corner=1e8)
    elif garble == "below_floor":
        density[20] = 0.5 * WHITE
    with pytest.raises(blocks.BenchError):
        blocks.pump_floor(f, density)


def test_a_missing_or_garbled_sweep_file_fails(tmp_path):
    with pytest.raises(blocks.BenchError):
        blocks.read_sweep(tmp_path / "pump_noise.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1.0e+04 3.3e-10\n 1.1e+04 nonsense\n")
    with pytest.raises(blocks.BenchError):
        blocks.read_sweep(garbled)
    three = tmp_path / "three.txt"
    three.write_text(" 1.0e+04 3.3e-10 1.0\n 1.1e+04 3.2e-10 1.0\n")
    with pytest.raises(blocks.BenchError):
        blocks.read_sweep(three)
    good = tmp_path / "good.txt"
    good.write_text(" 1.0e+04 3.0e-10\n 1.0e+08 1.0e-11\n")
    f, density = blocks.read_sweep(good)
    assert f == pytest.approx([1e4, 1e8])
    assert density == pytest.approx([9e-20, 1e-22])


def test_pump_noise_deck_sweeps_the_band_at_the_lock_point(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    deck = blocks.pump_noise_deck(sim.Inputs(tmp_path, header, netlist, 1.2, "tt"), 0.4321)
    assert "vout outs 0 dc 0.4321 ac 1" in deck
    assert "noise v(out,outs) vout dec 20 1.0e+04 1.0e+08" in deck
    assert ".option sparse" in deck and "klu" not in deck.lower()
    assert "vup ups 0 dc 1.2" in deck and "vdn dns 0 dc 1.2" in deck


# INPUTS

def test_missing_inputs_fail(tmp_path):
    with pytest.raises(sim.SimError):
        sim.Inputs(tmp_path, tmp_path / "none.spice", tmp_path / "none.spice", 1.2, "tt")


def test_a_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    with pytest.raises(sim.SimError):
        sim.Inputs(tmp_path, header, netlist, 1.2, "tt")


def test_mismatch_header_swaps_the_sections(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /m/cornerMOSlv.lib mos_ss\n.lib /m/cornerDIO.lib dio_ss\n.option seed=1\n.temp 105\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    text = sim.Inputs(tmp_path, header, netlist, 1.14, "slow_hot").mismatch_header(7).read_text()
    assert "mos_ss_mismatch" in text and "dio_ss\n" in text and "seed=7" in text


def test_an_echoed_value_that_is_missing_or_garbled_fails():
    assert sim.echoed("x = 1.5\n", "x") == 1.5
    with pytest.raises(sim.SimError):
        sim.echoed("y = 1.5\n", "x")
    with pytest.raises(sim.SimError):
        sim.echoed("x = \n", "x")


# FILTER FIT

def test_filter_fit_recovers_a_known_filter():
    known = blocks.Filter(13e3, 22e-12, 0.05e-12, 2.2e3, 0.4e-12)
    f = np.logspace(4, np.log10(3e8), 120)
    fitted = blocks.fit_filter(f, known.transimpedance(f), known.input_impedance(f))
    assert fitted.r1 == pytest.approx(13e3, rel=0.01)
    assert fitted.c1 == pytest.approx(22e-12, rel=0.01)
    assert fitted.r3 == pytest.approx(2.2e3, rel=0.05)


def test_filter_fit_of_a_table_that_starts_too_high_fails():
    known = blocks.Filter(13e3, 22e-12, 0.05e-12, 2.2e3, 0.4e-12)
    f = np.logspace(6, 8, 60)
    with pytest.raises(blocks.BenchError):
        blocks.fit_filter(f, known.transimpedance(f), known.input_impedance(f))


def test_filter_fit_of_a_garbled_table_fails():
    known = blocks.Filter(13e3, 22e-12, 0.05e-12, 2.2e3, 0.4e-12)
    f = np.logspace(4, 8, 80)
    z = known.transimpedance(f)
    with pytest.raises((blocks.BenchError, ValueError)):
        blocks.fit_filter(f, -z, known.input_impedance(f))


# LOOP FIGURES OF EVERY BAND

FILTER = blocks.Filter(13.3e3, 21.6e-12, 20e-15, 2.4e3, 0.47e-12)
QUIET = {"oscillator": lambda f: -110 - 20 * np.log10(np.asarray(f) / 1e6)}


@pytest.mark.parametrize("order", [(250e6, 125e6), (125e6, 250e6)])
def test_a_band_at_half_kvco_shows_in_the_bandwidths(order):
    ends = {7: (order[0], order[0]), 8: (order[1], order[1])}
    figures = blocks.loop_figures(300e-6, FILTER, ends, QUIET)
    assert len(figures["bw_mhz"]) == 4
    assert max(figures["bw_mhz"]) == pytest.approx(4.8, abs=0.4)
    # half the Kvco falls below the 3 MHz of the bandwidth row
    assert min(figures["bw_mhz"]) < 3.0


# a flat pump puts the worst in-band point at the peaking, which differs between the two Kvco
NOISY = {**QUIET, "pump": 50 * WHITE}


@pytest.mark.parametrize("order", [(250e6, 125e6), (125e6, 250e6)])
def test_in_band_figures_take_the_worst_band_in_either_order(order):
    ends = {7: (order[0], order[0]), 8: (order[1], order[1])}
    figures = blocks.loop_figures(300e-6, FILTER, ends, NOISY)
    each = [blocks.Loop(300e-6, kvco, FILTER).in_band(NOISY) for kvco in order]
    assert each[0]["total"] != pytest.approx(each[1]["total"], abs=0.05)
    assert figures["inband_dbc"] == [pytest.approx(max(item["total"] for item in each))]
    assert figures["pump_inband_dbc"] == [pytest.approx(max(item["pump"] for item in each))]


def test_in_band_figures_without_a_pump_have_no_pump_figure():
    figures = blocks.loop_figures(300e-6, FILTER, {7: (250e6, 250e6)}, QUIET)
    assert "inband_dbc" in figures and "pump_inband_dbc" not in figures


def test_loop_figures_without_a_band_fail():
    with pytest.raises(blocks.BenchError):
        blocks.loop_figures(300e-6, FILTER, {}, QUIET)


def test_cold_lock_takes_the_slowest_kvco_in_either_order(monkeypatch):
    from model import Filter, Loop, read_timing, sequence, settling
    starts = (0.875, 0.125)
    monkeypatch.setattr(blocks, "settling", lambda loop, vlock, vmid: settling(loop, vlock, vmid, starts=starts))
    timing = read_timing()
    filt = Filter(13.37e3, 21.64e-12, 0.463e-12, 2.17e3, 0.509e-12)
    icp = 256e-6
    ends = [{7: (150e6, 290e6)}, {8: (290e6, 150e6)}]
    figures = [blocks.cold_lock(timing, icp, filt, kvco_ends, 1.2) for kvco_ends in ends]
    slowest = max(settling(Loop(icp, kvco, filt), share * 1.2, 0.6, starts=starts) for kvco in (150e6, 290e6)
                  for share in (0.25, 0.75))
    assert figures[0] == figures[1] == pytest.approx((sum(sequence(timing).values()) + slowest) * 1e6)


def test_cold_lock_of_a_loop_that_never_settles_is_no_figure(monkeypatch, capsys):
    from model import Filter, NotSettled, read_timing

    def never(loop, vlock, vmid):
        raise NotSettled("the loop did not settle within 10 ps in 1000 reference cycles")

    monkeypatch.setattr(blocks, "settling", never)
    filt = Filter(13.37e3, 21.64e-12, 0.463e-12, 2.17e3, 0.509e-12)
    assert blocks.cold_lock(read_timing(), 256e-6, filt, {7: (200e6, 290e6)}, 1.2) is None
    assert "no cold_lock_us" in capsys.readouterr().out


def test_cold_lock_lines_can_wait_for_their_place(monkeypatch, capsys):
    from model import Filter, NotSettled, read_timing

    def never(loop, vlock, vmid):
        raise NotSettled("the loop did not settle")

    monkeypatch.setattr(blocks, "settling", never)
    filt = Filter(13.37e3, 21.64e-12, 0.463e-12, 2.17e3, 0.509e-12)
    lines = []
    blocks.cold_lock(read_timing(), 256e-6, filt, {7: (200e6, 290e6)}, 1.2, lines.append)
    assert capsys.readouterr().out == ""
    assert lines[0].startswith("cold start (model): bias") and "no cold_lock_us" in lines[-1]


# RUNS SIDE BY SIDE

def test_bands_split_into_even_groups_that_keep_their_tags():
    runs = blocks.tagged([(band, v) for band in range(16) for v in (0.3, 0.9)], "bands")
    groups = blocks.run_groups(runs, 3)
    assert [len(group) for group in groups] == [11, 11, 10]
    assert [run for group in groups for run in group] == runs
    assert groups[1][0] == ("bands_11", 5, 0.9)


@pytest.mark.parametrize("holding, sizes", [([7], [5, 4, 4]), ([7, 8], [9, 9, 8]), ([5, 6, 7, 8, 9], [22, 22, 21])])
def test_curves_split_evenly_whatever_the_bands(holding, sizes):
    runs = blocks.tagged([(band, v) for band in holding for v in blocks.CURVE], "curves")
    groups = blocks.run_groups(runs, blocks.PROCESSES)
    assert [len(group) for group in groups] == sizes
    assert [run for group in groups for run in group] == runs


def fake_tuning(inp, runs, mask, name, header=None):
    if name == "bands1":
        raise sim.SimError(f"ngspice failed in {name}")
    return [{"band": band, "vtune": vtune, "tag": tag} for tag, band, vtune in runs], 1.0


def test_split_runs_come_back_in_order_with_a_line_each(monkeypatch, capsys):
    monkeypatch.setattr(blocks, "tuning_process", fake_tuning)
    runs = [(band, v) for band in (7, 8) for v in (0.3, 0.6, 0.9)]
    with blocks.ThreadPoolExecutor(max_workers=blocks.PROCESSES) as pool:
        results = blocks.finish_tuning(blocks.start_tuning(pool, None, runs, 0xff, "curves", blocks.PROCESSES), "schematic")
    assert [(r["band"], r["vtune"]) for r in results] == runs
    assert [r["tag"] for r in results] == [f"curves_{k}" for k in range(6)]
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["# run curves0: 2 tuning runs of band 7 in one process, CPU 1 s (schematic)",
                     "# run curves1: 2 tuning runs of bands 7 to 8 in one process, CPU 1 s (schematic)",
                     "# run curves2: 2 tuning runs of band 8 in one process, CPU 1 s (schematic)"]


def test_a_failed_process_fails_the_step(monkeypatch):
    monkeypatch.setattr(blocks, "tuning_process", fake_tuning)
    runs = [(band, 0.3) for band in range(16)]
    with blocks.ThreadPoolExecutor(max_workers=blocks.PROCESSES) as pool:
        with pytest.raises(sim.SimError, match="bands1"):
            blocks.finish_tuning(blocks.start_tuning(pool, None, runs, 0xff, "bands", blocks.PROCESSES), "schematic")


def fake_ngspice(tmp_path, body):
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return folder


def test_each_run_counts_its_own_cpu_time(tmp_path, monkeypatch):
    # the busy run ends while the idle one still sleeps, so os.times() would give both its time
    folder = fake_ngspice(tmp_path, 'case "$2" in busy*) i=0; while [ $i -lt 300000 ]; do i=$((i+1)); done;; '
                                    '*) sleep 2;; esac\necho "x = 1"')
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    with blocks.ThreadPoolExecutor(max_workers=2) as pool:
        idle = pool.submit(sim.ngspice, "* idle\n", "idle", tmp_path)
        busy = pool.submit(sim.ngspice, "* busy\n", "busy", tmp_path)
        (busy_text, busy_cpu), (_, idle_cpu) = busy.result(), idle.result()
    assert sim.echoed(busy_text, "x") == 1
    assert busy_cpu > 0.2
    assert idle_cpu < 0.1
    assert (tmp_path / "busy.log").read_text() == "x = 1\n"


@pytest.mark.parametrize("body", ["echo 'Error: no such model'", "exit 1", "true"])
def test_a_failed_run_raises(tmp_path, monkeypatch, body):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, body)}:{os.environ['PATH']}")
    with pytest.raises(sim.SimError, match="ngspice failed in deck"):
        sim.ngspice("* deck\n", "deck", tmp_path, ["out.txt"])
