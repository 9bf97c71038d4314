"""The controller's bench against its mutants: each patch under tests/mutants/ is applied to a copy of
the project and must make benches/cmd/test_ctrl.sh report failures > 0, while the unpatched copy
reports failures = 0 and reset_unknowns = 0. The bench runs in Icarus: a missing iverilog or vvp is a
failure, not a skip."""
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = "benches/cmd/test_ctrl.sh"

# (patch under tests/mutants/, what the bench must catch)
MUTANTS = [
    ("test_ctrl_no_reset_sync.patch", "rst_q replaced by rst_n in every reset (R29)"),
]


def copy_project(dest):
    shutil.copytree(ROOT, dest, ignore=shutil.ignore_patterns(
        ".git", ".venv", "build", "__pycache__", ".pytest_cache", "*.raw"))
    return dest


def run_bench(project, run_dir):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found: the controller's bench cannot run"
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    res = subprocess.run(["bash", BENCH], cwd=project, env=env, capture_output=True, text=True,
                         timeout=600)
    log = res.stdout + res.stderr
    assert res.returncode == 0, f"{BENCH} exited {res.returncode}:\n{log[-3000:]}"
    figs = {}
    for name in ("failures", "reset_unknowns"):
        m = re.search(rf"^{name} = (\d+)$", res.stdout, re.M)
        assert m, f"no figure {name} in the bench's output:\n{log[-3000:]}"
        figs[name] = int(m.group(1))
    m = re.search(r"^test_ctrl bench: (\d+) checks", res.stdout, re.M)
    assert m, f"no check count in the bench's output:\n{log[-3000:]}"
    figs["checks"] = int(m.group(1))
    print(f"{project}: failures {figs['failures']}, reset_unknowns {figs['reset_unknowns']}, "
          f"checks {figs['checks']}", file=sys.stderr)
    return figs


def test_ctrl_real_passes(tmp_path):
    project = copy_project(tmp_path / "project")
    figs = run_bench(project, tmp_path / "run")
    assert figs["failures"] == 0 and figs["reset_unknowns"] == 0, figs
    assert figs["checks"] > 0


@pytest.mark.parametrize("patch, what", MUTANTS, ids=[p for p, _ in MUTANTS])
def test_ctrl_mutant_fails_bench(tmp_path, patch, what):
    path = os.path.join(ROOT, "tests", "mutants", patch)
    with open(path) as f:
        assert f.readline().startswith("Deliberate test bug"), f"{patch}: its first line must say so"
    project = copy_project(tmp_path / "project")
    res = subprocess.run(["git", "apply", path], cwd=project, capture_output=True, text=True)
    assert res.returncode == 0, f"{patch} does not apply: {res.stderr}"
    if patch == "test_ctrl_no_reset_sync.patch":
        with open(os.path.join(project, "rtl", "test_ctrl.sv")) as f:
            rtl = f.read()
        assert "negedge rst_q" not in rtl and "!rst_q" not in rtl, f"{patch}: a reset still on rst_q"
    figs = run_bench(project, tmp_path / "run")
    assert figs["failures"] > 0, f"the bench passes the mutant ({what}): {figs}"
