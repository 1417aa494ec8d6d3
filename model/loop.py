import numbers

import numpy as np
from scipy.optimize import brentq

from .checks import frequencies, non_negative, positive
from .filter import Filter

BOLTZMANN = 1.380649e-23
SOURCES = ("oscillator", "pump", "pump_floor", "pump_duty", "reference", "divider_pfd", "bias", "filter",
           "temp_k")


class Loop:
    """Charge-pump PLL in the phase domain.

    G(s) = Icp/(2π) · Z(s) · 2π·Kvco/s · 1/N · exp(−s·lag), with Icp in A, Kvco in Hz/V and Z(s) the
    filter's transimpedance. The lag is the pump's sampling lag T/2 unless given (lag=0 removes it).
    t_reset is the PFD's reset pulse, during which UP and DN are both on.
    """

    def __init__(self, icp, kvco, filt, n=32, f_ref=200e6, lag=None, t_reset=300e-12):
        self.icp = positive("icp", icp)
        self.kvco = positive("kvco", kvco)
        if not isinstance(filt, Filter):
            raise ValueError(f"filt must be a Filter, got {filt!r}")
        self.filt = filt
        self.n = positive("n", n)
        self.f_ref = positive("f_ref", f_ref)
        self.lag = 0.5 / self.f_ref if lag is None else non_negative("lag", lag)
        self.t_reset = non_negative("t_reset", t_reset)

    @property
    def f_vco(self):
        return self.n * self.f_ref

    # LOOP GAIN

    def open_loop(self, f):
        f = frequencies(f)
        s = 2j * np.pi * f
        return (self.icp / (2 * np.pi) * self.filt.transimpedance(f) * 2 * np.pi * self.kvco / s / self.n
                * np.exp(-s * self.lag))

    def open_loop_phase(self, f):
        """Phase of G in degrees, unwrapped: Z stays between −180° and 0° for this filter."""
        f = frequencies(f)
        z_phase = np.degrees(np.angle(-self.filt.transimpedance(f))) - 180.0
        return z_phase - 90.0 - 360.0 * f * self.lag

    def crossover(self):
        """Open-loop unity-gain frequency in Hz and the phase margin there in degrees."""
        grid = np.logspace(0, np.log10(100 * self.f_ref), 1001)
        excess = np.log(np.abs(self.open_loop(grid)))
        below = np.nonzero(excess < 0)[0]
        if below.size == 0 or below[0] == 0:
            raise ValueError("the open-loop gain does not cross unity above 1 Hz")
        upper = below[0]

        def log_gain(f):
            return np.log(np.abs(self.open_loop(np.array([f]))[0]))

        bandwidth = brentq(log_gain, grid[upper - 1], grid[upper], xtol=1e-6, rtol=1e-12)
        margin = 180.0 + self.open_loop_phase(np.array([bandwidth]))[0]
        return bandwidth, margin

    def closed_loop(self, f):
        """Reference to output phase, N·G/(1+G)."""
        g = self.open_loop(f)
        return self.n * g / (1.0 + g)

    # NOISE TRANSFERS

    def oscillator_transfer(self, f):
        return 1.0 / (1.0 + self.open_loop(f))

    def reference_transfer(self, f):
        return self.closed_loop(f)

    def pump_transfer(self, f):
        """Output radians per ampere of pump current, the current taken as input-referred radians."""
        return 2 * np.pi / self.icp * self.closed_loop(f)

    def vtune_transfer(self, f):
        """Output radians per volt at vtune: 2π·Kvco/s, shaped by 1/(1+G)."""
        f = frequencies(f)
        s = 2j * np.pi * f
        return 2 * np.pi * self.kvco / s * self.oscillator_transfer(f)

    def filter_noise(self, f, temp_k=300.15):
        """Output L(f) in dBc/Hz from the thermal noise of R1 and R3, as a dict with keys 'r1' and 'r3'."""
        temp_k = positive("temp_k", temp_k)
        f = frequencies(f)
        vtune = np.abs(self.vtune_transfer(f)) ** 2
        parts = {}
        for name, resistance, transfer in (("r1", self.filt.r1, self.filt.r1_transfer),
                                           ("r3", self.filt.r3, self.filt.r3_transfer)):
            density = 4 * BOLTZMANN * temp_k * resistance * np.abs(transfer(f)) ** 2
            parts[name] = _dbc(density * vtune)
        return parts

    # PHASE NOISE

    def noise(self, f, sources):
        """Each source's part of the 6.4 GHz output's L(f) in dBc/Hz (single-sided), and 'total'.

        Keys of sources:
          oscillator   free-running L(f) at 6.4 GHz; a callable of f, a pair (f, L) interpolated in
                       log-log, or a number for a flat spectrum; shaped by 1/(1+G)
          bias         bias noise reaching the oscillator, an L(f) at 6.4 GHz; shaped by 1/(1+G)
          reference    L(f) of the 200 MHz reference; shaped by N·G/(1+G). Default −150 dBc/Hz at
                       100 kHz falling 10 dB a decade to a −160 dBc/Hz floor; False leaves it out
          divider_pfd  input-referred L(f) of the dividers and PFD at 200 MHz; shaped by N·G/(1+G)
          pump         the pump output's current noise PSD with both sources steered to it, in A²/Hz
                       (single-sided), a callable, a pair (f, PSD) interpolated in log-log, or a number;
                       taken through steered_density() and shaped by (2π/Icp)·N·G/(1+G)
          pump_floor   the white floor of that PSD in A²/Hz; needed unless pump is a number, which is
                       all floor
          pump_duty    fraction of the period both sources are steered to the output; default
                       t_reset·f_ref (0.06)
          filter       thermal noise of R1 and R3 through vtune and 2π·Kvco/s, shaped by 1/(1+G);
                       included unless False
          temp_k       temperature of the filter resistors, default 300.15 K
        L(f) here is half the single-sided phase PSD S_φ(f) in rad²/Hz.
        """
        f = frequencies(f)
        if not isinstance(sources, dict):
            raise ValueError(f"sources must be a dict, got {sources!r}")
        unknown = set(sources) - set(SOURCES)
        if unknown:
            raise ValueError(f"unknown noise sources: {sorted(unknown)}")

        parts = {}

        # OSCILLATOR SIDE
        shaping = _db(self.oscillator_transfer(f))
        for name in ("oscillator", "bias"):
            if name in sources:
                parts[name] = _spectrum(name, sources[name])(f) + shaping

        # REFERENCE SIDE
        closed = _db(self.reference_transfer(f))
        reference = sources.get("reference", reference_spectrum)
        if reference is not False:
            parts["reference"] = _spectrum("reference", reference)(f) + closed
        if "divider_pfd" in sources:
            parts["divider_pfd"] = _spectrum("divider_pfd", sources["divider_pfd"])(f) + closed

        # PUMP
        if "pump" in sources:
            duty = sources.get("pump_duty", self.t_reset * self.f_ref)
            duty = positive("pump_duty", duty)
            if duty > 1.0:
                raise ValueError(f"pump_duty must not exceed 1, got {duty}")
            density = _density("pump", sources["pump"])(f)
            if "pump_floor" in sources:
                floor = positive("pump_floor", sources["pump_floor"])
            elif isinstance(sources["pump"], numbers.Real):
                floor = positive("pump", sources["pump"])
            else:
                raise ValueError("a pump density that varies with f needs its pump_floor")
            current = steered_density(density, floor, duty)
            parts["pump"] = _dbc(current * np.abs(self.pump_transfer(f)) ** 2)
        elif "pump_duty" in sources or "pump_floor" in sources:
            raise ValueError("pump_duty or pump_floor given without pump")

        # FILTER RESISTORS
        filter_on = sources.get("filter", True)
        if filter_on is not True and filter_on is not False:
            raise ValueError(f"filter must be True or False, got {filter_on!r}")
        if filter_on:
            resistors = self.filter_noise(f, sources.get("temp_k", 300.15))
            parts["filter"] = 10 * np.log10(sum(10 ** (level / 10) for level in resistors.values()))
        elif "temp_k" in sources:
            positive("temp_k", sources["temp_k"])

        if not parts:
            raise ValueError("no noise source is included")
        parts["total"] = 10 * np.log10(sum(10 ** (level / 10) for level in parts.values()))
        return parts

    def jitter(self, sources, f_lo=10e3, f_hi=100e6, divide=2):
        """rms jitter in seconds at the output of a divide-by-`divide` after the oscillator.

        The 6.4 GHz output's L(f) is integrated from f_lo to f_hi: σφ² = ∫ 2·10^(L/10) df. Dividing
        by 2 halves the phase in radians (L falls 6 dB) and halves the frequency, so the jitter in
        seconds at the 3.2 GHz output is the same as at 6.4 GHz.
        """
        f_lo = positive("f_lo", f_lo)
        f_hi = positive("f_hi", f_hi)
        divide = positive("divide", divide)
        if f_hi <= f_lo:
            raise ValueError("f_hi must be above f_lo")
        f = np.logspace(np.log10(f_lo), np.log10(f_hi), 2001)
        level = self.noise(f, sources)["total"] - 20 * np.log10(divide)
        variance = integrate_loglog(f, 2 * 10 ** (level / 10))
        return np.sqrt(variance) / (2 * np.pi * self.f_vco / divide)

    def in_band(self, sources, f_lo=10e3, points=401):
        """Highest level in dBc/Hz of each part of L(f) and of the total, from f_lo up to the loop bandwidth."""
        f_lo = positive("f_lo", f_lo)
        bandwidth, _ = self.crossover()
        if bandwidth <= f_lo:
            raise ValueError(f"the loop bandwidth of {bandwidth:.4g} Hz is not above f_lo")
        f = np.logspace(np.log10(f_lo), np.log10(bandwidth), points)
        return {name: float(np.max(level)) for name, level in self.noise(f, sources).items()}

    # STEP RESPONSE

    def step(self, e0, dv0, cycles, vlock=0.0, icp_up=None, icp_dn=None):
        """Cycle-by-cycle response to a phase and frequency step, with the pump's real pulses.

        e0 is the first feedback edge minus the first reference edge (s, positive when the feedback
        lags), dv0 the starting vtune offset from vlock with every filter capacitor at vlock + dv0.
        The PFD is a pair of flip-flops: the reference edge sets UP (icp_up into the filter), the
        feedback edge sets DN (icp_dn out of it), and both clear t_reset after both are set. The
        filter advances exactly between events and the oscillator runs at N·f_ref + Kvco·(vtune − vlock).
        Returns the reference edge times, the error at each (feedback edge k minus reference edge k)
        and vtune at each reference edge.
        """
        if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles < 1:
            raise ValueError(f"cycles must be a positive integer, got {cycles!r}")
        e0 = _finite("e0", e0)
        dv0 = _finite("dv0", dv0)
        vlock = _finite("vlock", vlock)
        icp_up = self.icp if icp_up is None else positive("icp_up", icp_up)
        icp_dn = self.icp if icp_dn is None else positive("icp_dn", icp_dn)
        period = 1.0 / self.f_ref
        if abs(e0) >= period - self.t_reset:
            raise ValueError("e0 must be shorter than a reference period less the reset pulse")
        return _Stepper(self, vlock, icp_up, icp_dn).run(e0, dv0, cycles)


