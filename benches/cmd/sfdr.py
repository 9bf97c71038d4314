"""sfdr bench (a command bench, R31): the transistors' SFDR and the error and noise model's, one corner.

Runs the sfdr deck (benches/sfdr.sp, a plain deck, with its post benches/post/sfdr.py) once on the
transistors through $SIGNOFF_HEADER and $SIGNOFF_NETLIST; the corner's parameters and a row's
at = {...} values (vcmin, tstep) reach it, since ledsam/spicerun.py sets the header's .param lines
after the deck's own. Then the model's blocks and the model at the same corner, built by the same code
as the model bench's (benches/cmd/model_blocks.py). One transistor run a corner serves the SFDR rows
and the model's agreement.
Prints the transistors' sfdr_db, hd2_db, hd3_db, fund_dbfs, first_sample and spur_bin; the model's
model_sfdr_db (64 points, the deck's record, no noise), model_sfdr4096_db (4096 points with its
seeded noise), model_hd2_db, model_hd3_db and its self-check (model_ok, the static misses); and
sfdr_gap_db = |model_sfdr_db - sfdr_db|. Exits non-zero when a simulation fails. When the transistors'
measurement refuses (the post's own checks) or the model can't be built or fails its self-check,
prints the failing figures of their rows with the reason.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from ledsam import MeasurementError  # noqa: E402
from ledsam.model import gap_db  # noqa: E402
from ledsam.post import emit  # noqa: E402
from ledsam.spicerun import SimulationError, run_deck  # noqa: E402
from model_blocks import build  # noqa: E402

FAIL_TR = {"sfdr_db": 0.0}
FAIL_MODEL = {"model_sfdr_db": 0.0, "model_sfdr4096_db": 0.0, "model_ok": 0.0}
FAIL_GAP = {"sfdr_gap_db": 1e3}
TRANSISTOR = ("sfdr_db", "hd2_db", "hd3_db", "fund_dbfs", "first_sample", "spur_bin")


def main():
    d = os.environ.get("SIGNOFF_DIR", os.path.abspath("build/sfdr"))
    out, why = {}, []
    try:
        tr = run_deck("benches/sfdr.sp", os.path.join(d, "sfdr"), post="benches/post/sfdr.py")
        missing = [k for k in TRANSISTOR if k not in tr]
        if missing:
            raise MeasurementError(f"the sfdr post printed no {', '.join(missing)}")
        out.update({k: tr[k] for k in TRANSISTOR})
    except (MeasurementError, KeyError, ValueError) as e:
        out.update(FAIL_TR)
        why.append(f"the transistors' measurement refused: {e}")
    try:
        figs, reason = build(d)
        out.update({"model_sfdr_db": figs["sfdr64_db"], "model_sfdr4096_db": figs["sfdr4096_db"],
                    "model_hd2_db": figs["hd2_db"], "model_hd3_db": figs["hd3_db"]})
        out.update({k: figs[k] for k in ("model_ok", "miss_hi_uv", "miss_lo_uv", "model_miss_hi_uv",
                                          "model_miss_lo_uv", "miss_gap_hi_pct", "miss_gap_lo_pct")})
        if reason:
            out.update(FAIL_MODEL)
            why.append(f"the model's self-check failed: {reason}")
    except (MeasurementError, KeyError, ValueError) as e:
        out.update(FAIL_MODEL)
        why.append(f"no model at this corner: {e}")
    if why:
        out.update(FAIL_GAP)
    else:
        out["sfdr_gap_db"] = gap_db(out["model_sfdr_db"], out["sfdr_db"])
    emit(out)
    for w in why:
        print(f"sfdr: {w}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError) as e:
        emit(FAIL_TR | FAIL_MODEL | FAIL_GAP)
        print(f"sfdr: a simulation failed: {e}")
        sys.exit(1)
