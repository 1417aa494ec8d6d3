import ctypes
import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.task import bridge, resume
from cocotb.triggers import ReadOnly, RisingEdge, Timer

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import coldstart  # noqa: E402
from model.plant import DRIFT_FILE, K_SEL, MAP_FILE, THRESHOLDS, WINDOW, BandMap, Plant, PlantError  # noqa: E402
from fw.bringup import PLL_ERR_CAL_FAIL, PLL_ERR_MASK, PLL_OK, Bus, Stored, load  # noqa: E402

CLK_PS = 10_000
F_TARGET = 6.4e9
FREE_RUNNING_LANE_HZ = 3.80e9    # CML divider with no input, tt (div2_cml.sp)
SETTLE_LIMIT = 10e-12            # phase error taken as locked, s
RESULTS = Path(os.environ.get("LOGIC_RESULTS", "logic_results.jsonl"))
FIRMWARE = os.environ.get("LOGIC_FIRMWARE", "")
MAP = os.environ.get("LOGIC_MAP") or MAP_FILE
DRIFT = os.environ.get("LOGIC_DRIFT") or DRIFT_FILE

STARTS = (0.0, 0.5)              # the dividers' two start states, in fb2 cycles
# Smallest step between neighbouring codes at vmid over the blocks runs of the extracted core: bands 11
# and 12 at fast_cold (build/run/blocks-fast_cold.log).
SMALLEST_STEP = 36.00e6
SEARCH_US = 4.2                  # inside the count of code 15 on every map here

CTRL, STATUS, BAND, MASK, COUNT, ID = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14
ENABLE, START, MANUAL, RELOCK, TEST_HOLD = 1, 2, 4, 8, 64
LOCKED, LOSS, CAL_DONE, CAL_FAIL, MASK_ERROR = 1, 2, 4, 8, 1 << 12
CAUSE_NO_TUNING, CAUSE_RANGE_END, CAUSE_TIMEOUT = 1, 2, 3
STATE_OFF, STATE_SEARCH = 0, 4

# MASKS
MASK_RESET = (1 << K_SEL) - 1
MASK_STORED = 0x1F1F             # 10 pairs, as production test stores them
MASK_TEST = 0x3E3E               # 10 pairs, swapped in under test hold
WRONG_MASKS = (0x0000, 0x00FF, 0x01FF, 0x1F0F, 0x07FF, 0x3F1F, 0xFFFF)   # 0, 8, 9, 9, 11, 11 and 16 pairs

OUTPUTS = ["prdata", "pready", "pslverr", "bias_en", "vco_en", "div_rst_n", "hold", "band", "mask", "icp",
           "locked"]


def record(name, **fields):
    with RESULTS.open("a") as stream:
        stream.write(json.dumps({"case": name, **fields}) + "\n")


def value(signal):
    raw = signal.value
    return int(raw) if raw.is_resolvable else None


