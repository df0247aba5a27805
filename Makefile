# MATCID build and test targets

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist loop test clean polarity hd3 sro-linearity delay pfd logic review

all: netlist

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; set netlist_dir $(abspath $(@D))' $<
	@test -s $@
	@! grep -q 'IS MISSING' $@ || { rm -f $@; echo 'missing symbol in $<'; exit 1; }

loop: netlist
	signoff sim signoff/matcid.toml loop --corner typical --at step=0.9

test: netlist
	python3 -m pytest -q tests
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "pending rows:"; cat signoff/pending

# own benches of the design review, recorded in doc/results/, failures too
RECORD = python3 -m matcid.record

polarity: netlist
	$(RECORD) "Open-loop polarity" doc/results/polarity.md schematic polarity build/review/polarity -- \
	  signoff sim benches/review.toml polarity --corner typical --out build/review/polarity

hd3: netlist
	$(RECORD) "Input-stage HD3 at 596 kHz and -3 dBFS" doc/results/hd3.md schematic hd3 build/review/hd3 -- \
	  signoff sim benches/review.toml hd3 --corner typical,slow_hot -j 2 --out build/review/hd3

sro-linearity: netlist
	$(RECORD) "SRO frequency against sw duty" doc/results/sro_linearity.md schematic sro_linearity build/review/sro_linearity -- \
	  signoff sim benches/review.toml sro_linearity --corner typical,slow_cold,fast_hot -j 3 --out build/review/sro_linearity

delay: netlist
	$(RECORD) "Loop delay of restorer, PFD and DAC to CCO" doc/results/delay.md schematic delay build/review/delay -- \
	  signoff sim benches/review.toml delay --corner typical,slow_cold,fast_hot -j 3 --out build/review/delay

pfd: netlist
	$(RECORD) "PFD transfer, reset and delay" doc/results/pfd.md schematic pfd build/review/pfd -- \
	  signoff sim benches/review.toml pfd --corner typical,slow_cold,fast_hot -j 3 --out build/review/pfd

logic: netlist
	$(RECORD) "Sampler bank, XORs and clock buffer" doc/results/logic.md schematic logic build/review/logic -- \
	  signoff sim benches/review.toml logic --corner typical,slow_cold,fast_hot -j 3 --out build/review/logic

review: polarity hd3 sro-linearity delay pfd logic

clean:
	rm -rf build
