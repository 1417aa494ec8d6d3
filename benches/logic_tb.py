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
from model.plant import BandMap, Plant, PlantError  # noqa: E402

CLK_PS = 10_000
F_TARGET = 6.4e9
FREE_RUNNING_LANE_HZ = 3.80e9    # CML divider with no input, tt (div2_cml.sp)
SETTLE_LIMIT = 10e-12            # phase error taken as locked, s
RESULTS = Path(os.environ.get("LOGIC_RESULTS", "logic_results.jsonl"))
FIRMWARE = os.environ.get("LOGIC_FIRMWARE", "")

CTRL, STATUS, BAND, MASK, COUNT, ID = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14
ENABLE, START, MANUAL, RELOCK, TEST_HOLD = 1, 2, 4, 8, 64
LOCKED, LOSS, CAL_DONE, CAL_FAIL, MASK_ERROR = 1, 2, 4, 8, 1 << 12
CAUSE_NO_TUNING, CAUSE_RANGE_END, CAUSE_TIMEOUT = 1, 2, 3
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
        measured, rec = BandMap.measured()
        self.plant = Plant(band_map or measured, rec["icp_a"], rec["r1_ohm"], rec["c1_f"], temp, fb2_start,
                           dead_fb2_hz)
        self.fb2_absent = fb2_absent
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
        self.tasks.append(cocotb.start_soon(Clock(dut.clk_ctl, CLK_PS, unit="ps").start()))
        await Timer(5 * CLK_PS, unit="ps")
        dut.rst_n.value = 1
        await Timer(3 * CLK_PS, unit="ps")
        self.tasks.append(cocotb.start_soon(self.run_plant()))

    def stop(self):
        """End the clock and the plant, so that a second harness can run in the same case."""
        for task in self.tasks:
            task.cancel()
        self.tasks = []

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


async def locked_case(harness, name, limit_us=20.0, hold_us=20.0, window="wide"):
    """Start, expect the flag within limit_us, then lock held with no slip for hold_us."""
    t0 = harness.now_us()
    await start_pll(harness, RELOCK)
    started = harness.now_us()
    status = await harness.wait_for(LOCKED | CAL_FAIL, limit_us)
    harness.check_plant()
    assert status is not None, f"{name}: neither locked nor cal_fail within {limit_us} us"
    assert not status & CAL_FAIL, f"{name}: cal_fail, cause {cause_of(status)}"
    flag_us = harness.now_us() - t0
    phase_us = None if harness.locked_at is None else harness.locked_at * 1e6 - t0
    slips = harness.plant.slips
    await harness.wait_us(hold_us)
    harness.check_plant()
    status = await harness.read(STATUS)
    plant = harness.plant
    vdd = plant.vdd
    fields = {"flag_us": round(flag_us, 3), "phase_lock_us": phase_us and round(phase_us, 3),
              "bands": harness.bands_seen, "retries": harness.hold_falls - 1,
              "hold_falls_us": [round(t * 1e6 - started, 3) for t in harness.fall_times],
              "vtune": round(plant.vtune, 4), "slips_after_lock": plant.slips - slips}
    record(name, **fields)
    assert status & LOCKED and not status & LOSS, f"{name}: lock not held for {hold_us} us ({status:#x})"
    assert plant.slips == slips, f"{name}: {plant.slips - slips} cycle slips after lock"
    low, high = (0.25, 0.75) if window == "wide" else (0.35, 0.65)
    assert low * vdd < plant.vtune < high * vdd, f"{name}: vtune {plant.vtune:.3f} V outside the {window} window"
    return fields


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
    expected = {CTRL: 0x10, STATUS: 0, BAND: 0, MASK: 0x00FF, COUNT: 0, ID: 0x64170001}
    for address, reset in expected.items():
        got = await harness.read(address)
        assert got == reset, f"register {address:#04x} reads {got} after reset, expected {reset:#x}"
    assert await harness.write(CTRL, 0x20) == 0
    assert await harness.read(CTRL) == 0x20 and value(dut.icp) == 2, "icp field did not reach the pin"
    assert await harness.write(BAND, 0x5) == 0
    assert await harness.read(BAND) == 0, "BAND shows the code in use, not the manual code before a start"
    assert await harness.write(0x18, 1) == 1, "an unmapped address must give pslverr"
    assert await harness.read(0x18) == 0
    assert value(dut.bias_en) == 0 and value(dut.hold) == 1, "analog held off until a start"
    record("registers")


# ---- COLD START ----

