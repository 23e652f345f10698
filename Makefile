PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# xschem and gnuplot fail where HOME is empty, so such a run keeps its own under build/
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
endif
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := driver_switch rails interlock level_shifter_high level_shifter_low preamp bias
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHANNEL_RUN := build/signoff/channel.sim.channel/spec/channel/tt

.PHONY: all netlist cosim layout layout-plot channel logic flow test test-measure signoff results pace crossings noise-table model model-records datasheet clean

all: channel

netlist: $(NETLISTS)

cosim: build/cosim/sequencer.vvp

layout: build/layout/driver_switch.gds

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/xschem -N $*.spice $<
	@test -s $@

# magic exits 0 after a Tcl error, so the outputs are removed first and checked after
build/layout/driver_switch.gds: layout/driver_switch.tcl build/xschem/driver_switch.spice
	@mkdir -p build/layout
	@rm -f build/layout/driver_switch.gds build/layout/driver_switch.spice
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< < /dev/null > build/layout.log 2>&1 \
		|| (tail -20 build/layout.log; exit 1)
	@if grep -q "^Error parsing" build/layout.log || ! test -s build/layout/driver_switch.spice; then \
		tail -20 build/layout.log; rm -f $@; exit 1; fi
	@test -s $@

# the committed picture of the layout, made with netpbm's pnmtopng
layout-plot: build/layout/driver_switch.gds
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/plot.tcl < /dev/null > build/plot.log 2>&1 \
		|| (tail -20 build/plot.log; exit 1)

build/cosim/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $<

# the sequencer's self-checking bench and reset test in Icarus
logic:
	tclsh benches/logic.tcl

# the sequencer through the stock OpenROAD flow, with OpenSTA at its slow and fast corners
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
flow:
	tclsh benches/flow.tcl

# whole channel at typical, with a plot of OUT and VOUT
channel: netlist cosim layout
	signoff sim signoff/channel.toml channel --corner tt
	tclsh benches/plot_channel.tcl $(CHANNEL_RUN)/channel.raw build/channel.png

signoff: netlist cosim layout model
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "signoff/pending:"
	@cat signoff/pending

# breakpoint sources of the burst and conflict benches, committed beside their decks
pace:
	tclsh scripts/pace.tcl benches/burst.sp benches/burst_pace.spice
	tclsh scripts/pace.tcl benches/conflict.sp benches/conflict_pace.spice
	tclsh scripts/pace.tcl benches/dropout.sp benches/dropout_pace.spice

# the README's results table, from the last whole run
results:
	tclsh scripts/results_table.tcl signoff/channel.toml signoff/channel.limits.toml build/signoff/channel "stack extracted"

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: netlist cosim layout
	tclsh scripts/crossings.tcl doc/crossings.rst

# input-referred noise at 2.6 MHz, device by device, at one corner (make noise-table CORNER=ss_hot)
CORNER ?= tt
noise-table: netlist layout
	signoff sim signoff/channel.toml noise --corner $(CORNER) --samples 0
	tclsh scripts/noise_table.tcl build/signoff/channel.sim.noise/spec/noise/$(CORNER)/noise_contributions.txt

# the datasheet's curves and tables, from the run folders of whole signoff runs (make datasheet RUNS=...)
RUNS ?= build/signoff
datasheet:
	tclsh scripts/plot_datasheet.tcl $(RUNS)/channel doc/plots
	tclsh scripts/datasheet_tables.tcl $(RUNS)/channel $(RUNS)/driver_switch doc/datasheet_figures.rst

test-measure:
	tclsh tests/run.tcl

test: signoff test-measure

clean:
	rm -rf build

# receive-path model, and its records from a model bench run at one corner (make model-records MODEL_CORNER=ss_hot)
MODEL_CORNER ?= tt
MODEL_RUN := build/signoff/channel.sim.model/spec/model/$(MODEL_CORNER)

model: build/model/receive_path.osdi

build/model/receive_path.osdi: model/receive_path.va
	@mkdir -p build/model
	openvaf $< -o $@

model-records: netlist layout model
	signoff sim signoff/channel.toml model --corner $(MODEL_CORNER) --samples 0
	tclsh scripts/model_records.tcl $(MODEL_RUN) $(MODEL_CORNER) build/model/receive_path.osdi doc/model_records.rst
