#!/usr/bin/env python3
"""datasheet_table: a generator. It writes Ledsam's specification table from one sign-off run.

It reads the run's spec/values.csv (columns row, where, value, unit, netlist; `where` is a corner,
a corner with a parameter such as "ss_cold vcmin=0.55", a mismatch sample such as "tt sample 3",
or a statistic's two ends such as "tt, 3sigma of 30 samples") and the rows of the sign-off
configuration (signoff/ledsam.toml and the locked signoff/ledsam.limits.toml it includes), and
writes two tables, the specification's rows and the project's own rows, each row with its limit,
min, typ (the tt value), max, worst corner, status and the netlists its figure comes from.

It rewrites the text between the lines <!-- spec-table begin --> and <!-- spec-table end --> in
docs/datasheet.md and in README.md, so the two agree by construction. Nothing else in them is
touched; do not edit between the markers by hand.

    python3 docs/datasheet_table.py --values build/signoff/ledsam/spec/values.csv \
        --run "bash .ci/run on a clean clone of <commit>, its sign-off run"

A row with no value prints "not run"; a row measured at fewer corners or samples than it asks
for says which are missing. A statistic row ("3sigma") prints mean - 3 sigma and mean + 3 sigma
as its min and max (sigma with n - 1, as the sign-off tool takes it).
"""
import argparse
import csv
import math
import re
import statistics
import sys
import textwrap
import tomllib
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "<!-- spec-table begin -->"
END = "<!-- spec-table end -->"

# the netlists each bench simulates (its deck's header says what it places)
WHOLE = "whole S/H, bootstrap core extracted (C only), other blocks schematic"
SOURCE = {
    "model": "model",
    "test_ctrl": "logic", "test_ctrl_flow": "logic",
    "ota_gain": "OTA alone, schematic",
    # one bootstrap with its 2 pF capacitor and the bias generator (benches/boot_loop.sp)
    "boot_loop": "one bootstrap, its core extracted (C only), bias generator schematic",
}
for _bench in ("sfdr", "settle", "noise", "offset", "ota_loop", "testpath", "power", "overrange",
               "clock_order", "tpin_off", "long_hold", "test_mode", "power_up", "join",
               # the OTA built from its parts inside the whole S/H's hold configuration
               "cmfb_loop", "booster_loop"):
    SOURCE[_bench] = WHOLE

COUNTS = {"failures", "outputs", "violations"}   # units whose figures are whole numbers
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
STAT = re.compile(r"^(\S+), (\w+) of (\d+) samples$")


def load_rows(config):
    """The [[spec]] rows of the configuration and of the files it includes, locked ones first;
    each row gets 'locked' (True for those of an included file) and the corners it runs at."""
    config = Path(config)
    top = tomllib.loads(config.read_text())
    included = []
    for inc in ([top["include"]] if isinstance(top.get("include"), str) else top.get("include", [])):
        included.append(tomllib.loads((ROOT / inc).read_text()))
    corners = [c["name"] for d in included + [top] for c in d.get("corner", [])]
    benches = {b["name"] for d in included + [top] for b in d.get("bench", [])}
    rows = []
    for doc, locked in [(d, True) for d in included] + [(top, False)]:
        for spec in doc.get("spec", []):
            row = dict(spec, locked=locked)
            row["corners"] = spec.get("corners", corners)
            row["has_bench"] = row["figure"].split(".")[0] in benches
            rows.append(row)
    return rows, corners


def read_values(path):
    """{row: [(where, value, unit)]} in file order."""
    out = {}
    with open(path, newline="") as f:
        for r in csv.DictReader(f):
            out.setdefault(r["row"], []).append((r["where"], float(r["value"]), r["unit"]))
    return out


def read_pending(path):
    keys = set()
    if Path(path).exists():
        for line in Path(path).read_text().splitlines():
            if line.strip() and not line.startswith("#"):
                keys.add(line.split()[0])
    return keys


def fmt(v, unit=""):
    """Two decimals from 1 up, three significant digits below; halves round up, as on paper."""
    if unit in COUNTS and float(v).is_integer():
        return str(int(v))
    if v == 0:
        return "0"
    d = Decimal(repr(float(v)))
    q = Decimal("0.01") if abs(v) >= 1 else Decimal(1).scaleb(d.adjusted() - 2)
    return str(d.quantize(q, rounding=ROUND_HALF_UP))


def lim(v):
    return f"{v:g}"


def limit_text(row):
    lo, hi, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if lo is not None and hi is not None:
        if lo == -hi:
            return f"within +-{lim(hi)} {unit}"
        return f"{lim(lo)} to {lim(hi)} {unit}"
    if hi is not None:
        return f"{lim(hi)} {unit}" if hi == 0 else f"<= {lim(hi)} {unit}"
    return f">= {lim(lo)} {unit}"


# figures of the sfdr command bench that come from the model beside its transistor run (R31)
FIGURE_SOURCE = {"sfdr.model_sfdr4096_db": "model",
                 "sfdr.sfdr_gap_db": "model against the whole S/H at the same corner"}


def source_of(row):
    if row["figure"] in FIGURE_SOURCE:
        return FIGURE_SOURCE[row["figure"]]
    bench = row["figure"].split(".")[0]
    if bench not in SOURCE:
        raise SystemExit(f"datasheet_table: no source known for bench {bench} (row {row['name']})")
    return SOURCE[bench]


def expected(row):
    """How many values the row asks for."""
    n = len(row["corners"]) * max(1, row.get("samples", 0) if not row.get("statistic") else 1)
    for vals in row.get("at", {}).values():
        n *= len(vals) if isinstance(vals, list) else 1
    return n


