"""The error and noise model at one corner: its block simulations and the model built from them.

One piece of code for the two command benches that build the model (benches/cmd/model.py, the
model's own short bench, and benches/cmd/sfdr.py, which sets it beside the transistors' sfdr run).
Each block runs here, through the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST (ledsam/spicerun.py),
in a folder of its own under the bench's $SIGNOFF_DIR; ledsam/model.py has the equations.
  benches/model/track.sp   Ms's on-resistance against input, the track time constant against input
  benches/model/track_sine.sp  the track phase's periodic response to the sfdr deck's sine: the
                           harmonics of the charge on the sampling capacitors (the model's track)
  benches/ota_gain.sp      the OTA's open-loop gain at 13 output levels, -0.45..+0.45 V differential
  benches/ota_loop.sp      the hold loop's unity-gain frequency: tau = 1 / (2 pi f_ugf)
  benches/noise.sp         the output noise (.noise: kT/C and the OTA) and the hold loop's beta
  benches/model/hold.sp    offset, slew, the output's start delay, the next stage's kick, and the
                           held error at +-0.45 V with the next stage's plate at 0 (the static miss)
The model's self-check (R24): its own static miss at +-0.45 V, the OTA's fitted 1/A integrated and
settled as each held sample is, against the hold block's. A miss more than MISS_TOL of the block's
away on either side means the model does not hold this circuit: build() returns the reason, and
the benches print their failing figures with it.
A block whose own check fails (a gain printed as 0 dB for a wrong operating point, noise as 1e6 uV)
raises MeasurementError: no model at this corner. ngspice failing raises SimulationError.
"""
import json
import os

import numpy as np

from ledsam import MeasurementError
from ledsam.model import LEVEL, T_READ, Params, held, hold_out, sfdr_db
from ledsam.raw import read
from ledsam.spectrum import sfdr as spectrum_sfdr
from ledsam.spicerun import run_deck
from ledsam.waveform import cm_settled_from, crossings, held_instants, sample_at

N4096, CYCLES4096 = 4096, 1983      # 1983 / 4096 of 20 MS/s = 9.683 MHz, coprime with 4096
NCLK_HOLD = 19                      # benches/model/hold.sp: 9 clocks of wait, then 10 holds
MISS_TOL = 0.20                     # the self-check: the model's static miss within 20 % of the block's


def need(figs, name, deck):
    if name not in figs:
        raise MeasurementError(f"{deck} printed no {name}")
    return figs[name]


def track_block(d):
    """Ms's on-resistance against input (DC) and the track time constant against input (AC)."""
    f = run_deck("benches/model/track.sp", os.path.join(d, "track"))
    tab = np.loadtxt(os.path.join(d, "track", "ron_tab.txt"))
    if tab.ndim != 2 or tab.shape[0] < 40 or tab.shape[1] != 4:
        raise MeasurementError("track.sp: the on-resistance table is not 4 columns of the sweep")
    tau_v = 0.3 + 0.05 * np.arange(13)
    tau_t = np.array([need(f, f"tau_ps_{k}", "track.sp") for k in range(13)]) * 1e-12
    if np.any(tau_t <= 0):
        raise MeasurementError("track.sp: a track time constant is not positive")
    return {"ron_v": tab[:, 1], "ron": tab[:, 3], "tau_track": need(f, "tau_track_ps", "track.sp") * 1e-12,
            "tau_v": tau_v, "tau_t": tau_t, "vs_err_mv": need(f, "vs_err_mv", "track.sp")}


TRACK_FIN, TRACK_A = 31 / 64 * 20e6, 0.225     # benches/model/track_sine.sp's input: the sfdr deck's
TRACK_HARMONICS = 9                              # c_1..c_9 of the track's response