@cocotb.test()
async def cold_start(dut):
    harness = Harness(dut)
    await harness.start()
    fields = await locked_case(harness, "cold_start", window="accept")
    band = value(dut.band)
    lock_v = harness.plant.lock_vtune(band)
    assert harness.plant.map.low < lock_v < harness.plant.map.high, f"band {band} holds 6.4 GHz at {lock_v:.3f} V"
    assert fields["phase_lock_us"] is not None and fields["phase_lock_us"] < 20, "phase error not settled in 20 us"


@cocotb.test()
async def manual_band(dut):
    """Manual mode takes the BAND code with no trial counts and locks in it."""
    harness = Harness(dut)
    await harness.start()
    assert await harness.write(BAND, 8) == 0
    t0 = harness.now_us()
    await start_pll(harness, MANUAL)
    status = await harness.wait_for(LOCKED | CAL_FAIL, 20.0)
    harness.check_plant()
    record("manual_band", status=status, bands=harness.bands_seen, after_us=round(harness.now_us() - t0, 3))
    assert status is not None and status & LOCKED, f"no lock in manual mode ({status})"
    assert harness.bands_seen == [0, 8], f"bands set {harness.bands_seen}, expected only the manual code"
    assert await harness.read(BAND) == 8


# ---- BAND MISSES (DR-5) ----

def stepped_map(above, kvco_pick, kvco_above=250e6, kvco=250e6, step=65e6):
    """Band 9 at 6.375 GHz at vmid, band 8 `above` faster, the rest a step apart.

    Band 9's count at vmid is 127.5, so it reads 128 in one divider start state and is kept, and 127 in
    the other, where the search ends at band 8."""
    centres = [0.0] * 16
    centres[9] = F_TARGET - 25e6
    centres[8] = centres[9] + above
    for band in range(8):
        centres[band] = centres[8] + (8 - band) * step
    for band in range(10, 16):
        centres[band] = centres[9] - (band - 9) * step
    kvcos = [kvco] * 16
    kvcos[8], kvcos[9] = kvco_above, kvco_pick
    return BandMap.from_centres(centres, kvcos)


async def both_starts(dut, name, band_map, window="accept"):
    retries = []
    for start in (0.0, 0.5):
        harness = Harness(dut, band_map=band_map, fb2_start=start)
        await harness.start()
        fields = await locked_case(harness, f"{name}_start{int(start * 2)}", window=window)
        harness.stop()
        retries.append(fields["retries"])
    return retries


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


# ---- DEAD TANK (DR-6) ----

async def expect_fail(harness, name, cause, limit_us=20.0):
    t0 = harness.now_us()
    await start_pll(harness)
    status = await harness.wait_for(CAL_FAIL | LOCKED, limit_us)
    harness.check_plant()
    assert status is not None, f"{name}: no cal_fail within {limit_us} us"
    record(name, status=status, after_us=round(harness.now_us() - t0, 3), bands=harness.bands_seen)
    assert status & CAL_FAIL and not status & LOCKED, f"{name}: status {status:#x}, expected cal_fail"
    assert cause_of(status) == cause, f"{name}: cause {cause_of(status)}, expected {cause}"
    assert value(harness.dut.hold) == 1 and value(harness.dut.locked) == 0


@cocotb.test()
async def dead_tank_free_running(dut):
    harness = Harness(dut, dead_fb2_hz=FREE_RUNNING_LANE_HZ / 32)
    await harness.start()
    await expect_fail(harness, "dead_tank_free_running", CAUSE_NO_TUNING)


@cocotb.test()
async def dead_tank_6g4(dut):
    harness = Harness(dut, dead_fb2_hz=F_TARGET / 64)
    await harness.start()
    await expect_fail(harness, "dead_tank_6g4", CAUSE_NO_TUNING)


@cocotb.test()
async def feedback_absent(dut):
    harness = Harness(dut, fb2_absent=True)
    await harness.start()
    await expect_fail(harness, "feedback_absent", CAUSE_TIMEOUT)


# ---- END OF THE CODE RANGE ----

@cocotb.test()
async def range_end_fast(dut):
    """Every band too fast: the search ends at code 15 and must not wrap to 0."""
    fast = BandMap.from_centres([F_TARGET + 1.2e9 - band * 65e6 for band in range(16)], [250e6] * 16)
    harness = Harness(dut, band_map=fast)
    await harness.start()
    await expect_fail(harness, "range_end_fast", CAUSE_RANGE_END)
    assert harness.bands_seen[-1] == 15 and 0 not in harness.bands_seen[4:], harness.bands_seen


