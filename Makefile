SHELL := /bin/bash
PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/fwdclk.toml

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))
BENCHES := ring ring_start ring_drift divider divider_mismatch latch bias pfdcp output loop model logic flow

.PHONY: all netlists packages test signoff ci clean sweeps jitter rtl logic flow flow-plot $(addprefix bench-,$(BENCHES)) loop-tt loop-full

all: netlists

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch xschemrc $(wildcard cells/devices/*.sym) tools/netcheck.py
	@mkdir -p build/cells $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' --log build/cells/$*.log -o build/cells $< \
	  || { cat build/cells/$*.log; rm -f $@; exit 1; }
	$(PYTHON) tools/netcheck.py $@ || { rm -f $@; exit 1; }

# the Python packages the benches and tests import, once per change of requirements.txt
build/python-packages.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@touch $@

packages: build/python-packages.stamp

test: packages netlists
	$(PYTHON) -m pytest -q tests

$(addprefix bench-,$(BENCHES)): bench-%: netlists packages
	signoff sim $(CONFIG) $* --corner $(CORNER)

loop-tt: CORNER = tt
loop-tt: bench-loop

# the whole transistor loop settling from the start error in one run, two hours a corner here, so outside CI
loop-full: netlists packages
	$(PYTHON) benches/loop.py --full --corner $(CORNER)

rtl:
	bash tools/synth.sh

logic:
	$(PYTHON) benches/logic.py

# the logic through the stock OpenROAD flow, then its timing at the slow and fast corner
flow:
	$(PYTHON) benches/flow.py --work build/flow --cores $(shell nproc)

# the routed logic as a small PNG for the datasheet, from the last flow run
flow-plot: flow
	$${PYTHON_EXE:?PYTHON_EXE names the Python with the klayout module} tools/flow_plot.py build/flow doc/plots/flow_routed.png

jitter: netlists
	$(PYTHON) model/jitter.py --corner $(CORNER)

# the pump mismatch sweep, outside CI, recorded in doc/sweeps.md (the divider's runs in the sign-off)
sweeps: netlists packages
	signoff sim sweeps/fwdclk-sweeps.toml pfdcp_mismatch --corner tt
	signoff sim sweeps/fwdclk-sweeps.toml pfdcp_mismatch --corner ss

signoff: netlists
	signoff run $(CONFIG)

ci:
	bash .ci/run

clean:
	rm -rf build
