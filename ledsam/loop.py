"""Loop gain from Middlebrook's double injection, and its phase and gain margins.

A voltage injection in series at the break gives Tv = -v(driver side) / v(load side), a current
injection into the break gives Ti = -i(driver side) / i(load side); the loop gain is then exactly
T = (Tv Ti - 1) / (Tv + Ti + 2), whatever the impedances at the break (Middlebrook, 1975).
With negative feedback T is real and positive at low frequency.

The margins are read over the whole swept range (R18): the phase margin is the worst over every
downward crossing of |T| = 1, a loop whose |T| rises back above 1 after its first crossing fails
(a resonance that can ring or oscillate), and the gain margin is read where the phase first
reaches -180 degrees.
"""
import numpy as np

from . import MeasurementError


def double_injection(tv, ti):
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def loop_from_plots(pv, pi):
    """margins() of the loop gain from a bench's pair of AC plots: the voltage injection's (vector
    tv) and the current injection's (vector ti), over the first plot's frequencies."""
    return margins(pv.vec("frequency"), double_injection(pv.vec("tv"), pi.vec("ti")))


def _cross(y, k, level):
    """Fraction x in [0, 1] of the way from point k to k + 1 at which y reaches level."""
    return (level - y[k]) / (y[k + 1] - y[k])


def margins(f, t):
    """dict: gain_db (at the lowest frequency), sign (+1 negative feedback, -1 positive),
    ugf_hz (first downward crossing of |T| = 1), pm_deg (the least of 180 + phase of T over every
    downward crossing, the phase unwrapped from the lowest frequency, where it is taken as 0 for
    negative feedback), crossings (how many downward crossings), gm_db (-20 log |T| at the first
    frequency where the phase reaches -180 degrees; where it never does within the sweep, the
    margin at the top of the sweep, a lower bound). Raises MeasurementError when |T| rises back
    above 1 after its first crossing."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if len(f) < 3 or not np.all(np.isfinite(t)):
        raise MeasurementError("loop gain has too few or non-finite points")
    sign = 1 if t[0].real > 0 else -1
    mag = np.abs(t)
    if mag[0] <= 1:
        raise MeasurementError(f"loop gain {20 * np.log10(mag[0]):.1f} dB at {f[0]:.3g} Hz: no crossover to measure")
    lm, lf = np.log10(mag), np.log10(f)
    down = np.nonzero((mag[:-1] > 1) & (mag[1:] <= 1))[0]
    if len(down) == 0:
        raise MeasurementError("the loop gain never falls to 0 dB within the swept range")
    up = np.nonzero((mag[:-1] <= 1) & (mag[1:] > 1))[0]
    if len(up):
        fu = 10 ** (lf[up[0]] + _cross(lm, up[0], 0) * (lf[up[0] + 1] - lf[up[0]]))
        raise MeasurementError(f"|T| rises back above 1 at {fu / 1e6:.4g} MHz after crossing 0 dB")
    # phase relative to the negative-feedback reference (T > 0 at low frequency)
    ph = np.degrees(np.unwrap(np.angle(t * sign)))
    ph = ph - 360 * np.round(ph[0] / 360)
    pms, ugfs = [], []
    for k in down:
        x = _cross(lm, k, 0)
        ugfs.append(10 ** (lf[k] + x * (lf[k + 1] - lf[k])))
        pms.append(180 + ph[k] + x * (ph[k + 1] - ph[k]))
    k180 = np.nonzero((ph[:-1] > -180) & (ph[1:] <= -180))[0]
    if len(k180):
        k = int(k180[0])
        gm = -20 * (lm[k] + _cross(ph, k, -180) * (lm[k + 1] - lm[k]))
    else:
        gm = -20 * lm[-1]
    return {"gain_db": float(20 * lm[0]), "sign": sign, "ugf_hz": float(ugfs[0]),
            "pm_deg": float(min(pms)) if sign > 0 else 0.0, "crossings": len(down),
            "gm_db": float(gm)}
