"""clock_order bench: the phases' order margins on the whole S/H (see benches/clock_order.sp).

Every gap runs from the opening switch's off crossing to the closing switch's starts-on crossing,
each gate read against its switches' lowest terminal (the highest for a pMOS half); the levels and
their reasons are in the deck's header. The least gap over the last three clocks is printed for each
ordered pair, and clock_order_ps is the least of all (a missing edge fails it).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from ledsam import MeasurementError  # noqa: E402
from ledsam.post import load, run  # noqa: E402
from ledsam.waveform import crossings  # noqa: E402

PER = 50e-9
T_FROM = 3 * PER  # edges after the power-up's first three clocks
WINDOW = 12e-9  # every phase edge follows its clk edge within this
VON = 0.35  # Vgs (Vsg) where an sg13_hv switch is off / starts to conduct, every corner
VMS_EARLY = 0.8  # Ms counted off already here against p1e (above every corner's threshold)


def first(t, v, level, direction, t0, what):
    """The first crossing of level in [t0, t0 + WINDOW]: an edge that is missing is an error."""
    c = crossings(t, v, level, direction)
    c = c[(c >= t0) & (c <= t0 + WINDOW)]
    if not len(c):
        raise MeasurementError(f"{what}: no {direction} through {level:g} V within "
                               f"{WINDOW * 1e9:g} ns of the clk edge at {t0 * 1e9:.2f} ns")
    return float(c[0])


def measure():
    p = load("clock_order.raw", "tran")
    t = p.vec("time")
    v = {k[2:-1].replace("xdut.", ""): p[k] for k in p if k.startswith("v(")}
    vdd = float(os.environ.get("SIGNOFF_VDD", v["clk"].max()))
    vddh = float(os.environ.get("SIGNOFF_VDDH", v["p2"].max()))
    late = t >= T_FROM
    # the state: every phase swings rail to rail at vddh once powered up
    for ph in ("p1", "p1e", "p2", "ton", "tonb", "tdum", "tdumb", "c1", "c2"):
        lo, hi = v[ph][late].min(), v[ph][late].max()
        if lo > 0.05 * vddh or hi < 0.95 * vddh:
            raise MeasurementError(f"{ph} swings {lo:.2f} to {hi:.2f} V, not 0 to {vddh:.2f} V")
    # each phase's gate drive over its switches' lowest (nMOS) or highest (pMOS) terminal
    lo = {
        "p1e": np.minimum.reduce([v["vcmi"], v["cs_top_p"], v["cs_top_n"]]),
        "p1": np.minimum.reduce([v["voutp"], v["voutn"], v["vcm"]]),
        "p2": np.minimum.reduce([v["cs_bot_p"], v["cs_bot_n"], v["voutp"], v["voutn"]]),
        "c": np.minimum(v["ib_ota1"], v["xota.cmg"]),
    }
    tg = {"ton": [v["gp"], v["gn"], v["xbp.xsw.gs"], v["xbn.xsw.gs"]],
          "tdum": [v["gp"], v["gn"], v["xbp.xsw.gd"], v["xbn.xsw.gd"]]}
    drive = {
        "p1e": v["p1e"] - lo["p1e"], "p1": v["p1"] - lo["p1"], "p2": v["p2"] - lo["p2"],
        "c1": v["c1"] - lo["c"], "c2": v["c2"] - lo["c"],
        "ton_n": v["ton"] - np.minimum.reduce(tg["ton"]),
        "ton_p": np.maximum.reduce(tg["ton"]) - v["tonb"],
        "tdum_n": v["tdum"] - np.minimum.reduce(tg["tdum"]),
        "tdum_p": np.maximum.reduce(tg["tdum"]) - v["tdumb"],
        "msp": v["xbp.xsw.gs"] - np.minimum(v["vinp"], v["cs_bot_p"]),
        "msn": v["xbn.xsw.gs"] - np.minimum(v["vinn"], v["cs_bot_n"]),
    }

    def off(name, t0, level=VON):
        if name in ("ton", "tdum"):  # a transfer gate is off when both halves are
            return max(first(t, drive[name + "_n"], level, "fall", t0, name),
                       first(t, drive[name + "_p"], level, "fall", t0, name + "b"))
        return first(t, drive[name], level, "fall", t0, name)

    def on(name, t0):
        if name in ("ton", "tdum"):  # and starts to conduct when either half does
            return min(first(t, drive[name + "_n"], VON, "rise", t0, name),
                       first(t, drive[name + "_p"], VON, "rise", t0, name + "b"))
        return first(t, drive[name], VON, "rise", t0, name)

    falls = crossings(t, v["clk"], vdd / 2, "fall")
    rises = crossings(t, v["clk"], vdd / 2, "rise")
    falls = falls[(falls >= T_FROM) & (falls <= t[-1] - WINDOW)]
    rises = rises[(rises >= T_FROM) & (rises <= t[-1] - WINDOW)]
    if len(falls) < 3 or len(rises) < 3:
        raise MeasurementError(f"only {len(falls)} hold and {len(rises)} track edges after power-up")
    gaps = {}

    def keep(name, g):
        gaps[name] = min(gaps.get(name, np.inf), g)

    delay = []
    for tf in falls:  # hold edge
        p2_on = on("p2", tf)
        ton_off = off("ton", tf)
        keep("p1e_off_to_msp_off", off("msp", tf, VMS_EARLY) - off("p1e", tf))
        keep("p1e_off_to_msn_off", off("msn", tf, VMS_EARLY) - off("p1e", tf))
        keep("msp_off_to_p2_on", p2_on - off("msp", tf))
        keep("msn_off_to_p2_on", p2_on - off("msn", tf))
        keep("p1_off_to_p2_on", p2_on - off("p1", tf))
        keep("ton_off_to_p2_on", p2_on - ton_off)
        keep("ton_off_to_tdum_on", on("tdum", tf) - ton_off)
        keep("c1_off_to_c2_on", on("c2", tf) - off("c1", tf))
        delay.append(first(t, v["p2"], vddh / 2, "rise", tf, "p2") - tf)
    for tr in rises:  # track edge
        p2_off = off("p2", tr)
        ton_on = on("ton", tr)
        keep("p2_off_to_p1e_on", on("p1e", tr) - p2_off)
        keep("p2_off_to_p1_on", on("p1", tr) - p2_off)
        keep("p2_off_to_ton_on", ton_on - p2_off)
        keep("ton_on_to_tdum_off", off("tdum", tr) - ton_on)
        keep("c2_off_to_c1_on", on("c1", tr) - off("c2", tr))
    figs = {f"{k}_ps": g * 1e12 for k, g in gaps.items()}
    worst = min(gaps, key=gaps.get)
    return {"clock_order_ps": gaps[worst] * 1e12, **figs, "clk_to_p2_ns": max(delay) * 1e9,
            "edges": float(len(falls) + len(rises))}


run(measure, {"clock_order_ps": -1e3})