class Harness:
    """Clock, reset, APB and the plant around one instance of pll_ctrl."""

    def __init__(self, dut, band_map=None, temp=27.0, fb2_start=0.0, dead_fb2_hz=None, fb2_absent=False):
        self.dut = dut
        measured, rec = BandMap.measured(MAP, DRIFT)
        self.plant = Plant(band_map or measured, rec["icp_a"], rec["r1_ohm"], rec["c1_f"], temp, fb2_start,
                           dead_fb2_hz)
        self.fb2_absent = fb2_absent
        self.clock = None
        self.counts = []
        self.bands_seen = []
        self.hold_falls = 0
        self.fall_times = []
        self.locked_at = None
        self.error = None
        self.tasks = []

    async def start(self):
        dut = self.dut
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "fb2"):
            getattr(dut, name).value = 0
        self.drive_monitor()
        dut.rst_n.value = 0
        self.start_clock()
        await Timer(5 * CLK_PS, unit="ps")
        dut.rst_n.value = 1
        await Timer(3 * CLK_PS, unit="ps")
        self.tasks.append(cocotb.start_soon(self.run_plant()))
        self.tasks.append(cocotb.start_soon(self.watch_counts()))

    def forget(self):
        """Start the record of bands, counts and falls of hold afresh, as at a restart."""
        self.counts = []
        self.bands_seen = [value(self.dut.band)]
        self.hold_falls = 0
        self.fall_times = []

    def start_clock(self):
        self.clock = cocotb.start_soon(Clock(self.dut.clk_ctl, CLK_PS, unit="ps").start())

    def stop(self):
        """End the clock and the plant, so that a second harness can run in the same case."""
        for task in self.tasks + [self.clock]:
            if task is not None:
                task.cancel()
        self.tasks = []
        self.clock = None

    def stop_reference(self):
        """The reference stops: clk_ctl stays low and the plant's detector sees no reference edge."""
        self.clock.cancel()
        self.clock = None
        self.dut.clk_ctl.value = 0
        self.plant.reference = False

    def restart_reference(self):
        self.plant.reference = True
        self.start_clock()

    async def watch_counts(self):
        """Every window count the search takes, with the band it was taken in."""
        dut = self.dut
        while True:
            await RisingEdge(dut.count_done)
            if value(dut.search_busy):
                self.counts.append((value(dut.band), value(dut.count)))

    def drive_monitor(self):
        for name, level in self.plant.comparators().items():
            getattr(self.dut, name).value = level

    async def run_plant(self):
        dut = self.dut
        plant = self.plant
        while True:
            controls = {name: value(getattr(dut, name))
                        for name in ("bias_en", "vco_en", "div_rst_n", "hold", "band", "mask", "icp")}
            held = plant.controls["hold"]
            try:
                plant.apply(**controls)
            except PlantError as error:
                self.error = str(error)
                return
            band = controls["band"]
            if not self.bands_seen or self.bands_seen[-1] != band:
                self.bands_seen.append(band)
            if held and controls["hold"] == 0:
                self.hold_falls += 1
                self.fall_times.append(plant.time)
            step = max(1, round(plant.step_length() * 1e12))
            await Timer(step, unit="ps")
            if plant.advance(step * 1e-12) and not self.fb2_absent:
                dut.fb2.value = int(plant.fb2)
            self.drive_monitor()
            if abs(plant.phase_error_s()) > SETTLE_LIMIT or plant.controls["hold"]:
                self.locked_at = None
            elif self.locked_at is None:
                self.locked_at = plant.time

    # APB

    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.clk_ctl)
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        await RisingEdge(dut.clk_ctl)
        dut.penable.value = 1
        await RisingEdge(dut.clk_ctl)
        error = value(dut.pslverr)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return error

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.clk_ctl)
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        await RisingEdge(dut.clk_ctl)
        dut.penable.value = 1
        await ReadOnly()
        data = value(dut.prdata)
        await RisingEdge(dut.clk_ctl)
        dut.psel.value = 0
        dut.penable.value = 0
        return data

    async def wait_us(self, microseconds):
        await Timer(round(microseconds * 1e6), unit="ps")

    async def wait_for(self, mask, limit_us, step_us=0.2):
        """Poll STATUS until a bit of mask is set; None once limit_us of simulated time has passed."""
        end = self.now_us() + limit_us
        while self.now_us() < end:
            status = await self.read(STATUS)
            if status is not None and status & mask:
                return status
            await self.wait_us(step_us)
        return None

    def now_us(self):
        return self.plant.time * 1e6

    def check_plant(self):
        assert self.error is None, f"plant stopped: {self.error}"


def cause_of(status):
    return (status >> 4) & 3


async def start_pll(harness, extra=0):
    await harness.write(CTRL, ENABLE | START | (1 << 4) | extra)


def start_name(name, start):
    return f"{name}_start{int(start * 2)}"


def flag_text(status):
    if status is None:
        return "no status"
    if status & CAL_FAIL:
        return f"cal_fail, cause {cause_of(status)} ({status:#x})"
    return f"{status:#x}"


async def locked_case(harness, name, limit_us=20.0, hold_us=20.0, window="wide", extra=RELOCK):
    """Start, expect the flag within limit_us, then lock held with no slip for hold_us."""
    t0 = harness.now_us()
    await start_pll(harness, extra)
    return await lock_held(harness, name, t0, limit_us, hold_us, window)


async def lock_held(harness, name, t0, limit_us=20.0, hold_us=20.0, window="wide", started=None):
    """Wait for the flag or cal_fail from the START write at t0, then lock held with no slip for hold_us.

    The falls of hold are given from started, the end of that write."""
    started = harness.now_us() if started is None else started
    status = await harness.wait_for(LOCKED | CAL_FAIL, limit_us - (started - t0))
    harness.check_plant()
    assert status is not None, f"{name}: neither locked nor cal_fail within {limit_us} us"
    assert not status & CAL_FAIL, f"{name}: {flag_text(status)}, counts {harness.counts}"
    flag_us = harness.now_us() - t0
    phase_us = None if harness.locked_at is None else harness.locked_at * 1e6 - t0
    slips = harness.plant.slips
    await harness.wait_us(hold_us)
    harness.check_plant()
    status = await harness.read(STATUS)
    plant = harness.plant
    vdd = plant.vdd
    fields = {"flag_us": round(flag_us, 3), "phase_lock_us": phase_us and round(phase_us, 3),
              "bands": harness.bands_seen, "counts": harness.counts, "retries": harness.hold_falls - 1,
              "hold_falls_us": [round(t * 1e6 - started, 3) for t in harness.fall_times],
              "vtune": round(plant.vtune, 4), "slips_after_lock": plant.slips - slips}
    record(name, **fields)
    assert status & LOCKED and not status & LOSS, f"{name}: lock not held for {hold_us} us ({flag_text(status)})"
    assert plant.slips == slips, f"{name}: {plant.slips - slips} cycle slips after lock"
    low, high = (0.25, 0.75) if window == "wide" else (0.35, 0.65)
    assert low * vdd < plant.vtune < high * vdd, f"{name}: vtune {plant.vtune:.3f} V outside the {window} window"
    return fields


