export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PATH := $(CURDIR)/build/venv/bin:$(PATH)

CELLS := bootstrap sampler hold dacbit comparator bias vcm
DRAWN := hold comparator
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEM := xschem --rcfile $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc -n -s -q -x -o build/xschem --tcl 'set undo_type memory'
VENV := build/venv/installed
RAMP := build/ramp/spec/ramp/tt/ramp_codes.txt

.PHONY: all setup netlists layout plots test check ramp clean
.DELETE_ON_ERROR:

all: netlists layout

setup: $(VENV)

$(VENV):
	python3 -m venv build/venv
	build/venv/bin/pip install -q --disable-pip-version-check numpy pytest matplotlib klayout
	touch $@

netlists: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) $<
	@test -s $@
	@! grep -n 'IS MISSING\|^\*\*\*\* \|\bnet[0-9][0-9]*\b' $@

layout: $(DRAWN:%=build/layout/%.gds)

# magic writes the generated devices' cells beside the script's working folder, so it runs in build/layout
# the scripts post-process their GDS with KLayout from the project's environment and end by saying so
build/layout/%.gds: layout/%.tcl layout/place.tcl $(VENV)
	@mkdir -p build/layout
	cd build/layout && PYTHON_EXE=$(CURDIR)/build/venv/bin/python $(MAGIC) ../../$< > $*.log 2>&1 < /dev/null
	@grep -q '^layout written' build/layout/$*.log || { tail -5 build/layout/$*.log; rm -f $@; exit 1; }
	@grep 'magic drc errors' build/layout/$*.log

# the drawn cells' pictures in doc/ are generated here and committed
plots: layout
	for c in $(DRAWN); do build/venv/bin/python layout/plot.py build/layout/$$c.gds doc/layout_$$c.png; done

test: setup netlists
	python3 -m pytest -q measure tests

# the drawn cells' own configurations first, because they take seconds and the converter an hour
check: test layout
	signoff run signoff/hold.toml
	signoff run signoff/comparator.toml
	signoff run signoff/adc.toml
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# signoff sim exits non-zero while a row of the bench is still open, so the plot only needs the codes
ramp: setup netlists layout
	rm -f $(RAMP)
	signoff sim signoff/adc.toml ramp --corner tt --out build/ramp || test -s $(RAMP)
	python3 benches/plot_linearity.py $(RAMP) build/linearity_tt.png
	@echo "plot: build/linearity_tt.png"

clean:
	rm -rf build
