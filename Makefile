SHELL := bash
PYTHON ?= python3
WALK_TABLE := build/signoff/tusk.sim.walk/spec/walk/tt/walk.txt

include mk/token.mk
include mk/layout.mk
include mk/runs.mk
include mk/model.mk

.PHONY: all deps sim test unit signoff pending clean

all: token layout

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	@mkdir -p build
	@touch $@

# walk at typical, and the four row lines as a picture
sim: deps token layout
	signoff sim signoff/tusk.toml walk --corner tt
	$(PYTHON) scripts/plot_walk.py $(WALK_TABLE) doc/walk_tt.png

unit: deps token
	$(PYTHON) -m pytest -q tests

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

signoff: deps token layout
	signoff run signoff/tusk.toml
	signoff run signoff/tusk_channel.toml

test: unit pending signoff

clean:
	rm -rf build spec
