# STAVE: `make` builds and signs off; `make check` runs the tests first.
PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/stave.toml

.PHONY: all check test gds lef signoff clean

all: signoff

check: test signoff

$(VENV)/ready: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

gds: $(VENV)/ready
	$(PYTHON) -m stave.build --out build/gds

lef: gds
	$(PYTHON) -m stave.lef --gds build/gds --out build/lef/stave.lef

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: gds lef
	signoff run $(CONFIG)

clean:
	rm -rf build
