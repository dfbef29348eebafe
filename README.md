# icefall-sense

icefall-sense is a rail-sensing comparator on IHP SG13G2 for the laser-driver domain of an
optical transceiver. It compares a node of the 3.3 V domain (VIN, 1.0 to 2.5 V) with a threshold
pin (VTH) and hands a 1.2 V flag (OUT) to one standard-cell input of the link controller. OUT is
high while VIN is above the trip point.

The node drives sg13_hv gates directly, so there is no resistor divider and no divider current
or drift. Every thin-oxide (sg13_lv) device sits on VDDL nodes or behind an sg13_hv NMOS whose
gate is held at VDDL (field shielding). The comparator draws under 1 uA from both rails together
and has no trim. OUT is low whenever the comparator cannot decide: while VDDH is absent or too
low for the input pair, and while either rail comes up, in either order, for VDDH falls of 10 us
or slower (see the datasheet's Power states). It comes with receiver logic for the 1.2 V domain,
a Verilog-A model and a datasheet, [doc/datasheet.md](doc/datasheet.md). The datasheet gives the
pins, the ranges, every row's figures and how each block works.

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
  ready: replica of the pair's VTH side on LT, sink against a PB pull-up ──RDYB──► shift
         (RDYB high holds X low and switches I_pu off)
```

## Blocks

The comparator is six hand-written SPICE blocks under one top cell. Every current in it is a
ratio of the bias current I0, taken through unit hv NMOS sinks on NB.

| block | file | job | key sizes and currents |
|---|---|---|---|
| bias | cells/icefall_bias.sp | weak-inversion beta multiplier on rhigh with a level-sensing start-up, switched off by a copy of the loop current, with no capacitor | I0 = UT·ln 8/R, sized for 50 nA (49.0 nA at tt and 3.0 V in the block run of benches/blocks/bias_startup.sp at commit cd7e58f, 2026-12-23) |
| pair | cells/icefall_pair.sp | hv NMOS pair on a 2·I0 tail with diode (2 fingers) and cross-coupled (3 fingers) hv PMOS loads, α = 1.5, which set the hysteresis | hysteresis 27.04 to 28.96 mV at tt (extracted, the sign-off run under Results). The loads hang from VDDH through an rhigh header (LT), so no pair gate sees more than 3.3 V even with VIN at 0 V. |
| gain | cells/icefall_gain.sp | hv PMOS mirror of the DB load diode into an hv NMOS mirror that ends in the sink on VG | a standing current of I0/32 in the mirror diode |
| shift | cells/icefall_shift.sp | hv NMOS shield (gate at VDDL) from VG to X, X pulled up by an lv PMOS current, half-latch with a keeper whose current NB limits | I_pu = 0.625·I0 (21.6 nA at ss_cold in the block run of benches/blocks/shift_tshift.sp at commit cd7e58f) |
| out | cells/icefall_out.sp | lv inverter driving one `sg13g2_inv_1` | sized for edges of a few ns into about 3 fF |
| ready | cells/icefall_ready.sp | RDY from a replica of the pair's VTH side on LT, with a witness device that takes the replica's current as its headroom goes; the replica's sink beats a pull-up mirrored from PB on node HOLD only while the pair has headroom and the shield passes; a first stage against one I_pu unit, drawn beside the shield so that HOLD stays short; a release delay on a MIM capacitor. RDYB holds X low and switches I_pu off in the shift block | released at VDDH 2.78 / 2.75 / 2.84 V with VTH 2.5 V and 1.51 / 1.86 / 1.57 V with VTH 1.0 V (tt / ss_cold / ff_hot, slow VDDH ramps, schematic, in the model bench of run S5); 3.1 to 11.4 nA more from VDDL (see Results) |
| top | cells/icefall_sense.sp | `.subckt icefall_sense VIN VTH OUT VDDH VDDL VSS`, wires the six blocks | |

## Layout, model and receiver logic

The layout is drawn by `make layout` from the kit's PCells (87.8 x 104.9 um, 9,205 um²). The input pair is
common-centroid with dummies, and every hv group sits in a guard ring.

![layout](doc/layout.png)

The Verilog-A model (model/icefall_sense.va) is fitted inside every sign-off run, at each
corner, from block simulations. tools/modelbench.py runs the block benches through signoff's
header, fits the card with model/fit.py's code and compares the model's trips with the
extracted comparator's (row model_trips). `make fit` writes the same cards to model/params.inc
for your own decks. The receiver logic (rtl/icefall_sense_rx.sv) synchronises OUT, filters
glitches and raises masked interrupts on sticky events. It goes through the kit's OpenROAD flow
at 50 MHz, and the flow's KLayout DRC runs on one thread.

## Using the tree

The targets that run `signoff sim` simulate the extracted layout, so they draw the layout and
compile the model first.

| command | what it does | needs | writes |
|---|---|---|---|
| `make layout` | draws the comparator from the kit's PCells | KLayout's Python module ($PYTHON_EXE) | build/layout/icefall_sense.gds, doc/layout.png |
| `make model` | compiles the model, then runs the model bench at tt (fit and trip comparison) and the model_delay bench (fit and delay comparison) | OpenVAF, signoff | build/model/icefall_sense.osdi, build/signoff/ |
| `make fit` | runs the model bench at tt, ss_cold and ff_hot and gathers the three cards | signoff | model/params.inc |
| `make typ` | every bench at tt with mean models, then one results table | signoff | build/signoff/ |
| `make trip` | the trip bench at VTH 1.0 to 2.5 V in 0.25 V steps | signoff | build/signoff/ |
| `make soa` | the soa bench at every corner (VDDH 3.6 V, VDDL 1.32 V) | signoff | build/signoff/ |
| `make crossings` | each block's shortest bench at the crossings of the operating range, then a table (see below) | ngspice | build/crossings/ |
| `make sweep` | the long VIN sweep by plain ngspice at the three corners, with the attempt that finished | signoff | build/signoff/ |
| `make curves` | the datasheet's curve runs, two at a time | signoff | doc/data/*.csv |
| `make signoff-data` | copies a whole sign-off run's values | a finished `signoff run` | doc/data/signoff_values.csv |
| `make plots` | draws the datasheet's plots from doc/data/ | matplotlib from PyPI in build/plot-venv | doc/plot_*.png |
| `make datasheet` | writes the datasheet's table of rows from doc/data/signoff_values.csv | Python | doc/datasheet.md (the generated block) |
| `make cases` | remakes the synthetic records of tests/cases | Python | tests/cases/ |
| `make test` | pytest, the datasheet table check, the plot script, the layout, both sign-off configurations, then signoff/pending | everything below | build/ |
| `sh tb/run.sh` | the receiver's bench | Icarus Verilog | build/rx_tb/ |
| `python3 flow/run.py` | the receiver's OpenROAD flow and the kit's KLayout DRC on its GDS | Yosys, OpenROAD, ORFS | build/flow/ |
| `python3 tools/spicerun.py CORNER DECK` | one block bench at one corner by hand (for example `python3 tools/spicerun.py ss_cold benches/blocks/bias_recover.sp`) | ngspice | build/blocks/ |

`make crossings` runs bias_startup, pair_hyst, pair_delay and shift_tshift (and pair_stress at
VDDH 3.6 V) once at each crossing below, outside CI, and fails when any case fails. Its results
are kept in the review table, [doc/design_review.rst](doc/design_review.rst).

| crossing | process | rhigh, cap, hbt | VDDH | VDDL | temperature |
|---|---|---|---|---|---|
| X1 | ss | bcs | 3.0 V | 1.08 and 1.32 V | 0 °C |
| X2 | ff | wcs | 3.0 V | 1.08 and 1.32 V | 0 °C |
| X3 | ff | bcs | 3.0 V | 1.08 V | 70 °C |
| X4 | ss | wcs | 3.6 V | 1.32 V | 70 °C |

## Results

Figures of `signoff run signoff/icefall_sense.toml -v` on 2026-12-24 on the tree of commit
c84b7e2 (run S5 of the [review table](doc/design_review.rst), its spec stage 891 s on 8 cores):
every row met at every corner and every fault caught. That run was stopped before its verdict
line (the review table says why), so the verdict of this design is that of CI on a clean clone, in
the review table's timing. The comparator was drawn by `make layout` at that commit and extracted by
signoff with wiring capacitance, and the model was fitted in the same run at each corner. Each
worst case is taken over the corners tt, ss_cold and ff_hot and the row's conditions. The last
figure column is the same run at commit 3db1652 (S4), before the ready block. The datasheet gives
every row at every corner.

| row | limit | tt, extracted | worst, extracted | where | worst at 3db1652 | status |
|---|---|---|---|---|---|---|
| supply_current (tt only) | ≤ 1.0 uA (stretch ≤ 0.6) | 0.286 uA | 0.286 uA | tt | 0.270 uA | met, stretch met |
| offset, mean ± 3σ of 30 fixed-seed samples | within ±18 mV | −9.05 to 8.39 mV | −9.11 mV | ss_cold, VTH 1.0 V | 10.05 mV | met |
| hysteresis | 15 to 45 mV | 27.04 to 28.96 mV | 25.11 mV (greatest 32.33 mV, ff_hot) | ss_cold, VTH 2.5 V | 25.28 mV (32.31 mV) | met |
| delay at 50 mV overdrive | ≤ 5 us (stretch ≤ 2) | 1.41 us | 1.87 us | ss_cold, VTH 1.0 V | 1.83 us | met, stretch met |
| decisions at ±60 mV, ss_cold, 0 and 70 °C | 0 wrong of 21 | – | 0 | ss_cold | 0 | met |
| function_typical (decide bench at tt) | 0 wrong of 21 | 0 | 0 | tt | 0 | met |
| function_corners (decide bench at every corner) | 0 wrong of 21 | 0 | 0 | every corner | 0 | met |
| startup, valid output after VDDH ramp | ≤ 200 us | 23.3 us | 24.8 us | ss_cold | 10.45 us | met |
| soa, terminal voltage over rating at VDDH 3.6 V | ≤ 1.0 | 0.944 | 0.9585 | ss_cold | 0.9685 | met |
| model_trips | ≤ 5 mV | 0.194 mV | 0.403 mV | ss_cold | 0.421 mV | met |

Four locked figures moved by more than numerical noise, each for a reason of the ready block.
Startup now waits for the ready block's release, whose delay D holds X for 7 to 15 us after the
replica has headroom: 17.5 to 24.8 us against 8.7 to 10.5 us, still an eighth of the limit. The
supply current gained the replica's I_r from VDDH and the ready block's pull-up from VDDL
(0.270 to 0.286 uA at tt, 0.468 to 0.495 uA at ff_hot). The delay gained 0.03 us at ss_cold from
XMSW, the switch in series with I_pu. The soa row's worst fell from 0.9685 to 0.9585 (now an hv
NMOS's gate to drain, 3.163 V of 3.3 V, at ss_cold); the change was not traced. Hysteresis
(25.11 against 25.28 mV), offset (9.11 against 10.05 mV, the same 30 seeds) and model_trips
(0.403 against 0.421 mV) moved by less than 1 mV, after the layout was redrawn around the ready
block; these moves were not traced either. The ready block and its hold raise VDDL's idle current by 4.5 to 4.7 nA at
tt, 3.1 to 3.2 nA at ss_cold and 8.6 nA (OUT low) to 11.4 nA (OUT high) at ff_hot, against the
idd curve of commit 17644d6; the last is over the 10 nA budget and is listed in signoff/pending.

The project's own rows, from the same run, extracted:

| row | what it holds | limit | figure |
|---|---|---|---|
| decisions_high_vddl | wrong flags with VDDL at 1.32 V on the slow corner (second review, case 1) | 0 | 0 |
| vin0_margin | off-side pair drain below VDDH with VIN at 0 V, VDDH 3.6 V (second review, case 2) | ≥ 0.3 V | 0.437 V least (ss_cold) |
| supply_current_corners | supply current at every corner (review L4) | ≤ 1.0 uA | 0.286 / 0.192 / 0.495 uA (tt / ss_cold / ff_hot) |
| hysteresis_mismatch | hysteresis of each of 30 mismatch samples at every corner, VTH 1.0 and 2.5 V (L5) | 15 to 45 mV | 21.29 to 37.44 mV |
| hysteresis_range | hysteresis on the slow and fast process at VDDH 3.0 and 3.6 V, 0 and 70 °C (L3) | 15 to 45 mV | 24.54 to 33.28 mV |
| soa_inputs | VIN and VTH at the absolute maximum of 3.2 V, with VDDH up and while it is 0 (L6) | ≤ 1.0 | 0.9719 to 0.9722 |
| model_hysteresis | the hysteresis that the model is fitted to at VTH 1.75 V, at each corner | 15 to 45 mV | 27.84 / 26.17 / 31.14 mV (tt / ss_cold / ff_hot) |
| power_false_high | time OUT is above VDDL/2 with VIN 60 mV below VTH 1.0 or 2.5 V, summed over six decks of rail sequences (review M1, M2, P3) | 0 us | 0 at every corner |
| power_valid | from the later rail reaching its range to OUT right on both sides, the worst sequence (P3) | ≤ 50 us | 27.9 / 38.0 / 20.0 us (tt / ss_cold / ff_hot) |
| vddh_off_low | from VDDH starting to fall in 10 us to OUT low, VIN above VTH (M1) | ≤ 20 us | 2.30 / 3.30 / 1.73 us |
| vddh_step | OUT's excursions to the wrong side on 300 mV VDDH steps in 10 ns, VIN 30 mV either side of 1.75 V | 0 | 0 at every corner |
| rx_failures | the receiver's bench | 0 | 0 of 140,155 compared values |
| rx_setup_slack | worst setup slack at 50 MHz, slow and fast libraries (the 2 ns bound on sense_i) | ≥ 0 ns | 1.7166 ns |
| rx_hold_slack | worst hold slack | ≥ 0 ns | 0.1191 ns |
| rx_route_drc, rx_klayout_drc, rx_antenna | router DRC, the kit's KLayout DRC, antenna violations | 0 | 0 / 0 / 0 |
| (flow figures) | receiver area | – | 61 cells, 934 um² of standard cells in a 10,288 um² core (the power ring sets it) |

The planted faults in tests/faults/ are patches applied to a copy of the project, and each must
turn a met row into a missed one. Each circuit fault patches the drawn device as well as the
schematic, and the copy's layout is drawn again. The last fault is a slip of the layout alone
and belongs to the layout's configuration. The figures are those of CI on a clean clone of
commit 2d8cec7 (run F of the review table, the design of c84b7e2), each fault's worst or range
over the corners it ran.

| fault | slip | caught by | figure in the faulty copy |
|---|---|---|---|
| keeper_unlimited.patch | the keeper switched straight from VDDL | decisions_high_vddl | 7 wrong decisions in each of its two cases (ss, VDDL 1.32 V) |
| header_shorted.patch | the loads' header drawn 0.96 um long | vin0_margin | 0.45 to 0.60 mV of margin |
| pair_diode_dummy.patch | one diode load finger a side wired as a dummy, alpha 3 in place of 1.5 | model_hysteresis, on the fitted model | 67.0 to 83.6 mV |
| rx_single_sync.patch | the synchroniser's second flop dropped | rx_failures | 5,884 failures |
| rx_no_clear.patch | the rise event's clear dropped | rx_failures | 43,209 failures |
| hold_unwired.patch | the shift's RDYB input tied to VSS in the schematic and the drawing, so nothing holds X or switches I_pu | power_false_high | 2,574 to 3,851 us of false high |
| da_riser_via.patch | the via landing DA's outer riser on its gate track left out of the layout | lvs of the layout's configuration | 52 nets in the layout against 51 |

The layout's own configuration, `signoff run signoff/icefall_sense_layout.toml` (kind analog),
gave SIGNOFF PASS on 2026-12-24 at commit c84b7e2 (under a minute, with its fault), after passing
at commits 532525b, 17644d6 and 1b081e2.

| check | result |
|---|---|
| drc (the kit's KLayout deck) | no violation |
| lvs (Magic and netgen) | 116 devices and 6 ports match |
| pex | capacitance, 537.6 fF of wiring |
| hysteresis_drawn (15 to 45 mV) | 26.22 mV worst, VTH 1.75 V |
| area (at most 15,000 um²) | 9,205 um² |

## Tools it needs

| tool | used for |
|---|---|
| ngspice 45 with the kit's OSDI models | every bench |
| the IHP SG13G2 kit under PDK_ROOT | models, PCells, DRC and LVS decks, standard cells |
| Python 3.11 or newer | the tools, which use only its standard library |
| pytest | the tests |
| KLayout's Python module (`klayout` from PyPI, or the machine's $PYTHON_EXE) | the layout, with psutil for the kit's PCell library |
| GNU make | the targets above |
| OpenVAF | the model |
| Icarus Verilog (iverilog, vvp) | the receiver's bench |
| Yosys, OpenROAD, and OpenROAD-flow-scripts under FLOW_HOME (platform ihp-sg13g2) | the receiver's flow, whose scripts need PyYAML |
| matplotlib from PyPI | the plot script |
| `signoff` | sign-off (it runs KLayout's DRC deck, Magic and netgen) |

`signoff` is the project's sign-off command. It is installed on the machine and is not part of
this tree. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list, signoff/pending, which CI prints. `.ci/run`
installs what the tests use and calls `make test`.

The specification names two of the kit's rules to be measured by a script of the project's own
as well. LU.b requires every part of an N+ area outside a well to lie within 20 um of a
substrate tie. The wide-metal spacing requires 0.22 um beside Metal1 wider than 0.3 um and
0.24 um beside Metal2 to Metal5 wider than 0.39 um over a run above 1 um, 0.6 um where width and
run pass 10 um, and 5 um beside TopMetal2 wider than 5 um with a run above 50 um. The project
does not write that script. signoff's DRC runs the kit's KLayout deck, which holds both rules,
and the project writes no check of what signoff checks.

## Layout of the tree

| folder | contents |
|---|---|
| cells/ | the seven subcircuits (six blocks and the top) |
| layout/ | the layout script (icefall_sense.py), its regions (bias.py, pair.py, shift.py, ready.py) and the shared drawing code (kit.py) |
| benches/ | one deck a row, delay_od.sp for the delay curve and sweep.sp for the long sweep |
| benches/blocks/ | block benches, which are not rows and run one corner at a time through tools/spicerun.py |
| model/ | the Verilog-A model, fit.py and the generated model/params.inc |
| rtl/, tb/, flow/ | the receiver logic, its bench and its OpenROAD flow |
| tools/ | trip.py and soa.py (the trip and soa measurements), rawfile.py, runbench.py (runs a deck for signoff), modelbench.py (the model bench), spicerun.py (runs a deck at one corner by hand), crossings.py, sweep.py, attempts.py (counts the finishing attempts of a run), table.py |
| tests/ | pytest, with synthetic records and their generator in tests/cases/ and planted bugs in tests/faults/ |
| signoff/ | the locked limits (an unchanged copy of the lock), the configuration, the layout's configuration, pending |
| doc/ | datasheet.md, design_review.rst (the review table), failures.md (the failure notes), the plots (plot_*.png) with their scripts (curvedata.py, plots.py, dstable.py) and data (data/, generated), layout.png |

## Numerics

The kit's PSP models stop on "timestep too small" in about one transient in four to ten, at a
switching event, whatever the tolerances tried ([failures](doc/failures.md), items 20 and 21).
The benches therefore run through tools/runbench.py, which reruns such a run with a fixed order
of changes and prints which attempt finished. The datasheet's section "Simulating the
comparator" gives the settings, the order and the share of runs that finish at each attempt, so
that you can run your own decks without the project's runner.
