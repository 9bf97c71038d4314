"""join bench: the held value's move per volt of the next stage's start (see benches/join.sp)."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from ledsam import MeasurementError  # noqa: E402
from ledsam.post import load, run  # noqa: E402
from ledsam.waveform import cm_settled_from, crossings, sample_at  # noqa: E402

PER, DELAY, VCM = 50e-9, 22e-9, 0.6
HELD = 0.45  # the held differential value (input +0.45 V)
FIRST, STARTS = 10, (0.45, 0.0, -0.45)  # held samples 10, 11, 12: the plate's start r, differential


def measure():
    p = load("join.raw", "tran")
    t, clk, ps = p.vec("time"), p.vec("v(clk)"), p.vec("v(ps)")
    vp, vn = p.vec("v(voutp)"), p.vec("v(voutn)")
    vdd = float(os.environ.get("SIGNOFF_VDD", clk.max()))
    falls = crossings(t, clk, vdd / 2, "fall")
    falls = falls[falls + DELAY <= t[-1]]
    # held sample k is taken at clk's fall near k * 50 ns
    k = np.rint(falls / PER).astype(int)
    want = list(range(FIRST - 3, FIRST + len(STARTS)))
    if [n for n in want if n not in k]:
        raise MeasurementError(f"clk falls found at samples {list(k)}, {want} expected")
    tf = np.array([falls[list(k).index(n)] for n in want])
    cm = sample_at(t, 0.5 * (vp + vn), tf + DELAY) - VCM
    if cm_settled_from(cm[:4]) > 0 or np.ptp(cm) > 1e-3:
        raise MeasurementError(f"the output common mode moved {np.ptp(cm) * 1e3:.2f} mV over the judged holds")
    held = sample_at(t, vp - vn, tf[3:] + DELAY)
    if np.max(np.abs(held - HELD)) > 0.02 * HELD:
        raise MeasurementError(f"held values {held} V, not {HELD} V within 2 %")
    # the join: the stage's switch's rise (0.5 of its 0/1 V control) after clk's fall, each judged hold
    joins = crossings(t, ps, 0.5, "rise")
    join = np.array([joins[(joins > f - 5e-9) & (joins < f + 5e-9)][0] - f for f in tf[3:]])
    slope = (held[0] - held[-1]) / (STARTS[0] - STARTS[-1])
    bow = held[1] - 0.5 * (held[0] + held[-1])
    return {
        "kick_uv_per_v": abs(slope) * 1e6,
        "slope_uv_per_v": slope * 1e6,
        "bow_uv": bow * 1e6,
        "join_ns": float(np.max(join)) * 1e9,
        "held_v": float(held[1]),
    }


if __name__ == "__main__":
    run(measure, {"kick_uv_per_v": 1e6})
