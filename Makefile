# foyfront build and checks

RAMP ?= 64
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CONFIG := signoff/foyfront.toml
CORE_SCHEMATIC := circuits/tg.spice circuits/boost.spice circuits/sccmfb.spice circuits/ota1.spice circuits/mdac1_core.spice
export PYTHONPATH := $(CURDIR)/python

.PHONY: all deps rtl model sequencer flow typ corners mc coupling crossed sine gradient test pytest signoff layout extract plot datasheet clean

all: rtl

# Python packages, once per machine
deps: build/.deps

build/.deps: requirements.txt
	python3 -m pip install -q --root-user-action=ignore -r requirements.txt
	mkdir -p build && touch $@

rtl: build/rtl/sequencer.vvp

LOGIC := rtl/sequencer.sv rtl/subadc_logic.sv

build/rtl/sequencer.vvp: $(LOGIC) rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# real-number model with its bench, and the sequencer timeline of its block benches
MODEL_SOURCES := rtl/sequencer.sv rtl/subadc_logic.sv model/subadc_model.sv model/mdac1_model.sv \
  model/mdac2_model.sv model/back_end.sv model/foyfront_model.sv benches/model/model_tb.sv
model: build/model/foyfront_model.vvp build/model/timeline.vvp

build/model/foyfront_model.vvp: $(MODEL_SOURCES) $(wildcard model/*.svh)
	mkdir -p build/model
	iverilog -g2012 -I model -o $@ $(MODEL_SOURCES)

build/model/timeline.vvp: rtl/sequencer.sv rtl/subadc_logic.sv rtl/sequencer_cosim.sv benches/model/timeline_tb.sv
	mkdir -p build/model
	iverilog -g2012 -o $@ $^

# stage-1 core drawn with gdstk
layout: deps build/layout/mdac1_core.gds

build/layout/mdac1_core.gds: layout/mdac1_core.py layout/primitives.py
	python3 layout/mdac1_core.py $@

# Magic's extraction of the core, with parallel fingers joined for the whole-circuit runs
extract: build/extracted/mdac1_core.joined.spice

build/extracted/mdac1_core.joined.spice: build/layout/mdac1_core.gds python/foyfront/fingers.py $(CORE_SCHEMATIC)
	signoff extract signoff/mdac1_core.toml mdac1_core
	python3 -m foyfront.fingers build/extracted/mdac1_core.spice $@

plot: doc/layout.png

doc/layout.png: build/layout/mdac1_core.gds layout/plot.py
	python3 layout/plot.py $< $@

# reset test, then the self-checking bench around the real-number model, in Icarus
sequencer: rtl
	iverilog -g2012 -o build/rtl/reset_tb.vvp $(LOGIC) rtl/sequencer_cosim.sv benches/sequencer_reset_tb.sv
	vvp -n build/rtl/reset_tb.vvp
	iverilog -g2012 -s logic_tb -I model -o build/rtl/logic_tb.vvp \
	  $(LOGIC) $(filter model/%,$(MODEL_SOURCES)) benches/logic_tb.sv
	vvp -n build/rtl/logic_tb.vvp

# stock OpenROAD flow of the logic in build/flow, with its sign-off figures
flow:
	python3 flow/run.py

# whole front end at tt, one line per ramp step
typ: deps rtl extract
	signoff sim $(CONFIG) ramp --corner tt --samples 0 --at nsteps=$(RAMP)
	python3 -m foyfront.ramp --steps build/signoff/foyfront.sim.ramp/spec/ramp/tt_nsteps_$(RAMP).0/ramp.raw

corners: deps rtl extract
	for corner in $(CORNERS); do signoff sim $(CONFIG) ramp --corner $$corner || exit 1; done

# ramp at tt over fixed mismatch seeds, statistics into doc/mc.md
# MC_VIEW=--schematic runs the core's schematic in place of its extraction.
MC_SEEDS ?= 10
MC_VIEW ?=
MC_REPORT ?= doc/mc.md
mc: deps rtl extract
	signoff sim $(CONFIG) ramp $(MC_VIEW) --corner tt --samples $(MC_SEEDS) --out build/mc
	python3 -m foyfront.mc build/mc/spec/ramp --limit 1.2 --out $(MC_REPORT) \
	  --run "$(if $(MC_VIEW),schematic,extracted) stage-1 core, commit $$(git rev-parse --short HEAD)"

# ramp at tt with 5 fF from each summing node to its own output, in a copy
coupling: deps
	rm -rf build/coupling && mkdir -p build/coupling
	git archive HEAD | tar -x -C build/coupling
	cd build/coupling && patch -p1 < ../../tests/cases/summing_node_coupling.patch && $(MAKE) rtl
	cd build/coupling && signoff sim $(CONFIG) ramp --schematic --corner tt --samples 0 --at nsteps=$(RAMP) --out build/ramp

# each short bench once at every crossing of signoff/crossed.toml (outside CI)
CROSSINGS := ss_lowrc_cold ss_lowrc_hot ff_lowv_hot ff_highrc_cold sf_lowrc_hot sf_highrc_cold fs_lowrc_hot fs_highrc_cold
SHORT_BENCHES := startup switches subadc stability noise
crossed: deps rtl extract
	rm -rf build/crossed && mkdir -p build/crossed
	for bench in $(SHORT_BENCHES); do for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 --out build/crossed/$$bench-$$corner \
	    > build/crossed/$$bench-$$corner.log 2>&1; \
	  echo "$$bench $$corner exit $$?"; grep -E "^($$bench|row) |rror" build/crossed/$$bench-$$corner.log; \
	done; done | tee build/crossed/summary.txt

# doc/datasheet.md and its plots from the runs that `make signoff` left in build/signoff
# It fails when a part is missing; DATASHEET_MISSING=model,loop (keys in its --help) writes it with those parts listed as missing.
DATASHEET_MISSING ?=
datasheet: deps
	python3 -m foyfront.datasheet --runs build/signoff --out doc/datasheet.md \
	  $(if $(DATASHEET_MISSING),--accept-missing $(DATASHEET_MISSING))

# the whole circuit across zero crossings of a -1 dBFS sine in bin BIN of 4096, against the model at the
# same inputs (outside CI); the model's parameters come from MODEL_RUNS/CORNER/model_params.txt, or from a
# model bench run first at that corner. Near half the rate every sample sits at a peak, where the lag
# cannot be fitted: give LAG_NS from a segment in bin 409 at the same corner.
BIN ?= 409
SINE_CORNERS ?= $(CORNERS)
MODEL_RUNS ?=
LAG_NS ?=
sine: deps rtl extract
	rm -rf build/sine && mkdir -p build/sine
	for corner in $(SINE_CORNERS); do \
	  signoff sim benches/records.toml sine_segment --corner $$corner --samples 0 --at bin=$(BIN) \
	    --out build/sine/$$corner > build/sine/$$corner.log 2>&1; \
	  echo "$$corner exit $$?"; \
	  params=$(if $(MODEL_RUNS),$(MODEL_RUNS)/$$corner/model_params.txt,build/sine/model-$$corner/spec/model/$$corner/model_params.txt); \
	  if [ ! -f $$params ]; then \
	    signoff sim $(CONFIG) model --corner $$corner --samples 0 --out build/sine/model-$$corner \
	      > build/sine/model-$$corner.log 2>&1 || echo "$$corner model exit $$?"; \
	  fi; \
	  steps=$$(ls build/sine/$$corner/spec/sine_segment/*/ramp_steps.csv); \
	  python3 -m foyfront.sine_segment $$steps --bin $(BIN) --model-params $$params $(if $(LAG_NS),--lag-ns $(LAG_NS)); \
	done | tee build/sine/summary.txt

