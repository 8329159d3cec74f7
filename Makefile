# gait-cells build

SHELL := bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG := signoff/delay_cell.toml

LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
SCHEMATICS := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
SYMBOLS := $(wildcard xschem/*.sym xschem/prim/*.sym)
BENCHES := $(patsubst bench/%.sch,%,$(wildcard bench/*.sch))
LIBRARY := $(wildcard lib/*.tcl)

.PHONY: all layouts netlists signoff check full-forms test-lib check-rings test-rings test-measure test-decks test-compare codebook gate-ron test-gate-ron check-model test-model refit clean wiring test-wiring solver-check

all: layouts netlists signoff

layouts: $(LAYOUTS:%=build/gds/%.gds)

netlists: $(SCHEMATICS:%=build/xschem/%.spice) build/xschem/lib_sweep.spice $(BENCHES:%=build/bench/%.spice)

# Draw one cell; the script exits non-zero on any error
build/gds/%.gds: layout/%.tcl $(LIBRARY)
	@mkdir -p build/gds build/log
	LAYOUT_OUT=build/gds $(MAGIC) $< > build/log/layout_$*.log 2>&1 || { cat build/log/layout_$*.log; exit 1; }
	@test -s $@ || { echo "layout $*: no GDS written"; exit 1; }
	@grep "^layout $*:" build/log/layout_$*.log

build/xschem/%.spice: xschem/%.sch xschem/netlist.sh $(SYMBOLS)
	bash xschem/netlist.sh $* build/xschem

# A bench deck holds the cells it instantiates
build/bench/%.spice: bench/%.sch xschem/netlist.sh $(SYMBOLS) $(SCHEMATICS:%=xschem/%.sch)
	bash xschem/netlist.sh --bench $* build/bench

# Run the whole sign-off and print its wall time
define run_signoff
	@start=$$(date +%s); status=0; signoff run $(CONFIG) || status=$$?; \
	echo "signoff run wall time: $$(( $$(date +%s) - start )) s"; exit $$status
endef

# Run one own check and print its wall time
define timed
	@start=$$(date +%s); status=0; $(MAKE) --no-print-directory $(1) || status=$$?; \
	echo "$(1) wall time: $$(( $$(date +%s) - start )) s"; exit $$status
endef

build/gds/lib_sweep.gds: tests/cases/sweep_table.tcl

# The sweep's schematic is written from its parameter table
build/xschem/lib_sweep.spice: tests/sweep_netlist.tcl tests/cases/sweep_table.tcl
	@mkdir -p build/xschem
	tclsh tests/sweep_netlist.tcl $@

signoff: layouts netlists
	$(run_signoff)

check: layouts netlists
	$(call timed,test-lib)
	$(call timed,check-rings)
	$(call timed,test-rings)
	$(call timed,test-measure)
	$(call timed,test-decks)
	$(call timed,test-compare)
	$(call timed,test-wiring)
	$(call timed,test-gate-ron)
	$(call timed,check-model)
	$(run_signoff)

# Closed guard ring around every gate of every built cell
check-rings: layouts
	$(MAGIC) lib/check_rings.tcl

test-rings:
	MAGICRC=$(MAGICRC) tclsh tests/test_rings.tcl

test-measure:
	tclsh tests/test_measure.tcl

test-decks:
	tclsh tests/test_decks.tcl

test-compare:
	tclsh tests/test_compare.tcl

# Measure the code book on the extracted cell at tt and rewrite bench/codebook.csv,
# with the delay deck run on every non-zero code in place of the ten paths.
# The delay bench's post reads the committed book, so a missing one makes
# that sim end with an error; its waveforms are still written.
build/bench/delay_codebook.spice: build/bench/delay_full.spice bench/decode.csv bench/decode.tcl
	codes=$$(echo 'source bench/decode.tcl; puts [decode::codes]' | tclsh) && \
	sed "s/^foreach path .*/foreach path $$codes/" $< > $@
	@grep -q "^foreach path 0001 " $@ || { echo "codebook: no path loop in $<"; rm -f $@; exit 1; }

codebook: layouts netlists build/bench/delay_codebook.spice
	rm -rf build/codebook
	-signoff sim $(CONFIG) delay --corner tt -D delay_deck=delay_codebook --out build/codebook
	tclsh bench/codebook.tcl build/codebook/spec/delay/tt bench/codebook.csv

# Compare the figures of every run of build/$(1) at the corners $(2) with
# the last sign-off run's, with compare_figures.tcl options $(3). A deck
# bench prints them in post.log and a command bench in command.log.
define against_signoff
	@status=0; for corner in $(2); do \
	  for run in build/$(1)/$$corner/spec/*/$$corner build/$(1)/$$corner/spec/*/$${corner}_vdd_*; do \
	    signed=build/signoff/delay_cell/spec/$${run#build/$(1)/$$corner/spec/}; \
	    log=post.log; [ -f $$run/post.log ] || log=command.log; \
	    echo "== $$signed against $$run"; \
	    tclsh bench/compare_figures.tcl $(3) $$signed/$$log $$run/$$log || status=1; \
	  done; \
	done; exit $$status
endef

# Full forms of the benches: CI runs each transient with a 10 ps step to
# fit its time budget, and these run the same decks with the 5 ps step
build/bench/%_full.spice: build/bench/%.spice
	sed 's/^\( *tran \)10p /\15p /' $< > $@
	@grep -q "^ *tran 5p " $@ && ! grep -q "^ *tran 10p " $@ || { echo "full form: no 10 ps step in $<"; rm -f $@; exit 1; }

# Every figure of the last sign-off run at tt and ss_cold, against the
# full forms with the 5 ps step. A delay may move by up to 1 ps and any
# other figure by up to 2%, which a wrong step or a factor of 2 exceeds.
# signoff sim exits non-zero when a row is missed, so only the comparison
# decides, and a run that printed nothing fails it for want of its log.
FULL_CORNERS := tt ss_cold
full-forms: netlists build/bench/delay_full.spice build/bench/swing_full.spice build/bench/swing_chain_full.spice
	@mkdir -p build/full
	for corner in $(FULL_CORNERS); do \
	  rm -rf build/full/$$corner; \
	  signoff sim $(CONFIG) delay swing --corner $$corner -D delay_deck=delay_full -D swing_deck=swing_full \
	    -D swing_chain_deck=swing_chain_full --out build/full/$$corner || :; \
	done
	$(call against_signoff,full,$(FULL_CORNERS),--ps 1.0 --pct 2)

# Every figure of the last sign-off run at tt and ss_cold, against the same
# benches run with ngspice's default solver (SPARSE) in place of KLU. signoff
# sim exits non-zero when a row is missed, so only the comparison decides,
# and a run that printed nothing fails it for want of its log.
SOLVER_CORNERS := tt ss_cold
solver-check: netlists
	@mkdir -p build/solver
	grep -v '^options = "klu"$$' $(CONFIG) > build/solver/sparse.toml
	@! grep -q klu build/solver/sparse.toml || { echo "solver-check: KLU is still set"; exit 1; }
	for corner in $(SOLVER_CORNERS); do \
	  rm -rf build/solver/$$corner; \
	  signoff sim build/solver/sparse.toml delay swing --corner $$corner --out build/solver/$$corner || :; \
	done
	$(call against_signoff,solver,$(SOLVER_CORNERS),)

# Mean on-resistance of the fast and slow gates at tt, with the sizes of the
# schematic; exits 1 when R1/R0 of a multiplexer is outside its band
gate-ron:
	tclsh bench/gate_ron.tcl

test-gate-ron:
	tclsh tests/test_gate_ron.tcl

# Tcl model against the ideal ngspice deck, then the model's own tests
# The tests run even when the check fails, so that both report.
check-model: build/xschem/delay_cell.spice build/extracted/delay_cell.spice
	@status=0; tclsh model/check_model.tcl || status=1; \
	$(MAKE) --no-print-directory test-model || status=1; exit $$status

test-model: build/xschem/delay_cell.spice build/extracted/delay_cell.spice
	tclsh tests/test_model.tcl

# Extracted delay cell with wiring R and C, which the refit reads
build/extracted/delay_cell.spice: build/gds/delay_cell.gds build/xschem/delay_cell.spice
	signoff extract $(CONFIG) delay_cell

# Fit the model to the committed code book, with INT1 and INT2 of the
# extracted cell, and print the residuals
refit: build/extracted/delay_cell.spice
	tclsh model/refit.tcl --netlist build/extracted/delay_cell.spice

test-wiring:
	tclsh tests/test_wiring.tcl

# Wiring budget of the delay path in the extracted cell, in fF. A
# capacitor between two fast-path nets counts once in the path's sum.
DELAY_NETS := IN V0 V1A V1B V1 V2 INT1 V3 V4 INT2 OB OUT
NODE_LIMITS := INT1=2.7 V3=2.7 INT2=2.7
FAST_PATH := IN V2 V4 INT2 OB OUT
FAST_PATH_LIMIT := 8

# Check every net against the budget; exits 1 when one is over
wiring: build/extracted/delay_cell.spice
	tclsh bench/wiring.tcl build/extracted/delay_cell.spice --nets '$(DELAY_NETS)' \
	    --limits '$(NODE_LIMITS)' --fast-path '$(FAST_PATH)' --fast-path-limit $(FAST_PATH_LIMIT)

test-lib:
	@mkdir -p build/tests
	MAGICRC=$(MAGICRC) $(MAGIC) tests/test_lib.tcl

clean:
	rm -rf build

# The pair places the built delay cell
build/gds/delay_pair.gds: build/gds/delay_cell.gds
build/xschem/delay_pair.spice: xschem/delay_cell.sch

# The stack places the built delay cell
build/gds/delay_stack.gds: build/gds/delay_cell.gds
build/xschem/delay_stack.spice: xschem/delay_cell.sch

# The delay cell's layout takes its sizes from the schematic
build/gds/delay_cell.gds: xschem/delay_cell.sch
