# STAVE: `make` builds and signs off; `make check` runs the tests first.
PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/stave.toml
VARIANTS := signoff/variants.toml
DRAWN := drc,abutment,lvs,pex,lef,original
JOBS ?= $(shell nproc)

# Runs a recipe, prints its wall time and exits with the recipe's status.
timed = @begin=$$(date +%s); status=0; $(2) || status=$$?; echo "=== $(1): $$(( $$(date +%s) - begin )) s"; exit $$status

.PHONY: all check tools test gds lef extract char lib report block block-kit route_compare signoff studies sizing variants clean

all: signoff

check: test variants signoff studies route_compare

$(VENV)/ready: requirements.txt
	rm -f $@
	$(call timed,venv,$(PYTHON_BASE) -m venv $(VENV) && $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt)
	touch $@

# Environment and tools, before any step
# The klayout module is looked for in the venv, so the check follows the install.
tools: $(VENV)/ready
	@$(PYTHON) scripts/tools.py

gds: tools
	rm -rf build/gds
	$(call timed,gds,$(PYTHON) -m stave.build --out build/gds)

lef: tools gds
	rm -f build/lef/stave.lef
	$(call timed,lef,$(PYTHON) -m stave.lef --gds build/gds --out build/lef/stave.lef)

test: tools gds
	$(call timed,pytest,$(PYTHON) -m pytest -q tests)

# Characterisation runs on the netlists that signoff extracts, ours and the kit's counterparts alike.
# The list runs yosys for the kit cells of the mapped counterparts, so it is written first and its failure stops make.
extract: tools gds
	rm -rf build/extracted build/extract.list
	mkdir -p build
	$(PYTHON) -m stave.char --list > build/extract.list
	$(call timed,extract,signoff extract $(CONFIG) -j $(JOBS) --out build/extract --to build/extracted $$(cat build/extract.list))

char: tools extract lef
	$(call timed,char,$(PYTHON) -m stave.char --netlists build/extracted --out build/char --jobs $(JOBS))

# The Liberty writer reads build/char alone, so it can run without a new characterisation.
lib: tools
	rm -rf build/lib
	$(call timed,lib,$(PYTHON) -m stave.char.liberty --char build/char --out build/lib)

report: tools
	rm -rf build/crosscheck
	$(call timed,crosscheck,$(PYTHON) -m stave.char.crosscheck --char build/char --netlists build/extracted --out build/crosscheck --jobs $(JOBS))
	$(call timed,kickback,rm -rf build/kickback && $(PYTHON) -m stave.char.kickback --netlists build/extracted --out build/kickback --jobs $(JOBS))
	$(call timed,setup_hold,rm -rf build/setup_hold && $(PYTHON) -m stave.char.setup_hold --netlists build/extracted --liberty build/lib --out build/setup_hold --report reports/setup_hold.md --jobs $(JOBS))
	$(call timed,report,$(PYTHON) -m stave.char.report --char build/char --crosscheck build/crosscheck/rows.json --out reports/kit_compare.md)

# The central block through OpenROAD-flow-scripts, each variant in its own run folder.
# The STAVE variant's odb and GDS are the [routed] entry of signoff/stave.toml.
ORFS = MAKEFLAGS= make --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/central/config.mk \
	STAVE_ROOT=$(CURDIR) NUM_CORES=$(JOBS)
block: tools gds
	rm -rf build/block/stave build/block/stave.log && mkdir -p build/block
	$(call timed,block,$(ORFS) BLOCK_VARIANT=stave WORK_HOME=$(CURDIR)/build/block/stave > build/block/stave.log 2>&1 || { tail -40 build/block/stave.log; false; })
	$(call timed,block_check,$(PYTHON) -m stave.block check --run build/block/stave --out build/block/stave/check)

block-kit: tools
	rm -rf build/block/kit build/block/kit.log && mkdir -p build/block
	$(call timed,block_kit,$(ORFS) BLOCK_VARIANT=kit WORK_HOME=$(CURDIR)/build/block/kit > build/block/kit.log 2>&1 || { tail -40 build/block/kit.log; false; })

# The kit variant and the comparison; the STAVE variant is the one that signoff judged.
route_compare: tools block-kit
	rm -rf build/route_compare
	$(call timed,route_compare,$(PYTHON) -m stave.block compare --stave build/block/stave --kit build/block/kit \
		--out build/route_compare --report reports/route_compare.md --jobs $(JOBS))

signoff: tools gds lef char lib report block
	$(call timed,signoff,signoff run $(CONFIG))

# Reports on the sign-off run just made: every Monte Carlo sample, and the voter's threshold from a second deck.
studies: tools
	$(call timed,mc_report,$(PYTHON) scripts/mc_report.py)
	$(call timed,voter_threshold,$(PYTHON) scripts/voter_threshold.py)

# The widths of the Maj3 schematic against its worst delay; not part of check.
sizing: tools
	rm -rf build/sizing
	$(call timed,sizing,$(PYTHON) scripts/maj3_sizing.py --jobs $(JOBS))

# The variants have no Liberty and no block, so only the drawn checks are theirs.
variants: tools
	rm -rf build/variants
	$(call timed,variants,$(PYTHON) -m stave.variants --out build/variants && signoff run $(VARIANTS) --only $(DRAWN))

clean:
	rm -rf build
