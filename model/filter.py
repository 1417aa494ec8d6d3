import numpy as np
from scipy.optimize import least_squares

from .checks import frequencies, positive

FIT_LIMIT = 0.02  # rms relative error of an accepted fit


class Filter:
    """Third-order passive loop filter as the pump node and vtune see it.

    R1 in series with C1 runs from the pump node to ground, C2 sits at the pump node, R3 runs from the
    pump node to vtune and C3 sits at vtune. C2 and C3 include their loads (the pump's output
    capacitance, the varactors, the monitor inputs and wiring). Values are in ohm and farad.
    """

    NAMES = ("r1", "c1", "c2", "r3", "c3")

    def __init__(self, r1, c1, c2, r3, c3):
        self.r1 = positive("r1", r1)
        self.c1 = positive("c1", c1)
        self.c2 = positive("c2", c2)
        self.r3 = positive("r3", r3)
        self.c3 = positive("c3", c3)

    def __repr__(self):
        return (f"Filter(r1={self.r1:.4g}, c1={self.c1:.4g}, c2={self.c2:.4g}, "
                f"r3={self.r3:.4g}, c3={self.c3:.4g})")

    @property
    def values(self):
        return np.array([self.r1, self.c1, self.c2, self.r3, self.c3])

    def scaled(self, r=1.0, c=1.0):
        """The same filter with every resistor times r and every capacitor times c."""
        r = positive("r", r)
        c = positive("c", c)
        return Filter(self.r1 * r, self.c1 * c, self.c2 * c, self.r3 * r, self.c3 * c)

    # IMPEDANCES

    def _branches(self, f):
        s = 2j * np.pi * frequencies(f)
        zero_branch = self.r1 + 1.0 / (s * self.c1)
        pole_branch = self.r3 + 1.0 / (s * self.c3)
        pump_admittance = s * self.c2 + 1.0 / zero_branch + 1.0 / pole_branch
        return s, zero_branch, pump_admittance

    def input_impedance(self, f):
        """v(pump node) / i(pump node)."""
        _, _, pump_admittance = self._branches(f)
        return 1.0 / pump_admittance

    def transimpedance(self, f):
        """v(vtune) / i(pump node), the Z(s) of the loop gain."""
        s, _, pump_admittance = self._branches(f)
        return 1.0 / pump_admittance / (1.0 + s * self.r3 * self.c3)

    def r1_transfer(self, f):
        """v(vtune) per volt of noise in series with R1.

        A source in series with R1 and C1 acts as its own current divided by that branch's impedance,
        injected at the pump node.
        """
        _, zero_branch, _ = self._branches(f)
        return self.transimpedance(f) / zero_branch

    def r3_transfer(self, f):
        """v(vtune) per volt of noise in series with R3, with the pump's output open."""
        s, zero_branch, _ = self._branches(f)
        pump_shunt = 1.0 / (s * self.c2 + 1.0 / zero_branch)
        c3_impedance = 1.0 / (s * self.c3)
        return c3_impedance / (pump_shunt + self.r3 + c3_impedance)

    # STATE SPACE

    def state_space(self):
        """A and B of x' = A x + B i for x = (v(C1), v(pump node), v(vtune)) and the pump current i."""
        g1 = 1.0 / self.r1
        g3 = 1.0 / self.r3
        a = np.array([
            [-g1 / self.c1, g1 / self.c1, 0.0],
            [g1 / self.c2, -(g1 + g3) / self.c2, g3 / self.c2],
            [0.0, g3 / self.c3, -g3 / self.c3],
        ])
        b = np.array([0.0, 1.0 / self.c2, 0.0])
        return a, b

    def modes(self):
        """Eigenvalues and eigenvectors of A, with A = V·diag(λ)·V⁻¹; returns (λ, V, V⁻¹).

        The network is RC only, so C^(−1/2)·A·C^(1/2) is symmetric and eigh gives real modes even when
        two of them coincide. One eigenvalue is zero because no resistor returns to ground.
        """
        a, _ = self.state_space()
        root = np.sqrt(np.array([self.c1, self.c2, self.c3]))
        symmetric = (root[:, None] * a) / root[None, :]
        symmetric = (symmetric + symmetric.T) / 2
        rates, basis = np.linalg.eigh(symmetric)
        return rates, basis / root[:, None], basis.T * root[None, :]

    # FIT

    @classmethod
    def fit(cls, f, z, z_in=None, guess=None):
        """Least-squares fit of the five values to a measured transimpedance table.

        f is in Hz and z is the complex v(vtune)/i(pump node), for example from an ngspice .ac of the
        filter cell with its real loads. The transimpedance fixes only four combinations of the five
        values (R1·C1, C1+C2+C3 and two more), so every filter of a one-parameter family matches it
        exactly, with the same loop gain and different resistor noise. Pass z_in, the pump node's own
        impedance v(in)/i(in) from the same run, to fix all five. Without it the fit takes the member
        nearest to guess (a Filter), or without a guess the member with C2 equal to C3.

        Raises ValueError on garbled input or when the rms relative error exceeds 2%.
        """
        f = frequencies(f)
        z = _table("z", z, f.size)
        if z_in is not None:
            z_in = _table("z_in", z_in, f.size)
        if guess is not None and not isinstance(guess, Filter):
            raise ValueError(f"guess must be a Filter, got {guess!r}")
        if f.size < 6 or np.unique(f).size != f.size:
            raise ValueError("the table needs at least six distinct frequencies")

        start = _start(f, z, guess)
        if start is None:
            raise ValueError("the table does not look like a third-order filter's transimpedance")
        anchor = np.log(start.values)

        def residuals(log_values):
            trial = Filter(*np.exp(log_values))
            parts = [_relative(trial.transimpedance(f), z)]
            if z_in is not None:
                parts.append(_relative(trial.input_impedance(f), z_in))
            parts.append(1e-3 * (log_values - anchor))
            return np.concatenate(parts)

        solution = least_squares(residuals, anchor, method="lm", xtol=1e-12, ftol=1e-12, max_nfev=4000)
        fitted = Filter(*np.exp(solution.x))

        errors = [_relative(fitted.transimpedance(f), z)]
        if z_in is not None:
            errors.append(_relative(fitted.input_impedance(f), z_in))
        rms = np.sqrt(np.mean(np.concatenate(errors) ** 2) * 2.0)
        if not np.isfinite(rms) or rms > FIT_LIMIT:
            raise ValueError(f"filter fit misses the table by {100 * rms:.2f}% rms (limit {100 * FIT_LIMIT:.0f}%)")
        fitted.fit_error = rms
        return fitted


