SIGNOFF ?= signoff
CONFIG := signoff/moulin_rx.toml
HARM ?= 3
PYTHON ?= python3

# mismatch filters the sign-off output, which must not hide a failed run
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all rtl python typical corners mismatch layout extract budget datasheet test signoff clean

all: rtl python

rtl: build/rtl/rx_ctrl.vvp

build/rtl/rx_ctrl.vvp: rtl/rx_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

python: build/requirements.stamp

build/requirements.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r $<
	touch $@

typical: rtl python
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --out build/typical

corners: rtl python
	$(SIGNOFF) sim $(CONFIG) channel --out build/corners

mismatch: rtl python
	@case "$(HARM)" in 3|5) ;; *) echo "HARM must be 3 or 5"; exit 1;; esac
	$(SIGNOFF) sim $(CONFIG) agreement --corner tt --out build/mismatch | grep -E "hrr$(HARM)_db|sample|SIGNOFF|error" 

layout extract budget datasheet:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

test: python
	$(PYTHON) -m pytest -q tests

signoff: rtl python
	@status=0; for config in signoff/moulin_rx.toml signoff/lo_core.toml; do \
		$(SIGNOFF) run $$config || status=1; done; exit $$status

clean:
	rm -rf build
