# icefall-sense

A divider-less, field-shielded rail comparator on IHP SG13G2, for the laser-driver domain of an
optical transceiver. A 3.3 V-domain node VIN (1.0 to 2.5 V) drives sg13_hv gates directly and is
compared with the threshold pin VTH; OUT, a 1.2 V flag for a standard-cell input of the link
controller, is high while VIN is above the trip point. There is no resistor divider, so no
divider current and no divider drift: every thin-oxide (sg13_lv) device sits on VDDL nodes or
behind an sg13_hv NMOS shield gated from VDDL. Under 1 uA from both rails together; no trim.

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

![layout](docs/layout.png)

`make layout` draws the comparator from the kit's PCells (nmosHV, pmosHV, nmos, pmos, rhigh,
ptap1, ntap1) with explicit routes: layout/icefall_sense.py places three regions, one file each
(layout/bias.py, pair.py, shift.py, on the shared helpers of layout/kit.py), joins them on
Metal4/Metal5, labels the six ports, and writes build/layout/icefall_sense.gds (not committed)
and docs/layout.png. Top cell `icefall_sense`; sub-cells icefall_bias, icefall_pair,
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
commit 532525b, 9 s.

## Results

Figures of `signoff run signoff/icefall_sense.toml -v`, run on 2026-12-23 at commit 532525b,
on the comparator drawn by `make layout` at that commit and extracted by signoff (wiring
capacitance; the schematic only where LVS compares). Worst case over the corners tt, ss_cold and
ff_hot and the row's conditions; the tt column comes from the same run's per-corner values. The
schematic column is the first landing's sign-off run (commit cd7e58f). Verdict: SIGNOFF OPEN,
every row met but model_trips, whose model is not built yet (signoff/pending).

| row | limit | tt, extracted | worst, extracted, where | worst, schematic | status |
|---|---|---|---|---|---|
| supply current (tt only) | ≤ 1.0 uA (stretch ≤ 0.6) | 0.270 uA | 0.270 uA, tt | 0.270 uA | met, stretch met |
| offset, mean ± 3σ of 30 fixed-seed samples | within ±18 mV | −8.89 .. 10.05 mV (vthr 1.0) | 10.05 mV, tt vthr 1.0 | 5.62 mV | met (the schematic's σ was low: docs/failures.md, item 28) |
| hysteresis | 15 to 45 mV | 27.03 .. 29.05 mV | 25.28 mV, ss_cold vthr 2.5 (greatest 32.31, ff_hot) | 24.95 mV | met |
| delay at 50 mV overdrive | ≤ 5 us (stretch ≤ 2) | 1.39 us | 1.83 us, ss_cold vthr 1.0 | 1.55 us | met, stretch met |
| decisions at ±60 mV, ss_cold, 0 and 70 C | 0 wrong of 21 | – | 0 | 0 | met |
| valid output after VDDH ramp | ≤ 200 us | 8.91 us | 10.45 us, ss_cold | 10.3 us | met |
| terminal voltage over rating, VDDH 3.6 V | ≤ 1.0 | 0.955 | 0.9685, ss_cold | 0.968 | met |
| model trip points | ≤ 5 mV | – | – | – | open: the model is not built (signoff/pending) |

Rows of the project's own (signoff/icefall_sense.toml), from the same run, extracted:
- decisions with VDDL at 1.32 V on the slow corner (second review, case 1): 0 wrong;
- off-side pair drain below VDDH with VIN at 0 V, VDDH 3.6 V (case 2): at least 0.404 V
  (ss_cold), limit 0.3 V;
- supply current at every corner (review L4): 0.270 / 0.181 / 0.468 uA (tt / ss_cold / ff_hot),
  limit 1.0 uA;
- hysteresis of each of 30 mismatch samples at every corner, VTH 1.0 and 2.5 V (L5): 19.40 to
  36.04 mV, limit 15 to 45;
- hysteresis at ss_cold and ff_hot with VDDH 3.0 and 3.6 V, 0 and 70 C (L3): 24.19 to 33.27 mV.
Both planted faults in tests/faults/, each patching the drawn device as well as the schematic,
were caught on the extracted netlist (14 wrong decisions; 0.42 mV of margin). docs/review.md
lists every review finding with its run; `make typ` prints every bench's figures at tt.

## Use

    make layout   # build/layout/icefall_sense.gds and docs/layout.png
    make typ      # every bench at tt (mean models) through signoff sim, one results table
    make test     # pytest, the layout, both sign-off configurations, then signoff/pending

Also `make trip` (the trip bench at thresholds 1.0 to 2.5 V in 0.25 V steps), `make soa` (the
soa bench at every corner) and `make cases` (remakes tests/cases). Block benches, not rows, live
in benches/blocks/ and run one corner at a time through the project's runner, for example
`python3 tools/spicerun.py ss_cold benches/blocks/bias_recover.sp`.

## Tools it needs

ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under PDK_ROOT, Python 3.11 or newer
(the tools use only its standard library; pytest for the tests), KLayout's Python module
(`klayout` from PyPI, or the machine's $PYTHON_EXE) for the layout, GNU make, and `signoff`, the
project's sign-off command, which is installed on the machine and not part of this tree (it runs
KLayout's DRC deck, Magic and netgen).
`signoff` decides: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list (signoff/pending), which CI
prints. `.ci/run` installs what the tests use and calls `make test`.

## Layout of the tree

`cells/` the six subcircuits · `layout/` the layout script and its regions · `benches/` one deck a row, `benches/blocks/` block benches ·
`tools/` trip.py and soa.py (the trip and soa targets' extraction), runbench.py (runs a deck for
signoff), spicerun.py (runs a deck at one corner by hand), table.py · `tests/` pytest,
`tests/cases/` synthetic records with their generator, `tests/faults/` planted bugs ·
`signoff/` the locked limits (an unchanged copy of the lock), the configuration, the layout's
configuration, pending · `docs/` review.md (the review's findings and their tests), failures.md,
layout.png.

Numerics: the kit's PSP models stop on "timestep too small" in about one transient in four to
ten at a switching event, whatever the tolerances tried (docs/failures.md, item 20); the stops
follow the thin-oxide devices' gate-current term of the models (item 21). The benches therefore
run through tools/runbench.py, which reruns such a run with a smaller maximum step, then a
tighter reltol, the trapezoidal method, and last a larger shunt conductance, and prints which
attempt finished. In the run above, 192 of 224 runs finished at the first attempt and none
needed more than the fourth.
