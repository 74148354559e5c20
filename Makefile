# Dunsar: netlists, benches, sign-off and tests.
#   make netlists                 xschem leaves -> build/cells/NAME.spice
#   make layout                   the comparator pair's GDS (Magic, layout/dunsar_comppair.tcl)
#   make bench BENCH=conversion CORNER=tt    one bench at one corner (signoff sim)
#   make tone                     a 128-sample near-Nyquist tone through the chain at typical, with
#                                 the model's SNDR on the same tone beside it
#   make logic                    the calibration logic's bench (Icarus; no corners)
#   make flow                     dunsar_digital through OpenROAD on sky130hd (slow and fast corners, DRC)
#   make cosim                    the channel at typical with dunsar_digital co-simulated (d_cosim)
#   make cosim-slow               the same at ss_hot and ss_cold (outside CI, about an hour on four
#                                 cores; figures recorded in the design notes)
#   make offset-50                the offset bench with 50 mismatch samples at ff_hot, the corner with
#                                 the largest trim step (outside CI; figures in the design notes)
#   make plots                    the datasheet's PNG curves from the last sign-off run (doc/plots.py)
#   make pytest                   the Python tests
#   make signoff                  the whole sign-off: the comparator pair drawn (signoff/comppair.toml)
#                                 and the channel (signoff/dunsar.toml); many minutes
#   make test                     netlists, Python tests and the whole sign-off: what CI runs
SHELL   := /bin/bash
VENV    := .venv
PYTHON  := $(VENV)/bin/python3
# the benches' post scripts run `python3`: the project's environment comes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
CONFIG  := signoff/dunsar.toml
BENCH   ?= conversion
CORNER  ?= tt
CELLS   := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
XSCHEM  := xschem -n -s -q -x --rcfile cells/xschemrc

.PHONY: netlists bench tone logic flow cosim cosim-slow offset-50 plots pytest signoff test clean

# Python environment for the post scripts, the model and the tests
$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check numpy scipy matplotlib pytest
	touch $@

netlists: $(NETLISTS)

# The leaf schematics (cells/*.sch, edited by hand or in xschem, the reasons beside the devices)
# are the sources of the netlists.
build/cells/%.spice: cells/%.sch cells/xschemrc $(wildcard cells/*.sym)
	@mkdir -p build/cells $(HOME)/.xschem
	$(XSCHEM) -o build/cells -N $*.spice $< > build/cells/$*.log 2>&1 || { cat build/cells/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

bench: netlists layout $(VENV)/.done
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

tone: netlists layout $(VENV)/.done
	signoff sim $(CONFIG) tone --corner tt

logic: $(VENV)/.done
	signoff sim $(CONFIG) logic

flow: $(VENV)/.done
	signoff sim $(CONFIG) flow

cosim: netlists layout $(VENV)/.done
	signoff sim $(CONFIG) cosim --corner tt

cosim-slow: netlists layout $(VENV)/.done
	signoff sim $(CONFIG) cosim --corner ss_hot,ss_cold --out build/cosim-slow

offset-50: netlists layout $(VENV)/.done
	signoff sim $(CONFIG) offset --corner ff_hot --samples 50 --out build/offset-50

# the datasheet's curves (doc/*.png) from the sign-off run in build/signoff; the routed logic's
# picture from the flow's GDS in that run (layout/png.py)
plots: $(VENV)/.done
	$(PYTHON) doc/plots.py build/signoff/dunsar/spec
	$(PYTHON_EXE) layout/png.py build/signoff/dunsar/spec/flow/tt/orfs/results/sky130hd/dunsar_digital/base/6_final.gds doc/digital-layout.png 800

pytest: $(VENV)/.done
	$(PYTHON) -m pytest -q model/tests

# both configurations run side by side, and both verdicts count; the pair's runs share the cores
# with the channel's (at a lower priority they got almost none and timed out)
signoff: netlists layout $(VENV)/.done
	status=0; \
	signoff run signoff/comppair.toml > build/comppair.signoff.log 2>&1 & pair=$$!; \
	signoff run $(CONFIG) || status=$$?; \
	wait $$pair || status=$$?; \
	cat build/comppair.signoff.log; \
	exit $$status

test: netlists pytest signoff

include layout/layout.mk

clean:
	rm -rf build
