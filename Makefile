# gannet-bias: build, main job and tests.
#   make          netlists of the xschem leaf cells, synthesis of the logic and its kit-cell SPICE
#   make sim      the whole circuit at typical, logic through d_cosim: supply crossing, done time,
#                 held code, output errors
#   make test     what CI runs: build, generated-file check, Tcl tests, rule-script tests, logic
#                 benches, the unknown-output test, signoff run
#   make plots    pictures of the drawn cells in doc/ (KLayout)
#   make flow     the logic through the kit's stock OpenROAD flow to a routed, filled GDS
#   make flow-figures   the flow's slack at slow and fast and its violation count
#   make curves   the runs behind the datasheet's curves, into build/curves/ (not in CI)
#   make datasheet-plots   the datasheet's curves in doc/curve_*.png from those runs (gnuplot)
#   make yield    calibration yield on the model over mismatch and temperature (not in CI)
#   make por      power-up with en tied to the supply, logic on kit-cell transistors, to done,
#                 over 8 mismatch samples (a record, not in CI)
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
.DEFAULT_GOAL := all

XSCHEMRC   = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS      := core startup cbias supmon por trim rcal mirrors preamp latch
TYPED      := trim rcal
DRAWN      := core startup mirrors
GDS        := $(DRAWN:%=build/gds/%.gds)
MAGICRC    = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
CELLS_V    = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
STDCELLS_V = $(CELLS_V)/sg13g2_stdcell.v $(CELLS_V)/sg13g2_udp.v
SAR_PORTS  := clk en por_n ok ovr_en trim_ovr0 trim_ovr1 trim_ovr2 trim_ovr3 trim_ovr4 cmp code0 code1 code2 code3 code4 done cal_en strobe
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TOOLS      := xschem yosys iverilog vvp tclsh ngspice python3 signoff magic patch openvaf
WHOLE_TT   := build/signoff/gannet.sim.whole_cosim/spec/whole_cosim/tt
PYTHON_EXE ?= python3

.PHONY: all env gds plots flow flow-figures flow-env flow-plot sim yield por test check-generated tcltest rules-test rule-figures logic-bench reset-figure unknown-test signoff schematics crossings clean

all: env $(NETLISTS) build/sar/sar.spice gds build/model/gannet_bias.osdi

env:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set (the kit is expected in \$$PDK_ROOT/ihp-sg13g2)"; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "make: no ihp-sg13g2 kit under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@for t in $(TOOLS); do command -v $$t >/dev/null || { echo "make: $$t not found on PATH"; exit 1; }; done

# xschem leaf cells to SPICE (xschem needs ~/.xschem to exist, or some runs write nothing)
build/xschem/%.spice: xschem/%.sch | env
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@test -s $@ || { echo "make: xschem wrote no netlist for $<"; exit 1; }

# the Verilog-A model, compiled by OpenVAF (loaded by every simulation of signoff/gannet.toml)
build/model/gannet_bias.osdi: model/gannet_bias.va | env
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }
	@test -s $@ || { echo "make: openvaf wrote no $@"; exit 1; }

# the drawn cells: each Magic Tcl script places the kit's devices with the drawing helpers of
# layout/draw.tcl and writes build/gds/CELL.gds; scripts/rhigh_marks.py then adds the nSD and
# EXTBlock layers of its rhigh resistors, which Magic leaves out of the GDS
gds: $(GDS)

build/gds/%.gds: layout/%.tcl layout/draw.tcl scripts/rhigh_marks.py | env
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/gds/$*.log 2>&1 || { cat build/gds/$*.log; exit 1; }
	@test -s $@ || { cat build/gds/$*.log; echo "make: $< wrote no $@"; exit 1; }
	$(PYTHON_EXE) scripts/rhigh_marks.py $@

# pictures of the drawn cells (not part of make test)
plots: $(GDS)
	@command -v klayout >/dev/null || { echo "make: klayout not found on PATH"; exit 1; }
	for c in $(DRAWN); do klayout -zz -r scripts/layout_png.py -rd gds=build/gds/$$c.gds -rd png=doc/layout_$$c.png; done

