# STAVE: `make` builds and signs off; `make check` runs the tests first.
PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/stave.toml

# Runs a recipe and prints its wall time.
timed = @begin=$$(date +%s); $(2); echo "=== $(1): $$(( $$(date +%s) - begin )) s"

.PHONY: all check test gds lef signoff clean

all: signoff

check: test signoff

$(VENV)/ready: requirements.txt
	$(call timed,venv,$(PYTHON_BASE) -m venv $(VENV) && $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt)
	touch $@

gds: $(VENV)/ready
	$(call timed,gds,$(PYTHON) -m stave.build --out build/gds)

lef: gds
	$(call timed,lef,$(PYTHON) -m stave.lef --gds build/gds --out build/lef/stave.lef)

test: gds
	$(call timed,pytest,$(PYTHON) -m pytest -q tests)

signoff: gds lef
	$(call timed,signoff,signoff run $(CONFIG))

clean:
	rm -rf build