@cocotb.test()
async def range_end_slow(dut):
    """Every band too slow: the search ends at code 0 and must not wrap to 15."""
    slow = BandMap.from_centres([F_TARGET - 0.2e9 - band * 65e6 for band in range(16)], [250e6] * 16)
    harness = Harness(dut, band_map=slow)
    await harness.start()
    await expect_fail(harness, "range_end_slow", CAUSE_RANGE_END)
    assert harness.bands_seen[-1] == 0 and 15 not in harness.bands_seen[4:], harness.bands_seen


# ---- ACCEPT WINDOW (DR-13, DR-27) ----

@cocotb.test()
async def accept_window_step(dut):
    """Band 9 locks at 0.81 V, outside the accept window; band 8 holds 6.4 GHz at 0.48 V."""
    retries = await both_starts(dut, "accept_window_step", stepped_map(40e6, 120e6, 120e6))
    assert max(retries) > 0, f"no start state stepped the band (retries {retries})"


@cocotb.test()
async def between_bands(dut):
    """Band 9 locks at 0.81 V and band 8 at 0.27 V: neither accepts, and band 9 is kept in both orders."""
    for start in (0.0, 0.5):
        harness = Harness(dut, band_map=stepped_map(65e6, 120e6, 120e6), fb2_start=start)
        await harness.start()
        await locked_case(harness, f"between_bands_start{int(start * 2)}")
        band = value(dut.band)
        harness.stop()
        assert band == 9, f"kept band {band}, expected 9 (inside the wide window)"


@cocotb.test()
async def start_timing(dut):
    """The falls of hold on a path with a retry and a return, against the cold-start model's count."""
    harness = Harness(dut, band_map=stepped_map(65e6, 120e6, 120e6), fb2_start=0.0)
    await harness.start()
    fields = await locked_case(harness, "start_timing", hold_us=1.0)
    falls = fields["hold_falls_us"]
    model = [t * 1e6 for t in coldstart.hold_falls(coldstart.read_timing(), len(falls) - 1)]
    record("start_timing_model", hold_falls_us=[round(t, 3) for t in model])
    assert len(falls) == 3, f"expected a retry and a return, saw {len(falls)} falls of hold"
    for rtl, counted in zip(falls, model):
        # the plant sees a fall at its next step, up to 5 ns late
        assert -0.005 <= counted - rtl <= 0.03, f"hold fell at {rtl:.3f} us, the model counts {counted:.3f} us"


# ---- LOSS OF LOCK AND RELOCK ----

@cocotb.test()
async def loss_and_relock(dut):
    harness = Harness(dut)
    await harness.start()
    await locked_case(harness, "loss_and_relock_first", hold_us=2.0)
    first = value(dut.band)

    # the whole map steps by two bands, as a large supply or temperature step would
    harness.plant.map.bands = harness.plant.map.bands + 130e6
    status = await harness.wait_for(LOSS, 10.0)
    assert status is not None, "loss of lock not flagged"
    status = await harness.wait_for(LOCKED, 20.0)
    harness.check_plant()
    assert status is not None, "no relock within 20 us"
    record("loss_and_relock", first_band=first, band=value(dut.band), status=status)
    assert value(dut.band) != first, "relocked in the old band"
    assert await harness.write(STATUS, LOSS) == 0
    assert not (await harness.read(STATUS)) & LOSS, "loss of lock did not clear"


# ---- MASK (DR-16) ----

@cocotb.test()
async def mask_count(dut):
    harness = Harness(dut)
    await harness.start()
    assert await harness.write(MASK, 0x0F0F) == 0
    assert await harness.read(MASK) == 0x0F0F
    for wrong in (0x0000, 0x007F, 0x01FF, 0xFFFF):
        assert await harness.write(MASK, wrong) == 1, f"mask {wrong:#06x} not refused"
        assert await harness.read(MASK) == 0x0F0F, f"mask {wrong:#06x} replaced the stored one"
        assert (await harness.read(STATUS)) & MASK_ERROR, f"mask {wrong:#06x} not flagged"
        assert await harness.write(STATUS, MASK_ERROR) == 0
        assert not (await harness.read(STATUS)) & MASK_ERROR
    await locked_case(harness, "mask_count", hold_us=2.0)
    assert value(dut.mask) == 0x0F0F


# ---- TEST HOLD (DR-12, DR-31) ----

