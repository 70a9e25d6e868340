PYTHON ?= python3
CONFIG := signoff/kauswitchamp.toml
CORNER ?= tt
BENCHES := pa aged keyed startup loop network switch driver input enable

.PHONY: deps check signoff $(BENCHES)

deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	mkdir -p build && touch $@

check: deps
	$(PYTHON) -m pytest -q tests

$(BENCHES): deps
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: deps
	signoff run $(CONFIG)
