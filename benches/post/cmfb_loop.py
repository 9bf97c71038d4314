"""cmfb_loop bench: the CMFB loop gain by double injection at cmg (see benches/cmfb_loop.sp)."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from ledsam import MeasurementError  # noqa: E402
from ledsam.loop import loop_from_plots  # noqa: E402
from ledsam.post import raw_file, run  # noqa: E402
from ledsam.raw import read  # noqa: E402


def measure():
    plots = read(raw_file("cmfb_loop.raw")).plots
    if len(plots) != 3:
        raise MeasurementError(f"{len(plots)} plots in cmfb_loop.raw; 3 expected (op, tv, ti)")
    cm = float(plots[0].vec("cm_err_mv")[0])
    if abs(cm) > 10:
        raise MeasurementError(f"output common mode {cm:.1f} mV off vcm (limit 10 mV), or an OTA device out of saturation")
    m = loop_from_plots(plots[1], plots[2])
    if m["sign"] < 0:
        raise MeasurementError("the common-mode loop is positive feedback")
    return {"pm_deg": m["pm_deg"], "ugf_mhz": m["ugf_hz"] / 1e6, "gain_db": m["gain_db"], "loop_sign": m["sign"],
            "gm_db": m["gm_db"], "crossings": m["crossings"]}


run(measure, {"pm_deg": 0.0, "loop_sign": -1})
