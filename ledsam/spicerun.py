"""Run a plain bench deck under a command bench: the corner's header and netlist (signoff's
$SIGNOFF_HEADER, $SIGNOFF_NETLIST: the extracted core where it is drawn) put in front of the deck's
body, its relative .include paths made absolute, the header's .param lines again at its end (as
signoff does for a plain deck: the last .param wins, so the corner's and a row's at = {...} values
override the deck's defaults, e.g. the sfdr deck's tstep and vcmin), one ngspice run in a folder of
its own. A run that
ngspice fails, or that leaves an error in its logs, raises SimulationError: a command bench must exit
non-zero when a simulation fails. A post script that refuses its measurement (a wrong operating
point, a check of the bench's state) raises MeasurementError instead: a failing figure, not a failed
simulation."""
import os
import re
import subprocess

from . import MeasurementError


class SimulationError(Exception):
    """ngspice failed: the run gives no figures at all."""


ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def figures(text):
    """The 'name = number' lines of a log, as a dict of floats."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def assemble(deck, header, netlist):
    """The deck's text with the header and netlist included after its title line, and the header's
    .param lines again after its body."""
    lines = open(os.path.join(ROOT, deck)).read().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if lines and lines[-1].strip().lower() == ".end":
        lines.pop()
    body = []
    for line in lines[1:]:
        m = re.match(r"^\s*\.include\s+(\S+)\s*$", line, re.I)
        if m and not os.path.isabs(m.group(1)):
            line = f".include {os.path.join(ROOT, m.group(1))}"
        body.append(line)
    params = [ln.strip() for ln in open(header).read().splitlines() if re.match(r"\s*\.param\b", ln, re.I)]
    # a parameter defined twice can leave ngspice without one of the last ones where it stands
    # without braces; a line of spare names after them keeps those last ones known (signoff's own
    # remedy for its plain decks)
    spare = ".param " + " ".join(f"ledsam_spare{n}=0" for n in range(100))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body
                     + ["* the corner's parameters again: the last .param wins"] + params + [spare, ".end"]) + "\n"


def run_deck(deck, folder, header=None, netlist=None, post=None):
    """Simulate deck (a path under the project root) in folder; then run its post script there, if
    any. Returns the figures printed by the deck and its post script."""
    header = header or os.environ["SIGNOFF_HEADER"]
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write(assemble(deck, header, netlist))
    # stdout alone, line-buffered, holds the deck's 'name = number' lines; ngspice's notes and the
    # models' warnings on stderr go to their own file, so that none lands inside a figure's line
    log, err = os.path.join(folder, "run.log"), os.path.join(folder, "run.err")
    with open(log, "w") as f, open(err, "w") as g:
        r = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, stdout=f, stderr=g)
    text = open(log).read()
    bad = [ln for ln in (text + open(err).read()).splitlines()
           if re.search(r"\berror\b|simulation\(s\) aborted|timestep too small|singular matrix", ln, re.I)]
    if r.returncode != 0 or bad:
        raise SimulationError(f"{deck}: ngspice failed (exit {r.returncode}): {bad[:3]}; see {log} and {err}")
    figs = figures(text)
    if post:
        env = dict(os.environ, SIGNOFF_DIR=folder)
        p = subprocess.run(["python3", os.path.join(ROOT, post)], cwd=ROOT, env=env,
                           capture_output=True, text=True)
        with open(os.path.join(folder, "post.log"), "w") as f:
            f.write(p.stdout + p.stderr)
        if p.returncode != 0:
            raise MeasurementError(f"{post} failed in {folder}: {p.stdout.strip()[-300:]} {p.stderr.strip()[-300:]}")
        figs.update(figures(p.stdout))
    return figs