# the ramp at tt with MIM gradients applied by array position to the extracted
# core, for the array of commit $(GRADIENT_OLD) and this one, into doc/gradient.md
# (outside CI); two runs at a time
GRADIENT_OLD := f5d8487
GRADIENT_STEPS ?= 20
GRADIENT_KINDS := none linear bowl
gradient: deps rtl extract
	rm -rf build/gradient && mkdir -p build/gradient/old
	git show $(GRADIENT_OLD):layout/mdac1_core.py > build/gradient/old/mdac1_core.py
	git show $(GRADIENT_OLD):layout/primitives.py > build/gradient/old/primitives.py
	python3 build/gradient/old/mdac1_core.py build/gradient/old/mdac1_core.gds
	sed 's#build/layout/mdac1_core.gds#build/gradient/old/mdac1_core.gds#' signoff/mdac1_core.toml > build/gradient/old/core.toml
	signoff extract build/gradient/old/core.toml mdac1_core --out build/gradient/old/log --to build/gradient/old
	python3 -m foyfront.fingers build/gradient/old/mdac1_core.spice build/gradient/old/joined.spice
	for kind in $(GRADIENT_KINDS); do \
	  for array in old new; do \
	    run=build/gradient/$$array-$$kind; mkdir -p $$run; \
	    if [ $$array = old ]; then script=build/gradient/old/mdac1_core.py; netlist=build/gradient/old/joined.spice; \
	    else script=layout/mdac1_core.py; netlist=build/extracted/mdac1_core.joined.spice; fi; \
	    python3 -m foyfront.gradient apply $$netlist $$run/mdac1_core.joined.spice --layout $$script --kind $$kind || exit 1; \
	    sed "s#build/extracted/mdac1_core.joined.spice#$$run/mdac1_core.joined.spice#" $(CONFIG) > $$run/foyfront.toml; \
	    signoff sim $$run/foyfront.toml ramp --corner tt --samples 0 --at nsteps=$(GRADIENT_STEPS) --out $$run/sim \
	      > $$run/sim.log 2>&1 & \
	  done; wait; \
	done
	python3 -m foyfront.gradient report --out doc/gradient.md \
	  --source "the $(GRADIENT_STEPS)-step ramp at tt on the extracted core, the array of commit $(GRADIENT_OLD) (old) and of commit $$(git rev-parse --short HEAD) (new)" \
	  $(foreach array,old new,$(foreach kind,$(GRADIENT_KINDS),$(array):$(kind):build/gradient/$(array)-$(kind)/sim/spec/ramp/tt_nsteps_$(GRADIENT_STEPS).0/ramp_steps.csv))

pytest: deps
	python3 -m pytest -q tests

signoff: deps rtl model extract
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff

clean:
	rm -rf build
