"""power_up bench: the clocks from zero supplies until the S/H samples as settled (see benches/power_up.sp)."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from ledsam import MeasurementError  # noqa: E402
from ledsam.post import load, run  # noqa: E402
from ledsam.waveform import held_instants, sample_at, stays_from  # noqa: E402

VCM, HELD = 0.6, 0.4  # vcm; the held differential value (input 0.4 V)
DELAY = 22e-9  # the instant the settling row guarantees
CM_TOL = 1e-3  # the output common mode within 1 mV of the settled circuit's
BAND = 450e-6  # the settle band, 0.05 % of 0.9 V
NLAST = 4  # the settled circuit's value: the mean of the last four held samples
PER = 50e-9


def measure():
    p = load("power_up.raw", "tran")
    t, clk = p.vec("time"), p.vec("v(clk)")
    vp, vn, vcm = p.vec("v(voutp)"), p.vec("v(voutn)"), p.vec("v(vcm)")
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else float(clk.max())
    inst = held_instants(t, clk, vdd / 2, DELAY)
    if len(inst) < 2 * NLAST:
        raise MeasurementError(f"only {len(inst)} held samples")
    cm = sample_at(t, 0.5 * (vp + vn), inst) - sample_at(t, vcm, inst)
    vd = sample_at(t, vp - vn, inst)
    final, cm_final = vd[-NLAST:].mean(), cm[-NLAST:].mean()
    if np.ptp(vd[-NLAST:]) > BAND / 10:
        raise MeasurementError(f"the last {NLAST} held samples spread {np.ptp(vd[-NLAST:]) * 1e6:.1f} uV: not settled")
    if np.ptp(cm[-NLAST:]) > CM_TOL / 10:
        raise MeasurementError(f"the last {NLAST} held common modes spread {np.ptp(cm[-NLAST:]) * 1e6:.1f} uV: not settled")
    if abs(final - HELD) > 0.02 * HELD:
        raise MeasurementError(f"settled held value {final:.4f} V, not {HELD} V within 2 %")
    k_cm = stays_from(np.abs(cm - cm_final) <= CM_TOL)
    k_vd = stays_from(np.abs(vd - final) <= BAND)
    if max(k_cm, k_vd) > len(inst) - NLAST:
        raise MeasurementError("the common mode or the held value settled only inside the last samples")
    # the clock count of each held sample: its falling edge over the period, from t = 0
    clocks = np.rint((inst - DELAY) / PER).astype(int)
    c_cm, c_vd = int(clocks[k_cm]), int(clocks[k_vd])
    return {
        "power_up_clocks": max(c_cm, c_vd),
        "wake_up_us": max(c_cm, c_vd) * PER * 1e6,
        "wake_cm_clocks": c_cm,
        "wake_held_clocks": c_vd,
        "settled_held_v": final,
        "cm_settled_mv": cm_final * 1e3,
    }


run(measure, {"power_up_clocks": 1e6, "wake_up_us": 1e6})
