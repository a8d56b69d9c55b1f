# STAVE: `make` builds and signs off; `make check` runs the tests first.
PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/stave.toml
VARIANTS := signoff/variants.toml
DRAWN := drc,abutment,lvs,pex,lef,original

# Runs a recipe, prints its wall time and exits with the recipe's status.
timed = @begin=$$(date +%s); status=0; $(2) || status=$$?; echo "=== $(1): $$(( $$(date +%s) - begin )) s"; exit $$status

.PHONY: all check test gds lef signoff variants clean

all: signoff

check: test variants signoff

$(VENV)/ready: requirements.txt
	rm -f $@
	$(call timed,venv,$(PYTHON_BASE) -m venv $(VENV) && $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt)
	touch $@

gds: $(VENV)/ready
	rm -rf build/gds
	$(call timed,gds,$(PYTHON) -m stave.build --out build/gds)

lef: gds
	rm -f build/lef/stave.lef
	$(call timed,lef,$(PYTHON) -m stave.lef --gds build/gds --out build/lef/stave.lef)

test: gds
	$(call timed,pytest,$(PYTHON) -m pytest -q tests)

signoff: gds lef
	$(call timed,signoff,signoff run $(CONFIG))

# The variants have no Liberty and no block, so only the drawn checks are theirs.
variants: $(VENV)/ready
	rm -rf build/variants
	$(call timed,variants,$(PYTHON) -m stave.variants --out build/variants && signoff run $(VARIANTS) --only $(DRAWN))

clean:
	rm -rf build
