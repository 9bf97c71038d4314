"""boot_loop bench: loop gain from the double-injection pairs, six cases (see benches/boot_loop.sp)."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from ledsam import MeasurementError  # noqa: E402
from ledsam.loop import loop_from_plots  # noqa: E402
from ledsam.post import raw_file, run  # noqa: E402
from ledsam.raw import read  # noqa: E402

CASES = [(s, v) for s in ("track", "hold") for v in ("0.3", "0.6", "0.9")]


def measure():
    plots = read(raw_file("boot_loop.raw")).plots
    if len(plots) != 2 * len(CASES):
        raise MeasurementError(f"{len(plots)} plots in boot_loop.raw; {2 * len(CASES)} expected")
    figs, worst, gm = {}, None, None
    for k, (state, vin) in enumerate(CASES):
        pv, pi = plots[2 * k], plots[2 * k + 1]
        m = loop_from_plots(pv, pi)
        tag = f"{state}_{vin.replace('.', 'v')}"
        figs[f"pm_{tag}_deg"] = m["pm_deg"]
        figs[f"ugf_{tag}_mhz"] = m["ugf_hz"] / 1e6
        figs[f"gm_{tag}_db"] = m["gm_db"]
        if m["sign"] < 0:
            raise MeasurementError(f"positive feedback in {state} at vin {vin} V")
        gm = m["gm_db"] if gm is None else min(gm, m["gm_db"])
        if worst is None or m["pm_deg"] < worst[0]:
            worst = (m["pm_deg"], m["ugf_hz"], m["gain_db"])
    return {"pm_deg": worst[0], "ugf_mhz": worst[1] / 1e6, "gain_db": worst[2], "gm_db": gm, **figs}


run(measure, {"pm_deg": 0.0})
