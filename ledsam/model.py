"""Ledsam's error and noise model: the held differential output, sample by sample.

Each held sample y[k] of a differential input x(t) = 2 a sin(w t) (a a side, common mode vcm) is

  track     vh(t) = Re sum_{n=1..9} c_n exp(j n w t)          the charge on Cs_p, Cs_n (over C), differential
            vh[k] = vh(tk)                                    frozen at the sampling instant
            c_n the harmonics of the track phase's periodic response to the input (its own amplitude
            a = 0.225 V a side, 9.6875 MHz; the 4096-point record's 9.683 MHz uses them as they are),
            from a transient of the track-phase blocks (benches/model/track_sine.sp). Each side's
            bottom plate lags the source by (Rs + Ron(v, Vgs(t))) C dv/dt, and Ms's Vgs(t) itself lags
            through the replica loop's op amp by an amount that goes with dv/dt and the level: the
            product of that Ron with the current C dv/dt is the third harmonic, which an AC table at
            DC levels (linear at each level) cannot hold.
            Without the block's harmonics (the fallback, and the tests' planted tables), each side
            follows dv/dt = (vs(t) - v) / tau(v), tau(v) the AC track time constant against level
            (benches/model/track.sp), or (Rs + Ron(v)) C from the DC on-resistance alone;
            vh[k] = vp(tk) - vn(tk)
  OTA gain  vo = vh - vi(vo) / beta,  vi(v) = int_0^v g(v') dv'          (flip-around: gain 1 ideal)
            g(v) is the fit of 1/A(v), the OTA's inverse open-loop gain against its differential output
            level, to its measured values g_k = 1/A(v_k) at the levels v_1 < ... < v_n (n >= 3; the
            bench measures 13, every 0.075 V over +-0.45 V):
              u = argmin over (u_k) of sum_k (u_k - g_k)^2  subject to  u_1 >= ... >= u_m <= ... <= u_n,
                  m the level of the least g_k (unimodal least squares: pool adjacent violators on
                  each side of the minimum; u = g when g already falls to one minimum and rises)
              g(v) = H(v), the monotone piecewise-cubic Hermite interpolant (PCHIP: slopes the
                  weighted harmonic mean of the neighbouring secants, 0 where they change sign)
                  through (v_k, u_k): H(v_k) = u_k and H is monotone on each [v_k, v_k+1], so g
                  falls to its minimum and rises from it
              beyond v_1 and v_n, g continues as a straight line with H's end slope
            vi is H's exact antiderivative (a piecewise quartic) from 0
  settling  the output leaves its reset level (0, where Sr left it) at t0 after clk falls, slews at
            SR until it is SR tau from vo, then settles with tau; its miss at t22 = 22 ns is e_s
  kick      e_k = r[k-1] (k0 + k1 vo + k2 vo^2): the next stage's plate starts the hold at its
            residue r of the previous sample, r = 2 y[k-1] - d vref, d = +1, 0, -1 at +-vref/4 (R13)
  y[k]      = vo - e_s + e_k + vos + n[k],  n a seeded normal record of the .noise rms

c_n from the track block's transient at the sfdr deck's input; Rs is the 50 ohm source, Ron(v) Ms's
on-resistance against input and tau(v) the track time constant against input (the bootstrap's block
simulation, DC and AC), C = tau(vcm) / (Rs + Ron(vcm)), tau the hold loop's 1 / (2 pi f_ugf),
SR and t0 the slew and delay of the whole S/H's hold step, the kick's coefficients from holds with
the next stage's plate started at +-0.45 V, vos the offset, and the noise rms from .noise (kT/C and
the OTA). Every figure comes from a block simulation at the same corner (benches/cmd/model_blocks.py).
"""
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import PchipInterpolator

from . import MeasurementError
from .spectrum import sfdr as spectrum_sfdr

FS = 20e6          # sampling rate
T_READ = 22e-9     # the held sample's instant after clk falls (the hold_settling row's)
VREF = 0.45        # the next stage's reference, differential (benches/lib/adc_load.spice)
LEVEL = 0.45       # the kick's side levels and the static miss's, V differential


