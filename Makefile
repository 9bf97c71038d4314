# Ledsam: the project's jobs. Run from the project's root.
#   make sim      every bench at tt side by side, then one table of figures against their limits
#   make check    the measurement tests, then the whole sign-off (the test command of CI)
#   make tables   the gm/ID and delay tables, simulated again (tables/gen_tables.py)
#   make gds      the drawn core's GDS into build/gds/ (layout/layout.mk)
#   make crossed  each block's shortest bench at the crossed corners, outside CI (benches/crossed.toml)
#   make rtl-test the test-mode controller's self-checking bench in Icarus (benches/cmd/test_ctrl.sh)
#   make flow     the controller's OpenROAD flow into build/test_ctrl_flow/flow (flow/test_ctrl/run.sh); its
#                 slack and violations come from the command bench test_ctrl_flow (signoff sim)
#   make datasheet the specification table of docs/datasheet.md and README.md from one sign-off run's
#                 values (docs/datasheet_table.py): make datasheet RUN="the run, named" VALUES=path
#   make model    the error and noise model's bench at tt: its blocks and the model, no transistor sfdr run
#   make model-fault  the planted faults alone (signoff run --only faults), the model's own row's among them
#   make plots    the datasheet's plots (docs/plots/*.png) from the sfdr and settle benches at tt
#   make sfdr-extra  R11's SFDR at the input common mode's ends and the SFDR with mismatch, outside CI
#   make sfdr-step   the sfdr deck at half and a quarter of its step (R25), outside CI
#   make test-mode-long  the controller's test hold on the whole S/H with a long count, outside CI

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIG := signoff/ledsam.toml
BENCHES := sfdr settle noise offset ota_loop boot_loop testpath power overrange clock_order tpin_off long_hold ota_gain cmfb_loop booster_loop \
  test_ctrl test_ctrl_flow test_mode model power_up join
JOBS ?= $(shell nproc)

.PHONY: venv tables test sim signoff check pending clean crossed rtl-test flow datasheet model model-fault plots test-mode-long sfdr-extra sfdr-step

# the drawn core: make gds, make extracted, make layout-png
include layout/layout.mk

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

tables: venv
	$(PY) tables/gen_tables.py

test: venv extracted
	$(PY) -m pytest -q tests

# every bench side by side (one signoff sim, a run a core), nominal (no mismatch samples) at tt,
# then its one table of figures against their limits; every SIM_EVERY seconds a line names the runs
# still going and those finished since (benches/sim_progress.sh)
SIM_EVERY ?= 60
sim: venv extracted
	@mkdir -p build; status=0; signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/signoff/sim \
	  > build/sim.log 2>&1 & pid=$$!; bash benches/sim_progress.sh $$pid build/signoff/sim $(SIM_EVERY); \
	wait $$pid || status=$$?; grep -v '^row ' build/sim.log; \
	echo "== make sim: every bench at tt (build/signoff/sim/spec/table.md) =="; \
	cat build/signoff/sim/spec/table.md; exit $$status

signoff: venv extracted
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

# the sign-off's verdict decides; the pending list is printed whatever it is
check: test
	@status=0; signoff run signoff/bootstrap.toml || status=$$?; \
	signoff run $(CONFIG) || status=$$?; \
	echo "== signoff/pending: what is not met or not built yet =="; cat signoff/pending; exit $$status

# the crossed corners (issue 5), outside CI: each block's shortest bench at the six crossings of
# benches/crossed.toml; the table is build/signoff/crossed/spec/table.md (kept in docs/crossed-corners.md)
crossed: venv extracted
	@mkdir -p build; status=0; signoff sim benches/crossed.toml boot_loop ota_loop ota_gain cmfb_loop noise \
	  clock_order tpin_off settle -j $(JOBS) --out build/signoff/crossed > build/crossed.log 2>&1 || status=$$?; \
	grep -v '^row ' build/crossed.log; cat build/signoff/crossed/spec/table.md; exit $$status

# the test-mode controller (rtl/test_ctrl.sv): its bench prints failures and reset_unknowns
rtl-test:
	bash benches/cmd/test_ctrl.sh

# its flow: ORFS's stock flow for ihp-sg13g2 ($$FLOW_HOME), two threads, about 2.5 minutes
flow:
	bash flow/test_ctrl/run.sh build/test_ctrl_flow/flow

