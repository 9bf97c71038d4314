"""booster_loop bench: each gain booster's loop by double injection at its output (see benches/booster_loop.sp)."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from ledsam import MeasurementError  # noqa: E402
from ledsam.loop import loop_from_plots  # noqa: E402
from ledsam.post import raw_file, run  # noqa: E402
from ledsam.raw import read  # noqa: E402


def measure():
    plots = read(raw_file("booster_loop.raw")).plots
    if len(plots) != 5:
        raise MeasurementError(f"{len(plots)} plots in booster_loop.raw; 5 expected (op, and tv, ti for each booster)")
    cm = float(plots[0].vec("cm_err_mv")[0])
    if abs(cm) > 10:
        raise MeasurementError(f"output common mode {cm:.1f} mV off vcm (limit 10 mV), or an OTA device out of saturation")
    out = {}
    for kind, (pv, pi) in (("nmos", (1, 2)), ("pmos", (3, 4))):
        m = loop_from_plots(plots[pv], plots[pi])
        if m["sign"] < 0:
            raise MeasurementError(f"the {kind} booster's loop is positive feedback")
        out[f"pm_{kind}_deg"] = m["pm_deg"]
        out[f"ugf_{kind}_mhz"] = m["ugf_hz"] / 1e6
        out[f"gain_{kind}_db"] = m["gain_db"]
        out[f"gm_{kind}_db"] = m["gm_db"]
    return out


run(measure, {"pm_nmos_deg": 0.0, "pm_pmos_deg": 0.0})
