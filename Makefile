SIGNOFF ?= signoff
CONFIG := signoff/moulin_rx.toml
HARM ?= 3
PYTHON ?= python3

.PHONY: all rtl typical corners mismatch layout extract budget datasheet test signoff clean

all: rtl

rtl: build/rtl/rx_ctrl.vvp

build/rtl/rx_ctrl.vvp: rtl/rx_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

typical: rtl
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --out build/typical

corners: rtl
	$(SIGNOFF) sim $(CONFIG) channel --out build/corners

mismatch: rtl
	@case "$(HARM)" in 3|5) ;; *) echo "HARM must be 3 or 5"; exit 1;; esac
	$(SIGNOFF) sim $(CONFIG) agreement --corner tt --out build/mismatch | grep -E "hrr$(HARM)_db|sample|SIGNOFF|error" 

layout extract budget datasheet:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@status=0; for config in signoff/moulin_rx.toml signoff/lo_core.toml; do \
		$(SIGNOFF) run $$config || status=1; done; exit $$status

clean:
	rm -rf build