class _Stepper:
    """Exact propagation of the filter and the oscillator's cycle count under a constant pump current.

    The filter is advanced in its modes (A = V·diag(λ)·V⁻¹), so each step is elementwise and needs no
    matrix exponential of its own. scipy's expm spins BLAS threads on a loaded machine and ran two
    orders of magnitude slower there.
    """

    def __init__(self, loop, vlock, icp_up, icp_dn):
        self.loop = loop
        self.vlock = vlock
        self.icp_up = icp_up
        self.icp_dn = icp_dn
        _, b = loop.filt.state_space()
        self.rates, self.basis, inverse = loop.filt.modes()
        self.inverse = inverse
        self.drive = inverse @ b
        self.vtune_row = self.basis[2]
        self.free_rate = loop.f_vco - loop.kvco * vlock

    def advance(self, x, dt, current):
        """State (v(C1), v(pump node), v(vtune), cycles) after dt seconds."""
        if dt <= 0.0:
            return x.copy()
        product = self.rates * dt
        small = np.abs(product) < 1e-4
        safe = np.where(small, 1.0, self.rates)
        first = np.where(small, dt * (1 + product / 2 + product ** 2 / 6), np.expm1(product) / safe)
        second = np.where(small, dt * dt * (0.5 + product / 6 + product ** 2 / 24),
                          (np.expm1(product) - product) / (safe * safe))
        modal = self.inverse @ x[:3]
        voltages = self.basis @ (np.exp(product) * modal + first * self.drive * current)
        area = self.vtune_row @ (first * modal + second * self.drive * current)
        cycles = x[3] + self.free_rate * dt + self.loop.kvco * area
        return np.array([voltages[0], voltages[1], voltages[2], cycles])

    def run(self, e0, dv0, cycles):
        loop = self.loop
        period = 1.0 / loop.f_ref
        n = loop.n
        v0 = self.vlock + dv0
        x = np.array([v0, v0, v0, 0.0])

        ref_times = []
        fb_times = []
        vtune = []
        up = dn = False
        reset_at = None

        # FIRST EDGES
        if e0 >= 0.0:
            t = 0.0
            reached = self.advance(x, e0, self.icp_up)[3]
            x[3] = n - reached
        else:
            t = e0
            fb_times.append(e0)
            dn = True
        next_ref = 0

        while next_ref < cycles or len(fb_times) < cycles:
            if next_ref > 2 * cycles + 100:
                raise ValueError("the feedback fell behind by more than the run's length; the oscillator "
                                 "has stopped or runs far too slow")
            current = self.icp_up * up - self.icp_dn * dn
            t_event = next_ref * period
            if reset_at is not None:
                t_event = min(t_event, reset_at)

            # FEEDBACK EDGE BEFORE THE NEXT EVENT
            end = self.advance(x, t_event - t, current)
            if end[3] >= n:
                t_fb = self._crossing(x, t, t_event, current)
                x = self.advance(x, t_fb - t, current)
                x[3] = x[3] - n
                t = t_fb
                fb_times.append(t_fb)
                if reset_at is None:
                    dn = True
                    if up:
                        reset_at = t + loop.t_reset
                continue
            x = end
            t = t_event

            # RESET OR REFERENCE EDGE
            if reset_at is not None and t >= reset_at:
                up = dn = False
                reset_at = None
                continue
            ref_times.append(t)
            vtune.append(x[2])
            next_ref += 1
            if reset_at is None:
                up = True
                if dn:
                    reset_at = t + loop.t_reset

        ref_times = np.array(ref_times[:cycles])
        errors = np.array(fb_times[:cycles]) - ref_times
        return ref_times, errors, np.array(vtune[:cycles])

    def _crossing(self, x, t0, t1, current):
        n = self.loop.n

        def excess(t):
            return self.advance(x, t - t0, current)[3] - n

        if excess(t0) >= 0.0:
            return t0
        return brentq(excess, t0, t1, xtol=1e-18, rtol=4 * np.finfo(float).eps, maxiter=200)


