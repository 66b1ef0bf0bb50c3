export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PATH := $(CURDIR)/build/venv/bin:$(PATH)

CELLS := bootstrap sampler hold dacbit comparator bias vcm
XSCHEM := xschem --rcfile $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc -n -s -q -x -o build/xschem --tcl 'set undo_type memory'

.PHONY: all setup netlists test check ramp plots clean
.DELETE_ON_ERROR:

all: netlists

setup:
	python3 -m venv build/venv
	build/venv/bin/pip install -q --disable-pip-version-check numpy pytest matplotlib

netlists: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) $<
	@test -s $@
	@! grep -n 'IS MISSING\|^\*\*\*\* \|\bnet[0-9][0-9]*\b' $@

test: netlists
	python3 -m pytest -q measure tests

check: test
	signoff run signoff/adc.toml
	@echo "open items (signoff/pending):"
	@cat signoff/pending

ramp: netlists
	signoff sim signoff/adc.toml ramp --corner tt
	python3 benches/plot_linearity.py build/signoff/adc.sim.ramp/spec/ramp/tt/ramp_codes.txt doc/linearity_tt.png

clean:
	rm -rf build
