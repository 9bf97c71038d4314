"""overrange bench: the in-range samples after a 1.5x over-range against a run without it (see benches/overrange.sp)."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from ledsam import MeasurementError  # noqa: E402
from ledsam.post import raw_file, run  # noqa: E402
from ledsam.raw import read  # noqa: E402
from ledsam.waveform import held_instants, sample_at  # noqa: E402

DELAY, PER = 22e-9, 50e-9
OVER = [10, 11, 12, 13]  # the over-range samples, after nine zero ones: clk's falls at m * 50 ns
AFTER = [14, 15]  # the in-range samples after them: -0.45 V and +0.2 V differential
LEVELS = {14: -0.45, 15: 0.2}


def held(plot, vdd):
    t, clk = plot.vec("time"), plot.vec("v(clk)")
    inst = held_instants(t, clk, vdd / 2, DELAY)
    # each held instant belongs to the fall m with m * 50 ns just before it (the drivers' delay)
    m = np.rint((inst - DELAY) / PER).astype(int)
    d = sample_at(t, plot.vec("v(voutp)") - plot.vec("v(voutn)"), inst)
    return dict(zip(m, d))


def measure():
    plots = [p for p in read(raw_file("overrange.raw")).plots]
    if len(plots) != 2:
        raise MeasurementError(f"{len(plots)} plots in overrange.raw; 2 expected (with and without the over-range)")
    vdd = float(os.environ.get("SIGNOFF_VDD", plots[0].vec("v(clk)").max()))
    ovr, ref = held(plots[0], vdd), held(plots[1], vdd)
    for m in OVER + AFTER:
        if m not in ovr or m not in ref:
            raise MeasurementError(f"no held sample {m} in both runs")
    dev = {}
    for m in AFTER:
        if abs(ref[m] - LEVELS[m]) > 0.05 * 0.9:
            raise MeasurementError(f"sample {m} of the reference run holds {ref[m]:.4f} V, not {LEVELS[m]} V")
        dev[f"dev{m}_uv"] = (ovr[m] - ref[m]) * 1e6
    return {"dev_uv": max(abs(v) for v in dev.values()), **dev,
            "over_held_v": float(np.mean([ovr[m] for m in OVER]))}


run(measure, {"dev_uv": 1e6})