# the logic through the kit's stock OpenROAD flow (ORFS under FLOW_HOME, platform ihp-sg13g2;
# flow/config.mk): synthesis by ORFS's slang front end, floorplan, placement, clock tree,
# routing, filler cells, metal fill, GDS, and the platform's KLayout DRC deck on the GDS (make
# drc). The same deck runs again with its global density rules off (densityRules=false, the
# deck's own switch): the violations figure counts that run (flow/config.mk says why). Everything
# goes under build/flow (ORFS's WORK_HOME); the run starts afresh each time its inputs change.
# flow_time.txt holds ORFS's wall and CPU time; flow.log the whole of ORFS's output.
FLOW_DIR   := build/flow
FLOW_RES   := $(FLOW_DIR)/results/ihp-sg13g2/gannet_sar/base
FLOW_REP   := $(FLOW_DIR)/reports/ihp-sg13g2/gannet_sar/base
FLOW_LOG   := $(FLOW_DIR)/logs/ihp-sg13g2/gannet_sar/base
FLOW_SRC   := rtl/sar.sv flow/config.mk flow/constraint.sdc flow/make_tracks.tcl flow/fastroute.tcl flow/post_cts.tcl
ORFS        = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
              WORK_HOME=$(CURDIR)/$(FLOW_DIR) FLOW_ROOT=$(CURDIR) NUM_CORES=2
KIT_LIB     = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
FLOW_DRC_DECK = $(FLOW_HOME)/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc

flow-env: env
	@test -n "$(FLOW_HOME)" && test -f "$(FLOW_HOME)/Makefile" || { echo "make: FLOW_HOME does not hold the OpenROAD flow (ORFS)" >&2; exit 1; }
	@for t in openroad yosys klayout; do command -v $$t >/dev/null || { echo "make: $$t not found on PATH" >&2; exit 1; }; done
	@env time -o /dev/null true 2>/dev/null || { echo "make: GNU time (env time) not found" >&2; exit 1; }

flow: $(FLOW_RES)/6_final.gds $(FLOW_REP)/6_drc_block.lyrdb

$(FLOW_RES)/6_final.gds: $(FLOW_SRC) | flow-env
	@rm -rf $(FLOW_DIR) && mkdir -p $(FLOW_DIR)
	@echo "flow: ORFS on gannet_sar, 2 threads, into $(FLOW_DIR) (log $(FLOW_DIR)/flow.log)" >&2
	@env time -f "wall_s = %e\ncpu_user_s = %U\ncpu_sys_s = %S" -o $(FLOW_DIR)/flow_time.txt \
	  $(ORFS) finish drc > $(FLOW_DIR)/flow.log 2>&1 || { tail -n 40 $(FLOW_DIR)/flow.log >&2; echo "make: the OpenROAD flow failed (log $(FLOW_DIR)/flow.log)" >&2; rm -f $@; exit 1; }
	@test -s $@ || { echo "make: the flow wrote no $@" >&2; exit 1; }
	@test -s $(FLOW_REP)/6_drc_count.rpt || { echo "make: the flow's KLayout DRC wrote no count" >&2; rm -f $@; exit 1; }
	@sed 's/^/flow: /' $(FLOW_DIR)/flow_time.txt >&2

$(FLOW_REP)/6_drc_block.lyrdb: $(FLOW_RES)/6_final.gds
	@rm -f $@
	@klayout -zz -rd in_gds=$(CURDIR)/$< -rd report_file=$(CURDIR)/$@ -rd densityRules=false \
	  -r $(FLOW_DRC_DECK) > $(FLOW_LOG)/6_drc_block.log 2>&1 || { tail -n 20 $(FLOW_LOG)/6_drc_block.log >&2; echo "make: the block-level KLayout DRC failed" >&2; rm -f $@; exit 1; }
	@test -s $@ || { echo "make: the block-level KLayout DRC wrote no $@" >&2; exit 1; }

