# icefall-sense: make typ | trip | soa | layout | model | fit | test | curves | plots
# signoff is the project's sign-off command (installed on the machine, not in this tree).
CONFIG  := signoff/icefall_sense.toml
BENCHES := idd trip delay decide startup soa model
SIM     := signoff sim $(CONFIG)
PYTEST  ?= python3 -m pytest
# KLayout's Python (its klayout module and the kit's PCell library); the machine names it
PYTHON_EXE ?= python3
# matplotlib from PyPI in a venv of the build folder, unless PLOT_PY names another python
PLOT_VENV  := build/plot-venv
PLOT_PY    ?= $(PLOT_VENV)/bin/python

.PHONY: typ trip soa layout model fit test cases clean curves plots signoff-data datasheet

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

# the drawn comparator from the kit's PCells: build/layout/icefall_sense.gds and doc/layout.png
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

# pytest, the datasheet's table against its data, the plot script (into build/plots), the
# layout, its drc/lvs/pex, then the whole sign-off on it, then what stays open
test: $(PLOT_PY)
	$(PYTEST) -q tests
	python3 doc/dstable.py --check
	$(PLOT_PY) doc/plots.py build/plots
	$(MAKE) layout $(OSDI)
	signoff run signoff/icefall_sense_layout.toml
	signoff run $(CONFIG)
	@echo "--- signoff/pending (open items) ---"
	@cat signoff/pending

clean:
	rm -rf build

# --- the datasheet's curves -------------------------------------------------------------------
# `make curves` runs the benches of the curves through signoff sim, on the extracted layout, and
# gathers each run's figures into doc/data/*.csv (doc/curvedata.py; signoff's spec/values.csv
# holds only the figures that rows judge). `make signoff-data` copies the spec/values.csv of a
# whole sign-off run to doc/data/signoff_values.csv. `make plots` draws doc/plot_*.png from
# doc/data/*.csv alone. Each CSV's first line gives its command, date and commit.
# signoff sim starts several runs at once; -j bounds the cores it takes (CURVE_J), and each
# deck runs ngspice on one thread.
CURVE_J   ?= 2
CURVE_SIM := $(SIM) -j $(CURVE_J)
CURVE_RUN := python3 doc/curvedata.py runs
CORNERS   := tt,ss_cold,ff_hot
# the same bench and sweep as `make trip`, in a folder of its own; the trip bench's rows add
# 28 runs at tt with VDDH 3.0 and 3.6 V, 0 and 70 C (hysteresis_range's own at), not gathered
TRIP_CMD  := $(CURVE_SIM) trip --corner tt --samples 0 --at vthr=1.0,1.25,1.5,1.75,2.0,2.25,2.5 --out build/curves/trip
# delay against overdrive at VTH 1.75 V, each corner as locked: 18 runs, about 5 minutes on 2
# cores (each tt run stops once on 'timestep too small' in its ramp and is run again)
OD_CMD    := $(CURVE_SIM) delay_od --corner $(CORNERS) --samples 0 --at vthr=1.75 --at od=0.01,0.02,0.03,0.05,0.07,0.1 --out build/curves/delay_od
# idle current at 0 to 70 C, each corner's process and supplies with its temperature replaced
IDD_CMD   := $(CURVE_SIM) idd --corner $(CORNERS) --samples 0 --at temp=0,25,50,70 --out build/curves/idd

curves: $(GDS) $(OSDI)
	@mkdir -p doc/data
	$(TRIP_CMD)
	$(CURVE_RUN) build/curves/trip trip doc/data/trip_vs_vth.csv --match '^tt vthr=[0-9.]+$$' --runs 7 \
	  --need trip_rise_v,trip_fall_v,hyst_mv,offset_mv --cmd "make curves: $(TRIP_CMD)"
	$(IDD_CMD)
	$(CURVE_RUN) build/curves/idd idd doc/data/idd_vs_temp.csv --runs 12 \
	  --need vddh_ua_hi,vddl_ua_hi,vddh_ua_lo,vddl_ua_lo,out_hi_v,out_lo_v,total_ua --cmd "make curves: $(IDD_CMD)"
	$(OD_CMD)
	$(CURVE_RUN) build/curves/delay_od delay_od doc/data/delay_vs_od.csv --runs 18 \
	  --need tpd_rise_us,tpd_fall_us,trip_rise_v,trip_fall_v --cmd "make curves: $(OD_CMD)"

# the spec/values.csv of a whole `signoff run $(CONFIG)` (hysteresis over corners and range);
# SIGNOFF_RUN names that run (its commit and date) in the data file's first line. It is passed
# in single quotes, so it must hold none (nor does the shell run anything in it).
SIGNOFF_VALUES ?= build/signoff/icefall_sense/spec/values.csv
SIGNOFF_RUN    ?= the last signoff run of $(CONFIG) in this tree (build/signoff/icefall_sense)
signoff-data:
	@mkdir -p doc/data
	python3 doc/curvedata.py copy '$(SIGNOFF_VALUES)' doc/data/signoff_values.csv --source '$(SIGNOFF_RUN)'

MATPLOTLIB ?= matplotlib==3.11.2
plots: $(PLOT_PY)
	$(PLOT_PY) doc/plots.py

# the datasheet's table of rows from doc/data/signoff_values.csv (doc/dstable.py)
datasheet:
	python3 doc/dstable.py

$(PLOT_VENV)/bin/python:
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install -q $(MATPLOTLIB)
