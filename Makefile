PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_1p20V_27C
JOBS ?= $(shell nproc)

.PHONY: all deps layout loop tables pytest signoff test crossings datasheet model-defaults clean

all: loop

# LOOP AT TYPICAL
# Prints the code and the temperature read with the gain trimmed at 27 C in the same run, at 0,
# 27, 55 and 85 C, with every other figure of the loop bench.
loop: layout
	signoff sim signoff/hoiru.toml loop --corner $(CORNER)

# PYTHON PACKAGES
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# LAYOUT
# The PNG is small and committed; the GDS stays under build/.
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: deps
	$(PYTHON) layout/ptat_core.py
	klayout -zz -r layout/render.py -rd gds=build/gds/ptat_core.gds -rd png=doc/ptat_core_layout.png

# ANTENNA
# signoff does not check antennas, so the kit's deck runs on every drawn cell.
.PHONY: antenna
antenna: layout
	$(PYTHON) layout/antenna.py build/gds/ptat_core.gds

# DEVICE TABLES
tables: deps
	$(PYTHON) scripts/sweep_tables.py

# CHECKS
pytest: deps
	$(PYTHON) -m pytest -q

# Every configuration runs, and the target fails at the end if any of them failed.
signoff: layout
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config -j $(JOBS) || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

test: tables pytest antenna signoff

# CROSSINGS
# Outside CI and make test. The document is written even when rows are missed, and the target
# then fails with the status of signoff sim.
CROSSING_BENCHES := ptat_settle integrator_ac ftoi pd nonoverlap vco
CROSSING_RUN := build/crossings

crossings: layout
	@mkdir -p build
	@{ echo "date = $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	   echo "commit = $$(git rev-parse HEAD)"; \
	   if [ -z "$$(git status --porcelain)" ]; then echo "tree = clean"; else echo "tree = modified"; fi; \
	} > build/crossings.stamp
	@{ signoff sim benches/crossings.toml $(CROSSING_BENCHES) --out $(CROSSING_RUN) -j $(JOBS); \
	   echo "status = $$?" > build/crossings.status; } 2>&1 | tee build/crossings.log
	@cat build/crossings.status >> build/crossings.stamp
	$(PYTHON) scripts/crossings_doc.py benches/crossings.toml $(CROSSING_RUN) build/crossings.stamp > doc/crossings.rst.new
	@mv doc/crossings.rst.new doc/crossings.rst
	@! grep -q "status = [^0]" build/crossings.stamp

# DATASHEET
# Outside CI. The plots and the table of doc/datasheet.rst come from a finished signoff run of
# hoiru, named in RUN_LABEL (for example "CI run of 2026-12-24 at 1234abc").
RUN ?= build/signoff/hoiru
RUN_LABEL ?= signoff run in $(RUN)

datasheet:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements-datasheet.txt
	$(PYTHON) scripts/datasheet.py $(RUN) "$(RUN_LABEL)"

# Outside CI. The model's default parameters (model/hoiru_model_defaults.svh) from the loop bench
# at typical in a finished signoff run of hoiru, named in RUN_LABEL.
model-defaults:
	$(PYTHON) scripts/model_defaults.py $(RUN) "$(RUN_LABEL)"

clean:
	rm -rf build
