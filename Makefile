# MATCID build and test targets

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist loop test clean polarity hd3 sro-linearity delay pfd logic review steps mismatch headroom crossed power

all: netlist

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; set netlist_dir $(abspath $(@D))' $<
	@test -s $@
	@! grep -q 'IS MISSING' $@ || { rm -f $@; echo 'missing symbol in $<'; exit 1; }

loop: netlist layout
	signoff sim signoff/matcid.toml loop --corner typical --at step=0.9

test: netlist
	@# signoff queues the modulator's runs in the order of its rows, so sixteen are let run at once and the cores
	@# share them, which starts the short runs queued behind the long loop runs; the tests and the drawn core run beside it
	@mkdir -p build/logs; status=0; pids=""; \
	signoff run -j 16 signoff/matcid.toml > build/logs/matcid.log 2>&1 & pids="$$!"; \
	nice -n 19 python3 -m pytest -q tests > build/logs/pytest.log 2>&1 & pids="$$pids $$!"; \
	signoff run -j 1 signoff/cco_pair.toml > build/logs/cco_pair.log 2>&1 & pids="$$pids $$!"; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	cat build/logs/pytest.log; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	echo "pending rows:"; cat signoff/pending; \
	exit $$status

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
	$(RECORD) "Whole-loop delay by stage" doc/results/delay.md schematic delay build/review/delay -- \
	  signoff sim benches/review.toml delay --corner typical,slow_cold,fast_hot -j 3 --out build/review/delay

pfd: netlist
	$(RECORD) "PFD transfer, reset and delay" doc/results/pfd.md schematic pfd build/review/pfd -- \
	  signoff sim benches/review.toml pfd --corner typical,slow_cold,fast_hot -j 3 --out build/review/pfd

logic: netlist
	$(RECORD) "Sampler bank, XORs and clock buffer" doc/results/logic.md schematic logic build/review/logic -- \
	  signoff sim benches/review.toml logic --corner typical,slow_cold,fast_hot -j 3 --out build/review/logic

power: netlist
	$(RECORD) "Supply power by block" doc/results/power.md schematic power build/review/power -- \
	  signoff sim benches/review.toml power --corner typical --out build/review/power

review: polarity hd3 sro-linearity delay pfd logic power

# whole-loop runs, kept out of review for their length
LOOP_COLUMNS = --columns=slips,peak_phase_cycles,code_error_pct,peak_up_cycles,peak_dn_cycles,mean_code,ideal_code

steps: netlist layout
	$(RECORD) "Loop steps at instants over one CCO period" doc/results/steps.md "extracted core" steps build/review/steps $(LOOP_COLUMNS) -- \
	  signoff sim benches/loop_review.toml steps -j 8 --out build/review/steps

mismatch: netlist layout
	$(RECORD) "Loop on fixed-seed mismatch samples" doc/results/mismatch.md "extracted core" mismatch build/review/mismatch $(LOOP_COLUMNS) -- \
	  signoff sim benches/loop_review.toml mismatch -j 8 --out build/review/mismatch

# model against the transistor loop at five dc inputs, outside the sign-off run for its CPU time
agreement: netlist layout model
	$(RECORD) "Model against the transistor loop at dc inputs" doc/results/agreement.md "extracted core and model" agreement build/review/agreement -- \
	  signoff sim benches/loop_review.toml agreement --corner typical --out build/review/agreement

# input path headroom at the five corners
HEADROOM_COLUMNS = --columns=ring_node_v,input_node_v,tail_ua,sink_mv,input_cascode_mv,tail_cascode_mv,tail_mv,dac_source_mv,dac_cascode_mv

headroom: netlist
	$(RECORD) "Input path headroom" doc/results/headroom.md schematic headroom build/review/headroom $(HEADROOM_COLUMNS) -- \
	  signoff sim benches/review.toml headroom --corner typical,slow_hot,slow_cold,fast_cold,fast_hot -j 5 --out build/review/headroom

# block benches at the crossings of the supply, temperature and passive ranges, recorded with the rows they miss
CROSSINGS = ss_high_supply_cold,ff_low_supply_cold,ff_low_supply_hot,ss_fast_passives,ff_slow_passives
LOGIC_CROSSINGS = $(CROSSINGS),sf_low_supply_cold,fs_low_supply_cold
CROSSED_BENCHES = headroom cco sro loopgain pfd logic

