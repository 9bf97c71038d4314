"""ota_loop bench: differential loop gain by double injection (see benches/ota_loop.sp)."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from ledsam import MeasurementError  # noqa: E402
from ledsam.loop import double_injection, margins  # noqa: E402
from ledsam.post import raw_file, run  # noqa: E402
from ledsam.raw import read  # noqa: E402


def measure():
    plots = read(raw_file("ota_loop.raw")).plots
    if len(plots) != 3:
        raise MeasurementError(f"{len(plots)} plots in ota_loop.raw; 3 expected (op, tv, ti)")
    cm = float(plots[0].vec("cm_err_mv")[0])
    if abs(cm) > 10:
        raise MeasurementError(f"output common mode {cm:.1f} mV off vcm in hold (limit 10 mV)")
    f = plots[1].vec("frequency")
    t = double_injection(plots[1].vec("tv"), plots[2].vec("ti"))
    m = margins(f, t)
    k = int(np.argmin(np.abs(f - 1e6)))
    hold_gain = float(np.abs(t[k] / (1 + t[k])))
    if m["sign"] < 0:
        raise MeasurementError("the hold loop is positive feedback (R3)")
    if not 0.95 <= hold_gain <= 1.0:
        raise MeasurementError(f"hold gain {hold_gain:.4f} outside 0.95 to 1.0")
    return {"pm_deg": m["pm_deg"], "ugf_mhz": m["ugf_hz"] / 1e6, "gain_db": m["gain_db"],
            "gm_db": m["gm_db"], "crossings": m["crossings"], "loop_sign": m["sign"], "hold_gain": hold_gain}


run(measure, {"pm_deg": 0.0, "loop_sign": -1})
