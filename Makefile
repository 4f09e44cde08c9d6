# vicwakesar build, tests and sign-off

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

CELLS := cdac comparator sar_logic
KIT_LIB := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

NETLISTS := $(CELLS:%=build/xschem/%.spice)
SEQUENCER := build/synth/sequencer.spice

.PHONY: cpu review review-pd-phases cal-sweep all netlists synth cosim standby-nodes layout extracted layout-png check-rtl test signoff ci pending clean block

all: netlists synth cosim standby-nodes layout

netlists: $(NETLISTS) build/xschem/comparator_lvs.spice

# the comparator less its estimated wire loads, which the drawn layout replaces, for LVS
build/xschem/comparator_lvs.spice: build/xschem/comparator.spice
	grep -v -i '^Cwire' $< > $@
	@! grep -q -i '^C' $@ || { echo "ideal capacitors left in $@"; rm -f $@; exit 1; }

# xschem runs one at a time: several started together can exit with no netlist
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile xschem/xschemrc -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

synth: $(SEQUENCER)

build/synth/sequencer.v: rtl/sequencer.sv flow/synth.ys
	@mkdir -p build/synth
	cp $(KIT_LIB) build/synth/tt.lib
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log flow/synth.ys

$(SEQUENCER): build/synth/sequencer.v scripts/netlist_spice.tcl
	tclsh scripts/netlist_spice.tcl $< $(KIT_SPICE) $@

# the sequencer RTL for d_cosim, in the wakeup record and at the slow corners of convert
cosim: build/sim/sequencer.vvp

build/sim/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build/sim
	iverilog -g2012 -o $@ $<

# the drawn comparator; the device cells that Magic generates stay in build/layout/cells
layout: build/layout/comparator.gds

build/layout/comparator.gds: layout/comparator.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc $< > build/layout/magic.log 2>&1 \
		|| { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/magic.log; echo "magic wrote no GDS"; exit 1; }

# the drawn comparator's netlist with wiring capacitance, for benches/comparator_speed_drawn.sp
extracted: build/extracted/comparator.spice

build/extracted/comparator.spice: build/layout/comparator.gds build/xschem/comparator.spice signoff/comparator.toml
	signoff extract signoff/comparator.toml comparator > build/layout/extract.log 2>&1 || { tail -20 build/layout/extract.log; exit 1; }
	@test -s $@ || { echo "signoff wrote no extracted netlist"; exit 1; }

layout-png: build/layout/comparator.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py

check-rtl:
	@mkdir -p build/sim
	iverilog -g2012 -Wall -o build/sim/sequencer_check rtl/sequencer.sv tb/sequencer_check.sv
	vvp -n build/sim/sequencer_check

test:
	tclsh tests/all.tcl

# inner sar_logic nodes saved and dumped at the end of the standby record
standby-nodes: build/standby/sar_logic_nodes.spice

build/standby/sar_logic_nodes.spice: build/xschem/sar_logic.spice scripts/standby_nodes.tcl
	@mkdir -p build/standby
	tclsh scripts/standby_nodes.tcl $< sar_logic xdut.xcore.xlogic. $@

# one hand-run block bench at one corner: make block BENCH=comparator_speed CORNER=ss_cold
block: netlists
	tclsh scripts/block.tcl $(BENCH) $(CORNER)

# design-review cases at ff_hot: five 100 us wakes of 10, then 32; a 1 ms power-down
review: extracted
	tclsh scripts/block.tcl review_wake ff_hot
	tclsh scripts/trip.tcl build/blocks/ff_hot/review_wake/review_trip.txt
	tclsh scripts/block.tcl review_long_pd ff_hot
	tclsh scripts/trip.tcl build/blocks/ff_hot/review_long_pd/review_trip.txt

# pd released at six phases of clk on the whole slice, two decks side by side, at tt unless CORNER is given
review-pd-phases: netlists extracted synth cosim
	tclsh scripts/pd_phases.tcl $(or $(CORNER),tt)

# V_cal sweep of the comparator, correction range and local step at every corner
cal-sweep: netlists
	for corner in tt ss_cold ss_hot ff_hot; do tclsh scripts/block.tcl comparator_cal $$corner || exit 1; done

# every configuration in signoff/, each judged by its own last line
signoff: all
	status=0; for config in signoff/vicwakesar.toml signoff/comparator.toml signoff/crossed.toml; do \
	    signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# analysis CPU of every sign-off run, from the rusage line of each deck
cpu:
	tclsh scripts/cpu_report.tcl build/signoff/vicwakesar build/signoff/comparator build/signoff/crossed

ci: all check-rtl test pending signoff cpu

clean:
	rm -rf build