@dataclass
class Params:
    ron_v: np.ndarray                 # input levels (V, a side) of the on-resistance table
    ron: np.ndarray                   # Ms's on-resistance there (ohm)
    tau_track: float                  # track time constant at vcm (s), source to bottom plate
    rs: float = 50.0                  # source resistance a side (ohm)
    vcm: float = 0.6                  # input common mode (V)
    gain: tuple = (np.inf, np.inf, np.inf)   # OTA open-loop gain (V/V) at the output levels gain_v
    gain_v: tuple = (-LEVEL, 0.0, LEVEL)     # those levels (V differential), at least three
    beta: float = 1.0                 # feedback factor of the hold loop
    tau: float = 0.0                  # hold-loop time constant (s)
    slew: float = np.inf              # output slew rate, differential (V/s)
    t0: float = 0.0                   # delay from clk's fall to the output's start (s)
    kick: tuple = (0.0, 0.0, 0.0)     # k0, k1, k2: held error per volt of the plate's start level
    vos: float = 0.0                  # output offset, differential (V)
    noise: float = 0.0                # output noise rms, differential (V)
    tau_v: np.ndarray = None          # input levels (V, a side) of the track time-constant table
    tau_t: np.ndarray = None          # the track time constant there (s), at the input frequency
    track_h: np.ndarray = None        # c_1..c_n: the track's periodic response to the input, its harmonics
                                      # (V differential, complex, phase referred to the source's sine)
    track_a: float = 0.225            # the input amplitude a side (V) at which track_h was measured

    @property
    def c_track(self):
        return self.tau_track / (self.rs + self.ron_at(self.vcm))

    def ron_at(self, v):
        return np.interp(v, self.ron_v, self.ron)

    def tau_at(self, v):
        """The track time constant at the input level v: the AC table if there is one, else (Rs + Ron) C."""
        if self.tau_v is not None:
            return np.interp(v, self.tau_v, self.tau_t)
        return (self.rs + self.ron_at(v)) * self.c_track


def track(p, t, a, sign, fin):
    """The voltage on one side's sampling capacitor at the instants t (s), input vcm + sign a sin(w t)."""
    w = 2 * np.pi * fin
    lv = np.linspace(p.vcm - 2 * a, p.vcm + 2 * a, 9)
    span = 30 * float(np.max(p.tau_at(lv)))                # 30 time constants: the start is forgotten
    src = lambda tt: p.vcm + sign * a * np.sin(w * tt)    # noqa: E731
    t_start = t - span

    def f(s, v):                       # s runs 0..span; every sample's own time is t_start + s
        return (src(t_start + s) - v) / p.tau_at(v)

    sol = solve_ivp(f, (0.0, span), src(t_start), method="DOP853", rtol=1e-11, atol=1e-14)
    if not sol.success:
        raise MeasurementError(f"track integration failed: {sol.message}")
    return sol.y[:, -1]


def track_response(p, t, a, fin):
    """The differential charge on the sampling capacitors at the instants t (V, over C), from the track
    block's harmonics: vh(t) = Re sum_n c_n exp(j n w t). Holds at the block's amplitude only."""
    if abs(a - p.track_a) > 1e-9:
        raise MeasurementError(f"the track block's harmonics hold at {p.track_a} V a side, not {a}")
    w = 2 * np.pi * fin
    n = np.arange(1, len(p.track_h) + 1)
    return np.real(np.exp(1j * w * np.outer(t, n)) @ np.asarray(p.track_h))


def unimodal(g):
    """The least-squares fit u of g (in order of level) that falls to the least g and rises from it."""
    g = np.asarray(g, dtype=float)
    m = int(np.argmin(g))

    def rising(x):                      # pool adjacent violators: the non-decreasing least-squares fit
        blocks = []                     # [mean, count]
        for xi in x:
            blocks.append([xi, 1])
            while len(blocks) > 1 and blocks[-2][0] > blocks[-1][0]:
                (a, na), (b, nb) = blocks.pop(-2), blocks.pop()
                blocks.append([(a * na + b * nb) / (na + nb), na + nb])
        return np.concatenate([np.full(n, mean) for mean, n in blocks])

    # g[m] is the least, so neither side's fit moves it: both sides start from the same point
    return np.concatenate([rising(g[m::-1])[::-1], rising(g[m:])[1:]])