crossed: netlist
	@mkdir -p build/review/crossed
	@status=0; for bench in $(CROSSED_BENCHES); do \
	  corners=$(CROSSINGS); case $$bench in pfd|logic) corners=$(LOGIC_CROSSINGS);; esac; \
	  $(RECORD) "$$bench" build/review/crossed/$$bench.md schematic $$bench build/review/crossed/$$bench -- \
	    signoff sim benches/crossed.toml $$bench --corner $$corners --samples 0 -j 8 --out build/review/crossed/$$bench \
	    > build/review/crossed/$$bench.log 2>&1 || status=1; \
	done; \
	{ echo "# Block benches at the crossed corners"; echo; \
	  echo "Made by \`make crossed\` (benches/crossed.toml), on the schematic. Rows of the specification at the crossings:"; echo; \
	  grep -h '^row ' build/review/crossed/*.log | sed 's/^/- /'; echo; \
	  echo "The HD3 bench is not in this set. It simulates 5.25 us with the rings running, stops with a time step too small"; \
	  echo "at four of the five crossings at the default reltol, and did not finish within 30 minutes a crossing at"; \
	  echo "reltol = 1e-4 on a loaded machine. The input stage's rows at the crossings are covered by headroom and cco."; echo; \
	  for bench in $(CROSSED_BENCHES); do sed -e '1s/^# /## /' -e '/^Made by/d' build/review/crossed/$$bench.md; echo; done; \
	} > doc/results/crossed.md; exit $$status

clean:
	rm -rf build

# drawn core: magic places and wires the kit's devices, klayout adds the resistor blocks
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-png

test: layout

layout:
	@mkdir -p build/layout
	rm -f build/layout/cco_pair.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cco_pair.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/cco_pair.gds || { tail -5 build/layout/magic.log; exit 1; }
	klayout -zz -r layout/extblock.py -rd gds=build/layout/cco_pair.gds

layout-png:
	@test -s build/layout/cco_pair.gds || $(MAKE) layout
	klayout -zz -r layout/render.py -rd gds=build/layout/cco_pair.gds -rd png=doc/cco_pair_layout.png

# real-number model: built once before the corners run it side by side
.PHONY: model slips datasheet agreement tone tone-integration dac-codes

test: model

model:
	python3 -c "from matcid.model import build; print(build())"

# model slips over 400 step instants at each corner's own g and delay, with the block parameters of that corner
CORNERS := typical,slow_hot,slow_cold,fast_cold,fast_hot
SLIPS_COLUMNS = --columns=loop_gain,loop_delay_ts,lost_edges_steps,steps_with_lost_edges,widest_pfd_cycles_steps,lost_edges_returns,widest_pfd_cycles_returns,sndr_db

slips: netlist layout model
	$(RECORD) "Model slips over 400 step instants" doc/results/slips.md "model, block parameters from the extracted core" model build/review/model $(SLIPS_COLUMNS) -- \
	  signoff sim signoff/matcid.toml model --corner $(CORNERS) -j 5 --out build/review/model

# datasheet plots from the last sign-off run (make test) of the model and of the typical loop at +0.9
SIGNOFF_SPEC := build/signoff/matcid/spec

datasheet:
	@mkdir -p build/datasheet/params
	cp $(SIGNOFF_SPEC)/model/*/*.params build/datasheet/params/
	python3 -m matcid.plots doc/plots --params build/datasheet/params/typical.params --corners build/datasheet/params \
	  --loop $(SIGNOFF_SPEC)/loop/typical_step_0.9/loop.dat

# a -3 dBFS tone through the transistor loop beside the model on the same input, 2048 clocks at typical; the
# transistor run takes about four hours on one thread
TONE_RUN = build/review/tone/run/spec

tone: netlist layout model
	signoff sim benches/loop_review.toml tone tone_model --corner typical -j 2 --out build/review/tone/run
	python3 -m matcid.tone_record $(TONE_RUN)/tone/typical $(TONE_RUN)/tone_model/typical \
	  --record doc/results/tone.md --plot doc/plots/tone.png

# the dac on the real bias line and cco pair under the model's codes of the tone (doc/results/dac_codes.md)
dac-codes: netlist layout model
	$(RECORD) "DAC under the codes of a tone" doc/results/dac_codes.md "extracted core, codes from the model" dac_codes \
	  build/review/dac_codes -- signoff sim benches/loop_review.toml dac_codes --corner typical --out build/review/dac_codes

# the tone deck over 1024 clocks with the integration tightened step by step (doc/notes/tone-integration.md)
TONE_LEVELS = L0:--at=maxstep=100p L1:--at=maxstep=25p L2:--at=maxstep=25p,--at=reltol=1e-4 \
  L3:--at=maxstep=25p,--at=reltol=1e-4,--at=chgtol=1e-16

tone-integration: netlist layout model
	@mkdir -p build/review/tone_integration
	@for level in $(TONE_LEVELS); do \
	  name=$${level%%:*}; settings=$$(echo $${level#*:} | tr ',' ' '); \
	  signoff sim benches/loop_review.toml tone --corner typical --at clocks=1024 $$settings \
	    --out build/review/tone_integration/$$name > build/review/tone_integration/$$name.log 2>&1 & \
	done; wait
	signoff sim benches/loop_review.toml tone_model --corner typical --at clocks=1024 --out build/review/tone_integration/model
