export PLATFORM = ihp-sg13g2
export DESIGN_NAME = stave_central
export DESIGN_NICKNAME = stave_central

BLOCK_DIR := $(STAVE_ROOT)/block/central
STAVE_CELLS := inv_1 inv_2 nand2_1 nand2_2 aoi21_1 maj3_1 dff_1

export VERILOG_FILES = $(BLOCK_DIR)/stave_central.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# STAVE_ROOT and BLOCK_VARIANT come from the project's Makefile. The kit
# variant routes the same netlist with kit_map.v in place of the STAVE cells.
ifeq ($(BLOCK_VARIANT),stave)
  # The kit's cell LEF, read first by the platform, defines CoreSite.
  export ADDITIONAL_LEFS = $(STAVE_ROOT)/lef/stave.lef
  # The ihp-sg13g2 platform builds LIB_FILES from ADDITIONAL_TYP_LIBS (and
  # its slow and fast lists); ADDITIONAL_LIBS alone reaches only the slang
  # front end's black boxes.
  export ADDITIONAL_LIBS = $(STAVE_ROOT)/lib/stave_typ_1p20V_25C.lib
  export ADDITIONAL_TYP_LIBS = $(STAVE_ROOT)/lib/stave_typ_1p20V_25C.lib
  export ADDITIONAL_SLOW_LIBS = $(STAVE_ROOT)/lib/stave_slow_1p08V_125C.lib
  export ADDITIONAL_GDS = $(foreach c,$(STAVE_CELLS),$(STAVE_ROOT)/build/gds/stave_$(c).gds)
else ifeq ($(BLOCK_VARIANT),kit)
  export VERILOG_FILES += $(BLOCK_DIR)/kit_map.v
else
  $(error BLOCK_VARIANT must be stave or kit, not '$(BLOCK_VARIANT)')
endif

# Only clock buffers, ties and fill may come from the kit
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl
KIT_CELLS := $(shell grep -o '^ *cell *. *"\{0,1\}sg13g2_[a-z0-9_]*' \
  $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib | grep -o 'sg13g2_[a-z0-9_]*')
ifeq ($(KIT_CELLS),)
  $(error no kit cells read from the platform's typical Liberty)
endif
export DONT_USE_CELLS += $(filter-out sg13g2_buf_% sg13g2_tiehi sg13g2_tielo sg13g2_fill_% sg13g2_decap_%,$(KIT_CELLS))
export DONT_BUFFER_PORTS = 1
# kit_map.v wraps each register, so flattening leaves the output ports
# assigned from the registers' Q nets, and insbuf would put a buffer on each.
export SYNTH_INSBUF = 0
export SKIP_GATE_CLONING = 1
export SKIP_PIN_SWAP = 1

# The platform's TopMetal1 straps need more than 53.6 um of core width
# (PDN-0185 at 50 um), so the core is 60 um wide.
export DIE_AREA = 0 0 100 100.48
export CORE_AREA = 20 20 80 80.48
export PLACE_DENSITY = 0.6

export OR_SEED = 7
