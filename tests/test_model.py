"""The error and noise model (ledsam/model.py) on known inputs, and its self-check."""
import os
import sys

import numpy as np
import pytest
from scipy.integrate import quad

from ledsam import MeasurementError
from ledsam.model import InverseGain, Params, gap_db, held, residue, sfdr_db, unimodal

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "cmd"))
import model_blocks  # noqa: E402

V = np.linspace(0.3, 0.9, 49)
LEVELS = np.linspace(-0.45, 0.45, 13)   # the OTA gain bench's levels, every 0.075 V
W = 2 * np.pi * 31 / 64 * 20e6          # the sfdr deck's input, 9.6875 MHz
A = 0.225                               # a side


def params(ron, **kw):
    return Params(ron_v=V, ron=ron, tau_track=160e-12, **kw)


def test_ideal_switch_gives_no_distortion():
    # a constant on-resistance, an infinite-gain OTA, no slew limit and no kick: a pure delay
    r = sfdr_db(params(np.full_like(V, 39.5)))
    assert r["sfdr_db"] > 200


def test_planted_quadratic_conductance_gives_the_predicted_hd3():
    # Ron = R0 (1 + q (v - vcm)^2): per side the lag R C dv/dt gains R0 q C (v - vcm)^2 dv/dt, whose
    # third harmonic is R0 q C A^3 w / 4; the two sides add, the fundamental is 2 A:
    # HD3 = R0 q C A^2 w / 4 (dBc)
    r0, q = 39.5, 0.5
    p = params(r0 * (1 + q * (V - 0.6) ** 2))
    predicted = 20 * np.log10(r0 * q * p.c_track * A ** 2 * W / 4)
    got = sfdr_db(p)["hd3_db"]
    assert abs(got - predicted) < 0.5


def test_planted_quadratic_track_time_constant_gives_the_predicted_hd3():
    # the AC table path: tau(v) = tau0 (1 + q (v - vcm)^2) gives HD3 = tau0 q A^2 w / 4, as above
    tau0, q = 160e-12, 0.5
    p = params(np.full_like(V, 39.5), tau_v=V, tau_t=tau0 * (1 + q * (V - 0.6) ** 2))
    predicted = 20 * np.log10(tau0 * q * A ** 2 * W / 4)
    assert abs(sfdr_db(p)["hd3_db"] - predicted) < 0.5


def test_gain_against_level_gives_the_predicted_hd3():
    # 1/A = (1 + g v^2) / A0 at the bench's 13 levels: the OTA's input is (v + g v^3 / 3) / A0, so
    # vo = vh - that / beta and HD3 = g (2A)^2 / (12 A0 beta) of the differential amplitude 2A (dBc)
    a0, g, beta = 3000.0, 2.0, 0.8
    gains = tuple(a0 / (1 + g * LEVELS ** 2))
    p = params(np.full_like(V, 39.5), gain=gains, gain_v=tuple(LEVELS), beta=beta)
    predicted = 20 * np.log10(g * (2 * A) ** 2 / (12 * a0 * beta))
    assert abs(sfdr_db(p)["hd3_db"] - predicted) < 0.5


def test_track_harmonics_give_their_own_third_harmonic():
    # the track block's harmonics: a sine of 2A lagging by 100 ps and a third harmonic 100 dB below
    # it; the held record's HD3 is -100 dBc (no OTA, no kick), whatever the phases
    c1 = -1j * 2 * A * np.exp(-1j * W * 100e-12)
    for ph in (0.0, 1.0, 2.5):
        h = np.array([c1, 0.0, abs(c1) * 1e-5 * np.exp(1j * ph)])
        got = sfdr_db(params(np.full_like(V, 39.5), track_h=h))
        assert got["hd3_db"] == pytest.approx(-100.0, abs=0.01)
        assert got["hd2_db"] < -200


def test_track_harmonics_refuse_another_amplitude():
    p = params(np.full_like(V, 39.5), track_h=np.array([-1j * 2 * A]))
    with pytest.raises(MeasurementError):
        held(p, 64, 31, a=0.2, noise=False)


def test_unimodal_leaves_a_record_that_falls_then_rises_alone():
    g = np.array([9.0, 4.0, 2.0, 1.0, 1.5, 3.0, 8.0])
    assert np.array_equal(unimodal(g), g)


def test_unimodal_pools_the_violators_on_each_side_of_the_minimum():
    # left of the minimum 4 < 3 is pooled to 3.5 (the least-squares non-increasing fit), right of it
    # 2.5 > 2.4 to 2.45; the minimum itself stays
    g = np.array([5.0, 3.0, 4.0, 1.0, 2.0, 2.5, 2.4])
    assert np.allclose(unimodal(g), [5.0, 3.5, 3.5, 1.0, 2.0, 2.45, 2.45])