# the figures of the routed logic: OpenSTA on its own at each corner (slow, then fast; the SDC,
# its 5% derate, the flow's routed parasitics), then scripts/flow_post.tcl, which prints
# setup_slack_ns and hold_slack_ns (worst of both corners) and violations
flow-figures: flow
	@mkdir -p $(FLOW_DIR)/sta
	@for c in slow fast; do \
	  case $$c in slow) lib=$(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib;; fast) lib=$(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib;; esac; \
	  STA_CORNER=$$c STA_LIB=$$lib STA_RESULTS=$(FLOW_RES) GANNET_SDC=flow/constraint.sdc \
	    openroad -no_init -threads 1 -exit flow/sta_corner.tcl > $(FLOW_DIR)/sta/$$c.log 2>&1 \
	    || { tail -n 20 $(FLOW_DIR)/sta/$$c.log >&2; echo "make: OpenSTA failed at $$c ($(FLOW_DIR)/sta/$$c.log)" >&2; exit 1; }; \
	done
	@tclsh scripts/flow_post.tcl $(FLOW_DIR)/sta/slow.log $(FLOW_DIR)/sta/fast.log $(FLOW_LOG)/5_2_route.log \
	  $(FLOW_REP)/5_route_drc.rpt $(FLOW_REP)/6_drc_block.lyrdb $(FLOW_REP)/6_finish.rpt
	@echo "flow: the deck with its global density rules (make drc): $$(cat $(FLOW_REP)/6_drc_count.rpt) items, not counted" >&2

# a picture of the routed logic in doc/ (KLayout)
flow-plot: flow
	@command -v klayout >/dev/null || { echo "make: klayout not found on PATH"; exit 1; }
	klayout -zz -r scripts/layout_png.py -rd gds=$(FLOW_RES)/6_final.gds -rd png=doc/layout_sar.png -rd width=500 -rd hollow=1 -rd hide_dt=22

# the logic: Yosys to kit cells, then typed out as a SPICE subcircuit of kit cells
build/sar/sar_syn.v: rtl/sar.sv scripts/synth/sar_synth.tcl | env
	@mkdir -p build/sar
	TMPDIR=/tmp yosys -q -l build/sar/synth.log -c scripts/synth/sar_synth.tcl

build/sar/sar.spice: build/sar/sar_syn.v scripts/synth/v2spice.tcl
	tclsh scripts/synth/v2spice.tcl -ports "$(SAR_PORTS)" $< $@

# regenerate the typed-out files in the tree (trim and rcal: sources and schematics)
schematics:
	python3 scripts/gen_resistors.py xschem/src
	for c in $(TYPED); do python3 scripts/spice2sch.py xschem/src/$$c.spice xschem/$$c.sch; done

# the committed typed-out files must equal what their generators write now
check-generated:
	@rm -rf build/gen && mkdir -p build/gen/src
	python3 scripts/gen_resistors.py build/gen/src
	for c in trim rcal; do diff -u xschem/src/$$c.spice build/gen/src/$$c.spice; done
	for c in $(TYPED); do python3 scripts/spice2sch.py xschem/src/$$c.spice build/gen/$$c.sch && diff -u xschem/$$c.sch build/gen/$$c.sch; done

tcltest:
	tclsh tests/all.tcl

# the project's own measure of LU.b, the wide-line spacing and the stray labels (scripts/rules.py,
# klayout module): its drawn cases, and its figures for the drawn cells, which the rules bench
# judges
rules-test:
	$(PYTHON_EXE) tests/rules_test.py

rule-figures: $(GDS) $(DRAWN:%=build/xschem/%.spice)
	@$(PYTHON_EXE) scripts/rules.py --ports build/xschem $(GDS)

# the logic's self-checking Icarus bench, on the RTL and on the synthesised netlist
logic-bench: build/sar/sar_syn.v
	iverilog -g2012 -o build/sar/sar_tb.vvp tb/sar_tb.sv rtl/sar.sv $(STDCELLS_V) 2> build/sar/iverilog.log || { cat build/sar/iverilog.log; exit 1; }
	vvp -n build/sar/sar_tb.vvp | tee build/sar/sar_tb_rtl.log
	grep -q "^failures = 0$$" build/sar/sar_tb_rtl.log
	iverilog -g2012 -o build/sar/sar_tb_net.vvp tb/sar_tb.sv build/sar/sar_syn.v $(STDCELLS_V) 2> build/sar/iverilog_net.log || { cat build/sar/iverilog_net.log; exit 1; }
	vvp -n build/sar/sar_tb_net.vvp | tee build/sar/sar_tb_net.log
	grep -q "^failures = 0$$" build/sar/sar_tb_net.log

# the reset test in Icarus, on the RTL and on the netlist: each prints unknown_outputs, and
# signoff judges every value printed; a run that prints none stops this target
reset-figure: build/sar/sar_syn.v
	@iverilog -g2012 -o build/sar/sar_reset_rtl.vvp tb/sar_reset_tb.sv rtl/sar.sv $(STDCELLS_V) 2> build/sar/iverilog_reset_rtl.log || { cat build/sar/iverilog_reset_rtl.log >&2; exit 1; }
	@iverilog -g2012 -o build/sar/sar_reset_net.vvp tb/sar_reset_tb.sv build/sar/sar_syn.v $(STDCELLS_V) 2> build/sar/iverilog_reset_net.log || { cat build/sar/iverilog_reset_net.log >&2; exit 1; }
	@vvp -n build/sar/sar_reset_rtl.vvp > build/sar/sar_reset_rtl.log
	@vvp -n build/sar/sar_reset_net.vvp > build/sar/sar_reset_net.log
	@for f in build/sar/sar_reset_rtl.log build/sar/sar_reset_net.log; do \
	  grep -E "^unknown_outputs = [0-9]+$$" $$f || { echo "make: $$f holds no unknown_outputs line" >&2; exit 1; }; \
	done

# the d_cosim check of an unknown logic output (design review DR-12): the logic alone through
# d_cosim (tests/cases/sar_unknown.sp) must pass on the product's netlist and fail, naming the
# unknown outputs, on a netlist synthesised from a copy of the RTL with a planted bug
# (tests/faults/sar_trial_no_reset.patch)
UNK        := build/unknown
MODELS     = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
OSDI       = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
unknown-test: build/sar/sar_syn.v
	@rm -rf $(UNK) && mkdir -p $(UNK)/clean $(UNK)/bug $(UNK)/src/rtl $(UNK)/src/scripts/synth
	@cp rtl/sar.sv $(UNK)/src/rtl/ && cp scripts/synth/sar_synth.tcl $(UNK)/src/scripts/synth/
	patch -s -p1 -d $(UNK)/src < tests/faults/sar_trial_no_reset.patch
	cd $(UNK)/src && TMPDIR=/tmp yosys -q -l synth.log -c scripts/synth/sar_synth.tcl
	@printf '.lib "%s" mos_tt\n.include "%s"\n' $(MODELS)/cornerMOSlv.lib $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice > $(UNK)/header.spice
	@printf 'set num_threads=1\nset ng_nomodcheck\n' > $(UNK)/.spiceinit
	@for o in psp103 psp103_nqs r3_cmc mosvar; do echo "osdi $(OSDI)/$$o.osdi" >> $(UNK)/.spiceinit; done
	@for d in clean bug; do cp $(UNK)/header.spice benches/sar_cosim.spice benches/sar_cosim_check.sp tests/cases/sar_unknown.sp $(UNK)/$$d/; done
	iverilog -g2012 -s gannet_sar_cosim -o $(UNK)/clean/sar_cosim.vvp tb/sar_cosim.sv build/sar/sar_syn.v $(STDCELLS_V) 2> $(UNK)/clean/iverilog.log || { cat $(UNK)/clean/iverilog.log; exit 1; }
	iverilog -g2012 -s gannet_sar_cosim -o $(UNK)/bug/sar_cosim.vvp tb/sar_cosim.sv $(UNK)/src/build/sar/sar_syn.v $(STDCELLS_V) 2> $(UNK)/bug/iverilog.log || { cat $(UNK)/bug/iverilog.log; exit 1; }
	cd $(UNK)/clean && SPICE_USERINIT_DIR=.. ngspice -b sar_unknown.sp > ngspice.log 2>&1 || { echo "make: the product's netlist failed the unknown check ($(UNK)/clean/ngspice.log)"; exit 1; }
	@grep -q "^gannet_sar: every logic output known" $(UNK)/clean/ngspice.log || { echo "make: the check did not run on the product's netlist"; exit 1; }
	@if (cd $(UNK)/bug && SPICE_USERINIT_DIR=.. ngspice -b sar_unknown.sp > ngspice.log 2>&1); then echo "make: the planted unknown passed the check ($(UNK)/bug/ngspice.log)"; exit 1; fi
	@grep -q "^gannet_sar: unknown logic output in the d_cosim run" $(UNK)/bug/ngspice.log || { echo "make: the planted run failed, but not on the unknown check ($(UNK)/bug/ngspice.log)"; exit 1; }
	@grep -o "gannet_sar_cosim: unknown logic output at .*" $(UNK)/bug/ngspice.log | head -n 2
	@echo "unknown-test: the product's netlist passes; the planted unknown fails the run, as it must"

# every configuration at once (the drawn cells' runs are short beside gannet's), each to its own
# log; then each log in turn, and a run that ends other than PASS or OPEN fails the target
signoff: all
	@test -n "$(CONFIGS)" || { echo "make: no configuration in signoff/"; exit 1; }
	@pids=""; for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  ( start=$$(date +%s); signoff run $$c > build/signoff-$$n.log 2>&1; rc=$$?; \
	    echo "make: signoff run $$c took $$(( $$(date +%s) - start )) s, exit $$rc" > build/signoff-$$n.time ) & pids="$$pids $$!"; \
	done; wait $$pids
	@rc=0; for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; cat build/signoff-$$n.log build/signoff-$$n.time; \
	  last=$$(tail -n 1 build/signoff-$$n.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "make: $$c ended: $${last:-no verdict}"; rc=1;; esac; \
	done; echo "== signoff/pending (open items)"; cat signoff/pending; exit $$rc

# the whole bench's deck with the logic through d_cosim alone (bench whole_cosim); the sign-off
# run's whole bench runs it after the same deck with the logic on kit-cell transistors
sim: all
	@rm -rf $(WHOLE_TT)
	signoff sim signoff/gannet.toml whole_cosim --corner tt --samples 0 -j 1
	@test -f $(WHOLE_TT)/cosim/done.dat || { echo "make: the whole_cosim bench wrote no done.dat in $(WHOLE_TT)/cosim"; exit 1; }
	@grep -E "^(t_done_us|code|rcal_ohm|iq_ua) = " $(WHOLE_TT)/command.log
	@echo "supply passes 1.08 V at t_ref = 0.9 us (1 us ramp to 1.2 V); t_done_us counts from it; outputs read 0.1 us after done"
	tclsh scripts/worst.tcl err_pct $(WHOLE_TT)/cosim/done.dat

# Calibration yield on the model (a record too long for CI): at each corner the model bench fits
# the model, 30 mismatch samples of the match and offset benches give the sigmas, and 1000 draws
# (temperature over -40..85 C and mismatch, fixed seed) calibrate the model with the search's
# rule; the yield within 4 % and 3 % goes to build/yield/CORNER/report.txt, the error histogram
# to hist.dat, the output against code (model, with the transistors' points) to curve.dat.
YIELD_CORNERS := tt slow_cold fast_hot
YIELD_SEED    := 1
YIELD_DRAWS   := 1000
YIELD_JOBS    ?= 8
yield: all
	@for c in $(YIELD_CORNERS); do \
	  d=build/yield/$$c; rm -rf $$d; mkdir -p $$d; \
	  signoff sim signoff/gannet.toml model --corner $$c --samples 0 --out $$d/model > $$d/model.log 2>&1 || { cat $$d/model.log; exit 1; }; \
	  signoff sim signoff/gannet.toml match offset --corner $$c --samples 30 -j $(YIELD_JOBS) --out $$d/sigma > $$d/sigma.log 2>&1 || { cat $$d/sigma.log; exit 1; }; \
	  tclsh scripts/yield.tcl sigmas $$d/sigma/spec $$c > $$d/sigmas.txt; \
	  tclsh scripts/yield.tcl deck $$d/model/spec/model/$$c/model.params $$d/sigmas.txt $(YIELD_SEED) $(YIELD_DRAWS) $$d/yield.sp; \
	  tclsh scripts/yield.tcl curve $$d/model/spec/model/$$c/model.params $$d/curve.sp; \
	  (cd $$d && SPICE_USERINIT_DIR=model/spice ngspice -b yield.sp > yield.log 2> yield.err) || { echo "make: the yield run failed ($$d/yield.err)"; exit 1; }; \
	  (cd $$d && SPICE_USERINIT_DIR=model/spice ngspice -b curve.sp > curve.log 2> curve.err) || { echo "make: the curve run failed ($$d/curve.err)"; exit 1; }; \
	  tclsh scripts/yield.tcl table $$d/curve.log $$d/curve.err $$d/model/spec/model/$$c $$d/curve.dat; \
	  { echo "corner = $$c"; grep -E '^(agree_pct|code_model|code_transistors) = ' $$d/model/spec/model/$$c/command.log; \
	    cat $$d/sigmas.txt; tclsh scripts/yield.tcl report $$d/yield.log $$d/yield.err $$d/hist.dat; } | tee $$d/report.txt; \
	done

test: all check-generated tcltest rules-test logic-bench unknown-test signoff

# Power-up with en tied to the supply (1 us ramp), the logic on kit-cell transistors, run to done
# over the 8 fixed-seed samples at tt whose state 5 us after the supply passes 1.08 V CI holds
# (row por_reset_state): rows por_calibration and por_accuracy of signoff/records/por.toml. A
# record outside CI, about 15 CPU-minutes a sample; the table goes to build/records/por/spec.
POR_JOBS ?= 8
por: all
	signoff sim signoff/records/por.toml por --corner tt -j $(POR_JOBS) --out build/records/por

# each block's shortest bench at the crossings (signoff/crossings/crossings.toml), outside CI;
# the passives-against-transistors corners at both temperature ends
CROSS_BENCHES := startup restart stability compliance match codestep supmon offset cmp_latch
crossings: all
	@mkdir -p build/crossings
	@rc=0; \
	signoff sim signoff/crossings/crossings.toml $(CROSS_BENCHES) --corner slow_cold_hi,fast_hot_lo --samples 0 -j 2 --out build/crossings/supply 2>&1 | tee build/crossings/supply.log || rc=1; \
	signoff sim signoff/crossings/crossings.toml $(CROSS_BENCHES) --corner ss_res_bcs,ff_res_wcs --samples 0 -j 2 --at temp=-40,85 --out build/crossings/passives 2>&1 | tee build/crossings/passives.log || rc=1; \
	exit $$rc

# the datasheet's curves, outside CI: each bench once, one after the other, two cores each, into
# build/curves/NAME (bash's time prints each run's wall time); then datasheet-plots turns their
# files into tables (scripts/curves.tcl, which prints each curve's figures) and doc/curve_*.png
CURVES     := powerup supply drift compliance startup
CORNERS3   := tt slow_cold fast_hot
CURVE_SIM  := signoff sim signoff/gannet.toml
.PHONY: curves $(CURVES:%=curve-%) datasheet-plots yield-plots
curves: $(CURVES:%=curve-%)

curve-powerup: all
	time $(CURVE_SIM) whole_cosim --corner tt --samples 0 -j 2 --out build/curves/powerup

curve-supply curve-drift curve-compliance: curve-%: all
	time $(CURVE_SIM) $* --corner tt,slow_cold,fast_hot --samples 0 -j 2 --out build/curves/$*

curve-startup: all
	time $(CURVE_SIM) startup --corner tt,slow_cold,fast_hot --at tramp=1e-6,1e-3 --samples 0 -j 2 --out build/curves/startup

# the datasheet's curves from the runs of make curves: scripts/curves.tcl writes each table and
# prints its figures, scripts/plots/*.gp draws doc/curve_*.png
CTAB       := build/curves/tab
CRUN       := build/curves
DRAWN_TXT  := extracted core, start-up and mirrors; other cells schematic
HELD_TXT   := extracted core, start-up and mirrors; trim and rcal schematic
datasheet-plots:
	@command -v gnuplot >/dev/null || { echo "make: gnuplot not found on PATH"; exit 1; }
	@mkdir -p $(CTAB)
	@echo "== powerup: whole_cosim at tt"
	tclsh scripts/curves.tcl powerup $(CRUN)/powerup/spec/whole_cosim/tt/cosim $(CTAB)/powerup.tab
	gnuplot -e "tab='$(CTAB)/powerup.tab'; png='doc/curve_powerup.png'; run='whole_cosim bench, tt, logic through d_cosim; $(DRAWN_TXT)'" scripts/plots/powerup.gp
	@for b in supply drift compliance; do for c in $(CORNERS3); do \
	  echo "== $$b at $$c"; \
	  tclsh scripts/curves.tcl $$b $(CRUN)/$$b/spec/$$b/$$c $(CTAB)/$${b}_$$c.tab; \
	done; done
	gnuplot -e "dir='$(CTAB)'; png='doc/curve_supply.png'; run='supply bench; $(HELD_TXT)'" scripts/plots/supply.gp
	gnuplot -e "dir='$(CTAB)'; png='doc/curve_drift.png'; run='drift bench; $(HELD_TXT)'" scripts/plots/drift.gp
	gnuplot -e "dir='$(CTAB)'; png='doc/curve_compliance.png'; run='compliance bench; $(HELD_TXT)'" scripts/plots/compliance.gp
	@for c in $(CORNERS3); do for r in 1us:1e-06 1ms:0.001; do \
	  echo "== startup at $$c, $${r%%:*} ramp"; \
	  tclsh scripts/curves.tcl startup $(CRUN)/startup/spec/startup/$${c}_tramp_$${r#*:} $(CTAB)/startup_$${c}_$${r%%:*}.tab; \
	done; done
	gnuplot -e "dir='$(CTAB)'; png='doc/curve_startup.png'; run='startup bench; $(HELD_TXT)'" scripts/plots/startup.gp
	@ls -l doc/curve_*.png

# the output against code and the yield histogram, from the runs of make yield
yield-plots:
	@command -v gnuplot >/dev/null || { echo "make: gnuplot not found on PATH"; exit 1; }
	@for c in $(CORNERS3); do for f in curve.dat hist.dat; do \
	  test -s build/yield/$$c/$$f || { echo "make: no build/yield/$$c/$$f (run make yield)"; exit 1; }; \
	done; done
	gnuplot -e "dir='build/yield'; png='doc/curve_code.png'; run='lines: model fitted at each corner; points: transistors (extracted core, start-up, mirrors)'" scripts/plots/code.gp
	gnuplot -e "dir='build/yield'; png='doc/curve_yield.png'; run='model cards of make yield; sigmas of 30 samples a corner'" scripts/plots/yield.gp
	@ls -l doc/curve_code.png doc/curve_yield.png

clean:
	rm -rf build