def track_sine_block(d):
    """The track phase's periodic response to the sfdr deck's sine (benches/model/track_sine.sp): the
    harmonics c_n of the differential charge on the sampling capacitors over the record's last period,
    phase referred to the source's sine (t = 0)."""
    folder = os.path.join(d, "track_sine")
    run_deck("benches/model/track_sine.sp", folder)
    p = read(os.path.join(folder, "track_sine.raw")).plot("tran")
    t = p.vec("time")
    q = (p.vec("v(cs_bot_p)") - p.vec("v(cs_top_p)")) - (p.vec("v(cs_bot_n)") - p.vec("v(cs_top_n)"))
    period = 1 / TRACK_FIN
    if t[-1] < 1.2 * period:
        raise MeasurementError(f"track_sine.sp: the record is {t[-1] * 1e9:.1f} ns, 1.25 periods needed")
    n = 4096
    tu = t[-1] - period + np.arange(n) / n * period           # the last period, uniform
    c = np.fft.rfft(np.interp(tu, t, q)) / n * 2
    k = np.arange(len(c))
    c = c * np.exp(-1j * k * 2 * np.pi * TRACK_FIN * tu[0])   # refer the phase to t = 0
    h = c[1:TRACK_HARMONICS + 1]
    amp = abs(h[0])
    if abs(amp / (2 * TRACK_A) - 1) > 0.02:
        raise MeasurementError(f"track_sine.sp: the fundamental is {amp:.4f} V, more than 2 % off {2 * TRACK_A} V")
    # the fundamental's lag behind the source's sine (-j 2a: sin), as a time
    lag = -np.angle(h[0] / (-1j * 2 * TRACK_A)) / (2 * np.pi * TRACK_FIN)
    return {"track_h": h, "track_a": TRACK_A, "lag_ps": lag * 1e12,
            "hd2_db": 20 * np.log10(abs(h[1]) / amp), "hd3_db": 20 * np.log10(abs(h[2]) / amp)}


def gain_block(d):
    """The OTA's open-loop gain (V/V) at each output level the deck prints (level_k_v, gain_k_db)."""
    g = run_deck("benches/ota_gain.sp", os.path.join(d, "ota_gain"))
    n = sum(1 for k in g if k.startswith("level_") and k.endswith("_v"))
    if n < 7:
        raise MeasurementError(f"ota_gain.sp: the gain at {n} levels, 7 or more needed")
    levels = np.array([need(g, f"level_{k}_v", "ota_gain.sp") for k in range(n)])
    gains_db = np.array([need(g, f"gain_{k}_db", "ota_gain.sp") for k in range(n)])
    if need(g, "gain_mid_db", "ota_gain.sp") <= 0 or gains_db.min() <= 0:
        raise MeasurementError("ota_gain.sp: its operating-point check failed (a gain printed as 0 dB or less)")
    order = np.argsort(levels)
    return {"levels": levels[order], "gains_db": gains_db[order], "gain_mid_db": g["gain_mid_db"],
            "gain_hi_db": need(g, "gain_hi_db", "ota_gain.sp"), "gain_lo_db": need(g, "gain_lo_db", "ota_gain.sp")}


