# MATCID build and test targets

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist loop test signoff clean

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

clean:
	rm -rf build
