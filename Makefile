# icefall-sense make targets

CONFIG  := signoff/icefall_sense.toml
BENCHES := idd trip delay decide startup soa model
SIM     := signoff sim $(CONFIG)
PYTEST  ?= python3 -m pytest
# KLayout's Python, for the layout
PYTHON_EXE ?= python3
# matplotlib in a venv of the build folder
PLOT_VENV  := build/plot-venv
PLOT_PY    ?= $(PLOT_VENV)/bin/python

.PHONY: typ trip soa layout model fit test cases clean curves plots signoff-data datasheet crossings sweep

GDS := build/layout/icefall_sense.gds
# model OSDI, named by the configuration's spice.osdi
OSDI := build/model/icefall_sense.osdi

# run every bench at tt
typ: $(GDS) $(OSDI)
	@for b in $(BENCHES); do $(SIM) $$b --corner tt --samples 0 || exit 1; done
	@python3 tools/table.py $(BENCHES)

# sweep the trip bench over VTH
trip: $(GDS) $(OSDI)
	$(SIM) trip --corner tt --samples 0 --at vthr=1.0,1.25,1.5,1.75,2.0,2.25,2.5
	@python3 tools/table.py trip

# run the soa bench at every corner
soa: $(GDS) $(OSDI)
	$(SIM) soa
	@python3 tools/table.py soa

# draw the comparator
layout:
	$(PYTHON_EXE) layout/icefall_sense.py

$(GDS): layout/*.py
	$(PYTHON_EXE) layout/icefall_sense.py

# fit the model at tt and compare it
model: $(GDS) $(OSDI)
	$(SIM) model --corner tt --samples 0
	$(SIM) model_delay --corner tt --samples 0

$(OSDI): model/icefall_sense.va
	@mkdir -p $(dir $@)
	openvaf model/icefall_sense.va -o $@

# write model/params.inc from the three corners' fits
fit: $(GDS) $(OSDI)
	python3 model/fit.py

# run the block benches at the crossings
crossings:
	python3 tools/crossings.py

# run the long VIN sweep by plain ngspice
sweep: $(GDS) $(OSDI)
	$(SIM) -j 2 sweep --corner tt,ss_cold,ff_hot --samples 0
	@python3 tools/table.py sweep

# remake tests/cases
cases:
	python3 tests/cases/make_cases.py

# run the tests and both sign-off configurations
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

# datasheet curves
# signoff's spec/values.csv holds only the figures that rows judge, so doc/curvedata.py gathers
# each curve run's own figures into doc/data/.
CURVE_J   ?= 2
CURVE_SIM := $(SIM) -j $(CURVE_J)
CURVE_RUN := python3 doc/curvedata.py runs
CORNERS   := tt,ss_cold,ff_hot
# trip points against VTH
# The trip bench's rows add 28 runs (hysteresis_range's own conditions), which are not gathered.
TRIP_CMD  := $(CURVE_SIM) trip --corner tt --samples 0 --at vthr=1.0,1.25,1.5,1.75,2.0,2.25,2.5 --out build/curves/trip
# delay against overdrive
OD_CMD    := $(CURVE_SIM) delay_od --corner $(CORNERS) --samples 0 --at vthr=1.75 --at od=0.01,0.02,0.03,0.05,0.07,0.1 --out build/curves/delay_od
# idle current against temperature
IDD_CMD   := $(CURVE_SIM) idd --corner $(CORNERS) --samples 0 --at temp=0,25,50,70 --out build/curves/idd
# OUT through a VDDH sequence at the slow corner
# The power bench runs its four decks; only benches/power.sp's waveforms are gathered.
POWER_CMD := $(CURVE_SIM) power --corner ss_cold --samples 0 --out build/curves/power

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
	$(POWER_CMD)
	python3 doc/curvedata.py wave build/curves/power power power doc/data/power_seq.csv --corner ss_cold \
	  --need vddh,vddl,out1,out2,out3,out4 --cmd "make curves: $(POWER_CMD)"

# copy a whole sign-off run's values
# SIGNOFF_RUN names the run in the data's first line; it is passed in single quotes, so it must
# hold none.
SIGNOFF_VALUES ?= build/signoff/icefall_sense/spec/values.csv
SIGNOFF_RUN    ?= the last signoff run of $(CONFIG) in this tree (build/signoff/icefall_sense)
signoff-data:
	@mkdir -p doc/data
	python3 doc/curvedata.py copy '$(SIGNOFF_VALUES)' doc/data/signoff_values.csv --source '$(SIGNOFF_RUN)'

# draw the plots
MATPLOTLIB ?= matplotlib==3.11.2
plots: $(PLOT_PY)
	$(PLOT_PY) doc/plots.py

# write the datasheet's table of rows
datasheet:
	python3 doc/dstable.py

$(PLOT_VENV)/bin/python:
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install -q $(MATPLOTLIB)