# the datasheet's table and README's, one table from one run (plain Python 3.11, no venv); RUN names
# the run in the table, e.g. RUN="bash .ci/run on a clean clone of <commit>, its sign-off run"
VALUES ?= build/signoff/ledsam/spec/values.csv
datasheet:
	@test -n "$(RUN)" || { echo "make datasheet: name the run: RUN=\"...\" (VALUES=$(VALUES))"; exit 2; }
	$(PYTHON) docs/datasheet_table.py --values $(VALUES) --run "$(RUN)"

# the model bench at tt alone: its block runs and the model, with no transistor run of the sfdr deck
# (a few minutes; the model beside the transistors is the sfdr bench's: signoff sim $(CONFIG) sfdr)
model: venv extracted
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/signoff/model

# every [[fault]] of the configuration, each planted in a copy and run against its row at every corner,
# among them the model's: the OTA's vcpb mirror at w = 80u (tests/faults/ota_vcpb_mirror_w.patch) against
# model_sfdr64, the model bench at each corner. CI's sign-off runs the same faults; this is no sign-off.
model-fault: venv extracted
	signoff run $(CONFIG) --only faults

# the datasheet's plots: the sfdr bench (its transistor run and its model) and the settle bench at tt,
# then docs/plots/plots.py
plots: venv extracted
	$(PY) -m pip install --quiet --disable-pip-version-check -r docs/plots/requirements.txt
	signoff sim $(CONFIG) sfdr settle --corner tt --samples 0 -j 2 --out build/plots
	$(PY) docs/plots/plots.py build/plots/spec docs/plots

# R11's SFDR at 0.55 and 0.65 V (ss_cold, ff_hot) and the SFDR with mismatch (tt, 4 samples): eight
# sfdr runs, outside CI since the model bench's runs took their time (benches/sfdr_extra.toml)
sfdr-extra: venv extracted
	@mkdir -p build; status=0; signoff sim benches/sfdr_extra.toml sfdr -j $(JOBS) --out build/signoff/sfdr_extra \
	  > build/sfdr_extra.log 2>&1 || status=$$?; grep -v '^row ' build/sfdr_extra.log; \
	cat build/signoff/sfdr_extra/spec/table.md; exit $$status

# R25: the sfdr deck (benches/sfdr_extra.toml) at other steps, outside CI: STEPS lists corner:step
# pairs, one signoff sim each, side by side (each a run of 2-4 times an sfdr run's cost); the table of
# steps is in docs/design-notes.md. The figures: build/signoff/sfdr_step/*.log
STEPS ?= tt:25e-12 ss_hot:25e-12 ss_cold:25e-12 ff_cold:25e-12 ff_hot:25e-12 tt:12.5e-12 ss_hot:12.5e-12
sfdr-step: venv extracted
	@mkdir -p build/signoff/sfdr_step; for cs in $(STEPS); do c=$${cs%%:*}; st=$${cs##*:}; \
	  signoff sim benches/sfdr_extra.toml sfdr --corner $$c --at tstep=$$st --at vcmin=0.6 --samples 0 -j 1 \
	  --out build/signoff/sfdr_step/$${c}_$$st > build/signoff/sfdr_step/$${c}_$$st.log 2>&1 & done; \
	wait; status=0; for f in build/signoff/sfdr_step/*.log; do grep -q 'sfdr_db=' $$f || { echo "no figure in $$f"; status=1; }; done; \
	grep -h '^sfdr ' build/signoff/sfdr_step/*.log; exit $$status

# the test mode with a long count (outside CI): the test_mode bench at tt with count COUNT (the CI run
# has 16): 5 x 4 dwell clocks + COUNT + 14 clocks at about 14 CPU-seconds a clock (tt): count 200 took
# 3211 s of user time (234 clocks, hold_move 14.90 uV), so count 1000 is about 4 hours of one core.
# Its figures: the log below and build/signoff/test_mode_long/spec/table.md
COUNT ?= 1000
test-mode-long: venv extracted
	@mkdir -p build; status=0; signoff sim benches/test_mode_long.toml test_mode --corner tt --at count=$(COUNT) \
	  --samples 0 --out build/signoff/test_mode_long > build/test_mode_long.log 2>&1 || status=$$?; \
	grep -v '^row ' build/test_mode_long.log; cat build/signoff/test_mode_long/spec/table.md; exit $$status

clean:
	rm -rf build $(VENV)
