import json
import math
from pathlib import Path

import numpy as np

N = 32
F_REF = 200e6
FB2_DIVIDE = 64                 # oscillator cycles per fb2 cycle
MAX_STEP = 5e-9                 # one reference cycle
K_SEL = 10                      # pairs every mask enables
MAP_FILE = Path(__file__).resolve().parent / "band_map_tt.json"

# out where each pump source falls to half its current at vdd/2 (benches/cp.sp, tt, schematic)
PUMP_RANGE = (0.079, 1.179)
HOLD_TAU = 20e-9                # vtune to vmid in hold, an allowance; T_STEP is 15 times longer
HYSTERESIS = 0.010
ACCEPT = (0.35, 0.65)
WINDOW = (0.25, 0.75)

THRESHOLDS = {"vt_lo": (WINDOW[0], False), "vt_hi": (WINDOW[1], True),
              "va_lo": (ACCEPT[0], False), "va_hi": (ACCEPT[1], True)}

# drift and pushing of a fixed code, written by model/core_drift.py from a core bench's log
DRIFT_FILE = Path(__file__).resolve().parent / "core_drift.json"
T_NOMINAL = 27.0


class PlantError(Exception):
    pass


class CoreDrift:
    """A fixed code's frequency moved by the die's temperature from 27 C and by the supply from its nominal."""

    def __init__(self, vtune_v, drift_hz, span_k, pushing_hz_per_v):
        vtune = np.asarray(vtune_v, dtype=float)
        drift = np.asarray(drift_hz, dtype=float)
        span_k, pushing = float(span_k), float(pushing_hz_per_v)
        if vtune.ndim != 1 or vtune.shape != drift.shape or len(vtune) < 2 or np.any(np.diff(vtune) <= 0):
            raise PlantError("the drift needs two or more rising vtune points, each with its drift")
        if not (np.all(np.isfinite(drift)) and math.isfinite(pushing) and math.isfinite(span_k) and span_k > 0):
            raise PlantError("the drift and the pushing must be finite, the temperature span positive")
        self.vtune = vtune
        self.drift_hz = drift
        self.span_k = span_k
        self.pushing = pushing

    @classmethod
    def measured(cls, path=DRIFT_FILE):
        try:
            record = json.loads(Path(path).read_text())
            return cls(record["vtune_v"], record["drift_hz"], record["span_k"], record["pushing_hz_per_v"]), record
        except (OSError, KeyError, TypeError, ValueError, PlantError) as error:
            raise PlantError(f"core drift {path}: {error}") from None

    def offset(self, vtune, temp, supply_step):
        heat = float(np.interp(vtune, self.vtune, self.drift_hz)) * (temp - T_NOMINAL) / self.span_k
        return heat + self.pushing * supply_step


class BandMap:
    """Frequency of each band against vtune: straight through the window's two measured ends."""

    def __init__(self, bands_hz, window_v, vdd=1.2, drift=None):
        bands = np.asarray(bands_hz, dtype=float)
        if bands.shape != (16, 2) or not np.all(np.isfinite(bands)) or np.any(bands[:, 1] <= bands[:, 0]):
            raise PlantError("a band map needs 16 bands, each rising over the window")
        low, high = (float(v) for v in window_v)
        if not 0 < low < high < vdd:
            raise PlantError(f"window {low} to {high} V does not fit in {vdd} V")
        self.bands = bands
        self.low, self.high = low, high
        self.vdd = vdd
        self.drift = drift

    @classmethod
    def measured(cls, path=MAP_FILE, drift_path=DRIFT_FILE):
        drift, _ = CoreDrift.measured(drift_path)
        try:
            record = json.loads(Path(path).read_text())
            return cls(record["bands_hz"], record["window_v"], record["vdd"], drift), record
        except (OSError, KeyError, TypeError, json.JSONDecodeError) as error:
            raise PlantError(f"band map {path}: {error}") from None

    @classmethod
    def from_centres(cls, centres_hz, kvcos, vdd=1.2):
        """Bands given by their frequency at vmid and their Kvco, for the logic bench's own maps."""
        vmid = vdd / 2
        window = (WINDOW[0] * vdd, WINDOW[1] * vdd)
        bands = [[centre + kvco * (window[0] - vmid), centre + kvco * (window[1] - vmid)]
                 for centre, kvco in zip(centres_hz, kvcos)]
        return cls(bands, window, vdd)

    def kvco(self, band):
        return (self.bands[band, 1] - self.bands[band, 0]) / (self.high - self.low)

    def frequency(self, band, vtune, temp=T_NOMINAL, vdd=None):
        f = self.bands[band, 0] + self.kvco(band) * (vtune - self.low)
        if self.drift is not None:
            f += self.drift.offset(vtune, temp, (self.vdd if vdd is None else vdd) - self.vdd)
        return float(f)


class Comparator:
    def __init__(self, threshold, above):
        self.threshold = threshold
        self.above = above
        self.out = False

    def update(self, value):
        if self.above:
            edge = self.threshold - HYSTERESIS / 2 if self.out else self.threshold + HYSTERESIS / 2
            self.out = value > edge
        else:
            edge = self.threshold + HYSTERESIS / 2 if self.out else self.threshold - HYSTERESIS / 2
            self.out = value < edge
        return self.out