async def each_start(dut, case, **harness_options):
    """Run case(harness, start) once from each divider start state, each on a harness of its own."""
    results = []
    for start in STARTS:
        harness = Harness(dut, fb2_start=start, **harness_options)
        await harness.start()
        try:
            results.append(await case(harness, start))
        finally:
            harness.stop()
    return results


# ---- RESET AND REGISTERS ----

@cocotb.test()
async def reset_outputs(dut):
    """Every output bit known while reset is held and after its release, before any access."""
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "fb2", "vt_lo", "vt_hi", "va_lo", "va_hi"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    unknown_in_reset = sum(str(getattr(dut, name).value).lower().count(c) for name in OUTPUTS for c in "xz")
    cocotb.start_soon(Clock(dut.clk_ctl, CLK_PS, unit="ps").start())
    await Timer(4 * CLK_PS, unit="ps")
    dut.rst_n.value = 1
    await Timer(10 * CLK_PS, unit="ps")
    unknown_after = sum(str(getattr(dut, name).value).lower().count(c) for name in OUTPUTS for c in "xz")
    record("reset_outputs", reset_unknowns=unknown_in_reset + unknown_after)
    assert unknown_in_reset + unknown_after == 0, \
        f"{unknown_in_reset} unknown output bits in reset, {unknown_after} after release"


@cocotb.test()
async def registers(dut):
    harness = Harness(dut)
    await harness.start()
    expected = {CTRL: 0x10, STATUS: 0, BAND: 0, MASK: MASK_RESET, COUNT: 0, ID: 0x64170001}
    for address, reset in expected.items():
        got = await harness.read(address)
        assert got == reset, f"register {address:#04x} reads {got} after reset, expected {reset:#x}"
    assert await harness.write(CTRL, 0x20) == 0
    assert await harness.read(CTRL) == 0x20 and value(dut.icp) == 2, "icp field did not reach the pin"
    assert await harness.write(BAND, 0x5) == 0
    assert await harness.read(BAND) == 0, "BAND shows the code in use, not the manual code before a start"
    assert await harness.write(0x18, 1) == 1, "an unmapped address must give pslverr"
    assert await harness.read(0x18) == 0
    for address in (COUNT, ID):
        assert await harness.write(address, 0x55) == 1, f"a write to read-only {address:#04x} gave no pslverr"
        assert await harness.read(address) == expected[address], f"a write changed read-only {address:#04x}"
    assert value(dut.bias_en) == 0 and value(dut.hold) == 1, "analog held off until a start"
    record("registers")


# ---- COLD START ----

@cocotb.test()
async def cold_start(dut):
    async def case(harness, start):
        fields = await locked_case(harness, start_name("cold_start", start), window="accept")
        band = value(dut.band)
        lock_v = harness.plant.lock_vtune(band)
        assert harness.plant.map.low < lock_v < harness.plant.map.high, f"band {band} holds 6.4 GHz at {lock_v:.3f} V"
        assert fields["phase_lock_us"] is not None and fields["phase_lock_us"] < 20, "phase error not settled in 20 us"

    await each_start(dut, case)


def even_map(step, kvco=250e6, centre_band=7.5):
    """Every step the same, 6.4 GHz at vmid halfway between two codes."""
    return BandMap.from_centres([F_TARGET + (centre_band - band) * step for band in range(16)], [kvco] * 16)


@cocotb.test()
async def smallest_step(dut):
    """A healthy core at the smallest step of the extracted core's blocks runs calibrates in both start states.

    Codes 8 and 4 or 12 lie only 2.4 counts apart here, which the first search took for a dead tank."""
    async def case(harness, start):
        name = start_name("smallest_step", start)
        await locked_case(harness, name, window="accept")
        first = harness.counts[:2]
        assert [band for band, _ in first] == [0, 15], f"{name}: first counts {first}, not codes 0 and 15"
        record(f"{name}_codes_0_15", difference=first[0][1] - first[1][1], needed=coldstart.read_timing()["DEAD_DIFF"])

    await each_start(dut, case, band_map=even_map(SMALLEST_STEP))


@cocotb.test()
async def manual_band(dut):
    """Manual mode takes the BAND code with no trial counts and locks in it."""
    async def case(harness, start):
        name = start_name("manual_band", start)
        assert await harness.write(BAND, 6) == 0
        t0 = harness.now_us()
        await start_pll(harness, MANUAL)
        status = await harness.wait_for(LOCKED | CAL_FAIL, 20.0)
        harness.check_plant()
        record(name, status=status, bands=harness.bands_seen, after_us=round(harness.now_us() - t0, 3))
        assert status is not None and status & LOCKED, f"{name}: no lock in manual mode ({flag_text(status)})"
        assert harness.bands_seen == [0, 6], f"bands set {harness.bands_seen}, expected only the manual code"
        assert not harness.counts, f"manual mode took trial counts {harness.counts}"
        assert await harness.read(BAND) == 6

    await each_start(dut, case)


