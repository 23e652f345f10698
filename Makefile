PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := driver_switch rails interlock level_shifter_high level_shifter_low preamp bias
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHANNEL_RUN := build/signoff/channel.sim.channel/spec/channel/tt

.PHONY: all netlist cosim channel test test-measure signoff results noise-table clean

all: channel

netlist: $(NETLISTS)

cosim: build/cosim/sequencer.vvp

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/xschem -N $*.spice $<
	@test -s $@

build/cosim/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $<

# whole channel at typical, with a plot of OUT and VOUT
channel: netlist cosim
	signoff sim signoff/channel.toml channel --corner tt
	tclsh benches/plot_channel.tcl $(CHANNEL_RUN)/channel.raw build/channel.png

signoff: netlist cosim
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "signoff/pending:"
	@cat signoff/pending

# the README's results table, from the last whole run
results:
	tclsh scripts/results_table.tcl signoff/channel.toml signoff/channel.limits.toml build/signoff/channel

# input-referred noise at 2.6 MHz, device by device, at one corner (make noise-table CORNER=ss_hot)
CORNER ?= tt
noise-table: netlist
	signoff sim signoff/channel.toml noise --corner $(CORNER) --samples 0
	tclsh scripts/noise_table.tcl build/signoff/channel.sim.noise/spec/noise/$(CORNER)/noise_contributions.txt

test-measure:
	tclsh tests/run.tcl

test: signoff test-measure

clean:
	rm -rf build
