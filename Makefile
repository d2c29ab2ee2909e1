# gannet-bias: build, main job and tests.
#   make          netlists of the xschem leaf cells, synthesis of the logic and its kit-cell SPICE
#   make sim      the whole circuit at typical, logic through d_cosim: supply crossing, done time,
#                 held code, output errors
#   make test     what CI runs: build, generated-file check, Tcl tests, rule-script tests, logic
#                 benches, the unknown-output test, signoff run
#   make plots    pictures of the drawn cells in doc/ (KLayout)
#   make curves   the runs behind the datasheet's curves, into build/curves/ (not in CI)
#   make datasheet-plots   the datasheet's curves in doc/curve_*.png from those runs (gnuplot)
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
.DEFAULT_GOAL := all

XSCHEMRC   = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS      := core startup supmon trim rcal mirrors preamp latch
TYPED      := trim rcal
DRAWN      := core startup mirrors
GDS        := $(DRAWN:%=build/gds/%.gds)
MAGICRC    = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
CELLS_V    = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
STDCELLS_V = $(CELLS_V)/sg13g2_stdcell.v $(CELLS_V)/sg13g2_udp.v
SAR_PORTS  := clk en ok ovr_en trim_ovr0 trim_ovr1 trim_ovr2 trim_ovr3 trim_ovr4 cmp code0 code1 code2 code3 code4 done cal_en strobe
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TOOLS      := xschem yosys iverilog vvp tclsh ngspice python3 signoff magic patch
WHOLE_TT   := build/signoff/gannet.sim.whole_cosim/spec/whole_cosim/tt
PYTHON_EXE ?= python3

.PHONY: all env gds plots sim test check-generated tcltest rules-test rule-figures logic-bench reset-figure unknown-test signoff schematics crossings clean

all: env $(NETLISTS) build/sar/sar.spice gds

env:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set (the kit is expected in \$$PDK_ROOT/ihp-sg13g2)"; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "make: no ihp-sg13g2 kit under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@for t in $(TOOLS); do command -v $$t >/dev/null || { echo "make: $$t not found on PATH"; exit 1; }; done

# xschem leaf cells to SPICE (xschem needs ~/.xschem to exist, or some runs write nothing)
build/xschem/%.spice: xschem/%.sch | env
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@test -s $@ || { echo "make: xschem wrote no netlist for $<"; exit 1; }

# the drawn cells: each Magic Tcl script places the kit's devices and writes build/gds/CELL.gds;
# scripts/rhigh_marks.py then adds the nSD and EXTBlock layers of its rhigh resistors, which Magic
# leaves out of the GDS
gds: $(GDS)

build/gds/%.gds: layout/%.tcl scripts/rhigh_marks.py | env
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/gds/$*.log 2>&1 || { cat build/gds/$*.log; exit 1; }
	@test -s $@ || { cat build/gds/$*.log; echo "make: $< wrote no $@"; exit 1; }
	$(PYTHON_EXE) scripts/rhigh_marks.py $@

# pictures of the drawn cells (not part of make test)
plots: $(GDS)
	@command -v klayout >/dev/null || { echo "make: klayout not found on PATH"; exit 1; }
	for c in $(DRAWN); do klayout -zz -r scripts/layout_png.py -rd gds=build/gds/$$c.gds -rd png=doc/layout_$$c.png; done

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

# the project's own measure of LU.b and the wide-line spacing (scripts/rules.py, klayout module):
# its drawn cases, and its figures for the drawn cells, which the rules bench judges
rules-test:
	$(PYTHON_EXE) tests/rules_test.py

rule-figures: $(GDS)
	@$(PYTHON_EXE) scripts/rules.py $(GDS)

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

signoff: all
	@test -n "$(CONFIGS)" || { echo "make: no configuration in signoff/"; exit 1; }
	@for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c | tee build/signoff-$$(basename $$c .toml).log; \
	  last=$$(tail -n 1 build/signoff-$$(basename $$c .toml).log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "make: $$c ended: $$last"; exit 1;; esac; \
	done
	@echo "== signoff/pending (open items)"; cat signoff/pending

# the whole bench's deck with the logic through d_cosim alone (bench whole_cosim); the sign-off
# run's whole bench runs it after the same deck with the logic on kit-cell transistors
sim: all
	@rm -rf $(WHOLE_TT)
	signoff sim signoff/gannet.toml whole_cosim --corner tt --samples 0 -j 1
	@test -f $(WHOLE_TT)/cosim/done.dat || { echo "make: the whole_cosim bench wrote no done.dat in $(WHOLE_TT)/cosim"; exit 1; }
	@grep -E "^(t_done_us|code|rcal_ohm|iq_ua) = " $(WHOLE_TT)/command.log
	@echo "supply passes 1.08 V at t_ref = 0.9 us (1 us ramp to 1.2 V); t_done_us counts from it; outputs read 0.1 us after done"
	tclsh scripts/worst.tcl err_pct $(WHOLE_TT)/cosim/done.dat

test: all check-generated tcltest rules-test logic-bench unknown-test signoff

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
.PHONY: curves $(CURVES:%=curve-%) datasheet-plots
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

clean:
	rm -rf build
