"""settle bench: settling time of the two stretched holds (see benches/settle.sp)."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from ledsam import MeasurementError  # noqa: E402
from ledsam.post import load, run  # noqa: E402
from ledsam.waveform import check_step, crossings, sample_at, settle_time  # noqa: E402

BAND, WINDOW, STEP, DELAY, FEED_AT = 450e-6, 500e-9, 0.9, 22e-9, 503e-9


def parts(t, v, t0, final, tp2):
    """R7's parts of one step, from p2's rise: the slew time (|dv/dt| within 90 % of its peak, the
    slew-limited stretch), tau (from the error's first fall below 10 % of the step to its first fall
    below 1 %, over ln 10, which holds with overshoot too) and the overshoot."""
    sel = (t >= tp2) & (t <= t0 + 100e-9)
    ts, vs = t[sel], v[sel]
    err = vs - final
    step = abs(err[0])
    if step < 0.1:
        raise MeasurementError(f"the step seen after p2 is only {step * 1e3:.1f} mV")
    k10 = np.nonzero(np.abs(err) < 0.1 * step)[0]
    k1 = np.nonzero(np.abs(err) < 0.01 * step)[0]
    if not len(k10) or not len(k1):
        raise MeasurementError("the output never comes within 1 % of the final value in 100 ns")
    tau = (ts[k1[0]] - ts[k10[0]]) / np.log(10)
    dv = np.abs(np.gradient(vs, ts))
    fast = np.nonzero(dv >= 0.9 * dv.max())[0]
    slew = ts[fast[-1]] - ts[fast[0]]
    overshoot = max(0.0, float(np.max(-np.sign(err[0]) * err)))
    return tau, slew, dv.max(), overshoot


def measure():
    p = load("settle.raw", "tran")
    t, clk, p2 = p.vec("time"), p.vec("v(clk)"), p.vec("v(xdut.p2)")
    vd = p.vec("v(voutp)") - p.vec("v(voutn)")
    vload = p.vec("v(xadc.cp)") - p.vec("v(xadc.cn)")
    vdd = float(os.environ.get("SIGNOFF_VDD", clk.max()))
    vddh = float(os.environ.get("SIGNOFF_VDDH", p2.max()))
    falls = crossings(t, clk, vdd / 2, "fall")
    rises = crossings(t, clk, vdd / 2, "rise")
    # a stretched hold: a fall with no rise in the 400 ns after it
    starts = [f for f in falls if not np.any((rises > f) & (rises < f + 400e-9))]
    if len(starts) != 2:
        raise MeasurementError(f"expected two stretched holds, found {len(starts)}")
    p2rise = crossings(t, p2, vddh / 2, "rise")
    figs = {}
    finals, worst = [], 0.0
    for k, t0 in enumerate(starts):
        end = (t >= t0 + WINDOW - 10e-9) & (t <= t0 + WINDOW)
        if end.sum() < 2:
            raise MeasurementError("the stretched hold is not in the waveform")
        final = float(np.mean(vd[end]))
        finals.append(final)
        ts = settle_time(t, vd, t0, final, BAND, WINDOW)
        tp2 = p2rise[(p2rise > t0) & (p2rise < t0 + 10e-9)]
        if len(tp2) != 1:
            raise MeasurementError("p2 did not rise once within 10 ns of the clk edge")
        tau, slew, sr, over = parts(t, vd, t0, final, tp2[0])
        figs[f"t_settle{k + 1}_ns"] = ts * 1e9
        # R13: the held error at the sampling instant against the level the load's plates start from
        figs[f"err22_{k + 1}_uv"] = (float(sample_at(t, vd, [t0 + DELAY])[0]) - final) * 1e6
        figs[f"load_start{k + 1}_mv"] = float(sample_at(t, vload, [t0])[0]) * 1e3
        figs[f"clk_delay{k + 1}_ns"] = (tp2[0] - t0) * 1e9
        figs[f"tau{k + 1}_ns"] = tau * 1e9
        figs[f"slew{k + 1}_ns"] = slew * 1e9
        figs[f"slew_rate{k + 1}_v_per_us"] = sr * 1e-6
        figs[f"overshoot{k + 1}_mv"] = over * 1e3
        worst = max(worst, ts)
    step = finals[0] - finals[1]
    check_step(step, STEP)
    # hold-mode feedthrough: the first held value's largest excursion in the 6 ns after the input's
    # 0.9 V step at the first stretched hold's t0 + 503 ns (the deck's Vsp), while the switch is off
    tf = starts[0] + FEED_AT
    sel = (t >= tf) & (t <= tf + 6e-9)
    if sel.sum() < 2:
        raise MeasurementError("the input's step in the stretched hold is not in the waveform")
    figs["feedthrough_mv"] = float(np.max(np.abs(vd[sel] - finals[0]))) * 1e3
    return {"t_settle_ns": worst * 1e9, "step_v": step, **figs}


run(measure, {"t_settle_ns": WINDOW * 1e9})
