PYTHON ?= python3
CONFIG := signoff/kauswitchamp.toml
CORNER ?= tt
BENCHES := pa package aged keyed startup loop network switch driver input enable

.PHONY: deps check signoff crossings layout merged picture model sweep plots carrier $(BENCHES)

deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --root-user-action=ignore -r requirements.txt
	mkdir -p build && touch $@

# the Verilog-A model, compiled for ngspice
model: build/model/kauswitchamp.osdi

build/model/kauswitchamp.osdi: model/kauswitchamp.va
	mkdir -p build/model
	openvaf $< -o $@

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# magic exits 0 after a script error, so the missing cell is what fails
layout:
	rm -f build/layout/kau_core.mag
	$(MAGIC) layout/kau_core.tcl < /dev/null
	test -s build/layout/kau_core.mag
	rm -f build/layout/kau_network.mag
	$(MAGIC) layout/kau_network.tcl < /dev/null
	test -s build/layout/kau_network.mag

# the core's extraction with its parallel fingers merged, which the sign-off simulates
merged: layout
	signoff extract layout/extract.toml kau_core
	$(PYTHON) layout/merge_fingers.py build/extracted/kau_core.spice build/merged/kau_core.spice

# the committed picture of the core, outside CI
picture: merged
	$(PYTHON_EXE) layout/picture.py build/extracted/kau_core.gds \
	  $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/kau_core_layout.png

# the model's feed-inductance sweep with transistor checks on retuned networks, outside CI
sweep: deps merged model
	mkdir -p build/sweep
	bash -o pipefail -c '$(PYTHON) -m kaumeas.sweep | tee build/sweep/sweep.txt'

# the datasheet's plots and table, from the last sign-off run and sweep plus a short set of pa runs
plots: deps merged model
	$(PYTHON) -m kaumeas.plots

# the lowest working carrier level and the output across the band, bonded, outside CI
carrier: deps merged model
	mkdir -p build/carrier
	bash -o pipefail -c '$(PYTHON) -m kaumeas.levels | tee build/carrier/carrier.txt'

check: deps model
	$(PYTHON) -m pytest -q tests

$(BENCHES): deps merged model
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: deps merged model
	signoff run $(CONFIG)

# once-off runs at the crossings of the ranges, and mismatch on the drawn core at ss_cold, outside CI
CROSSINGS := ss_cold_high ff_hot_low ss_hot_rc_low ff_cold_rc_high ss_cold_rc_low ss_cold_rc_typical
crossings: deps merged
	for bench in pa keyed startup loop network switch driver input enable; do \
	  for corner in $(CROSSINGS); do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner | head -n 1; \
	  done; \
	done
	signoff sim benches/mismatch.toml pa package --corner ss_cold | head -n 2
