# gannet_sar through the stock OpenROAD flow (ORFS, $FLOW_HOME) on the ihp-sg13g2 platform.
# Run from the project root by `make flow`, which passes DESIGN_CONFIG, WORK_HOME (build/flow),
# FLOW_ROOT (the project root) and NUM_CORES.
#
# About a hundred kit cells: 14 reset flops, the two sg13g2_lgcp_1 clock gates that the RTL
# instantiates by name, and their logic (the project's own synthesis gives 88 cells, 1441 um2).

export DESIGN_NAME = gannet_sar
export PLATFORM    = ihp-sg13g2

# The SystemVerilog is read by this ORFS's own slang front end (SYNTH_HDL_FRONTEND = slang, the
# read_slang built into Yosys), not by a netlist from scripts/synth/sar_synth.tcl. The kit cells
# are loaded from Liberty before read_slang, so the instances of sg13g2_lgcp_1 resolve to them;
# the platform lists sg13g2_lgcp_1 as dont_use, which keeps the resizer from adding any, not
# the two that the RTL names.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(FLOW_ROOT)/rtl/sar.sv
export SDC_FILE           = $(FLOW_ROOT)/flow/constraint.sdc
# the same SDC under a name of this flow's own: ORFS unsets SDC_FILE before the post-CTS hook
export GANNET_SDC         = $(FLOW_ROOT)/flow/constraint.sdc

# Flops as in the project's synthesis: reset flops sg13g2_dfrbp_1 only (the kit-transistor
# netlist that the whole-circuit bench simulates has those); no scan or latch cells.
export DONT_USE_CELLS += sg13g2_dfrbpq_1 sg13g2_dfrbpq_2 sg13g2_sdfbbp_1 sg13g2_sdfrbp_1 \
                         sg13g2_sdfrbp_2 sg13g2_sdfrbpq_1 sg13g2_sdfrbpq_2 \
                         sg13g2_dllr_1 sg13g2_dllrq_1 sg13g2_dlhq_1 sg13g2_dlhr_1 \
                         sg13g2_dlhrq_1

# Corners: the kit's Liberty (PDK_ROOT, not the platform's copies), slow 1.08 V 125 C and
# fast 1.32 V -40 C; repair and reports see both. Synthesis maps at typical.
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
# hold repair aims 0.1 ns past zero, so that the routed parasitics do not eat the margin
export HOLD_SLACK_MARGIN = 0.1

# Floorplan: a small square die. The platform's core ring on TopMetal1/2 needs its 17.5 um
# margin; at 35% utilisation the core is about 65 um a side.
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# ihp-sg13g2 traps (signoff help closing):
# - Liberty's fanout limit of 8 binds the clock tree: leaves of at most 8 sinks, and a buffer
#   distance for the root.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
# - tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5) and a global
#   routing layer adjustment of 0.3
export MAKE_TRACKS   = $(FLOW_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_ROOT)/flow/fastroute.tcl
# - filler cells only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
# - timing repair after the tree in a hook of this flow's own: the SDC sourced again with the
#   tree built, then repair and legalisation
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_ROOT)/flow/post_cts.tcl

# a fixed seed for the detailed router (the other steps take none)
export OR_SEED = 1

# Metal fill by the flow's density_fill (the platform's rules, Metal1 to TopMetal2). It brings
# TopMetal1 and 2 within their density; Metal1 to 5 stay below the kit's 35% global minimum
# (12% on Metal1 after this fill in the first run), and Activ and GatPoly get no fill. The kit
# states those rules for the whole chip ("global density", "any 800 x 800 um2 chip area"),
# whose fill sets them: the violations figure counts the platform's KLayout deck with its
# density rules off (the deck's own densityRules switch), and `make flow-figures` prints how
# many density items the full deck gave.
export USE_FILL = 1
