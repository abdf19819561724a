# Fleqo: benches, tests and sign-off

CONFIG := signoff/fleqo.toml
CORNER ?= tt
BENCHES := div_sens vco_band vco_balance vco_startup

.PHONY: all setup chain test signoff results $(BENCHES)

all: test chain

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# whole chain at the typical corner, both ends of vtune
chain: setup
	signoff sim $(CONFIG) chain --corner tt

test: setup
	python3 -m pytest -q tests

# one bench at one corner, nominal devices: make div_sens CORNER=slow_cold
$(BENCHES): setup
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

signoff: setup
	signoff run $(CONFIG)

# sign-off run whose table and figures the README quotes
results: setup
	signoff run $(CONFIG)
	mkdir -p doc/results
	cp build/signoff/fleqo/spec/table.md build/signoff/fleqo/spec/values.csv doc/results/
	git rev-parse --short HEAD > doc/results/commit