def hold_block(d):
    """Offset, kick, slew, delay and static miss from the whole S/H's holds (benches/model/hold.sp)."""
    folder = os.path.join(d, "hold")
    run_deck("benches/model/hold.sp", folder)
    p = read(os.path.join(folder, "hold.raw")).plot("tran")
    t, clk = p.vec("time"), p.vec("v(clk)")
    vp, vn, p2 = p.vec("v(voutp)"), p.vec("v(voutn)"), p.vec("v(xdut.p2)")
    vdd = float(os.environ.get("SIGNOFF_VDD", clk.max()))
    falls = crossings(t, clk, vdd / 2, "fall")
    if len(falls) != NCLK_HOLD:
        raise MeasurementError(f"hold.sp: {len(falls)} falling clock edges, {NCLK_HOLD} expected")
    inst = held_instants(t, clk, vdd / 2, T_READ)
    hp, hn = sample_at(t, vp, inst), sample_at(t, vn, inst)
    # the wait: over the zero-input holds 1-14 the common mode must have settled within 1 mV by the
    # 10th (the full-scale holds after them may move it: that is the circuit's, not the wait's)
    if cm_settled_from(((hp + hn) / 2)[:14], 1e-3) > 9:
        raise MeasurementError("hold.sp: the output common mode had not settled within 1 mV by sample 10")
    s = dict(zip(range(1, NCLK_HOLD + 1), hp - hn))      # sample k at the k-th falling edge
    vos = (s[10] + s[12] + s[14]) / 3                    # input 0, r = 0
    k_mid = (s[11] - s[13]) / 0.9                        # r = +0.45 against -0.45 at vo = 0
    k_hi = (s[15] - s[16]) / 0.45                        # r = +0.45 against 0 at vo = +0.45
    k_lo = (s[17] - s[18]) / -0.45                       # r = -0.45 against 0 at vo = -0.45
    # k(vo) = k0 + k1 vo + k2 vo^2 through vo = -0.45, 0, +0.45
    k1 = (k_hi - k_lo) / 0.9
    k2 = (k_hi + k_lo - 2 * k_mid) / (2 * 0.45 ** 2)
    # slew and start delay from the full-scale holds with r = 0 (16: +0.45, 18: -0.45)
    srs, t0s = [], []
    for k, level in ((16, 0.45), (18, -0.45)):
        t_f = falls[k - 1]
        m = (t >= t_f) & (t <= t_f + T_READ)
        tt, yy = t[m] - t_f, (vp - vn)[m] * np.sign(level)
        srs.append(float(np.max(np.gradient(yy, tt))))
        moved = np.nonzero(yy > 0.02 * abs(level))[0]
        if len(moved) == 0:
            raise MeasurementError(f"hold.sp: the output never moved in hold {k}")
        t0s.append(float(tt[moved[0]]))
    p2_rise = crossings(t, p2, float(p2.max()) / 2, "rise")
    p2_rise = p2_rise[p2_rise > falls[15]][0] - falls[15]
    return {"vos": vos, "kick": (k_mid, k1, k2), "slew": min(srs), "t0": max(t0s),
            "k_mid": k_mid, "k_hi": k_hi, "k_lo": k_lo, "p2_delay": p2_rise,
            "miss_hi": s[16] - LEVEL - vos, "miss_lo": s[18] + LEVEL - vos}


def model_miss(p, level):
    """The model's held error at a DC level with the next stage's plate at 0 (the hold deck's 16, 18):
    the OTA's static error (the fitted 1/A integrated) and what settling leaves at T_READ."""
    return float(hold_out(p, np.array([level]))[1][0] - level)


def miss_gap(block, model):
    """How far the model's static miss is from the block's, as a fraction of the block's."""
    return abs(model - block) / max(abs(block), 1e-12)


def miss_check(block, model, side):
    """'' when the model's static miss is within MISS_TOL of the block's, else the reason."""
    if miss_gap(block, model) <= MISS_TOL:
        return ""
    return (f"at {side}0.45 V the model's static miss is {model * 1e6:.1f} uV against the hold block's "
            f"{block * 1e6:.1f} uV, {100 * miss_gap(block, model):.0f} % apart (more than {100 * MISS_TOL:.0f} %)")


def write_params(d, p):
    """The model's parameters, for the datasheet's plots (docs/plots/plots.py reads this run's folder)."""
    out = {k: (np.asarray(v).tolist() if isinstance(v, (np.ndarray, tuple)) else v) for k, v in vars(p).items()}
    if p.track_h is not None:                            # complex: [re, im] pairs
        out["track_h"] = [[float(c.real), float(c.imag)] for c in p.track_h]
    with open(os.path.join(d, "model_params.json"), "w") as f:
        json.dump(out, f, indent=1)


