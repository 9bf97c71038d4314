"""The datasheet's plots (docs/datasheet.md), made from one set of runs at tt (`make plots`).

Usage: python docs/plots/plots.py RUNS OUT [RUN]
  RUNS: a spec folder with the sfdr and settle benches at tt: `make plots`'s (signoff sim
        signoff/ledsam.toml sfdr settle --corner tt --samples 0), or a whole sign-off run's
        (build/signoff/ledsam/spec). RUNS/sfdr/tt holds the sfdr bench's runs (its transistor sfdr
        run, the model's block runs, model_params.json), RUNS/settle/tt the settle bench's run.
  OUT:  the folder the PNGs go to (docs/plots)
  RUN:  the run's name, printed on each plot (default: make plots's)
Each plot names the run that made it. Generated files: docs/plots/*.png, by this script.
"""
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from ledsam.model import Params, held  # noqa: E402
from ledsam.raw import read  # noqa: E402
from ledsam.spectrum import spectrum  # noqa: E402
from ledsam.waveform import cm_settled_from, crossings, held_instants, sample_at  # noqa: E402

RUN = "signoff sim signoff/ledsam.toml sfdr settle --corner tt --samples 0 (make plots)"  # or argv[3]
FS = 20e6


def save(fig, out, name, what):
    fig.text(0.01, 0.005, f"{what}; run: {RUN}", fontsize=6, color="0.35")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(os.path.join(out, name), dpi=110)
    plt.close(fig)


def dbfs(x, peak=0.45):
    a = spectrum(x)
    return 20 * np.log10(np.maximum(a, 1e-12) / peak)


def model_params(folder):
    raw = json.load(open(os.path.join(folder, "model_params.json")))
    raw["ron_v"], raw["ron"] = np.array(raw["ron_v"]), np.array(raw["ron"])
    raw["gain"], raw["gain_v"], raw["kick"] = tuple(raw["gain"]), tuple(raw["gain_v"]), tuple(raw["kick"])
    if raw.get("tau_v") is not None:
        raw["tau_v"], raw["tau_t"] = np.array(raw["tau_v"]), np.array(raw["tau_t"])
    if raw.get("track_h") is not None:
        raw["track_h"] = np.array([complex(re, im) for re, im in raw["track_h"]])
    return Params(**raw)


def spectrum64(runs, out, p):
    pl = read(os.path.join(runs, "sfdr", "tt", "sfdr", "sfdr.raw")).plot("tran")
    t, clk = pl.vec("time"), pl.vec("v(clk)")
    inst = held_instants(t, clk, 0.6, 22e-9)
    hp, hn = sample_at(t, pl.vec("v(voutp)"), inst), sample_at(t, pl.vec("v(voutn)"), inst)
    k = cm_settled_from((hp + hn) / 2, 1e-3)
    tr = dbfs((hp - hn)[k:k + 64])
    mo = dbfs(held(p, 64, 31, noise=False))
    f = np.arange(33) * FS / 64 / 1e6
    fig, ax = plt.subplots(figsize=(6.4, 3.4))
    ax.vlines(f, -200, tr, color="tab:blue", lw=2, label="transistors (extracted core)")
    ax.plot(f, mo, "o", ms=4, mfc="none", color="tab:red", label="error and noise model")
    ax.set_ylim(-160, 5)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("dBFS (0.9 Vpp differential)")
    ax.set_title("Held output spectrum, 64 points, 9.6875 MHz, tt")
    ax.legend(fontsize=7, loc="upper right")
    ax.grid(alpha=0.3)
    save(fig, out, "spectrum64_tt.png", "the sfdr bench's transistor run and its model, 64-point coherent FFT")