# ---- BAND MISSES (DR-5) ----

def stepped_map(above, kvco_pick, kvco_above=250e6, kvco=250e6, step=65e6):
    """Band 9 at 6.375 GHz at vmid, band 8 `above` faster, the rest a step apart.

    Band 9's count at vmid is 127.5, so it reads 128 in one divider start state and is kept, and 127 in
    the other, where the search ends at band 8. Codes 0 and 15 sit on whole counts, 139 and 120, so that
    both start states place the same window and only band 9's count tells them apart."""
    centres = [0.0] * 16
    centres[9] = F_TARGET - 25e6
    centres[8] = centres[9] + above
    for band in range(1, 8):
        centres[band] = centres[8] + (8 - band) * step
    for band in range(10, 15):
        centres[band] = centres[9] - (band - 9) * step
    centres[0] = F_TARGET + 11 * 50e6
    centres[15] = F_TARGET - 8 * 50e6
    kvcos = [kvco] * 16
    kvcos[8], kvcos[9] = kvco_above, kvco_pick
    return BandMap.from_centres(centres, kvcos)


async def both_starts(dut, name, band_map, window="accept"):
    async def case(harness, start):
        fields = await locked_case(harness, start_name(name, start), window=window)
        return fields["retries"]

    return await each_start(dut, case, band_map=band_map)


@cocotb.test()
async def band_miss_12mhz(dut):
    """Band 9 reaches only 6.388 GHz at the top of the window; band 8 holds 6.4 GHz at 0.5 V."""
    retries = await both_starts(dut, "band_miss_12mhz", stepped_map(50e6, 43.3e6))
    assert max(retries) > 0, f"no start state needed a retry (retries {retries})"


@cocotb.test()
async def band_miss_one_band(dut):
    """Band 9 misses as above; band 8, a whole step faster, holds 6.4 GHz at 0.44 V."""
    retries = await both_starts(dut, "band_miss_one_band", stepped_map(65e6, 43.3e6))
    assert max(retries) > 0, f"no start state needed a retry (retries {retries})"


# ---- DEAD TANK (DR-6, DR-37) ----

async def expect_fail(harness, name, cause, limit_us=20.0):
    t0 = harness.now_us()
    await start_pll(harness)
    status = await harness.wait_for(CAL_FAIL | LOCKED, limit_us)
    harness.check_plant()
    assert status is not None, f"{name}: no cal_fail within {limit_us} us"
    record(name, status=status, after_us=round(harness.now_us() - t0, 3), bands=harness.bands_seen,
           counts=harness.counts)
    assert status & CAL_FAIL and not status & LOCKED, f"{name}: status {status:#x}, expected cal_fail"
    assert cause_of(status) == cause, f"{name}: cause {cause_of(status)}, expected {cause}"
    assert not status & CAL_DONE, f"{name}: cal_done set with cal_fail"
    assert value(harness.dut.hold) == 1 and value(harness.dut.locked) == 0


@cocotb.test()
async def dead_tank_free_running(dut):
    async def case(harness, start):
        await expect_fail(harness, start_name("dead_tank_free_running", start), CAUSE_NO_TUNING)

    await each_start(dut, case, dead_fb2_hz=FREE_RUNNING_LANE_HZ / 32)


@cocotb.test()
async def dead_tank_6g4(dut):
    async def case(harness, start):
        await expect_fail(harness, start_name("dead_tank_6g4", start), CAUSE_NO_TUNING)

    await each_start(dut, case, dead_fb2_hz=F_TARGET / 64)


@cocotb.test()
async def feedback_absent(dut):
    harness = Harness(dut, fb2_absent=True)
    await harness.start()
    await expect_fail(harness, "feedback_absent", CAUSE_TIMEOUT)


# ---- END OF THE CODE RANGE ----

@cocotb.test()
async def range_end_fast(dut):
    """Every band too fast: the search ends at code 15 and must not wrap to 0."""
    async def case(harness, start):
        await expect_fail(harness, start_name("range_end_fast", start), CAUSE_RANGE_END)
        assert harness.bands_seen[-1] == 15 and 0 not in harness.bands_seen[2:], harness.bands_seen

    fast = BandMap.from_centres([F_TARGET + 1.2e9 - band * 65e6 for band in range(16)], [250e6] * 16)
    await each_start(dut, case, band_map=fast)


@cocotb.test()
async def range_end_slow(dut):
    """Every band too slow: the search ends at code 0 and must not wrap to 15."""
    async def case(harness, start):
        await expect_fail(harness, start_name("range_end_slow", start), CAUSE_RANGE_END)
        assert harness.bands_seen[-1] == 0 and 15 not in harness.bands_seen[3:], harness.bands_seen

    slow = BandMap.from_centres([F_TARGET - 0.2e9 - band * 65e6 for band in range(16)], [250e6] * 16)
    await each_start(dut, case, band_map=slow)