@cocotb.test()
async def test_hold(dut):
    harness = Harness(dut)
    await harness.start()
    await start_pll(harness, TEST_HOLD)
    status = await harness.wait_for(CAL_DONE | CAL_FAIL, 20.0)
    assert status is not None and status & CAL_DONE, "search did not finish with the test bit set"
    seen_locked = 0
    for _ in range(100):
        await harness.wait_us(0.2)
        level = value(dut.locked)
        assert level is not None, "locked is unknown"
        seen_locked |= level
        assert value(dut.hold) == 1, "hold fell with the test bit set"
    status = await harness.read(STATUS)
    harness.check_plant()
    record("test_hold", status=status, vtune=round(harness.plant.vtune, 4), fb2_running=harness.plant.f_fb2() > 0)
    assert not seen_locked and not status & LOCKED, "locked rose while hold was high"
    assert abs(harness.plant.vtune - harness.plant.vmid) < 1e-3, "vtune not held at vmid"
    assert harness.plant.f_fb2() > 0, "dividers stopped in test hold"


# ---- DRIFT AFTER CALIBRATION (DR-7) ----

async def drift_case(dut, name, start_temp, end_temp, ramp_us=40.0, steps=40):
    harness = Harness(dut, temp=start_temp)
    await harness.start()
    await locked_case(harness, f"{name}_calibrated", hold_us=1.0)
    vtunes = []
    for k in range(1, steps + 1):
        harness.plant.temp = start_temp + (end_temp - start_temp) * k / steps
        await harness.wait_us(ramp_us / steps)
        vtunes.append(harness.plant.vtune)
    status = await harness.read(STATUS)
    harness.check_plant()
    record(name, band=value(dut.band), vtune_start=round(vtunes[0], 4), vtune_end=round(vtunes[-1], 4),
           status=status)
    assert status & LOCKED and not status & LOSS, f"{name}: lock lost over the ramp ({status:#x})"


@cocotb.test()
async def drift_cold_to_hot(dut):
    await drift_case(dut, "drift_cold_to_hot", -40.0, 105.0)


@cocotb.test()
async def drift_hot_to_cold(dut):
    await drift_case(dut, "drift_hot_to_cold", 105.0, -40.0)


# ---- C BRING-UP ----

class Bus(ctypes.Structure):
    _fields_ = [("read", ctypes.CFUNCTYPE(ctypes.c_uint32, ctypes.c_uint32)),
                ("write", ctypes.CFUNCTYPE(None, ctypes.c_uint32, ctypes.c_uint32)),
                ("wait", ctypes.CFUNCTYPE(None, ctypes.c_uint32))]


class Stored(ctypes.Structure):
    _fields_ = [("mask", ctypes.c_uint16), ("icp", ctypes.c_int)]


PLL_OK, PLL_ERR_MASK, PLL_ERR_CAL_FAIL = 0, -2, -3


def firmware():
    if not FIRMWARE or not Path(FIRMWARE).is_file():
        raise FileNotFoundError(f"bring-up library {FIRMWARE!r} not built")
    library = ctypes.CDLL(FIRMWARE)
    library.pll_bringup.argtypes = [ctypes.POINTER(Bus), ctypes.POINTER(Stored), ctypes.POINTER(ctypes.c_uint32)]
    library.pll_bringup.restype = ctypes.c_int
    return library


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
    harness = Harness(dut)
    await harness.start()
    result, status = await run_firmware(harness, 0x3C3C, 2)
    harness.check_plant()
    record("c_bringup", result=result, status=status, mask=value(dut.mask), icp=value(dut.icp))
    assert result == PLL_OK and status & LOCKED, f"bring-up returned {result}, status {status:#x}"
    assert value(dut.mask) == 0x3C3C and value(dut.icp) == 2


@cocotb.test()
async def c_error_path(dut):
    harness = Harness(dut, dead_fb2_hz=F_TARGET / 64)
    await harness.start()
    result, status = await run_firmware(harness, 0x3C3C, -1)
    ctrl = await harness.read(CTRL)
    record("c_error_path_dead_tank", result=result, status=status, ctrl=ctrl)
    assert result == PLL_ERR_CAL_FAIL and cause_of(status) == CAUSE_NO_TUNING, f"returned {result}, {status:#x}"
    assert ctrl & ENABLE == 0 and value(dut.bias_en) == 0, "error path left the PLL enabled"

    result, status = await run_firmware(harness, 0x0FFF, -1)
    record("c_error_path_mask", result=result, mask=value(dut.mask))
    assert result == PLL_ERR_MASK and value(dut.mask) == 0x3C3C, "a stored mask of 12 pairs was not refused"
