"""The benches' methods on ideal elements (benches/ideal/ledsam_ideal.spice in place of the top):
- the sfdr bench's settings on an ideal S/H read at least 95 dB (its numeric floor), with the
  bench's own ADC load and ideal pin drivers (benches/ideal/drive_ideal.spice);
- the noise bench's sampled term reads 2kT/(beta Cs) within 5 % (R4).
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


def test_sfdr_numeric_floor_on_an_ideal_sh(tmp_path):
    run_deck("sfdr", tmp_path)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post", "sfdr.py")],
                       capture_output=True, text=True, env=env, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    f = figures(p.stdout)
    assert f["sfdr_db"] >= 95.0, f
    assert abs(f["fund_dbfs"]) < 0.45, f  # the held tone is the input's, within 5 %


def test_noise_method_reads_2kt_over_beta_cs(tmp_path):
    f = figures(run_deck("noise", tmp_path))
    beta = f["beta"]
    assert beta == pytest.approx(0.8, abs=0.01)
    expected_uv = (2 * K_B * 300.15 / (beta * 2.0e-12)) ** 0.5 * 1e6
    assert f["vn_track_uv"] == pytest.approx(expected_uv, rel=0.05), (f, expected_uv)
    assert f["vn_uv"] < 1e5, f  # the deck's operating-point checks passed on the ideal stand-in