# SPECTRA

def reference_spectrum(f):
    """Default 200 MHz reference: −150 dBc/Hz at 100 kHz, 10 dB a decade above a −160 dBc/Hz floor."""
    f = frequencies(f)
    return 10 * np.log10(1e-16 + 9e-16 * 1e5 / f)


def steered_density(density, floor, duty):
    """Output current noise of pump sources that run continuously and reach the output for a share duty of
    each period, in A²/Hz: d·S_w + d²·(S − S_w).

    White noise is chopped by the pulses and keeps d of its power. Noise much slower than the reference
    passes as its average over the period, d·i, so its power falls as d². The excess below the floor is
    taken as zero, and a density more than 10% under its floor is refused as a floor that does not fit.
    """
    density = np.asarray(density, dtype=float)
    floor = positive("floor", floor)
    duty = positive("duty", duty)
    if duty > 1.0:
        raise ValueError(f"duty must not exceed 1, got {duty}")
    if not np.all(np.isfinite(density)) or np.any(density < 0.9 * floor):
        raise ValueError("the pump's density must be finite and not fall more than 10% below its floor")
    excess = np.maximum(density - floor, 0.0)
    return duty * floor + duty ** 2 * excess


def integrate_loglog(f, density):
    """Integral of a density over f, exact for a power law between neighbouring points."""
    f = frequencies(f)
    density = np.asarray(density, dtype=float)
    if density.shape != f.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("integration needs rising frequencies and one density for each")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ValueError("densities must be finite and above zero")
    x0, x1 = f[:-1], f[1:]
    y0, y1 = density[:-1], density[1:]
    slope = np.log(y1 / y0) / np.log(x1 / x0)
    with np.errstate(divide="ignore", invalid="ignore"):
        power = y0 * x0 / (slope + 1) * ((x1 / x0) ** (slope + 1) - 1)
    near_inverse = np.abs(slope + 1) < 1e-9
    power = np.where(near_inverse, y0 * x0 * np.log(x1 / x0), power)
    return float(np.sum(power))


