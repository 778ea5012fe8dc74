SIGNOFF ?= signoff
CONFIG := signoff/moulin_rx.toml
HARM ?= 3
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CROSSED := lnta_ac bias_op startup tia_loop sum_loop powerup

# mismatch filters the sign-off output, which must not hide a failed run
comma := ,
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all rtl ctrl-bench flow ready python typical corners mismatch edges edge-weights crossed nodeset layout extract budget datasheet test signoff clean

all: rtl python

rtl: build/rtl/rx_ctrl.vvp

build/rtl/rx_ctrl.vvp: rtl/rx_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# self-checking rx_ctrl testbench, quiet so that its figures are all it prints
ctrl-bench: build/rtl/rx_ctrl_tb.vvp
	@vvp -n $<

build/rtl/rx_ctrl_tb.vvp: rtl/rx_ctrl.sv tb/rx_ctrl_tb.sv
	@mkdir -p build/rtl
	@iverilog -g2012 -o $@ $^

flow:
	flow/rx_ctrl.sh

python: build/requirements.stamp

build/requirements.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r $<
	touch $@

typical: rtl python layout
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --out build/typical

corners: rtl python layout
	$(SIGNOFF) sim $(CONFIG) channel --out build/corners

mismatch: rtl python layout
	@case "$(HARM)" in 3|5) ;; *) echo "HARM must be 3 or 5"; exit 1;; esac
	$(SIGNOFF) sim $(CONFIG) agreement --corner tt --out build/mismatch | grep -E "hrr$(HARM)_db|sample|SIGNOFF|error" 

# random edge error of the drawn core over 20 seeds against the nominal run that comes with them, and the predicted sigma,
# at the three corners; the record is committed, and the model scales its edge draws up to it
EDGE_CORNERS := tt ss_hot ss_cold
edges: python extract
	@for corner in $(EDGE_CORNERS); do \
		$(SIGNOFF) sim signoff/lo_core.toml edges --corner $$corner --samples 20 $(if $(JOBS),-j $(JOBS)) --out build/edges/$$corner || exit 1; done
	$(SIGNOFF) sim bench/sensitivity.toml sensitivity --corner $(subst $(eval) ,$(comma),$(EDGE_CORNERS)) $(if $(JOBS),-j $(JOBS)) --out build/edges/sensitivity
	$(PYTHON) -m moulin.edges record moulin/edge_sampled.csv build/edges $(EDGE_CORNERS)

# preset-state operating point of the whole receiver, remade whenever a block changes
nodeset: rtl python layout
	$(SIGNOFF) sim $(CONFIG) nodeset --corner ss_cold --out build/nodeset
	$(PYTHON) -m moulin.nodeset build/nodeset/spec/nodeset/ss_cold/nodes.txt bench/receiver_nodeset.inc --corner ss_cold

# each block's shortest bench at the crossed corners, outside the sign-off
crossed: rtl python layout
	@status=0; for bench in $(CROSSED); do \
		$(SIGNOFF) sim bench/crossed.toml $$bench --out build/crossed/$$bench || status=1; done; exit $$status

# READY of the whole receiver at tt, outside the sign-off (about 40 CPU-minutes)
ready: rtl python
	$(SIGNOFF) sim bench/ready.toml ready --corner tt -j 1 --out build/ready

layout:
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd output=build/layout/lo_core.gds -r layout/lo_core.py

extract: layout
	$(SIGNOFF) run signoff/lo_core.toml --only drc,lvs,pex
	$(SIGNOFF) extract signoff/lo_core.toml lo_core

# the model bench at tt and its error and noise budgets; a missed row still prints the budget
budget: python layout
	$(SIGNOFF) extract signoff/lo_core.toml lo_core
	rm -rf build/budget
	-$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/budget
	$(PYTHON) -m moulin.model budget build/budget/spec/model/tt/model.json

# two channel runs at tt with one LO net loaded, against the model, outside the sign-off
edge-weights: rtl python
	$(SIGNOFF) sim bench/edge_weights.toml edge_weights --corner tt --out build/edge_weights

# from the last sign-off run of both configurations; fails if a result that it needs is missing
datasheet: python
	$(PYTHON) -m moulin.datasheet --build build/signoff --out doc

test: python
	$(PYTHON) -m pytest -q tests

signoff: rtl python layout
	@status=0; for config in signoff/moulin_rx.toml signoff/lo_core.toml; do \
		$(SIGNOFF) run $$config || status=1; done; exit $$status

clean:
	rm -rf build
