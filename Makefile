PYTHON ?= python3
CONFIG := signoff/kauswitchamp.toml
CORNER ?= tt
BENCHES := pa aged keyed startup loop network switch driver input enable

.PHONY: deps check signoff crossings $(BENCHES)

deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --root-user-action=ignore -r requirements.txt
	mkdir -p build && touch $@

check: deps
	$(PYTHON) -m pytest -q tests

$(BENCHES): deps
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: deps
	signoff run $(CONFIG)

# once-off runs at the crossings of the ranges, outside CI
CROSSINGS := ss_cold_high ff_hot_low ss_hot_rc_low ff_cold_rc_high
crossings: deps
	for bench in pa keyed startup loop network switch driver input enable; do \
	  for corner in $(CROSSINGS); do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner | head -n 1; \
	  done; \
	done
