# ----------------------------------------------------------------------------
# config.mk  rhbd platform on the IHP SG13G2 kit
# ----------------------------------------------------------------------------
# This file replaces the kit's config.mk in a copy of the kit's platform
# folder. The technology LEF, layer maps, KLayout files, RC tables and fill
# rules stay the kit's. RHBD_BUILD names the rhbd build folder that holds the
# cell views.

ifeq ($(strip $(RHBD_BUILD)),)
  $(error RHBD_BUILD must name the rhbd build folder)
endif

# ----------------------------------------------------------------------------
# Technology and cells
# ----------------------------------------------------------------------------

export TECH_LEF        = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF          = $(RHBD_BUILD)/lef/rhbd_site.lef
export ADDITIONAL_LEFS = $(filter-out $(SC_LEF),$(sort $(wildcard $(RHBD_BUILD)/lef/rhbd_*.lef)))

export TYP_LIB_FILES  = $(RHBD_BUILD)/lib/rhbd_tt_1p20V_25C.lib
export SLOW_LIB_FILES = $(RHBD_BUILD)/lib/rhbd_ss_1p08V_125C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

export GDS_FILES = $(sort $(wildcard $(RHBD_BUILD)/gds/rhbd_*.gds))

# Decap cells break M1.b next to the rails, so the rows are filled with the
# plain fill cells alone.
export FILL_CELLS = rhbd_fill_x4 rhbd_fill_x2 rhbd_fill_x1

# The common-topology flip-flop is the reference of the SEU study and is only
# ever instantiated by name. The diode cell is placed by the antenna repair
# alone.
export DONT_USE_CELLS = rhbd_tap rhbd_dffdicecom_x1 rhbd_antenna $(FILL_CELLS)

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

export TIEHI_CELL_AND_PORT    = rhbd_tiehi L_HI
export TIELO_CELL_AND_PORT    = rhbd_tielo L_LO
export MIN_BUF_CELL_AND_PORTS = rhbd_buf_x2 A X

export LATCH_MAP_FILE   = $(PLATFORM_DIR)/cells_latch.v
export CLKGATE_MAP_FILE = $(PLATFORM_DIR)/cells_clkgate.v

export ABC_DRIVER_CELL = rhbd_buf_x2
export ABC_LOAD_IN_FF  = 6.0
ifeq ($(origin ABC_CLOCK_PERIOD_IN_PS), undefined)
  ifneq ($(wildcard $(SDC_FILE)),)
    export ABC_CLOCK_PERIOD_IN_PS ?= $(shell sed -nE "s/^set clk_period (.+)|.* -period (.+) .*/\1\2/p" $(SDC_FILE) | head -1 | awk '{print $$1*1000}')
  endif
endif

export MATCH_CELL_FOOTPRINT = 1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

export PLACE_SITE   = RhbdSite
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3

export PDN_TCL     ?= $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

# ----------------------------------------------------------------------------
# Placement, clock tree and routing
# ----------------------------------------------------------------------------

export PLACE_DENSITY ?= 0.65

# The clock tree takes the library's own buffers and no kit cell. Left to
# itself CTS roots the tree in rhbd_buf_x2, so the root is named here and the
# X4 drives the trunk.
export CTS_BUF_LIST = rhbd_buf_x2 rhbd_buf_x4
export CTS_ARGS     = -sink_clustering_enable -repair_clock_nets -root_buf rhbd_buf_x4 \
                      -buf_list {$(CTS_BUF_LIST)}

# Global and detailed routing repair antennas with rhbd_antenna, and
# diode.tcl stops the flow before global routing when it is not the only
# diode cell of the libraries.
export RHBD_DIODE_CELL       = rhbd_antenna
export PRE_GLOBAL_ROUTE_TCL ?= $(PLATFORM_DIR)/diode.tcl

export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL     ?= $(PLATFORM_DIR)/fastroute.tcl

# The flip-flop's Metal2 runs close to its rails, so the rail-to-strap via
# stacks over it are cleared once placement is final.
export PRE_DETAIL_ROUTE_TCL ?= $(PLATFORM_DIR)/strap_vias.tcl

# ----------------------------------------------------------------------------
# Finishing
# ----------------------------------------------------------------------------

export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export FILL_CONFIG       = $(PLATFORM_DIR)/fill.json
export RCX_RULES         = $(PLATFORM_DIR)/rcx_patterns.rules

export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER     ?= Metal1

export KLAYOUT_DRC_FILE ?= $(PLATFORM_DIR)/drc/sg13g2_minimal.lydrc