def _db(transfer):
    return 20 * np.log10(np.abs(transfer))


def _dbc(phase_density):
    """L(f) from a single-sided phase PSD in rad²/Hz."""
    return 10 * np.log10(phase_density / 2)


def _finite(name, value):
    if value is None or isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def _spectrum(name, spec):
    """A function of f giving L(f) in dBc/Hz, from a callable, an (f, L) pair or a flat level."""
    if callable(spec):
        def level(f):
            values = np.asarray(spec(f), dtype=float)
            values = np.broadcast_to(values, f.shape)
            if not np.all(np.isfinite(values)):
                raise ValueError(f"{name} returned a non-finite level")
            return values
        return level
    if isinstance(spec, numbers.Real) and not isinstance(spec, bool):
        flat = _finite(name, spec)
        return lambda f: np.full(f.shape, flat)
    if isinstance(spec, (tuple, list)) and len(spec) == 2:
        try:
            table_f = frequencies(spec[0])
            table_l = np.asarray(spec[1], dtype=float)
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from None
        if (table_l.shape != table_f.shape or table_f.size < 2 or np.any(np.diff(table_f) <= 0)
                or not np.all(np.isfinite(table_l))):
            raise ValueError(f"{name} needs rising frequencies and one finite level for each")
        log_f = np.log10(table_f)
        slope_lo = (table_l[1] - table_l[0]) / (log_f[1] - log_f[0])
        slope_hi = (table_l[-1] - table_l[-2]) / (log_f[-1] - log_f[-2])

        # Outside the table the end segments' slopes carry on, as power laws.
        def level(f):
            x = np.log10(f)
            inside = np.interp(x, log_f, table_l)
            below = table_l[0] + slope_lo * (x - log_f[0])
            above = table_l[-1] + slope_hi * (x - log_f[-1])
            return np.where(x < log_f[0], below, np.where(x > log_f[-1], above, inside))
        return level
    raise ValueError(f"{name} must be a callable, an (f, L) pair or a number, got {spec!r}")


def _density(name, spec):
    """A function of f giving a PSD, from a callable, an (f, PSD) pair or a flat level."""
    if isinstance(spec, (tuple, list)) and len(spec) == 2:
        try:
            table = np.asarray(spec[1], dtype=float)
        except (TypeError, ValueError):
            raise ValueError(f"{name} needs numbers for its densities") from None
        if table.ndim != 1 or not np.all(np.isfinite(table)) or np.any(table <= 0):
            raise ValueError(f"{name} needs finite densities above zero")
        level = _spectrum(name, (spec[0], 10 * np.log10(table)))
        return lambda f: 10 ** (level(f) / 10)
    if callable(spec):
        def density(f):
            values = np.broadcast_to(np.asarray(spec(f), dtype=float), f.shape)
            if not np.all(np.isfinite(values)) or np.any(values < 0):
                raise ValueError(f"{name} returned a negative or non-finite density")
            return values
        return density
    value = positive(name, spec)
    return lambda f: np.full(f.shape, value)
