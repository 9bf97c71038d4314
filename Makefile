# Ledsam: the project's jobs. Run from the project's root.
#   make sim      every bench at tt side by side, then one table of figures against their limits
#   make check    the measurement tests, then the whole sign-off (the test command of CI)
#   make tables   the gm/ID and delay tables, simulated again (tables/gen_tables.py)
#   make gds      the drawn core's GDS into build/gds/ (layout/layout.mk)
#   make crossed  each block's shortest bench at the crossed corners, outside CI (benches/crossed.toml)

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIG := signoff/ledsam.toml
BENCHES := sfdr settle noise offset ota_loop boot_loop testpath power overrange
JOBS ?= $(shell nproc)

.PHONY: venv tables test sim signoff check pending clean crossed

# the drawn core: make gds, make extracted, make layout-png
include layout/layout.mk

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

tables: venv
	$(PY) tables/gen_tables.py

test: venv
	$(PY) -m pytest -q tests

# one signoff sim a bench, side by side; nominal (no mismatch samples) at tt
sim: venv extracted
	@mkdir -p build/sim
	@$(MAKE) --no-print-directory -k -j$(JOBS) $(BENCHES:%=build/sim/%.log) || true
	@$(PY) benches/sim_table.py $(BENCHES)

build/sim/%.log: FORCE
	@signoff sim $(CONFIG) $* --corner tt --samples 0 > $@ 2>&1; status=$$?; tail -n 3 $@; exit $$status

FORCE:

signoff: venv extracted
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

# the sign-off's verdict decides; the pending list is printed whatever it is
check: test extracted
	@status=0; signoff run signoff/bootstrap.toml || status=$$?; \
	signoff run $(CONFIG) || status=$$?; \
	echo "== signoff/pending: what is not met or not built yet =="; cat signoff/pending; exit $$status

clean:
	rm -rf build $(VENV)
