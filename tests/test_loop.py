"""Loop gain by double injection and its phase margin (the ota_loop and boot_loop benches)."""
import numpy as np
import pytest

from ledsam import MeasurementError
from ledsam.loop import double_injection, margins


def test_loop_margins_of_a_two_pole_loop():
    f = np.logspace(3, 10, 701)
    s = 2j * np.pi * f
    a0, p1, p2 = 1e4, 2 * np.pi * 1e4, 2 * np.pi * 200e6
    t = a0 / ((1 + s / p1) * (1 + s / p2))
    r = margins(f, t)
    w = np.logspace(6, 10, 200001) * 2 * np.pi
    mag = a0 / np.abs((1 + 1j * w / p1) * (1 + 1j * w / p2))
    wx = w[np.argmin(np.abs(mag - 1))]
    pm = 180 - np.degrees(np.arctan(wx / p1) + np.arctan(wx / p2))
    assert r["sign"] == 1 and r["pm_deg"] == pytest.approx(pm, abs=0.3)
    assert r["ugf_hz"] == pytest.approx(wx / 2 / np.pi, rel=0.01)
    # positive feedback is flagged and fails its row
    rp = margins(f, -t)
    assert rp["sign"] == -1 and rp["pm_deg"] == 0.0
    with pytest.raises(MeasurementError):
        margins(f, 0.5 * np.ones_like(f))


def test_double_injection_is_exact_on_a_known_loop():
    """A gm stage into R || C, fed back by a divider: Tv and Ti from circuit algebra, T known."""
    f = np.logspace(3, 10, 101)
    s = 2j * np.pi * f
    gm, beta = 1e-3, 0.5
    zdrv = 1 / (1 / 1e6 + s * 159e-15)        # driver side: the amplifier's own output
    zld = 1 / (1 / 20e3 + s * 100e-15)        # load side: divider and load capacitance
    t_true = gm * beta / (1 / zdrv + 1 / zld)
    # voltage injection: the load current flows through the driver too, so Tv = zdrv (gm beta + 1/zld);
    # current injection: Ti = zld (gm beta + 1/zdrv)
    tv = zdrv * (gm * beta + 1 / zld)
    ti = zld * (gm * beta + 1 / zdrv)
    assert np.allclose(double_injection(tv, ti), t_true, rtol=1e-9)


def test_a_resonance_that_crosses_0_db_again_fails():
    """R18: a 70 dB two-pole loop crossing at about 200 MHz with a Q = 12 resonance at 1 GHz. |T|
    crosses 0 dB downward near 200 MHz with a good margin, rises back above 1 near the resonance and
    falls again past -180 degrees (unstable); a reading of the first crossing alone passes it."""
    f = np.logspace(3, 11, 1601)
    s = 2j * np.pi * f
    a0, p1, p2 = 10 ** (70 / 20), 2 * np.pi * 70e3, 2 * np.pi * 1e9
    wn, q = 2 * np.pi * 1e9, 12
    t = a0 / ((1 + s / p1) * (1 + s / p2)) * wn ** 2 / (s ** 2 + s * wn / q + wn ** 2)
    mag = np.abs(t)
    first = np.nonzero(mag <= 1)[0][0]
    assert 150e6 < f[first] < 260e6 and np.any(mag[first:] > 1)  # the case is what it claims
    with pytest.raises(MeasurementError, match="rises back above 1"):
        margins(f, t)


def test_gain_margin_of_a_three_pole_loop():
    """Three equal poles: the phase reaches -180 deg at w = sqrt(3) p, where |T| = a0 / 8."""
    f = np.logspace(3, 11, 3201)
    s = 2j * np.pi * f
    a0, p = 4.0, 2 * np.pi * 100e6
    r = margins(f, a0 / (1 + s / p) ** 3)
    assert r["gm_db"] == pytest.approx(20 * np.log10(8 / a0), abs=0.05)
    assert r["crossings"] == 1
