export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export FLOW_HOME ?= /opt/orfs/flow

# bash's time counts the CPU of every simulation that a sign-off run waits for
SHELL := /bin/bash

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/readout.toml

.PHONY: all netlist rtl tb logic model lock-sweep flow check typ corners review plots test clean core extracted drc lvs pex mc crossings

all: netlist rtl

netlist: $(NETLISTS)

# xschem comments out the top cell's .subckt lines; they are restored so that
# the upper levels can include the cell as it is
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem/raw $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o build/xschem/raw -N $*.spice $<
	@test -s build/xschem/raw/$*.spice
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  build/xschem/raw/$*.spice > $@

# drawn ota core; magic writes its generated cells beside the gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
OTA_CONFIG := signoff/ota.toml

core: build/layout/ota.gds

build/layout/ota.gds: layout/ota.tcl layout/centroid.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/ota.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ota.tcl > magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

# netlist that every bench simulates for the ota, named by its extracted key;
# signoff extract copies the netlist that is simulated, so merged is emptied
# there to get Magic's
MERGED := build/extracted/ota_merged.spice

extracted: $(MERGED)

$(MERGED): build/layout/ota.gds build/xschem/ota.spice layout/merge_fingers.tcl
	signoff extract $(OTA_CONFIG) ota -D merged=
	tclsh layout/merge_fingers.tcl build/extracted/ota.spice $@

drc: core
	signoff run $(OTA_CONFIG) --only drc

lvs: core netlist extracted
	signoff run $(OTA_CONFIG) --only lvs

pex: core netlist extracted
	signoff run $(OTA_CONFIG) --only pex

# canceller for d_cosim
rtl: build/rtl/canceller.vvp

build/rtl/canceller.vvp: rtl/canceller.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# canceller testbenches in Icarus, the self-checking one around the model
TB := build/tb/canceller_tb.vvp build/tb/canceller_reset_tb.vvp

tb: $(TB)

build/tb/canceller_tb.vvp: rtl/canceller.sv model/readout_model.sv tb/canceller_tb.sv
	@mkdir -p build/tb
	iverilog -g2012 -Wall -o $@ $^

build/tb/canceller_reset_tb.vvp: rtl/canceller.sv tb/canceller_reset_tb.sv
	@mkdir -p build/tb
	iverilog -g2012 -Wall -o $@ $^

# real-number model: its equations against the plan's numbers, a rejected
# parameter file of each kind, and a normal-mode lock at 3.0 pF with the canceller
model: build/model/equations.vvp build/model/lock.vvp
	vvp -n build/model/equations.vvp +model_params=model/equations.params
	for case in unknown unparsed; do \
	  vvp -n build/model/equations.vvp +model_params=tests/cases/model_$$case.params \
	    > build/model/$$case.log 2>&1 && { echo "model_$$case.params was accepted"; exit 1; }; \
	  grep -q FATAL build/model/$$case.log || { cat build/model/$$case.log; exit 1; }; \
	done
	vvp -n build/model/lock.vvp

build/model/equations.vvp: model/readout_model.sv model/equations_tb.sv
	@mkdir -p build/model
	iverilog -g2012 -Wall -o $@ $^

build/model/lock.vvp: model/readout_model.sv model/readout_top.sv rtl/canceller.sv model/lock_tb.sv
	@mkdir -p build/model
	iverilog -g2012 -Wall -o $@ $^

# test-mode locks of the model over the static range at three MIM scales
lock-sweep: build/model/lock_sweep.vvp
	vvp -n $<

build/model/lock_sweep.vvp: model/readout_model.sv model/readout_top.sv rtl/canceller.sv model/lock_sweep_tb.sv
	@mkdir -p build/model
	iverilog -g2012 -Wall -o $@ $^

# canceller through the stock OpenROAD flow, and its figures
flow:
	tclsh flow/run.tcl build/flow
	tclsh flow/report.tcl build/flow

logic: $(TB) flow
	vvp -n build/tb/canceller_tb.vvp
	vvp -n build/tb/canceller_reset_tb.vvp

# own tests of the measurement scripts
check:
	cd tests && tclsh measure.test
	cd tests && tclsh merge.test
	cd tests && tclsh layout.test
	cd tests && tclsh budget.test
	cd tests && tclsh open.test
	cd tests && tclsh run.test
	cd tests && tclsh flow.test

# whole circuit at the typical corner
typ: netlist rtl core extracted
	signoff sim $(CONFIG) coarse_lock --corner tt
	signoff sim $(CONFIG) power --corner tt

# every bench at every corner of the lock, judged against its rows
corners: netlist rtl core extracted
	signoff run $(CONFIG) --only spec

# design-review runs, recorded in doc/design_review.rst
review: netlist rtl core extracted build/review/fe_signal_fine.spice
	signoff sim bench/review.toml fe_code_step --corner tt
	signoff sim $(CONFIG) fe_signal --corner tt
	signoff sim bench/review.toml fe_small_step --corner ff_cold
	signoff sim bench/review.toml fe_signal_fine --corner ss_hot

# fe_signal at reltol 1e-5, its includes made absolute since the copy lives in build/
build/review/fe_signal_fine.spice: bench/fe_signal.spice
	@mkdir -p build/review
	sed -e 's/reltol=1e-4/reltol=1e-5/' -e 's#^\.include common/#.include $(CURDIR)/bench/common/#' \
	  -e 's#^\.include \.\./spice/#.include $(CURDIR)/spice/#' $< > $@
	grep -q 'reltol=1e-5' $@

# mismatch samples outside CI, recorded in doc/design_review.rst
MC := bench/mc.toml
mc: netlist
	signoff sim -j 1 $(MC) fine_dac --corner ss_cold
	signoff sim -j 1 $(MC) cmp_decision --corner ss_cold
	signoff sim -j 1 $(MC) cmp_offset --corner ss_cold

# each block's shortest bench at the crossings, recorded in doc/design_review.rst
crossings: netlist core extracted
	signoff sim -j 6 bench/crossings.toml ota_dc fine_dac cmp_decision clkgen_gap dac_buf_loop \
	  fe_settle int_loop cmfb_loop fe_autozero startup

# datasheet plots from the coarse_lock run of a whole sign-off run (or set LOCK_RUN)
LOCK_RUN ?= build/signoff/readout/spec/coarse_lock/tt
plots:
	@mkdir -p build/plots
	cp $(LOCK_RUN)/coarse_lock.raw build/plots/
	rm -f build/plots/coarse_lock_tt.txt
	-cd build/plots && ngspice -b ../../doc/plots/coarse_lock.spice > ngspice.log 2>&1
	test -s build/plots/coarse_lock_tt.txt
	cd build/plots && gnuplot -e "data='coarse_lock_tt.txt'; out='../../doc/coarse_lock_tt.png'" ../../doc/plots/coarse_lock.gp

# a sign-off run under bash's time, its cpu counted in whole-circuit cycles of
# the readout run's coarse_lock with the logic benches' own cpu apart;
# signoff's own messages bypass the time file
LOCK_FOLDER := build/signoff/readout
define timed
TIMEFORMAT='%U %S %R'; { time signoff run $(1) 2>&3; } 3>&2 2>build/signoff_time.txt; status=$$?; \
  tclsh bench/common/budget.tcl $(1) $(LOCK_FOLDER) build/signoff/$(basename $(notdir $(1))) $$(cat build/signoff_time.txt) || exit 1; exit $$status
endef

test: netlist rtl tb model check core extracted
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	$(call timed,$(CONFIG))
	$(call timed,$(OTA_CONFIG))

clean:
	rm -rf build
