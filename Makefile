PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_1p20V_27C

.PHONY: all loop tables pytest signoff test clean

all: loop

# LOOP AT TYPICAL
loop:
	signoff sim signoff/hoiru.toml loop --corner $(CORNER) --at temp=27

# DEVICE TABLES
tables:
	$(PYTHON) scripts/sweep_tables.py

# CHECKS
pytest:
	$(PYTHON) -m pytest -q

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

test: tables pytest signoff

clean:
	rm -rf build
