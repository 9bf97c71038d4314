"""long_hold bench: common mode, drift and droop over a 5 us test-mode hold (see benches/long_hold.sp)."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from ledsam import MeasurementError  # noqa: E402
from ledsam.post import load, run  # noqa: E402
from ledsam.waveform import crossings, sample_at  # noqa: E402

VCM, HELD = 0.6, 0.2  # output common mode; the held differential value (input +0.2 V)
SETTLE = 25e-9  # the first hold phase's own settling, before the hold is judged
DRIFT_FROM = 500e-9  # the lines start this long into the hold
# the longest hold the controller allows (rtl/test_ctrl.sv): a 15-bit count (R33) and five reads of
# the 8-bit dwell, 32767 + 5 x 255 = 34042 clocks, 1.702 ms
MAX_COUNT, MAX_DWELL = 32767, 255
MAX_HOLD = (MAX_COUNT + 5 * MAX_DWELL) * 50e-9
VDS_MIN = 0.15  # the tail's least Vds (R2)


def measure():
    p = load("long_hold.raw", "tran")
    t = p.vec("time")
    clk, hold = p.vec("v(clk)"), p.vec("v(hold)")
    vp, vn = p.vec("v(voutp)"), p.vec("v(voutn)")
    top = 0.5 * (p.vec("v(xdut.cs_top_p)") + p.vec("v(xdut.cs_top_n)"))
    vds, vdsat = np.abs(p.vec("v(tail_vds)")), np.abs(p.vec("v(tail_vdsat)"))
    vdd = float(os.environ.get("SIGNOFF_VDD", clk.max()))
    cm, vd = 0.5 * (vp + vn) - VCM, vp - vn
    th = crossings(t, hold, vdd / 2, "rise")
    if len(th) != 1:
        raise MeasurementError(f"hold rose {len(th)} times, once expected")
    falls = crossings(t, clk, vdd / 2, "fall")
    rises = crossings(t, clk, vdd / 2, "rise")
    before = falls[falls < th[0]]
    if len(before) < 4 or th[0] - before[-1] > 20e-9:
        raise MeasurementError("hold did not rise within 20 ns after a clk fall")
    t0 = before[-1]  # the hold's sampling edge
    # before the hold: the output common mode settled within 1 mV over the last three holds
    pre = sample_at(t, cm, before[-4:-1] + 20e-9)
    if np.ptp(pre) > 1e-3:
        raise MeasurementError(f"the output common mode moved {np.ptp(pre) * 1e3:.2f} mV before the hold")
    # one sample a clock, 2 ns before each rise (the CMFB's kicks have died out), through the hold
    inst = rises[(rises > t0 + DRIFT_FROM) & (rises < t[-1])] - 2e-9
    if len(inst) < 50:
        raise MeasurementError(f"only {len(inst)} clocks in the hold")
    held = sample_at(t, vd, inst)
    if abs(held[0] - HELD) > 0.05 * HELD:
        raise MeasurementError(f"held value {held[0]:.4f} V, not {HELD} V within 5 %")
    tt = inst - inst[0]
    top_slope = np.polyfit(tt, sample_at(t, top, inst), 1)[0]
    droop = np.polyfit(tt, held, 1)[0]
    in_hold = t >= t0 + SETTLE
    cm_dev = np.max(np.abs(cm[in_hold]))
    # the kick: the held differential value's excursion within each clock, its trend removed
    kick = 0.0
    for a, b in zip(inst[:-1], inst[1:]):
        sel = (t >= a) & (t <= b)
        res = vd[sel] - np.interp(t[sel], [a, b], sample_at(t, vd, [a, b]))
        kick = max(kick, float(np.max(np.abs(res))))
    end = (t >= inst[-1] - 1e-9) & (t <= inst[-1])
    vds_end, vdsat_end = float(np.mean(vds[end])), float(np.mean(vdsat[end]))
    margin_end = vds_end - max(VDS_MIN, vdsat_end)
    elapsed = inst[-1] - t0
    margin_max = margin_end - top_slope * (MAX_HOLD - elapsed)
    return {
        "cm_dev_mv": cm_dev * 1e3,
        "top_cm_drift_mv_per_ms": top_slope * 1e3 * 1e-3,
        "droop_mv_per_ms": droop * 1e3 * 1e-3,
        "cmfb_kick_mv": kick * 1e3,
        "held_v": float(held[0]),
        "top_cm_end_v": float(sample_at(t, top, [inst[-1]])[0]),
        "tail_vds_end_v": vds_end,
        "tail_vdsat_end_v": vdsat_end,
        "tail_margin_end_mv": margin_end * 1e3,
        "tail_margin_max_hold_mv": margin_max * 1e3,
        "hold_us": elapsed * 1e6,
    }


run(measure, {"cm_dev_mv": 1e3, "tail_margin_max_hold_mv": -1e3})