class InverseGain:
    """g(v), the monotone fit of the OTA's 1/A against output level, and vi(v), its integral from 0."""

    def __init__(self, levels, gains):
        v, a = np.asarray(levels, dtype=float), np.asarray(gains, dtype=float)
        if v.shape != a.shape or len(v) < 3 or np.any(a <= 0) or not v.min() <= 0 <= v.max():
            raise MeasurementError("the OTA's gain needs three or more positive values, one a level, "
                                   "its levels spanning 0")
        order = np.argsort(v)
        self.v, self.g = v[order], 1.0 / a[order]
        self.u = unimodal(self.g)
        self.h = PchipInterpolator(self.v, self.u, extrapolate=False)
        self.H = self.h.antiderivative()
        self.slope = self.h.derivative()(self.v[[0, -1]])

    def __call__(self, x):
        lo, hi, below, above = self._outside(x)
        return self.h(np.clip(x, lo, hi)) + self.slope[0] * below + self.slope[1] * above

    def integral(self, x):
        """vi(x) = int_0^x g: H's antiderivative inside the levels, the straight lines' outside."""
        lo, hi, below, above = self._outside(x)
        return (self.H(np.clip(x, lo, hi)) - self.H(0.0)
                + self.u[0] * below + self.slope[0] * below ** 2 / 2
                + self.u[-1] * above + self.slope[1] * above ** 2 / 2)

    def _outside(self, x):
        x = np.asarray(x, dtype=float)
        lo, hi = self.v[0], self.v[-1]
        return lo, hi, np.minimum(x - lo, 0.0), np.maximum(x - hi, 0.0)


def ota_input(p, v):
    """The OTA's differential input for the output v: vi(v), the integral of the fitted 1/A from 0 to v."""
    a = np.asarray(p.gain, dtype=float)
    if np.all(np.isinf(a)):
        return np.zeros_like(v)
    return InverseGain(p.gain_v, a).integral(v)


def settle_miss(p, vo):
    """What the output still lacks of vo at T_READ after slewing and settling from 0."""
    if p.tau <= 0:
        return np.zeros_like(vo)
    tl = T_READ - p.t0
    lin = np.abs(vo) <= p.slew * p.tau
    t_sl = np.where(lin, 0.0, (np.abs(vo) - p.slew * p.tau) / p.slew)
    amp = np.where(lin, np.abs(vo), p.slew * p.tau)
    return np.sign(vo) * amp * np.exp(-np.maximum(tl - t_sl, 0.0) / p.tau)


def hold_out(p, vh):
    """The OTA's settled output for the held charge vh, vo = vh - vi(vo)/beta (a contraction, four
    rounds), and what it reads at T_READ, vo less the settling miss; both before the kick."""
    vo = vh.copy()
    for _ in range(4):
        vo = vh - ota_input(p, vo) / p.beta
    return vo, vo - settle_miss(p, vo)


def residue(x):
    """The next stage's residue of its sample x (1.5-bit MDAC, benches/lib/adc_load.spice)."""
    d = (x > VREF / 4).astype(float) - (x < -VREF / 4).astype(float)
    return 2 * x - d * VREF


def held(p, n, cycles, a=0.225, noise=True, seed=1):
    """n held samples of a coherent input (cycles in n samples) of a a side; returns y (V diff)."""
    fin = cycles / n * FS
    t = np.arange(n) / FS
    if p.track_h is not None:
        vh = track_response(p, t, a, fin)
    else:
        vh = track(p, t, a, +1, fin) - track(p, t, a, -1, fin)
    vo, y0 = hold_out(p, vh)
    k0, k1, k2 = p.kick
    y = np.empty(n)
    prev = y0[-1]                                        # coherent: the record is one period
    for _ in range(2):                                   # twice round: the memory starts settled
        for k in range(n):
            y[k] = y0[k] + residue(np.array([prev]))[0] * (k0 + k1 * vo[k] + k2 * vo[k] ** 2)
            prev = y[k]
    y = y + p.vos
    if noise and p.noise > 0:
        y = y + np.random.default_rng(seed).normal(0.0, p.noise, n)
    return y


def sfdr_db(p, n=64, cycles=31, noise=False, seed=1):
    """SFDR of the model's coherent record (64 points and 31 cycles: the sfdr deck's)."""
    return spectrum_sfdr(held(p, n, cycles, noise=noise, seed=seed), cycles=cycles, full_scale_peak=0.45)


def gap_db(model_db, transistor_db):
    """The model's distance from the transistors: a model too pessimistic fails as one too optimistic."""
    return abs(model_db - transistor_db)