# ---- ACCEPT WINDOW (DR-13, DR-27) ----

@cocotb.test()
async def accept_window_step(dut):
    """Band 9 locks at 0.81 V, outside the accept window; band 8 holds 6.4 GHz at 0.48 V."""
    retries = await both_starts(dut, "accept_window_step", stepped_map(40e6, 120e6, 120e6))
    assert max(retries) > 0, f"no start state stepped the band (retries {retries})"


@cocotb.test()
async def between_bands(dut):
    """Band 9 locks at 0.81 V and band 8 at 0.27 V: neither accepts, and band 9 is kept in both orders."""
    async def case(harness, start):
        await locked_case(harness, start_name("between_bands", start))
        band = value(dut.band)
        assert band == 9, f"kept band {band}, expected 9 (inside the wide window)"

    await each_start(dut, case, band_map=stepped_map(65e6, 120e6, 120e6))


@cocotb.test()
async def start_timing(dut):
    """The falls of hold against the cold-start model's count, one start state with a retry and a return."""
    async def case(harness, start):
        name = start_name("start_timing", start)
        fields = await locked_case(harness, name, hold_us=1.0)
        falls = fields["hold_falls_us"]
        model = [t * 1e6 for t in coldstart.hold_falls(coldstart.read_timing(), len(falls) - 1)]
        record(f"{name}_model", hold_falls_us=[round(t, 3) for t in model])
        for rtl, counted in zip(falls, model):
            # the plant sees a fall at its next step, up to 5 ns late
            assert -0.005 <= counted - rtl <= 0.03, f"{name}: hold fell at {rtl:.3f} us, the model counts {counted:.3f} us"
        return len(falls)

    falls = await each_start(dut, case, band_map=stepped_map(65e6, 120e6, 120e6))
    assert max(falls) == 3, f"expected a retry and a return in one start state, saw {falls} falls of hold"


# ---- LOSS OF LOCK AND RELOCK ----

@cocotb.test()
async def loss_and_relock(dut):
    async def case(harness, start):
        name = start_name("loss_and_relock", start)
        await locked_case(harness, f"{name}_first", hold_us=2.0)
        first = value(dut.band)

        # the whole map steps by 130 MHz, three to four codes, as a large supply or temperature step would
        harness.plant.map.bands = harness.plant.map.bands + 130e6
        status = await harness.wait_for(LOSS | CAL_FAIL, 10.0)
        assert status is not None and status & LOSS, f"{name}: loss of lock not flagged ({flag_text(status)})"
        status = await harness.wait_for(LOCKED | CAL_FAIL, 20.0)
        harness.check_plant()
        record(name, first_band=first, band=value(dut.band), status=status)
        assert status is not None and status & LOCKED, f"{name}: no relock within 20 us ({flag_text(status)})"
        assert value(dut.band) != first, "relocked in the old band"
        assert await harness.write(STATUS, LOSS) == 0
        assert not (await harness.read(STATUS)) & LOSS, "loss of lock did not clear"

    await each_start(dut, case)


@cocotb.test()
async def lock_timeout(dut):
    """Without auto relock a lost lock that does not return ends in cal_fail with cause 3 and no cal_done."""
    async def case(harness, start):
        name = start_name("lock_timeout", start)
        await locked_case(harness, f"{name}_first", hold_us=2.0, extra=0)
        assert (await harness.read(STATUS)) & CAL_DONE

        # no band reaches 6.4 GHz any more, so the loop rails and never locks again
        harness.plant.map.bands = harness.plant.map.bands + 600e6
        status = await harness.wait_for(CAL_FAIL, 20.0)
        harness.check_plant()
        record(name, status=status, band=value(dut.band))
        assert status is not None, f"{name}: no cal_fail within 20 us of the loss"
        assert cause_of(status) == CAUSE_TIMEOUT, f"{name}: {flag_text(status)}, expected cause {CAUSE_TIMEOUT}"
        assert not status & (CAL_DONE | LOCKED), f"{name}: cal_done or locked left set ({status:#x})"
        assert value(dut.locked) == 0 and value(dut.hold) == 1

    await each_start(dut, case)


# ---- RESTARTS DURING THE SEARCH (DR-38) ----