def _table(name, values, size):
    try:
        values = np.asarray(values, dtype=complex)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be complex numbers: {error}") from None
    if values.shape != (size,):
        raise ValueError(f"{name} must have one entry for each frequency")
    if not np.all(np.isfinite(values)) or np.any(values == 0):
        raise ValueError(f"{name} must be finite and non-zero")
    return values


def _relative(model, measured):
    error = (model - measured) / np.abs(measured)
    return np.concatenate([error.real, error.imag])


def _rational(f, z):
    """Sanathanan-Koerner fit of z = (1 + s·tz) / (s·(d0 + d1·s + d2·s²)); returns (tz, d0, d1, d2)."""
    s = 2j * np.pi * f
    scale = 1.0 / (2 * np.pi * np.sqrt(f[0] * f[-1]))
    x = s * scale
    weight = np.ones(f.size)
    coefficients = None
    for _ in range(8):
        columns = np.stack([x * z, x ** 2 * z, x ** 3 * z, -x], axis=1) * weight[:, None]
        target = weight.astype(complex)
        matrix = np.vstack([columns.real, columns.imag])
        rhs = np.concatenate([target.real, target.imag])
        norms = np.linalg.norm(matrix, axis=0)
        if np.any(norms == 0):
            return None
        solved, *_ = np.linalg.lstsq(matrix / norms, rhs, rcond=None)
        coefficients = solved / norms
        weight = 1.0 / np.abs(1.0 + x * coefficients[3])
    d0, d1, d2, tz = coefficients
    return tz * scale, d0 * scale, d1 * scale ** 2, d2 * scale ** 3


def _start(f, z, guess):
    if guess is not None:
        return guess
    coefficients = _rational(f, z)
    if coefficients is None or not np.all(np.isfinite(coefficients)) or np.any(np.asarray(coefficients) <= 0):
        return None
    tz, d0, d1, d2 = coefficients

    # C2 = C3 member of the family: 2·tz·C² − (d1 + d2/tz)·C + d2·d0/tz = 0
    roots = np.roots([2 * tz, -(d1 + d2 / tz), d2 * d0 / tz])
    for c in sorted((root.real for root in roots if abs(root.imag) <= 1e-9 * abs(root)), reverse=True):
        c1 = d0 - 2 * c
        if c > 0 and c1 > 0:
            r3 = d2 / (tz * c) / c
            return Filter(tz / c1, c1, c, r3, c)
    return None


def fit_measured(f, z, z_in, top=5e7):
    """The five values from an .ac run of the filter cell with its loads, up to top.

    Above about ten times the bandwidth R3's switch and the varactors' channels and tap resistors add
    nodes that a third-order filter cannot hold, so the table is cut there. The loss of the varactors
    still shows below the cut once the R3-C3 pole comes down near it, and the fit then misses. The start
    is read off the table: the total capacitance at its lowest frequency, R1 from the pump node's
    resistance at 1 MHz, and small equal C2 and C3."""
    f = frequencies(f)
    z = _table("z", z, f.size)
    z_in = _table("z_in", z_in, f.size)
    keep = f <= top
    if keep.sum() < 10 or f[0] > 1e5 or top < 1e6:
        raise ValueError("the filter table does not span 100 kHz to its top frequency")
    c_total = -1 / (2 * np.pi * f[0] * z[0].imag)
    r1 = float(np.interp(1e6, f, z_in.real))
    if not (np.isfinite(c_total) and c_total > 0 and r1 > 0):
        raise ValueError("the filter table is not a capacitor at low frequency")
    guess = Filter(r1, 0.96 * c_total, 0.02 * c_total, 0.2 * r1, 0.02 * c_total)
    return Filter.fit(f[keep], z[keep], z_in[keep], guess=guess)
