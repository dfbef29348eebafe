# icefall-sense: make typ | trip | soa | layout | model | fit | test
# signoff is the project's sign-off command (installed on the machine, not in this tree).
CONFIG  := signoff/icefall_sense.toml
BENCHES := idd trip delay decide startup soa model
SIM     := signoff sim $(CONFIG)
PYTEST  ?= python3 -m pytest
# KLayout's Python (its klayout module and the kit's PCell library); the machine names it
PYTHON_EXE ?= python3

.PHONY: typ trip soa layout model fit test cases clean

GDS := build/layout/icefall_sense.gds
# the model's OSDI, which the configuration's spice.osdi names (every signoff run needs it)
OSDI := build/model/icefall_sense.osdi

# every bench at the typical corner, mean models, then one table of their figures (signoff
# simulates the extracted layout, so the layout is drawn first)
typ: $(GDS) $(OSDI)
	@for b in $(BENCHES); do $(SIM) $$b --corner tt --samples 0 || exit 1; done
	@python3 tools/table.py $(BENCHES)

# the trip bench at each threshold from 1.0 to 2.5 V in 0.25 V steps, through tools/trip.py
trip: $(GDS) $(OSDI)
	$(SIM) trip --corner tt --samples 0 --at vthr=1.0,1.25,1.5,1.75,2.0,2.25,2.5
	@python3 tools/table.py trip

# the soa bench at every corner (VDDH 3.6 V, VDDL 1.32 V), through tools/soa.py
soa: $(GDS) $(OSDI)
	$(SIM) soa
	@python3 tools/table.py soa

# the drawn comparator from the kit's PCells: build/layout/icefall_sense.gds and docs/layout.png
layout:
	$(PYTHON_EXE) layout/icefall_sense.py

$(GDS): layout/*.py
	$(PYTHON_EXE) layout/icefall_sense.py

# the Verilog-A model compiled by OpenVAF, then the model bench at tt: its trips against the
# extracted comparator's at VTH 1.0, 1.75 and 2.5 V (model/params.inc is used as committed)
model: $(GDS) $(OSDI)
	$(SIM) model --corner tt --samples 0

$(OSDI): model/icefall_sense.va
	@mkdir -p $(dir $@)
	openvaf model/icefall_sense.va -o $@

# regenerate model/params.inc from block corner runs (committed; not part of test)
fit: $(GDS) $(OSDI)
	python3 model/fit.py

# remake the synthetic records of tests/cases (they are committed)
cases:
	python3 tests/cases/make_cases.py

# pytest, the layout, its drc/lvs/pex, then the whole sign-off on it, then what stays open
test:
	$(PYTEST) -q tests
	$(MAKE) layout $(OSDI)
	signoff run signoff/icefall_sense_layout.toml
	signoff run $(CONFIG)
	@echo "--- signoff/pending (open items) ---"
	@cat signoff/pending

clean:
	rm -rf build
