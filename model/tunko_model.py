from typing import NamedTuple

import numpy as np
from scipy import constants, interpolate, optimize

from tunko.measure import MeasureError, read_table

BOLTZMANN = constants.k


class Inductor(NamedTuple):
    """One half of the gyrator active inductor, a follower whose gate returns through R."""

    gm: float
    gmb: float
    c: float
    c_g: float
    r: float

    def admittance(self, f):
        """Y_half = (gm + sC)(1 + sRC_g) / (1 + sR(C + C_g)) + gmb"""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        gm, gmb, c, c_g, r = self
        return (gm + s * c) * (1 + s * r * c_g) / (1 + s * r * (c + c_g)) + gmb

    def follower_admittance(self, f):
        """The same half with its gate at ac ground, Y = gm + gmb + sC."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.gm + self.gmb + s * self.c

    def gate_admittance(self, f):
        """The gate node with the output at ac ground, Y = 1/R + s(C + C_g)."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return 1 / self.r + s * (self.c + self.c_g)

    @property
    def w_t(self):
        return self.gm / self.c

    @property
    def l_half(self):
        return self.r / self.w_t

    @property
    def l_diff(self):
        return 2 * self.r / self.w_t


def read_half_admittance(path):
    """Half-circuit admittance 2 / Z_d from a wrdata table of the differential impedance."""
    table = read_table(path, ["frequency", "zr", "zi"])
    z = table["zr"] + 1j * table["zi"]
    if np.any(z == 0):
        raise MeasureError(f"{path}: an impedance of zero has no admittance")
    return sweep(table["frequency"], 2 / z)


def sweep(f, y):
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    if f.ndim != 1 or f.shape != y.shape or f.size < 8:
        raise MeasureError("an ac sweep needs eight frequencies or more, each with one admittance")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))):
        raise MeasureError("the ac sweep holds a value that is not finite")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasureError("the frequencies of an ac sweep must rise from above zero")
    return f, y


def fit_inductor(f, port, follower, gate, window=None):
    """gm, gmb, C, C_g and R from three runs of one half, fitted together by least squares.

    port is Y_half at the output, follower the output with the gate at ac ground,
    and gate the gate node with the output at ac ground. The port admittance alone
    fixes only four coefficients of a first-order ratio, so the two other runs are
    needed to tell the five parameters apart. Each run's error counts relative to
    its own magnitude. Returns the fit and its largest relative error on the port.
    """
    f, port = sweep(f, port)
    for name, y in (("follower", follower), ("gate", gate)):
        if np.shape(y) != f.shape:
            raise MeasureError(f"the {name} run does not share the port run's frequencies")
    follower = sweep(f, follower)[1]
    gate = sweep(f, gate)[1]
    if window is not None:
        keep = (f >= window[0]) & (f <= window[1])
        if np.count_nonzero(keep) < 8:
            raise MeasureError("the fit window holds fewer than eight frequencies")
        f, port, follower, gate = f[keep], port[keep], follower[keep], gate[keep]
    w = 2 * np.pi * f

    # starting point from the plain readings of each run
    g0 = np.mean(follower.real)
    c0 = np.mean(follower.imag / w)
    r0 = 1 / np.mean(gate.real)
    c_g0 = max(np.mean(gate.imag / w) - c0, 0.05 * c0)
    if not (g0 > 0 and c0 > 0 and r0 > 0):
        raise MeasureError("the follower and gate runs give no positive gm, C or R to start from")

    def unpack(x):
        return Inductor(g0 * np.exp(x[0]), g0 * x[1], c0 * np.exp(x[2]), c0 * np.exp(x[3]),
                        r0 * np.exp(x[4]))

    def residual(x):
        inductor = unpack(x)
        parts = []
        for model, measured in ((inductor.admittance(f), port),
                                (inductor.follower_admittance(f), follower),
                                (inductor.gate_admittance(f), gate)):
            error = (model - measured) / np.abs(measured)
            parts += [error.real, error.imag]
        return np.concatenate(parts)

    start = np.array([0.0, 0.0, 0.0, np.log(c_g0 / c0), 0.0])
    result = optimize.least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12,
                                    max_nfev=5000)
    if not result.success:
        raise MeasureError(f"the inductor fit did not converge: {result.message}")
    inductor = unpack(result.x)
    error = np.max(np.abs(inductor.admittance(f) - port) / np.abs(port))
    return inductor, float(error)