def summarise(row, values, pending, project="ledsam"):
    """One table line's cells: [row, limit, min, typ, max, worst, status, source]."""
    unit = row.get("unit", "")
    lo, hi = row.get("min"), row.get("max")
    about = row.get("about", row["name"])
    head = [about, limit_text(row)]
    tail = [source_of(row)]
    stretch = " (stretch)" if row.get("stretch") else ""
    if not values:
        note = "not run"
        if not row.get("has_bench", True):
            note += "; no bench yet"
        if f"{project}:spec:{row['name']}" in pending:
            note += "; on the pending list"
        return head + ["not run"] * 4 + [note + stretch] + tail

    extra = ""
    if row.get("statistic") == "3sigma":
        stat = [(w, v) for w, v, _ in values if STAT.match(w)]
        samples = [v for w, v, _ in values if SAMPLE.match(w)]
        if stat:                      # the sign-off tool's form: the two ends, mean -+ 3 sigma
            where = stat[0][0]
            a, b = min(v for _, v in stat), max(v for _, v in stat)
            n = int(STAT.match(where).group(3))
        else:                         # one value a sample: take the statistic here
            n = len(samples)
            m = statistics.fmean(samples)
            s = statistics.stdev(samples) if n > 1 else math.inf
            a, b = m - 3 * s, m + 3 * s
            where = f"{values[0][0].split()[0]}, 3sigma of {n} samples"
        extra = f"mean {fmt((a + b) / 2)}, sigma {fmt((b - a) / 6)}, {n} samples"
        vmin, vmax, typ, worst = a, b, None, where
        short = n < row.get("samples", n)
        if short:
            extra += f"; {n} of {row['samples']} samples"
        ok = (lo is None or a >= lo) and (hi is None or b <= hi)
    else:
        vs = [v for _, v, _ in values]
        vmin, vmax = min(vs), max(vs)
        tt = [v for w, v, _ in values if w == "tt"]
        typ = tt[0] if tt else None
        if lo is not None and hi is None:
            worst = min(values, key=lambda x: x[1])[0]
        elif hi is not None and lo is None:
            worst = max(values, key=lambda x: x[1])[0]
        else:                         # two-sided: the least room to either limit
            worst = min(values, key=lambda x: min(x[1] - lo, hi - x[1]))[0]
        ok = all((lo is None or v >= lo) and (hi is None or v <= hi) for v in vs)
        seen = {w.split()[0].rstrip(",") for w, _, _ in values}
        missing = [c for c in row["corners"] if c not in seen]
        short = bool(missing) or len(values) < expected(row)
        if missing:
            extra = "not run at " + ", ".join(missing)
        elif short:
            extra = f"{len(values)} of {expected(row)} values"
    if not ok:
        status = "not met"
    elif short:
        status = "met where run"
    else:
        status = "met"
    status += stretch
    if extra:
        status += f" ({extra})"
    cells = [fmt(vmin, unit), fmt(typ, unit) if typ is not None else "-", fmt(vmax, unit),
             worst.replace(" ", ", ", 1) if " " in worst and "," not in worst else worst]
    return head + cells + [status] + tail


def table(rows, values, pending):
    lines = ["| row | limit | min | typ (tt) | max | worst corner | status | source |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        cells = summarise(row, values.get(row["name"], []), pending)
        lines.append("| " + " | ".join(c.replace("|", "/") for c in cells) + " |")
    return lines


def render(rows, values, pending, run):
    locked = [r for r in rows if r["locked"]]
    own = [r for r in rows if not r["locked"]]
    known = {r["name"] for r in rows}
    stray = sorted(set(values) - known)
    head = (f"Generated by docs/datasheet_table.py from {run}. Figures in each row's unit (the "
            "limit's); min, typ and max over the corners (tt, ss_hot, ss_cold, ff_cold, ff_hot unless "
            "the row names fewer), parameter values and mismatch samples the row asks for; the worst "
            "corner is the one nearest the limit.")
    out = [BEGIN, textwrap.fill(head, 100, break_on_hyphens=False, break_long_words=False),
           "",
           "The specification's rows:",
           ""] + table(locked, values, pending) + [
           "",
           "The project's own rows (R numbers: the design reviews' findings):",
           ""] + table(own, values, pending)
    if stray:
        out += ["", "Rows in the run that the configuration does not list: " + ", ".join(stray)]
    out.append(END)
    return "\n".join(out)


def splice(path, block):
    text = Path(path).read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise SystemExit(f"datasheet_table: {path} needs one '{BEGIN}' line and one '{END}' line after it")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    Path(path).write_text(head + block + tail)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--values", required=True, help="a sign-off run's spec/values.csv")
    ap.add_argument("--run", required=True, help="the run it came from, as the table will name it")
    ap.add_argument("--config", default=str(ROOT / "signoff/ledsam.toml"))
    ap.add_argument("--pending", default=str(ROOT / "signoff/pending"))
    ap.add_argument("--out", nargs="*", default=[str(ROOT / "docs/datasheet.md"), str(ROOT / "README.md")],
                    help="files whose marked block is rewritten")
    ap.add_argument("--print", action="store_true", help="print the block instead of writing it")
    a = ap.parse_args(argv)
    rows, _ = load_rows(a.config)
    block = render(rows, read_values(a.values), read_pending(a.pending), a.run)
    if a.print:
        print(block)
        return 0
    for path in a.out:
        splice(path, block)
    return 0


if __name__ == "__main__":
    sys.exit(main())
