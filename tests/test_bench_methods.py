"""The benches' methods on ideal elements (benches/ideal/ledsam_ideal.spice in place of the top):
- the sfdr bench's settings on an ideal S/H read at least 95 dB (its numeric floor), with the
  bench's own ADC load and ideal pin drivers (benches/ideal/drive_ideal.spice), and (R25) at least
  10 dB above the highest transistor figure it backs: a listed miss (xfail), see signoff/pending;
- the noise bench's sampled term reads 2kT/(beta Cs) within 5 % (R4);
- the test-mode bench's controller (Icarus in d_cosim) and post script: the steps found on the ideal
  S/H, and the post refusing a controller clocked on clk's complement and a run with no strobe.
Each runs the bench's own deck, with only the .includes of the top and the drivers replaced and the transistor-level
operating-point checks (between the deck's '--- op checks' markers) left out."""
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IDEAL = os.path.join(ROOT, "benches", "ideal", "ledsam_ideal.spice")
IDEAL_DRIVE = os.path.join(ROOT, "benches", "ideal", "drive_ideal.spice")
K_B = 1.380649e-23


def run_deck(bench, tmp_path, vdd=1.2, vddh=3.3):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the bench methods cannot be checked")
    text = open(os.path.join(ROOT, "benches", bench + ".sp")).read()
    text = text.replace(".include cells/ledsam.spice", f".include {IDEAL}")
    text = text.replace(".include cells/bootstrap.spice\n", "")  # the ideal file has an ideal bootstrap
    text = text.replace(".include benches/lib/drive.spice", f".include {IDEAL_DRIVE}")
    text = text.replace(".include benches/lib/", f".include {ROOT}/benches/lib/")
    text = re.sub(r"\* --- op checks.*?\* --- end op checks ---\n", "", text, flags=re.S)
    title, rest = text.split("\n", 1)
    deck = f"{title}\n.temp 27\n.param vdd={vdd} vddh={vddh}\n{rest}"
    (tmp_path / "run.sp").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=900)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-3000:]
    assert "rror" not in p.stdout + p.stderr, p.stdout[-3000:] + p.stderr[-3000:]
    return p.stdout


def figures(text):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)}


@pytest.fixture(scope="module")
def ideal_sfdr(tmp_path_factory):
    """The sfdr deck, at its own step, on the ideal S/H, and its post: the figures, run once."""
    folder = tmp_path_factory.mktemp("ideal_sfdr")
    run_deck("sfdr", folder)
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2")
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post", "sfdr.py")],
                       capture_output=True, text=True, env=env, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    return figures(p.stdout)


def test_sfdr_numeric_floor_on_an_ideal_sh(ideal_sfdr):
    f = ideal_sfdr
    assert f["sfdr_db"] >= 95.0, f
    assert abs(f["fund_dbfs"]) < 0.45, f  # the held tone is the input's, within 5 %


# The highest transistor SFDR that the ideal's floor backs (R25): tt's figure at the sfdr deck's own step
# in run (g) (bash .ci/run on a clean clone of 9d1a929; README). The floor must stand at least 10 dB
# above it for that figure to be the circuit's and not the integrator's.
BACKED_DB = 110.6


@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending, sfdr-floor): the ideal S/H's floor at the "
                   "deck's step (25 ps) reads 95.9 dB, under the 120.6 dB that tt's transistor figure needs")
def test_sfdr_floor_stands_10_db_above_the_transistor_figures(ideal_sfdr):
    assert ideal_sfdr["sfdr_db"] >= BACKED_DB + 10, ideal_sfdr


def test_noise_method_reads_2kt_over_beta_cs(tmp_path):
    f = figures(run_deck("noise", tmp_path))
    beta = f["beta"]
    assert beta == pytest.approx(0.8, abs=0.01)
    expected_uv = (2 * K_B * 300.15 / (beta * 2.0e-12)) ** 0.5 * 1e6
    assert f["vn_track_uv"] == pytest.approx(expected_uv, rel=0.05), (f, expected_uv)
    assert f["vn_uv"] < 1e5, f  # the deck's operating-point checks passed on the ideal stand-in


def run_test_mode(tmp_path, swaps=()):
    """The test_mode deck on the ideal S/H with count 3 and dwell 2 (29 clocks), its controller
    compiled from rtl/ by the deck's own control block, then its post script. swaps: (old, new)
    replacements of the deck's text that plant a fault. Returns the post's exit code and figures."""
    if shutil.which("ngspice") is None or shutil.which("iverilog") is None:
        pytest.fail("ngspice or iverilog is not installed: the test-mode bench cannot be checked")
    text = open(os.path.join(ROOT, "benches", "test_mode.sp")).read()
    text = text.replace("count=16 dwell=4", "count=3 dwell=2").replace("$ROOT", ROOT)
    text = text.replace(".include cells/ledsam.spice", f".include {IDEAL}")
    text = text.replace(".include cells/bootstrap.spice\n", "")
    text = text.replace(".include benches/lib/drive.spice", f".include {IDEAL_DRIVE}")
    text = text.replace(".include benches/lib/", f".include {ROOT}/benches/lib/")
    for old, new in swaps:
        assert old in text, old
        text = text.replace(old, new)
    title, rest = text.split("\n", 1)
    (tmp_path / "run.sp").write_text(f"{title}\n.temp 27\n.param vdd=1.2 vddh=3.3\n{rest}")
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=900)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-3000:]
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2", SIGNOFF_COUNT="3", SIGNOFF_DWELL="2")
    q = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post", "test_mode.py")],
                       capture_output=True, text=True, env=env, timeout=120)
    return q.returncode, figures(q.stdout), q.stdout


def test_test_mode_finds_the_steps_on_an_ideal_sh(tmp_path):
    rc, f, out = run_test_mode(tmp_path)
    assert rc == 0, out
    assert f["hold_clocks"] == 5 * 2 + 3, f
    assert f["hold_move_uv"] < 50, f  # a DC input held by the ideal S/H


def test_test_mode_refuses_hold_moving_while_clk_is_high(tmp_path):
    # the controller clocked on the complement of the S/H's clock: its outputs move while clk is high
    rc, f, out = run_test_mode(tmp_path, [("Abin [ck rstin stbin]", "Bckn ckn 0 V={vdd}-V(ck)\nAbin [ckn rstin stbin]")])
    assert rc == 1 and "while clk was high" in out, out
    assert f["hold_move_uv"] >= 1e6, f


def test_test_mode_refuses_a_run_without_steps(tmp_path):
    # no strobe: the controller stays idle
    rc, f, out = run_test_mode(tmp_path, [("Vstb stbin 0 pwl(0 0 {tstb} 0 {tstb+0.1n} {vdd})", "Vstb stbin 0 0")])
    assert rc == 1 and "never left idle" in out, out