def test_fit_falls_to_its_minimum_and_rises_from_it_whatever_the_noise():
    rng = np.random.default_rng(7)
    inv = (1 + 3 * LEVELS ** 2) / 3000 * (1 + 0.2 * rng.standard_normal(len(LEVELS)))
    fit = InverseGain(LEVELS, 1 / inv)
    x = np.linspace(-0.6, 0.6, 2401)                # beyond the levels too: the straight ends
    y = fit(x)
    m = int(np.argmin(y))
    assert np.all(np.diff(y[:m + 1]) <= 1e-15) and np.all(np.diff(y[m:]) >= -1e-15)
    # vi is the fit's integral from 0
    for end in (-0.6, -0.45, 0.3, 0.6):
        assert fit.integral(end) == pytest.approx(quad(fit, 0, end, limit=200)[0], rel=1e-6)


def test_fit_is_exact_on_a_planted_inverse_gain():
    # a planted 1/A = (1 + g v^2) / A0 at the 13 levels: the fit passes through every value, and its
    # integral, the OTA's static input, at +-0.45 V is the planted one's, (0.45 + g 0.45^3 / 3) / A0
    a0, g = 3000.0, 2.0
    fit = InverseGain(LEVELS, a0 / (1 + g * LEVELS ** 2))
    assert np.allclose(fit(LEVELS), (1 + g * LEVELS ** 2) / a0, rtol=1e-12, atol=0)
    for end in (-0.45, 0.45):
        assert fit.integral(end) == pytest.approx((end + g * end ** 3 / 3) / a0, rel=1e-9)
    assert fit.integral(0.2) == pytest.approx((0.2 + g * 0.2 ** 3 / 3) / a0, rel=1e-3)


def test_a_constant_gain_is_a_pure_gain_error():
    fit = InverseGain(LEVELS, np.full(len(LEVELS), 2000.0))
    for v in (-0.7, -0.45, 0.1, 0.45, 0.7):
        assert fit.integral(v) == pytest.approx(v / 2000.0, rel=1e-12)


def test_fit_follows_a_gain_that_collapses_at_the_ends():
    # 1/A rising steeply within 0.1 V of the ends (a cascode into triode): on the 13 levels the
    # fitted static input at 0.45 V is within 15 % of the planted one's
    inv = lambda v: 1 / 4000 + np.exp((np.abs(v) - 0.45) / 0.03) / 100  # noqa: E731
    fit = InverseGain(LEVELS, 1 / inv(LEVELS))
    true = quad(inv, 0, 0.45, points=[0.3, 0.4])[0]
    assert abs(fit.integral(0.45) / true - 1) < 0.15


def test_fit_refuses_too_few_levels_or_a_gain_of_zero():
    with pytest.raises(MeasurementError):
        InverseGain([0.0, 0.45], [3000.0, 3000.0])
    with pytest.raises(MeasurementError):
        InverseGain([-0.45, 0.0, 0.45], [3000.0, 0.0, 3000.0])


@pytest.mark.parametrize("block,model,ok", [(-114.9e-6, -103.8e-6, True), (-686e-6, -1403e-6, False),
                                            (-686e-6, -560e-6, True), (-686e-6, -540e-6, False)])
def test_self_check_fails_a_static_miss_more_than_20_percent_off_the_blocks(block, model, ok):
    reason = model_blocks.miss_check(block, model, "+")
    assert (reason == "") == ok
    if not ok:
        assert "static miss" in reason


def test_kick_follows_the_next_stages_residue():
    # the kick adds r[k-1] k0 to each sample: a record of residues of the previous samples
    p0 = params(np.full_like(V, 39.5))
    p1 = params(np.full_like(V, 39.5), kick=(1e-4, 0.0, 0.0))
    y0, y1 = held(p0, 64, 31, noise=False), held(p1, 64, 31, noise=False)
    prev = np.roll(y1, 1)
    assert np.allclose(y1 - y0, 1e-4 * residue(prev), atol=1e-12)
    assert sfdr_db(p1)["sfdr_db"] < sfdr_db(p0)["sfdr_db"]


def test_noise_record_is_seeded_and_of_the_given_rms():
    p = params(np.full_like(V, 39.5), noise=150e-6)
    a = held(p, 4096, 1983, noise=True, seed=3)
    b = held(p, 4096, 1983, noise=True, seed=3)
    c = held(p, 4096, 1983, noise=False)
    assert np.array_equal(a, b)
    assert np.std(a - c) == pytest.approx(150e-6, rel=0.05)


@pytest.mark.parametrize("model,tr", [(80.0, 83.5), (87.0, 83.5)])
def test_gap_is_absolute_with_the_model_below_or_above(model, tr):
    assert gap_db(model, tr) == pytest.approx(3.5)
