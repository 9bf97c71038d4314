"""model bench (a command bench): Ledsam's error and noise model at one corner, from its blocks alone.

Runs the model's block simulations through $SIGNOFF_HEADER and $SIGNOFF_NETLIST and builds the model
(benches/cmd/model_blocks.py; the equations in ledsam/model.py), with no transistor run of the sfdr
deck: a few minutes a corner, so that the model's row model_sfdr64 and its planted fault run in CI.
The sfdr bench (benches/cmd/sfdr.py) builds the same model beside the transistors' sfdr run.
Prints sfdr64_db (the model, 64 points, no noise: the sfdr deck's record), sfdr4096_db (4096 points,
1983 cycles, with its seeded noise), hd2_db, hd3_db, the model's noise and offset beside the block
benches' figures, its parameters, and its self-check (R24): the static miss at +-0.45 V, the model's
(model_miss_hi_uv, model_miss_lo_uv) against the hold block's (miss_hi_uv, miss_lo_uv), their gap in %
and model_ok (1 when within 20 %). Exits non-zero when a simulation fails. When a block's own check
fails (no model at this corner) or the self-check does (a model that does not hold this circuit),
prints the failing figures of its rows with the reason.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from ledsam import MeasurementError  # noqa: E402
from ledsam.post import emit  # noqa: E402
from ledsam.spicerun import SimulationError  # noqa: E402
from model_blocks import build  # noqa: E402

FAILING = {"sfdr64_db": 0.0, "sfdr4096_db": 0.0, "model_ok": 0.0}


def main():
    d = os.environ.get("SIGNOFF_DIR", os.path.abspath("build/model"))
    try:
        figs, reason = build(d)
    except (SimulationError, OSError) as e:
        emit(FAILING)
        print(f"model: a simulation failed: {e}")
        sys.exit(1)
    except (MeasurementError, KeyError, ValueError) as e:
        emit(FAILING)
        print(f"model: no model at this corner: {e}")
        return
    if reason:
        figs.update(FAILING)
        print(f"model: the self-check failed: {reason}")
    emit(figs)


if __name__ == "__main__":
    main()
