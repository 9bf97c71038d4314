"""Edges found in a waveform, held samples, the common-mode wait and settling time."""
import numpy as np

from . import MeasurementError


def crossings(t, v, level, direction="fall"):
    """Times where v crosses level (linear interpolation), 'fall' or 'rise'."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if direction == "fall":
        k = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    elif direction == "rise":
        k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        raise ValueError(direction)
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def sample_at(t, v, instants):
    """v at each instant, interpolated; an instant outside the waveform is an error."""
    t = np.asarray(t, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if len(instants) == 0:
        raise MeasurementError("no sampling instants")
    if instants.min() < t[0] or instants.max() > t[-1]:
        raise MeasurementError("a sampling instant lies outside the simulated waveform")
    return np.interp(instants, t, np.asarray(v, dtype=float))


def held_instants(t, clk, level, delay):
    """Each falling edge of clk found in the waveform, plus delay (R10: edges are measured, not assumed)."""
    edges = crossings(t, clk, level, "fall")
    if len(edges) == 0:
        raise MeasurementError("no falling clock edge found in the waveform")
    inst = edges + delay
    return inst[inst <= t[-1]]


def stays_from(ok):
    """First index from which every later sample is within its limit (ok); len(ok) if the last is not."""
    bad = np.nonzero(~np.asarray(ok, dtype=bool))[0]
    return 0 if len(bad) == 0 else int(bad[-1]) + 1


def cm_settled_from(cm, tol=1e-3):
    """First index from which every held common-mode sample stays within tol of the last one.

    A record whose common mode is still moving at its end has no settled start: error.
    """
    cm = np.asarray(cm, dtype=float)
    if len(cm) < 2:
        raise MeasurementError("too few held samples to judge the common mode")
    k = stays_from(np.abs(cm - cm[-1]) <= tol)
    if k >= len(cm) - 1:
        raise MeasurementError(f"the output common mode has not settled within {tol * 1e3:g} mV by the end")
    return k


def settle_time(t, v, t0, final, band, window):
    """Time from t0 of the last exit from final +- band within [t0, t0 + window].

    A waveform that is outside the band at the window's end, or that never enters it, gives the
    window length (R10): never 0 or a stale value.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    sel = (t >= t0) & (t <= t0 + window)
    if sel.sum() < 2:
        raise MeasurementError("the settling window holds no waveform")
    ts, vs = t[sel], v[sel]
    out = np.abs(vs - final) > band
    if out[-1] or out.all():
        return window
    if not out.any():
        return 0.0
    k = int(np.nonzero(out)[0][-1])
    # interpolate the band edge crossing between the last point outside and the first inside
    edge = final + band * np.sign(vs[k] - final)
    tx = ts[k] + (edge - vs[k]) * (ts[k + 1] - ts[k]) / (vs[k + 1] - vs[k])
    return float(tx - t0)


def check_step(step, expected, tol=0.02):
    """The held step must be the expected one within tol (R10): a dead output fails."""
    if not abs(step - expected) <= tol * abs(expected):
        raise MeasurementError(f"held step {step:.4f} V is more than {tol:.0%} off {expected:.4f} V")
