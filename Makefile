# guaranteedcutoff

SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp

CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := tt ss_hot ss_cold ff_cold
COSIM := build/cosim/gc_cal_cosim.so
RTL := rtl/gc_cal.sv rtl/gc_cal_cosim.sv
LAYOUT := build/layout/gc_ota.mag
MERGED := build/extracted/gc_ota.merged.spice
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all venv cosim typical corners plots test unit signoff layout extract kitrules model tuning montecarlo clean

all: venv cosim

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

cosim: $(COSIM)

# build the logic for d_cosim with Verilator
# vlnggen names its library after a .v argument only, so the .sv sources give ".so"
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -- vlnggen $(addprefix ../../,$(RTL)) --top-module gc_cal_cosim > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	mv build/cosim/.so $@ || { cat build/cosim/vlnggen.log; exit 1; }

typical: all $(LAYOUT) $(MERGED)
	signoff sim signoff/lpf.toml lpf --corner tt --samples 0

corners: all $(LAYOUT) $(MERGED)
	for corner in $(CORNERS); do signoff sim signoff/lpf.toml lpf --corner $$corner --samples 0 || exit 1; done
	signoff sim signoff/lpf.toml lpf --corner tt --samples 2

# mismatch yield at the typical corner on seeds that CI does not use, outside CI
# signoff sim exits non-zero while a mismatch row is missed, so its status is not
# taken; the table generator fails on its own when a sample folder is missing.
MC_SEED := 5113
MC_SAMPLES := 30
MC_RUN := signoff sim signoff/lpf.toml lpf --corner tt --samples $(MC_SAMPLES) --seed $(MC_SEED)
montecarlo: all $(LAYOUT) $(MERGED)
	-$(MC_RUN) --out build/montecarlo > build/montecarlo.log 2>&1
	$(PYTHON) tools/montecarlo_table.py build/montecarlo/spec/lpf "$(MC_RUN)" > build/montecarlo_table.rst
	mv build/montecarlo_table.rst doc/montecarlo_table.rst

# draw the datasheet curves from the last make signoff
plots: venv
	$(PYTHON) tools/plot_datasheet.py build/signoff/lpf/spec
	$(PYTHON) tools/plot_layout.py

unit: venv
	$(PYTHON) -m pytest -q tests

signoff: all $(LAYOUT) $(MERGED)
	for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: unit kitrules signoff

# draw the core and check it
$(LAYOUT): layout/gc_ota.tcl ip/gc_ota.spice
	mkdir -p build
	$(MAGIC) layout/gc_ota.tcl > build/gc_ota_layout.log 2>&1 || { cat build/gc_ota_layout.log; exit 1; }

layout: venv $(LAYOUT) kitrules
	signoff run signoff/ota.toml --only drc,lvs

# run the kit's latch-up and wide-metal rules with the project's own scripts
kitrules: venv $(LAYOUT)
	set -o pipefail; $(PYTHON) tools/kitrules.py build/layout/gc_ota.gds | tee build/kitrules.log
	grep -q "^kitrules.lub_violations = 0$$" build/kitrules.log
	grep -q "^kitrules.metal_space_violations = 0$$" build/kitrules.log

# the extracted core with its parallel fingers merged, which the filter's configuration simulates
$(MERGED): $(LAYOUT) tools/merge_fingers.py | venv
	signoff extract signoff/ota.toml gc_ota
	$(PYTHON) tools/merge_fingers.py build/extracted/gc_ota.spice $@

# extract the core and run the filter with it in every gm place
extract: all layout $(MERGED)
	signoff sim signoff/lpf.toml lpf tuning --corner tt --samples 0

# fit the model and compare it with the transistors at every corner
model: all $(MERGED)
	signoff sim signoff/lpf.toml model --samples 0 --out build/model
	cat build/model/spec/table.md

# sweep every code on the model at every corner, with transistor spot checks
tuning: all $(MERGED)
	$(PYTHON) model/tuning_sweep.py

clean:
	rm -rf build
