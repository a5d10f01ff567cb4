# abrail: each step reads what the step before wrote under build/$(BLOCK)/.
# The blocks and their steps are registered in abrail/blocks/registry.py. A step target runs on
# BLOCK (ldo_core unless given); `make signoff` signs off every registered block, and
# `make signoff BLOCK=NAME` one block, each in its own registry order of steps.
PYTHON ?= python3
SIGNOFF_BLOCK := $(BLOCK)
BLOCK ?= ldo_core
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3
FLOW = $(PYTHON) -m abrail.flow --block $(BLOCK)

.PHONY: setup netlist design sim corners mc gds drc lvs em pex pexsim verdict faults signoff report full bench record test golden clean corner-probe

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

netlist:
	$(FLOW) netlist
# The bandgap's resistors designed again from its equation and held against the block.
design: netlist
	$(FLOW) design
sim: netlist
	$(FLOW) sim
corners: netlist
	$(FLOW) corners
mc: netlist
	$(FLOW) mc
gds:
	$(FLOW) gds
drc: gds
	$(FLOW) drc
lvs: gds
	$(FLOW) lvs
# Current density and IR drop of the supply and output nets at 10 mA, 125 degC, every MOS corner.
em: netlist gds
	$(FLOW) em
pex: gds
	$(FLOW) pex
pexsim: pex
	$(FLOW) pexsim
verdict: sim corners mc pexsim
	$(FLOW) verdict
faults:
	$(FLOW) faults
# The main job: every block's sign-off steps, its report, then the project's section with one
# line a block and the one list of what is unmet (abrail.flow signoff runs the steps in order).
signoff:
	$(PYTHON) -m abrail.flow $(if $(SIGNOFF_BLOCK),--block $(SIGNOFF_BLOCK) )signoff

# A block's report and the project's section over it, from the records its steps wrote.
report:
	$(FLOW) report

test: signoff
	$(PYTHON) -m pytest -q -p no:cacheprovider

# Every bench family over the whole binding grid, on both netlist views (about an hour on 8
# cores); it writes abrail/data/full_run.json: commit it.
# REREAD=<run> reads that run's folders again with today's readers (each deck must be today's).
full: netlist pex
	$(FLOW) full $(if $(REREAD),--reread $(REREAD))

# Any regulator netlist on this kit on the same benches, against the specification table:
#   make bench NETLIST=reg.spice SUBCKT=vendor_ldo PINS="VIN=VDD VOUT=OUT VSENSE=FB GND=VSS" BENCH_ARGS="--pin VREF=REF --vref 0.6"
bench:
	$(PYTHON) -m abrail.bench --netlist $(NETLIST) --subckt $(SUBCKT) $(foreach p,$(PINS),--pin $(p)) $(BENCH_ARGS)

# Binding rows that the full run meets go into the met-row record, on request; commit it.
record:
	$(FLOW) record

# Which section of each corner library every deck of every plan simulates, corner by corner
# (a few seconds; tests/test_corner_decks.py runs it in CI).
corner-probe:
	$(PYTHON) -m abrail.corner_decks

# Golden netlists and LEF are regenerated only on request.
golden:
	$(FLOW) golden

clean:
	rm -rf build