@cocotb.test()
async def start_twice(dut):
    """START again in the count of code 15, and once more while locked: each restarts from code 0."""
    async def case(harness, start):
        name = start_name("start_twice", start)
        await start_pll(harness, RELOCK)
        await harness.wait_us(SEARCH_US)
        assert (await harness.read(STATUS)) >> 8 & 15 == STATE_SEARCH, f"{name}: not searching at {SEARCH_US} us"
        assert value(dut.counter.phase) != 0, f"{name}: no count window open at the second START"
        harness.forget()
        t0 = harness.now_us()
        await start_pll(harness, RELOCK)
        await lock_held(harness, name, t0, hold_us=2.0, window="accept")
        after = harness.counts
        assert [band for band, _ in after[:2]] == [0, 15], f"{name}: counts after the restart {after}"
        whole = [count for _, count in after]
        assert min(whole) > 100, f"{name}: a window cut by the restart gave a count ({after})"

        # START while locked drops the flag at once and calibrates again
        harness.forget()
        t0 = harness.now_us()
        await start_pll(harness, RELOCK)
        await RisingEdge(dut.clk_ctl)
        await RisingEdge(dut.clk_ctl)
        await ReadOnly()
        assert value(dut.locked) == 0, f"{name}: locked still high two cycles after START"
        await lock_held(harness, f"{name}_locked", t0, hold_us=2.0, window="accept")
        assert [band for band, _ in harness.counts[:2]] == [0, 15], f"{name}: counts {harness.counts}"

    await each_start(dut, case)


@cocotb.test()
async def enable_toggled(dut):
    """enable falling in the count of code 15 sends every part to idle; a new START then locks."""
    async def case(harness, start):
        name = start_name("enable_toggled", start)
        await start_pll(harness, RELOCK)
        await harness.wait_us(SEARCH_US)
        assert value(dut.counter.phase) != 0, f"{name}: no count window open when enable fell"
        await harness.write(CTRL, 1 << 4)
        await harness.wait_us(0.5)
        status = await harness.read(STATUS)
        idle = {"search": value(dut.search.state), "counter": value(dut.counter.phase),
                "lock detector": value(dut.lockdet.waiting)}
        record(f"{name}_parked", status=status, idle=idle)
        assert status >> 8 & 15 == STATE_OFF, f"{name}: state {status >> 8 & 15} with enable low"
        assert all(level == 0 for level in idle.values()), f"{name}: not idle with enable low ({idle})"
        assert value(dut.bias_en) == 0 and value(dut.vco_en) == 0 and value(dut.hold) == 1
        harness.forget()
        t0 = harness.now_us()
        await start_pll(harness, RELOCK)
        await lock_held(harness, name, t0, hold_us=2.0, window="accept")
        assert [band for band, _ in harness.counts[:2]] == [0, 15], f"{name}: counts {harness.counts}"

    await each_start(dut, case)


# ---- REFERENCE STOPPED (DR-39) ----

@cocotb.test()
async def reference_stopped(dut):
    """With the reference gone, clk_ctl stops and the fb2 watchdog must drop locked; it then relocks."""
    async def case(harness, start):
        name = start_name("reference_stopped", start)
        await locked_case(harness, f"{name}_first", hold_us=2.0)
        assert value(dut.locked) == 1, f"{name}: locked pin low before the reference stopped"
        harness.stop_reference()
        stopped_at = harness.now_us()
        fell_us = None
        for _ in range(50):
            await harness.wait_us(0.02)
            if value(dut.locked) == 0:
                fell_us = round(harness.now_us() - stopped_at, 3)
                break
        fb2_hz = harness.plant.f_fb2()
        await harness.wait_us(2.0)
        still_low = value(dut.locked) == 0
        harness.restart_reference()
        status = await harness.wait_for(LOSS | CAL_FAIL, 5.0)
        lost = status is not None and bool(status & LOSS)
        status = await harness.wait_for(LOCKED | CAL_FAIL, 20.0)
        harness.check_plant()
        record(name, locked_fell_us=fell_us, fb2_mhz=round(fb2_hz / 1e6, 2), loss_flagged=lost, status=status)
        assert fell_us is not None, f"{name}: locked still high 1 us after clk_ctl stopped"
        assert fb2_hz > 0 and still_low, f"{name}: fb2 at {fb2_hz:.3g} Hz, locked low throughout: {still_low}"
        assert lost, f"{name}: no loss of lock flagged when clk_ctl returned"
        assert status is not None and status & LOCKED, f"{name}: no relock ({flag_text(status)})"

    await each_start(dut, case)


# ---- MASK (DR-16) ----

@cocotb.test()
async def mask_count(dut):
    async def case(harness, start):
        assert await harness.write(MASK, MASK_STORED) == 0
        assert await harness.read(MASK) == MASK_STORED
        for wrong in WRONG_MASKS:
            assert await harness.write(MASK, wrong) == 1, f"mask {wrong:#06x} not refused"
            assert await harness.read(MASK) == MASK_STORED, f"mask {wrong:#06x} replaced the stored one"
            assert (await harness.read(STATUS)) & MASK_ERROR, f"mask {wrong:#06x} not flagged"
            assert await harness.write(STATUS, MASK_ERROR) == 0
            assert not (await harness.read(STATUS)) & MASK_ERROR
        await locked_case(harness, start_name("mask_count", start), hold_us=2.0)
        assert value(dut.mask) == MASK_STORED

    await each_start(dut, case)


