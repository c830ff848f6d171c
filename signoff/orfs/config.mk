# kontakt_gcd: OpenROAD-flow-scripts' gcd (platform sky130hd) synthesized and built with the
# kontakt_sc cells: every inverter, the well tap, the fill cells and the tie cells are ours.
# Reference settings: $(FLOW_HOME)/designs/sky130hd/gcd/config.mk.
#
# No fixed paths and no cell names typed here: signoff/block.py reads the library's roles from the
# cell registry (cells.CELLS) and sets, for every run,
#   KONTAKT_REPO          the repository root (lib/*.lib, signoff/orfs/*)
#   KONTAKT_GDS           the folder with the built kontakt_sc.gds (build/gds)
#   KONTAKT_LEFS          the LEF of every cell of the registry
#   KONTAKT_TAP_CELL      the tap (cells.of_kind("tap"))
#   KONTAKT_FILL_CELLS    the fill and decap cells (cells.of_kind("fill", "decap"))
#   KONTAKT_TIEHI         tie-high cell and pin ("<cell> <pin>", the tie whose output FUNCTION is "1")
#   KONTAKT_TIELO         tie-low cell and pin (output FUNCTION "0")
#   KONTAKT_DONT_USE      the kit's inverters and tie cells (read from the platform's Liberty)
#   KONTAKT_TAP_DISTANCE  kontaktlint.tech.tap_distance_um
#   KONTAKT_FLOW_LIBS     the Liberty files of the spec's flow corner (block_spec.toml [flow], ours last)
#   KONTAKT_KIT_GDS       the kit's GDS in the process kit (tech.pdk_paths()["kit_gds"])
#   KONTAKT_SPARES_V      the spares module it writes (one instance of each SPARE cell, inputs tied off)
# and calls `make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=<this file> WORK_HOME=<run> NUM_CORES=<n>`.

KONTAKT_NEEDS = KONTAKT_REPO KONTAKT_GDS KONTAKT_LEFS KONTAKT_TAP_CELL KONTAKT_FILL_CELLS \
                KONTAKT_TIEHI KONTAKT_TIELO KONTAKT_DONT_USE KONTAKT_TAP_DISTANCE KONTAKT_FLOW_LIBS \
                KONTAKT_KIT_GDS KONTAKT_SPARES_V
$(foreach v,$(KONTAKT_NEEDS),$(if $(strip $($(v))),,$(error $(v) is not set: run the block through signoff/block.py)))

KONTAKT_ORFS = $(KONTAKT_REPO)/signoff/orfs

export DESIGN_NAME     = kontakt_gcd
export DESIGN_NICKNAME = kontakt_gcd
export PLATFORM        = sky130hd

# gcd from the flow's own sources, under our wrapper (constant block_id: one tie of each kind), and
# the spare cells (u_spares), kept through the floorplan's dead-logic elimination by spares.tcl
export VERILOG_FILES = $(FLOW_HOME)/designs/src/gcd/gcd.v $(KONTAKT_ORFS)/kontakt_gcd.v $(KONTAKT_SPARES_V)
export PRE_FLOORPLAN_TCL = $(KONTAKT_ORFS)/spares.tcl
export SDC_FILE      = $(KONTAKT_ORFS)/constraint.sdc

# As the reference gcd config: adders degrade gcd; repair every TNS endpoint. Utilization 41 %, not
# the reference's 40: with our spare gates the 40 % core came out 81.42 um wide, 2 x 13.57 + 2 x 27.14,
# so the power grid put a met4 stripe on the core's right edge whose met3 via pads came 0.025 um
# from two I/O pins (met3 spacing the router could not clear); at 41 % the core is 80.5 um wide.
export ADDER_MAP_FILE :=
export CORE_UTILIZATION = 41
# The flow's timing repair overfixes setup by 0.1 ns: it estimates wires before routing, and the
# sign-off timing of the routed block (OpenRCX, every corner of the spec) came out 7 ps short at ss
# on a path through our AOI, which has one drive and cannot be upsized. The spec is not changed.
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
# The reference's OPENROAD_HIERARCHICAL = 1 and SWAP_ARITH_OPERATORS = 1 (which needs it) are left out:
# the sign-off (pwr.v, LVS, timing) reads a flat netlist.

# Our views of the cells
export ADDITIONAL_LEFS = $(KONTAKT_LEFS)
# The flow corner's Liberty files (block_spec.toml [flow]): the kit's and ours, in place of the
# platform's tt list; ours is also ADDITIONAL_LIBS (synthesis black-boxes its cells by that list).
override export LIB_FILES = $(KONTAKT_FLOW_LIBS)
export ADDITIONAL_LIBS = $(lastword $(KONTAKT_FLOW_LIBS))
export ADDITIONAL_GDS  = $(KONTAKT_GDS)/kontakt_sc.gds
# The kit's layouts from the process kit under PDK_ROOT (KONTAKT_KIT_GDS, tech.pdk_paths()), not the
# platform's copy: that copy differs from the kit in six cells, and its clkdlybuf4s15_1 fails Magic's
# licon.8a, which the flow's hold repair at ss places.
override export GDS_FILES = $(KONTAKT_KIT_GDS) $(ADDITIONAL_GDS)

# Every inverter, NAND2 and NOR2 is ours: the kit's cells of our logic cells' functions (inv_*,
# clkinv_*, clkinvlp_*, bufinv_*, nand2_*, nor2_*) and its tie cell conb_1 are dont_use in synthesis
# (abc, hilomap), repair and CTS. CTS builds the clock tree of
# clock buffers (clkbuf_*), which stay usable. The platform appends its own list (+=).
export DONT_USE_CELLS = $(KONTAKT_DONT_USE)

# The platform config is read after this file and sets these with `=`, hence `override`.
override export TAP_CELL_NAME       = $(KONTAKT_TAP_CELL)
override export TIEHI_CELL_AND_PORT = $(KONTAKT_TIEHI)
override export TIELO_CELL_AND_PORT = $(KONTAKT_TIELO)
export TAPCELL_TCL = $(KONTAKT_ORFS)/tapcell.tcl
export FILL_CELLS  = $(KONTAKT_FILL_CELLS)

# Fixed seed for the detailed router (placement is deterministic).
export OR_SEED = 1
