# icefall-sense

A divider-less, field-shielded rail comparator on IHP SG13G2, for the laser-driver domain of an
optical transceiver. A 3.3 V-domain node VIN (1.0 to 2.5 V) drives sg13_hv gates directly and is
compared with the threshold pin VTH; OUT, a 1.2 V flag for a standard-cell input of the link
controller, is high while VIN is above the trip point. There is no resistor divider, so no
divider current and no divider drift: every thin-oxide (sg13_lv) device sits on VDDL nodes or
behind an sg13_hv NMOS shield gated from VDDL. Under 1 uA from both rails together; no trim.
With it come its receiver logic for the 1.2 V domain (rtl/, a synchroniser, deglitch filter,
sticky events and a masked interrupt, through an OpenROAD flow), a Verilog-A model (model/) and
the datasheet, [doc/datasheet.md](doc/datasheet.md), with its main curves.

```
 VDDH ──┬──────────────┬───────────────────┐           VDDL ──┬─────────────────┐
  ┌─────┴─────┐  ┌─────┴───────────┐  ┌────┴──────────┐  ┌─────┴───────┐  ┌──────┴─┐
  │ bias      │  │ pair            │  │ gain          │  │ shift       │  │ out    │
  │ beta mult.│NB│ hv NMOS pair,   │DA│ hv PMOS mirror│VG│ hv shield,  │XO│ lv inv │ OUT
  │ on rhigh, ├─►│ cross-coupled + ├─►│ → hv NMOS     ├─►│ gate = VDDL;├─►│        ├──► sg13g2
  │ start-up  │  │ diode PMOS load │DB│ mirror → sink │  │ lv I_pu and │  └────────┘  stdcell
  └─────┬─────┘  │ on header LT    ├─►│ (+ dummy)     │  │ half-latch  │              input
        │ NB     └──▲─────────▲────┘  └───────────────┘  └─────────────┘
        └──► gain, shift (hv sinks)
       VIN ─ Rs ────┘         └──── Rs ─ VTH
```

| block | file | job |
|---|---|---|
| bias | cells/icefall_bias.sp | weak-inversion beta multiplier, I0 = UT·ln 8/R on rhigh, sized for 50 nA (49.0 nA at tt and 3.0 V in the block run of benches/blocks/bias_startup.sp at cd7e58f, 2026-12-23), level-sensing start-up switched off by a copy of the loop current, no capacitor |
| pair | cells/icefall_pair.sp | hv NMOS pair on a 2·I0 tail; diode (2 fingers) and cross-coupled (3 fingers) hv PMOS loads, α = 1.5, for the hysteresis (27.0 to 29.1 mV at tt, extracted, in the sign-off run below); the loads hang from VDDH through an rhigh header (LT) so no pair gate sees more than 3.3 V even with VIN at 0 V |
| gain | cells/icefall_gain.sp | hv PMOS mirror of the DB load diode into an hv NMOS mirror ending in the sink on VG; standing current in the mirror diode |
| shift | cells/icefall_shift.sp | hv NMOS shield (gate VDDL) from VG to X; X pulled up by an lv PMOS current I_pu = 0.625·I0 (21.6 nA at ss_cold in the block run of benches/blocks/shift_tshift.sp at cd7e58f); half-latch with a keeper whose current NB limits |
| out | cells/icefall_out.sp | lv inverter driving one `sg13g2_inv_1` |
| top | cells/icefall_sense.sp | `.subckt icefall_sense VIN VTH OUT VDDH VDDL VSS`, wires the five blocks |

## Layout

![layout](doc/layout.png)

