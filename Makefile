# Fleqo: benches, tests and sign-off

CONFIG := signoff/fleqo.toml
CORNER ?= tt
BENCHES := div_sens vco_band vco_balance vco_startup

.PHONY: all setup chain test signoff results gds layout-png $(BENCHES)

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

signoff: setup gds
	signoff run $(CONFIG)
	signoff run signoff/div4.toml

# sign-off run whose table and figures the README quotes
results: setup gds
	signoff run $(CONFIG)
	signoff run signoff/div4.toml
	mkdir -p doc/results
	cp build/signoff/fleqo/spec/table.md build/signoff/fleqo/spec/values.csv doc/results/
	cp build/signoff/div4/spec/table.md doc/results/div4_table.md
	cp build/signoff/div4/spec/values.csv doc/results/div4_values.csv
	git rev-parse --short HEAD > doc/results/commit

# drawn divider, built afresh from its script on the kit's PCells
gds: setup
	python3 layout/div4.py build/gds/div4.gds

# picture of the layout for the docs, committed
layout-png: gds
	klayout -zz -r layout/picture.py -rd gds=build/gds/div4.gds -rd png=doc/div4_layout.png