def spectrum4096(out, p):
    y = held(p, 4096, 1983, noise=True, seed=1)
    a = dbfs(y)
    f = np.arange(len(a)) * FS / 4096 / 1e6
    fig, ax = plt.subplots(figsize=(6.4, 3.4))
    ax.plot(f, a, lw=0.6, color="tab:red")
    ax.set_ylim(-160, 5)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("dBFS (0.9 Vpp differential)")
    ax.set_title("Model spectrum, 4096 points, 1983 cycles (9.683 MHz), with its noise, tt")
    ax.grid(alpha=0.3)
    save(fig, out, "spectrum4096_model_tt.png", "the error and noise model with its seeded noise record (seed 1)")


def settling(runs, out):
    pl = read(os.path.join(runs, "settle", "tt", "settle.raw")).plot("tran")
    t, clk = pl.vec("time"), pl.vec("v(clk)")
    vd = pl.vec("v(voutp)") - pl.vec("v(voutn)")
    falls = crossings(t, clk, 0.6, "fall")
    rises = crossings(t, clk, 0.6, "rise")
    starts = [x for x in falls if not np.any((rises > x) & (rises < x + 400e-9))]
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(7.2, 3.2))
    for t0, c in zip(starts, ("tab:blue", "tab:orange")):
        m = (t >= t0) & (t <= t0 + 40e-9)
        final = float(np.mean(vd[(t >= t0 + 490e-9) & (t <= t0 + 500e-9)]))
        a1.plot((t[m] - t0) * 1e9, vd[m], color=c)
        a2.semilogy((t[m] - t0) * 1e9, np.abs(vd[m] - final) * 1e6, color=c)
    a1.set_xlabel("time after clk falls (ns)")
    a1.set_ylabel("voutp - voutn (V)")
    a1.set_title("Hold step, -0.45 to +0.45 V and back", fontsize=9)
    a2.axhline(450, color="k", ls="--", lw=0.8)
    a2.axvline(22, color="k", ls=":", lw=0.8)
    a2.set_ylim(0.1, 1e6)
    a2.set_xlabel("time after clk falls (ns)")
    a2.set_ylabel("|error| (uV); band 450 uV")
    a2.set_title("Settling error, tt", fontsize=9)
    for a in (a1, a2):
        a.grid(alpha=0.3)
    save(fig, out, "settling_tt.png", "the settle bench's two stretched holds")


def ron(runs, out):
    tab = np.loadtxt(os.path.join(runs, "sfdr", "tt", "track", "ron_tab.txt"))
    fig, ax = plt.subplots(figsize=(5.0, 3.2))
    ax.plot(tab[:, 1], tab[:, 3], color="tab:blue")
    ax.set_xlabel("input, a side (V)")
    ax.set_ylabel("Ms on-resistance (ohm)")
    ax.set_title("Sampling switch on-resistance, replica-biased, tt", fontsize=9)
    ax.grid(alpha=0.3)
    save(fig, out, "ron_tt.png", "the model's track block (benches/model/track.sp), in the sfdr bench's run")


def noise(runs, out):
    fig, ax = plt.subplots(figsize=(5.6, 3.4))
    for name, lab in (("noise_hold.raw", "hold: output"), ("noise_track.raw", "track: frozen charge at the output")):
        pl = read(os.path.join(runs, "sfdr", "tt", "noise", name)).plot()
        ax.loglog(pl.vec("frequency"), np.abs(pl.vec("onoise_spectrum")) * 1e9, label=lab)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("differential noise (nV/rtHz)")
    ax.set_title("Output noise density (.noise), tt", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3, which="both")
    save(fig, out, "noise_tt.png", "the model's run of benches/noise.sp in the sfdr bench (an estimate from .noise)")


def main(runs, out):
    os.makedirs(out, exist_ok=True)
    p = model_params(os.path.join(runs, "model", "tt"))
    spectrum64(runs, out, p)
    spectrum4096(out, p)
    settling(runs, out)
    ron(runs, out)
    noise(runs, out)


if __name__ == "__main__":
    if len(sys.argv) > 3:
        RUN = sys.argv[3]
    main(sys.argv[1], sys.argv[2])
