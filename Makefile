# foyfront build and checks

RAMP ?= 64
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CONFIG := signoff/foyfront.toml
export PYTHONPATH := $(CURDIR)/python

.PHONY: all deps rtl sequencer typ corners mc test pytest signoff clean

all: rtl

# Python packages, once per machine
deps: build/.deps

build/.deps: requirements.txt
	python3 -m pip install -q --root-user-action=ignore -r requirements.txt
	mkdir -p build && touch $@

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/subadc_logic.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# reset test in Icarus
sequencer: rtl
	iverilog -g2012 -o build/rtl/reset_tb.vvp rtl/sequencer.sv benches/sequencer_reset_tb.sv
	vvp -n build/rtl/reset_tb.vvp

# whole front end at tt, one line per ramp step
typ: deps rtl
	signoff sim $(CONFIG) ramp --corner tt --samples 0 --at nsteps=$(RAMP)
	python3 -m foyfront.ramp --steps build/signoff/foyfront.sim.ramp/spec/ramp/tt_nsteps_$(RAMP).0/ramp.raw

corners: deps rtl
	for corner in $(CORNERS); do signoff sim $(CONFIG) ramp --corner $$corner || exit 1; done

mc: deps rtl
	signoff sim $(CONFIG) ramp --corner tt --samples 3

pytest: deps
	python3 -m pytest -q tests

signoff: deps rtl
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

test: pytest signoff

clean:
	rm -rf build