class Plant:
    """Oscillator, dividers, pump, filter and monitor, advanced between the logic's control changes.

    phase is the feedback edge's lead over the reference in reference cycles. The detector is linear
    over one cycle either way and slips a cycle beyond it, so a large frequency error pulls in as a
    tri-state detector's sawtooth does. The filter is R1 in series with C1; C2 and C3 only round off
    each pulse, which this stand-in does not resolve. With the reference stopped (reference False) the
    detector sees only feedback edges and holds DN, so the pump drives vtune to its low clamp.
    """

    def __init__(self, band_map, icp_a, r1, c1, temp=T_NOMINAL, fb2_start=0.0, dead_fb2_hz=None):
        self.map = band_map
        self.icp_a = list(icp_a)
        self.r1, self.c1 = r1, c1
        self.vdd = band_map.vdd
        self.temp = temp
        self.dead_fb2_hz = dead_fb2_hz
        self.vmid = self.vdd / 2
        self.v_low, self.v_high = PUMP_RANGE
        self.v1 = self.vmid
        self.vtune = self.vmid
        self.phase = 0.0
        self.fb2_cycles = fb2_start          # 0 and 0.5 are the divider's two start states
        self.fb2 = fb2_start % 1.0 >= 0.5
        self.slips = 0
        self.time = 0.0
        self.reference = True
        self.controls = {"bias_en": 0, "vco_en": 0, "div_rst_n": 0, "hold": 1, "band": 0,
                         "mask": (1 << K_SEL) - 1, "icp": 1}
        self.monitor = {name: Comparator(ratio * self.vdd, above) for name, (ratio, above) in THRESHOLDS.items()}
        self._compare()

    # SUPPLY

    def set_supply(self, vdd):
        """vmid, the monitor's thresholds and the pump's top clamp follow the supply; vtune stays on C1."""
        if not vdd > 0:
            raise PlantError(f"a supply of {vdd} V")
        self.vdd = vdd
        self.vmid = vdd / 2
        self.v_high = PUMP_RANGE[1] + vdd - self.map.vdd
        for name, (ratio, _) in THRESHOLDS.items():
            self.monitor[name].threshold = ratio * vdd
        self._compare()

    # CONTROLS

    def apply(self, **controls):
        for name, value in controls.items():
            if name not in self.controls:
                raise PlantError(f"unknown control {name}")
            if value is None:
                raise PlantError(f"control {name} is unknown (X or Z)")
            self.controls[name] = int(value)
        mask = self.controls["mask"]
        if self.controls["vco_en"] and bin(mask).count("1") != K_SEL:
            raise PlantError(f"the core runs with mask 0x{mask:04x}, not {K_SEL} pairs")

    def running(self):
        c = self.controls
        return bool(c["bias_en"] and c["vco_en"])

    def f_vco(self):
        if not self.running():
            return 0.0
        if self.dead_fb2_hz is not None:
            return self.dead_fb2_hz * FB2_DIVIDE
        return self.map.frequency(self.controls["band"], self.vtune, self.temp, self.vdd)

    def f_fb2(self):
        if not self.controls["div_rst_n"]:
            return 0.0
        return self.f_vco() / FB2_DIVIDE

    # TIME

    def next_toggle(self):
        """Seconds to fb2's next edge of either sense, infinite when fb2 is still."""
        rate = self.f_fb2()
        if rate <= 0:
            return math.inf
        target = (math.floor(self.fb2_cycles * 2) + 1) / 2
        return max((target - self.fb2_cycles) / rate, 1e-12)

    def advance(self, dt):
        """Advance dt seconds; return True when fb2 changed."""
        if dt <= 0:
            raise PlantError("time must move forwards")
        c = self.controls
        rate = self.f_fb2()
        closed = rate > 0 and not c["hold"] and self.dead_fb2_hz is None

        # LOOP
        if closed:
            current = -self.icp_a[c["icp"]] * (self.phase if self.reference else 1.0)
            self.v1 = min(max(self.v1 + current * dt / self.c1, self.v_low), self.v_high)
            self.vtune = min(max(self.v1 + current * self.r1, self.v_low), self.v_high)
            if self.reference:
                self.phase += (self.f_vco() / N - F_REF) * dt
            else:
                self.phase = 0.0
            if abs(self.phase) >= 1.0:
                self.phase -= math.copysign(1.0, self.phase)
                self.slips += 1
        else:
            self.v1 = self.vmid + (self.v1 - self.vmid) * math.exp(-dt / HOLD_TAU)
            self.vtune = self.v1
            self.phase = 0.0

        # FB2
        before = math.floor(self.fb2_cycles * 2)
        self.fb2_cycles += rate * dt
        changed = math.floor(self.fb2_cycles * 2 + 1e-9) != before
        if changed:
            self.fb2_cycles = round(self.fb2_cycles * 2) / 2
            self.fb2 = self.fb2_cycles % 1.0 >= 0.5
        self.time += dt
        self._compare()
        return changed

    def step_length(self):
        return min(self.next_toggle(), MAX_STEP)

    # MONITOR

    def _compare(self):
        for comparator in self.monitor.values():
            comparator.update(self.vtune)

    def comparators(self):
        return {name: int(comparator.out) for name, comparator in self.monitor.items()}

    def phase_error_s(self):
        return self.phase / F_REF

    def lock_vtune(self, band=None):
        """vtune at which the band holds 6.4 GHz, without the pump's clamp."""
        band = self.controls["band"] if band is None else band
        f_at_low = self.map.frequency(band, self.map.low, self.temp, self.vdd)
        kvco = self.map.kvco(band)
        if self.map.drift is not None:
            f_at_high = self.map.frequency(band, self.map.high, self.temp, self.vdd)
            kvco = (f_at_high - f_at_low) / (self.map.high - self.map.low)
        return self.map.low + (N * F_REF - f_at_low) / kvco