@cocotb.test()
async def mask_during_search(dut):
    """A MASK write during the search is refused and flagged, except with the test bit set."""
    async def case(harness, start):
        name = start_name("mask_during_search", start)
        t0 = harness.now_us()
        await start_pll(harness, RELOCK)
        started = harness.now_us()
        await harness.wait_us(SEARCH_US)
        error = await harness.write(MASK, MASK_STORED)
        mask, status = await harness.read(MASK), await harness.read(STATUS)
        record(name, pslverr=error, mask=mask, status=status)
        assert status >> 8 & 15 == STATE_SEARCH, f"{name}: not searching at the write"
        assert error == 1 and mask == MASK_RESET and value(dut.mask) == MASK_RESET, \
            f"{name}: mask taken during the search"
        assert status & MASK_ERROR, f"{name}: refused mask not flagged"
        await lock_held(harness, f"{name}_locked", t0, hold_us=2.0, started=started)
        error = await harness.write(MASK, MASK_STORED)
        assert error == 0 and await harness.read(MASK) == MASK_STORED, f"{name}: mask refused in lock"

        await harness.write(CTRL, 0)
        await start_pll(harness, TEST_HOLD)
        await harness.wait_us(SEARCH_US)
        error = await harness.write(MASK, MASK_TEST)
        mask = await harness.read(MASK)
        record(f"{name}_test_hold", pslverr=error, mask=mask)
        assert error == 0 and mask == MASK_TEST and value(dut.mask) == MASK_TEST, f"{name}: mask refused in test hold"

    await each_start(dut, case)


# ---- TEST HOLD (DR-12, DR-31) ----

@cocotb.test()
async def test_hold(dut):
    async def case(harness, start):
        name = start_name("test_hold", start)
        await start_pll(harness, TEST_HOLD)
        status = await harness.wait_for(CAL_DONE | CAL_FAIL, 20.0)
        assert status is not None and status & CAL_DONE, f"{name}: search did not finish ({flag_text(status)})"
        seen_locked = 0
        for _ in range(100):
            await harness.wait_us(0.2)
            level = value(dut.locked)
            assert level is not None, "locked is unknown"
            seen_locked |= level | value(dut.lockdet.locked)
            assert value(dut.hold) == 1, "hold fell with the test bit set"
        status = await harness.read(STATUS)
        harness.check_plant()
        record(name, status=status, vtune=round(harness.plant.vtune, 4), fb2_running=harness.plant.f_fb2() > 0)
        assert not seen_locked and not status & LOCKED, "locked rose while hold was high"
        assert abs(harness.plant.vtune - harness.plant.vmid) < 1e-3, "vtune not held at vmid"
        assert harness.plant.f_fb2() > 0, "dividers stopped in test hold"

    await each_start(dut, case)


# ---- DRIFT AFTER CALIBRATION (DR-7) ----

async def drift_case(dut, name, start_temp, end_temp, ramp_us=40.0, steps=40):
    async def case(harness, start):
        label = start_name(name, start)
        await locked_case(harness, f"{label}_calibrated", hold_us=1.0)
        vtunes = []
        for k in range(1, steps + 1):
            harness.plant.temp = start_temp + (end_temp - start_temp) * k / steps
            await harness.wait_us(ramp_us / steps)
            vtunes.append(harness.plant.vtune)
        status = await harness.read(STATUS)
        harness.check_plant()
        record(label, band=value(dut.band), vtune_start=round(vtunes[0], 4), vtune_end=round(vtunes[-1], 4),
               status=status)
        assert status & LOCKED and not status & LOSS, f"{label}: lock lost over the ramp ({flag_text(status)})"

    await each_start(dut, case, temp=start_temp)


@cocotb.test()
async def drift_cold_to_hot(dut):
    await drift_case(dut, "drift_cold_to_hot", -40.0, 105.0)


@cocotb.test()
async def drift_hot_to_cold(dut):
    await drift_case(dut, "drift_hot_to_cold", 105.0, -40.0)


# ---- SUPPLY STEP AFTER CALIBRATION ----

SUPPLY_STEP = 0.05               # of the nominal supply, at once
SUPPLY_HOLD_US = 20.0


