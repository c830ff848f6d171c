# kontakt_ring: an OpenROAD-flow-scripts block (platform sky130hd) built with the kontakt_sc cells.
#
# No fixed paths: signoff/block.py sets, for every run,
#   KONTAKT_REPO          the repository root (cells/*/kontakt_sc__*.lef, lib/*.lib, signoff/orfs/*)
#   KONTAKT_GDS           the folder with the built kontakt_sc.gds (build/gds)
#   KONTAKT_TAP_DISTANCE  kontaktlint.tech.tap_distance_um
# and calls `make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=<this file> WORK_HOME=<run> NUM_CORES=<nproc>`.

ifeq ($(strip $(KONTAKT_REPO)),)
$(error KONTAKT_REPO is not set: run the block through signoff/block.py)
endif
ifeq ($(strip $(KONTAKT_GDS)),)
$(error KONTAKT_GDS is not set: run the block through signoff/block.py)
endif
ifeq ($(strip $(KONTAKT_TAP_DISTANCE)),)
$(error KONTAKT_TAP_DISTANCE is not set: run the block through signoff/block.py)
endif

KONTAKT_ORFS = $(KONTAKT_REPO)/signoff/orfs

export DESIGN_NAME     = kontakt_ring
export DESIGN_NICKNAME = kontakt_ring
export PLATFORM        = sky130hd

# Structural netlist: yosys is skipped, so every kontakt_sc__inv_2 written there reaches the floorplan
# (pre_floorplan.tcl marks them dont_touch so that no later step removes or swaps them).
export SYNTH_NETLIST_FILES = $(KONTAKT_ORFS)/ring.v
export SDC_FILE            = $(KONTAKT_ORFS)/constraint.sdc
export PRE_FLOORPLAN_TCL   = $(KONTAKT_ORFS)/pre_floorplan.tcl

# Our views of the cells
export ADDITIONAL_LEFS = $(KONTAKT_REPO)/cells/inv/kontakt_sc__inv_2.lef \
                         $(KONTAKT_REPO)/cells/tap/kontakt_sc__tap_1.lef
export ADDITIONAL_LIBS = $(KONTAKT_REPO)/lib/kontakt_sc__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(KONTAKT_GDS)/kontakt_sc.gds

# Well taps: kontakt_sc__tap_1 is the only tap cell. The platform config is read after this file and
# sets TAP_CELL_NAME with `=`, hence `override`.
# Distance: the kit latch-up rule Magic LU.2/LU.3 (diffusion within 15 um of a well tap) allows taps
# up to 2 x 15 um apart in a row; kontaktlint.tech.tap_distance_um (14 um, as the kit's own flow) is
# passed in as KONTAKT_TAP_DISTANCE and used by tapcell.tcl.
override export TAP_CELL_NAME = kontakt_sc__tap_1
export TAPCELL_TCL = $(KONTAKT_ORFS)/tapcell.tcl

# Floorplan: a fixed die, big enough for one met4/met5 strap pair of the platform PDN.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 7.36 8.16 62.56 62.56
export PLACE_DENSITY = 0.45

# Fixed seed for the detailed router (placement is deterministic).
export OR_SEED = 1