def build(d):
    """Run the blocks in d and build the model. Returns (figures, reason): the model's figures (its
    SFDR over 64 and 4096 points, noise, offset, parameters, the self-check's misses) and '' when
    the self-check holds, else why the model does not hold this circuit."""
    tr = track_block(d)
    ts = track_sine_block(d)
    gb = gain_block(d)
    lp = run_deck("benches/ota_loop.sp", os.path.join(d, "ota_loop"), post="benches/post/ota_loop.py")
    tau = 1 / (2 * np.pi * need(lp, "ugf_mhz", "ota_loop") * 1e6)
    nz = run_deck("benches/noise.sp", os.path.join(d, "noise"))
    vn_uv, beta = need(nz, "vn_uv", "noise.sp"), need(nz, "beta", "noise.sp")
    if vn_uv >= 1e6:
        raise MeasurementError("noise.sp: its operating-point check failed (vn_uv printed as 1e6)")
    h = hold_block(d)
    vcmin = float(os.environ.get("SIGNOFF_VCMIN", 0.6))
    p = Params(ron_v=tr["ron_v"], ron=tr["ron"], tau_track=tr["tau_track"], tau_v=tr["tau_v"], tau_t=tr["tau_t"],
               track_h=ts["track_h"], track_a=ts["track_a"],
               vcm=vcmin, gain=tuple(10 ** (gb["gains_db"] / 20)), gain_v=tuple(gb["levels"]), beta=beta, tau=tau,
               slew=h["slew"], t0=h["t0"], kick=h["kick"], vos=h["vos"], noise=vn_uv * 1e-6)
    write_params(d, p)
    m64 = sfdr_db(p)
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    y4096 = held(p, N4096, CYCLES4096, noise=True, seed=seed)
    m4096 = spectrum_sfdr(y4096, cycles=CYCLES4096, full_scale_peak=0.45)
    y = y4096 - held(p, N4096, CYCLES4096, noise=False)
    mm_hi, mm_lo = model_miss(p, LEVEL), model_miss(p, -LEVEL)
    reason = "; ".join(r for r in (miss_check(h["miss_hi"], mm_hi, "+"), miss_check(h["miss_lo"], mm_lo, "-")) if r)
    ron_v, ron = tr["ron_v"], tr["ron"]
    figs = {
        "sfdr64_db": m64["sfdr_db"], "sfdr4096_db": m4096["sfdr_db"], "hd2_db": m64["hd2_db"], "hd3_db": m64["hd3_db"],
        "noise_uv": float(np.std(y) * 1e6), "noise_bench_uv": vn_uv, "vos_mv": h["vos"] * 1e3,
        "ron_ohm": float(np.interp(vcmin, ron_v, ron)),
        "ron_spread_pct": float(100 * (ron.max() - ron.min()) / ron.min()), "vs_err_mv": tr["vs_err_mv"],
        "track_lag_ps": ts["lag_ps"], "track_hd2_db": ts["hd2_db"], "track_hd3_db": ts["hd3_db"],
        "tau_track_spread_pct": float(100 * (tr["tau_t"].max() - tr["tau_t"].min()) / tr["tau_t"].min()),
        "c_track_pf": p.c_track * 1e12, "tau_hold_ns": tau * 1e9, "beta": beta,
        "gain_lo_db": gb["gain_lo_db"], "gain_mid_db": gb["gain_mid_db"], "gain_hi_db": gb["gain_hi_db"],
        "gain_min_db": float(gb["gains_db"].min()), "gain_levels": len(gb["levels"]),
        "slew_v_us": h["slew"] * 1e-6, "t0_ns": h["t0"] * 1e9,
        "p2_delay_ns": h["p2_delay"] * 1e9, "kick_mid_uv_v": h["k_mid"] * 1e6,
        "kick_hi_uv_v": h["k_hi"] * 1e6, "kick_lo_uv_v": h["k_lo"] * 1e6,
        "miss_hi_uv": h["miss_hi"] * 1e6, "miss_lo_uv": h["miss_lo"] * 1e6,
        "model_miss_hi_uv": mm_hi * 1e6, "model_miss_lo_uv": mm_lo * 1e6,
        "miss_gap_hi_pct": 100 * miss_gap(h["miss_hi"], mm_hi), "miss_gap_lo_pct": 100 * miss_gap(h["miss_lo"], mm_lo),
        "model_ok": 0.0 if reason else 1.0,
    }
    return figs, reason
