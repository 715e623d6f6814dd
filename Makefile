PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_1p20V_27C

.PHONY: all deps loop tables pytest signoff test clean

all: loop

# LOOP AT TYPICAL
loop: deps
	signoff sim signoff/hoiru.toml loop --corner $(CORNER) --at temp=27

# PYTHON PACKAGES
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# DEVICE TABLES
tables: deps
	$(PYTHON) scripts/sweep_tables.py

# CHECKS
pytest: deps
	$(PYTHON) -m pytest -q

signoff: deps
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

test: tables pytest signoff

clean:
	rm -rf build