async def supply_case(dut, name, step):
    """Calibrate at the nominal supply, then step it: the oscillator moves by its pushing, the windows with vdd."""
    async def case(harness, start):
        label = start_name(name, start)
        await locked_case(harness, f"{label}_calibrated", hold_us=1.0)
        plant = harness.plant
        band = value(dut.band)
        slips = plant.slips
        vtune_before = plant.vtune
        f_before = plant.f_vco()
        nominal = plant.map.vdd
        plant.set_supply(nominal * (1 + step))
        pushed = plant.f_vco() - f_before
        expected = plant.map.drift.pushing * (plant.vdd - nominal)
        thresholds = {signal: comparator.threshold for signal, comparator in plant.monitor.items()}

        await harness.wait_us(SUPPLY_HOLD_US)
        status = await harness.read(STATUS)
        harness.check_plant()
        record(label, band=value(dut.band), vdd=round(plant.vdd, 4), pushed_mhz=round(pushed / 1e6, 3),
               vtune_before=round(vtune_before, 4), vtune_after=round(plant.vtune, 4),
               slips=plant.slips - slips, status=status)
        assert abs(pushed - expected) < 1.0, \
            f"{label}: the oscillator moved {pushed:.4g} Hz, its pushing gives {expected:.4g} Hz"
        for signal, (ratio, _) in THRESHOLDS.items():
            assert abs(thresholds[signal] - ratio * plant.vdd) < 1e-9, f"{label}: {signal} did not follow vdd"
        assert status & LOCKED and not status & LOSS, f"{label}: lock lost after the supply step ({flag_text(status)})"
        assert plant.slips == slips, f"{label}: {plant.slips - slips} cycle slips after the supply step"
        assert value(dut.band) == band, f"{label}: band {value(dut.band)}, calibrated in {band}"
        low, high = WINDOW
        assert low * plant.vdd < plant.vtune < high * plant.vdd, \
            f"{label}: vtune {plant.vtune:.3f} V outside the wide window at {plant.vdd:.3f} V"

    await each_start(dut, case)


@cocotb.test()
async def supply_step_up(dut):
    await supply_case(dut, "supply_step_up", SUPPLY_STEP)


@cocotb.test()
async def supply_step_down(dut):
    await supply_case(dut, "supply_step_down", -SUPPLY_STEP)


# ---- C BRING-UP ----



def firmware():
    if not FIRMWARE or not Path(FIRMWARE).is_file():
        raise FileNotFoundError(f"bring-up library {FIRMWARE!r} not built")
    return load(FIRMWARE)


async def run_firmware(harness, mask, icp):
    """pll_bringup in a thread of its own, reaching the bus through resume."""
    library = firmware()

    @resume
    async def bus_read(address):
        return await harness.read(address)

    @resume
    async def bus_write(address, data):
        await harness.write(address, data)

    @resume
    async def bus_wait(cycles):
        await Timer(cycles * CLK_PS, unit="ps")

    # ctypes swallows an exception in a callback, so unknown reads are kept and judged afterwards
    unknown = []

    def read_known(address):
        data = bus_read(address)
        if data is None:
            unknown.append(address)
            return 0
        return data

    callbacks = Bus(Bus._fields_[0][1](read_known), Bus._fields_[1][1](bus_write), Bus._fields_[2][1](bus_wait))
    stored = Stored(mask, icp)
    status = ctypes.c_uint32(0)

    @bridge
    def bringup():
        return library.pll_bringup(ctypes.byref(callbacks), ctypes.byref(stored), ctypes.byref(status))

    result = await bringup()
    assert not unknown, f"the bring-up code read unknown bits at {unknown}"
    return result, status.value


@cocotb.test()
async def c_bringup(dut):
    async def case(harness, start):
        name = start_name("c_bringup", start)
        result, status = await run_firmware(harness, MASK_STORED, 2)
        harness.check_plant()
        record(name, result=result, status=status, mask=value(dut.mask), icp=value(dut.icp))
        assert result == PLL_OK and status & LOCKED, f"{name}: bring-up returned {result}, {flag_text(status)}"
        assert value(dut.mask) == MASK_STORED and value(dut.icp) == 2

    await each_start(dut, case)


@cocotb.test()
async def c_bringup_during_search(dut):
    """The C code called while a search runs parks the loop before it loads the mask and starts."""
    async def case(harness, start):
        name = start_name("c_bringup_during_search", start)
        await start_pll(harness, RELOCK)
        await harness.wait_us(SEARCH_US)
        result, status = await run_firmware(harness, MASK_STORED, 2)
        harness.check_plant()
        record(name, result=result, status=status, mask=value(dut.mask))
        assert result == PLL_OK and status & LOCKED, f"{name}: bring-up returned {result}, {flag_text(status)}"
        assert value(dut.mask) == MASK_STORED, f"{name}: mask {value(dut.mask):#06x} in use"

    await each_start(dut, case)


@cocotb.test()
async def c_error_path(dut):
    async def case(harness, start):
        name = start_name("c_error_path", start)
        result, status = await run_firmware(harness, MASK_STORED, -1)
        ctrl = await harness.read(CTRL)
        record(f"{name}_dead_tank", result=result, status=status, ctrl=ctrl)
        assert result == PLL_ERR_CAL_FAIL and cause_of(status) == CAUSE_NO_TUNING, f"returned {result}, {status:#x}"
        assert ctrl & ENABLE == 0 and value(dut.bias_en) == 0, "error path left the PLL enabled"

        for wrong in WRONG_MASKS:
            result, status = await run_firmware(harness, wrong, -1)
            record(f"{name}_mask", stored=wrong, result=result, mask=value(dut.mask))
            assert result == PLL_ERR_MASK and value(dut.mask) == MASK_STORED, \
                f"a stored mask {wrong:#06x} of {bin(wrong).count('1')} pairs was not refused"

    await each_start(dut, case, dead_fb2_hz=F_TARGET / 64)