`make layout` draws the comparator from the kit's PCells (nmosHV, pmosHV, nmos, pmos, rhigh,
ptap1, ntap1) with explicit routes: layout/icefall_sense.py places three regions, one file each
(layout/bias.py, pair.py, shift.py, on the shared helpers of layout/kit.py), joins them on
Metal4/Metal5, labels the six ports, and writes build/layout/icefall_sense.gds (not committed)
and doc/layout.png. Top cell `icefall_sense`; sub-cells icefall_bias, icefall_pair,
icefall_gain, icefall_shift, icefall_out and icefall_sinks, the one array of the 24 unit sinks
on NB of every block (the bias's eight M2 units round M1, dummies at the row ends), since the
plan asks for them as one matched array. The input pair is one ABBA row with a dummy at each
end; the ten loads one row in the LT well, DA's five mirrored by DB's five, MPG and MPD at the
ends; every hv group sits in a guard ring (ptap round the NMOS, ntap at the well's own potential
round each PMOS well) under one ThickGateOx shape, the lv devices of shift and out in rings of
their own. Core area 8,308 um² (79.2 x 104.9 um; the plan's goal 15,000), 434 fF of wiring in
the extraction (layout run below).

`signoff run signoff/icefall_sense_layout.toml` (kind analog): drc (the kit's KLayout deck): no
violation; lvs (Magic and netgen): 87 devices and 6 ports match; pex (capacitance); the row
hysteresis_drawn, 25.94 mV worst at VTH 1.75 V (limit 15 to 45): SIGNOFF PASS, 2026-12-23 at
commit 532525b, 9 s; again at commit 17644d6 on 2026-12-24, 8 s.

## Model

model/icefall_sense.va (Verilog-A, OpenVAF, continuous time only) has the cell's ports: offset
and hysteresis as quadratics in VTH, the hysteresis fed back from its output state s, one pole
per edge set by the delay at 50 mV overdrive, supply current per rail as a function of s, and
OUT = VDDL·s through 10 kOhm. `make fit` (model/fit.py) writes its parameters per corner,
model/params.inc (committed, generated), from block corner runs: the bias block's I0, the pair
block's trips (offset, hysteresis), the pair and shift blocks' delays, and the idd bench on the
extracted whole. The model bench (tools/modelbench.py, row model_trips) runs the trip deck on
the extracted comparator and on the model at VTH 1.0, 1.75 and 2.5 V: 0.162 / 0.418 / 0.337 mV
worst (tt / ss_cold / ff_hot) in the sign-off run below, limit 5 mV. `make model` compiles the
model and runs that bench at tt.

## Receiver logic

rtl/icefall_sense_rx.sv (SystemVerilog, VDDL domain, the link controller's clock): a two-flop
synchroniser of OUT, a deglitch filter of 0 to 15 clocks, sticky rise and fall events with
write-one-to-clear, and a level interrupt with a mask per event; reset active low. Its bench,
tb/icefall_sense_rx_tb.sv (Icarus, fixed seed, a clock-by-clock reference model, every glitch of
0 to 16 clocks against every setting, events across clears, reset in mid-glitch, 10,000 random
clocks), is the command bench rx (row rx_failures); two planted faults (tests/faults/rx_*.patch:
the second synchroniser flop dropped, the rise event's clear dropped) are caught by that row.
flow/ runs OpenROAD-flow-scripts on ihp-sg13g2 at 50 MHz with the slow and fast libraries
(flow/run.py, the command bench rx_flow): setup and hold slack, the router's and the kit's
KLayout DRC, antenna violations and the area, each a row of the project's own.

## Results

Figures of `signoff run signoff/icefall_sense.toml -v`, run on 2026-12-24 at commit 17644d6
(4 min 36 s on 8 cores), on the comparator drawn by `make layout` at that commit and extracted
by signoff (wiring capacitance; the schematic only where LVS compares). Worst case over the
corners tt, ss_cold and ff_hot and the row's conditions; the tt column comes from the same run's
per-corner values (every corner: doc/datasheet.md). The schematic column is the first
landing's sign-off run (commit cd7e58f). Verdict: SIGNOFF PASS, every row met. The figures of
the comparator's rows are the same, to the digits printed, as those of the layout's first
sign-off run at 532525b (the design did not change since).

| row | limit | tt, extracted | worst, extracted, where | worst, schematic | status |
|---|---|---|---|---|---|
| supply current (tt only) | ≤ 1.0 uA (stretch ≤ 0.6) | 0.270 uA | 0.270 uA, tt | 0.270 uA | met, stretch met |
| offset, mean ± 3σ of 30 fixed-seed samples | within ±18 mV | −8.89 .. 10.05 mV (vthr 1.0) | 10.05 mV, tt vthr 1.0 | 5.62 mV | met (the schematic's σ was low: doc/failures.md, item 28) |
| hysteresis | 15 to 45 mV | 27.03 .. 29.05 mV | 25.28 mV, ss_cold vthr 2.5 (greatest 32.31, ff_hot) | 24.95 mV | met |
| delay at 50 mV overdrive | ≤ 5 us (stretch ≤ 2) | 1.39 us | 1.83 us, ss_cold vthr 1.0 | 1.55 us | met, stretch met |
| decisions at ±60 mV, ss_cold, 0 and 70 C | 0 wrong of 21 | – | 0 | 0 | met |
| valid output after VDDH ramp | ≤ 200 us | 8.91 us | 10.45 us, ss_cold | 10.3 us | met |
| terminal voltage over rating, VDDH 3.6 V | ≤ 1.0 | 0.955 | 0.9685, ss_cold | 0.968 | met |
| model trip points | ≤ 5 mV | 0.162 mV | 0.418 mV, ss_cold | – | met |

Rows of the project's own (signoff/icefall_sense.toml), from the same run, extracted:
- decisions with VDDL at 1.32 V on the slow corner (second review, case 1): 0 wrong;
- off-side pair drain below VDDH with VIN at 0 V, VDDH 3.6 V (case 2): at least 0.404 V
  (ss_cold), limit 0.3 V;
- supply current at every corner (review L4): 0.270 / 0.181 / 0.468 uA (tt / ss_cold / ff_hot),
  limit 1.0 uA;
- hysteresis of each of 30 mismatch samples at every corner, VTH 1.0 and 2.5 V (L5): 19.40 to
  36.04 mV, limit 15 to 45;
- hysteresis at ss_cold and ff_hot with VDDH 3.0 and 3.6 V, 0 and 70 C (L3): 24.19 to 33.27 mV;
- VIN and VTH at the datasheet's absolute maximum of 3.2 V, with VDDH up and while it is 0
  (L6, row soa_inputs): peak ratio 0.9705 at every corner, limit 1.0;
- the receiver's bench (rx_failures): 0 failures of 140,155 compared values;
- its flow at 50 MHz: worst setup slack 1.717 ns (the 2 ns bound on sense_i; slow and fast
  libraries), hold slack 0.119 ns, 0 router DRC, 0 KLayout DRC, 0 antenna violations; 61
  cells, 934 um² of standard cells in a 10,288 um² core (the power ring sets it).
All four planted faults in tests/faults/ were caught: the two of the comparator, each patching
the drawn device as well as the schematic, on the extracted netlist (14 wrong decisions; 0.42 mV
of margin), and the two of the receiver by its bench (5,884 and 43,209 failures). doc/review.md
lists every review finding with its run; `make typ` prints every bench's figures at tt.

## Use

    make layout   # build/layout/icefall_sense.gds and doc/layout.png
    make typ      # every bench at tt (mean models) through signoff sim, one results table
    make model    # compiles the Verilog-A model, then the model bench at tt
    make test     # pytest, the datasheet's table and plot script, the layout, both sign-off
                  # configurations, then signoff/pending

Also `make fit` (regenerates model/params.inc from block corner runs), `make curves` (the
datasheet's curve runs through signoff sim into doc/data/, about 3 minutes on 8 cores),
`make signoff-data` (a whole sign-off run's values into doc/data/signoff_values.csv),
`make plots` (doc/plot_*.png from doc/data/, matplotlib in build/plot-venv from PyPI),
`make datasheet` (the datasheet's table of rows from doc/data/signoff_values.csv),
`sh tb/run.sh` (the receiver's bench), `python3 flow/run.py` (its flow, into build/flow),
`make trip` (the trip bench at thresholds 1.0 to 2.5 V in 0.25 V steps), `make soa` (the
soa bench at every corner) and `make cases` (remakes tests/cases). Block benches, not rows, live
in benches/blocks/ and run one corner at a time through the project's runner, for example
`python3 tools/spicerun.py ss_cold benches/blocks/bias_recover.sp`.

## Tools it needs

ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under PDK_ROOT, Python 3.11 or newer
(the tools use only its standard library; pytest for the tests), KLayout's Python module
(`klayout` from PyPI, or the machine's $PYTHON_EXE) for the layout, GNU make, and `signoff`, the
project's sign-off command, which is installed on the machine and not part of this tree (it runs
KLayout's DRC deck, Magic and netgen). The model needs OpenVAF; the receiver's bench Icarus
Verilog (iverilog, vvp); its flow Yosys, OpenROAD and OpenROAD-flow-scripts under FLOW_HOME
(platform ihp-sg13g2); the plot script matplotlib (PyPI).
`signoff` decides: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list (signoff/pending), which CI
prints. `.ci/run` installs what the tests use and calls `make test`.

## Layout of the tree

`cells/` the six subcircuits · `layout/` the layout script and its regions · `benches/` one
deck a row (and delay_od.sp, a curve's), `benches/blocks/` block benches · `model/` the
Verilog-A model, its generated parameters and fit.py · `rtl/` the receiver logic · `tb/` its
bench · `flow/` its OpenROAD flow ·
`tools/` trip.py and soa.py (the trip and soa targets' extraction), runbench.py (runs a deck for
signoff), modelbench.py (the model bench), spicerun.py (runs a deck at one corner by hand),
table.py · `tests/` pytest,
`tests/cases/` synthetic records with their generator, `tests/faults/` planted bugs ·
`signoff/` the locked limits (an unchanged copy of the lock), the configuration, the layout's
configuration, pending · `doc/` datasheet.md with its plots (plot_*.png), their data
(data/, generated) and scripts (curvedata.py, plots.py, dstable.py), review.md (the review's
findings and their tests), failures.md, layout.png.

Numerics: the kit's PSP models stop on "timestep too small" in about one transient in four to
ten at a switching event, whatever the tolerances tried (doc/failures.md, item 20); the stops
follow the thin-oxide devices' gate-current term of the models (item 21). The benches therefore
run through tools/runbench.py, which reruns such a run with a smaller maximum step, then a
tighter reltol, the trapezoidal method, and last a larger shunt conductance, and prints which
attempt finished. In the run above, 195 of the 227 bench runs finished at the first attempt
(22 at the second, 5 at the third, 5 at the fourth) and 16 of the model bench's 18 extracted or
model trip runs at the first (2 at the second).