class RestOfTank:
    """Admittance of everything on the tank but ai_load, per half, at a few tail currents."""

    def __init__(self, f, admittances, tails, vctl):
        self.tails = np.asarray(tails, dtype=float)
        self.vctl = np.asarray(vctl, dtype=float)
        if self.tails.ndim != 1 or self.tails.shape != self.vctl.shape or self.tails.size < 1:
            raise MeasureError("the rest of the tank needs one tail level or more")
        if len(admittances) != self.tails.size:
            raise MeasureError("each tail level needs one admittance sweep")
        self.f_low, self.f_high = f[0], f[-1]
        self.splines = []
        for y in admittances:
            f, y = sweep(f, y)
            self.splines.append((interpolate.CubicSpline(np.log(f), y.real),
                                 interpolate.CubicSpline(np.log(f), y.imag)))

    def admittance(self, level, f):
        real, imag = self.splines[level]
        return real(np.log(f)) + 1j * imag(np.log(f))


def phase_frequency(admittance, f_low, f_high, points=400):
    """Lowest frequency where Im(Y) crosses from inductive to capacitive."""
    grid = np.geomspace(f_low, f_high, points)
    b = np.imag(admittance(grid))
    rising = np.nonzero((b[:-1] < 0) & (b[1:] >= 0))[0]
    if rising.size == 0:
        raise MeasureError(f"Im(Y) does not cross zero upward between {f_low / 1e9:.3g} "
                           f"and {f_high / 1e9:.3g} GHz")
    k = rising[0]
    return float(optimize.brentq(lambda f: np.imag(admittance(f)), grid[k], grid[k + 1],
                                 xtol=1e-3, rtol=1e-12))


def susceptance_slope(admittance, f):
    """dB/dw by a central difference, one part in 1e4 each side."""
    step = 1e-4 * f
    return float(np.imag(admittance(f + step) - admittance(f - step)) / (2 * np.pi * 2 * step))


class Operating(NamedTuple):
    """The tank at the sustaining tail current."""

    tail: float
    vctl: float
    frequency: float
    c_tank: float


def sustaining(inductor, rest):
    """Tail current at which the net conductance at the phase frequency crosses zero.

    At each tail level the phase condition Im(Y_half + Y_rest) = 0 gives a frequency,
    and Re(Y_half + Y_rest) there the net conductance. Tail, vctl, frequency and the
    rest of the tank's capacitance, differential, are interpolated to where it is zero.
    """
    if rest.tails.size < 2:
        raise MeasureError("the sustaining tail needs two tail levels or more")
    rows = []
    for level in range(rest.tails.size):
        def total(f):
            return inductor.admittance(f) + rest.admittance(level, f)
        f = phase_frequency(total, rest.f_low, rest.f_high)
        c_half = np.imag(rest.admittance(level, f)) / (2 * np.pi * f)
        rows.append((rest.tails[level], rest.vctl[level], f, c_half / 2, np.real(total(f))))
    rows = np.array(sorted(rows))
    g = rows[:, 4]
    crossing = np.nonzero((g[:-1] > 0) & (g[1:] <= 0))[0]
    if crossing.size == 0:
        where = "above zero at the largest" if np.all(g > 0) else "below zero at the smallest"
        raise MeasureError(f"the net conductance stays {where} tail level")
    k = crossing[0]
    share = g[k] / (g[k] - g[k + 1])
    values = rows[k, :4] + share * (rows[k + 1, :4] - rows[k, :4])
    return Operating(*map(float, values))


def closed_form_frequency(inductor, c_tank):
    """f = 1 / (2 pi sqrt(L_diff C_tank)) with L_diff = 2R/w_T."""
    return 1 / (2 * np.pi * np.sqrt(inductor.l_diff * c_tank))


def growth_rate(admittance, f):
    """Envelope growth rate -G / (dB/dw) of a tank at its phase frequency."""
    return -float(np.real(admittance(f))) / susceptance_slope(admittance, f)


def start_time(rate, amplitude, c_diff, temperature):
    """Time to grow from the tank's thermal floor sqrt(2 kT / C_d) to a differential peak."""
    if not rate > 0:
        raise MeasureError("the tank does not grow at the start level")
    floor = np.sqrt(2 * BOLTZMANN * temperature / c_diff)
    return float(np.log(amplitude / floor) / rate)


def phase_noise_dbc_hz(s_i, c_diff, amplitude, offset, f_carrier, f_reference=1e9):
    """L = S_i / (4 C^2 (2 pi df)^2 V0^2), scaled from the carrier to f_reference.

    S_i is the noise current density across the tank, C its differential capacitance
    and V0 the differential peak amplitude. At a fixed Q and noise, L grows with the
    square of the carrier frequency.
    """
    for name, value in (("S_i", s_i), ("C", c_diff), ("V0", amplitude), ("offset", offset),
                        ("carrier", f_carrier)):
        if not (np.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be positive, not {value}")
    density = s_i / (4 * c_diff**2 * (2 * np.pi * offset) ** 2 * amplitude**2)
    return float(10 * np.log10(density) + 20 * np.log10(f_reference / f_carrier))
