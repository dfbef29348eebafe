# icefall-sense datasheet

Divider-less rail comparator with field-shielded thin-oxide logic, IHP SG13G2, with its
receiver logic for the 1.2 V domain.

- Senses a 3.3 V-domain node from 1.0 to 2.5 V against a threshold pin, with no resistor
  divider: the node drives sg13_hv gates directly.
- Hands a 1.2 V flag (OUT) to one standard-cell input; every sg13_lv device sits on VDDL nodes
  or behind an sg13_hv NMOS gated from VDDL (field shielding).
- 0.18 to 0.47 uA from both rails together over the corners; no trim; hysteresis 25 to 32 mV
  over the corners (19.4 mV the least of 180 mismatch samples); about 1.4 us from VIN crossing its trip to OUT at 50 mV overdrive (tt).
- Core area 8,308 um² (79.2 x 104.9 um). Receiver logic: 61 standard cells at 50 MHz.
- A Verilog-A model (OpenVAF) within 0.42 mV of the extracted trip points at every corner.

Every figure here is extracted (the layout drawn by `make layout`, extracted by signoff with
wiring capacitance) unless it says otherwise. Each names the run that made it; the figures of
the list above, and any below that name no run, come from the sign-off run.
**The sign-off run** is `signoff run signoff/icefall_sense.toml -v` on 2026-12-24 at commit
17644d6: SIGNOFF PASS, every row below met.

## Block diagram

```
            VDDH (3.0..3.6 V)                                VDDL (1.08..1.32 V)
 ┌───────────┬──────────────┬────────────────┐        ┌──────────┬───────────┐
 │ bias      │ pair         │ gain           │        │ shift    │ out       │      receiver logic
 │ beta mult.│ hv NMOS pair,│ hv PMOS mirror │  VG    │ hv shield│ lv        │ OUT  (VDDL domain,
 │ on rhigh, │ cross-coupled│ → hv NMOS      ├───────►│ gate at  ├─►inverter ├─────► clk of the link
 │ start-up  │ + diode load │ mirror → sink  │        │ VDDL; lv │           │      controller)
 └─────┬─────┘ (hysteresis) └────────────────┘        │ half-    │           │  ┌───────────────┐
       │ NB      ▲      ▲                             │ latch    │           │  │ 2-flop sync   │
       └─► sinks │      │                             └──────────┴───────────┘  │ deglitch 0..15│
                VIN    VTH                                                      │ sticky rise / │
        (through the source's resistance)                                       │ fall, W1C     │
                                                                                │ masked IRQ    │
                                                                                └───────────────┘
```

The comparator is one analog macro, `icefall_sense` (cells/icefall_sense.sp, five blocks
described in README.md); the receiver is synthesised logic, `icefall_sense_rx`
(rtl/icefall_sense_rx.sv), placed with the link controller.

## Pins

### Comparator `icefall_sense`

| pin | dir | domain | operating range | absolute maximum | notes |
|---|---|---|---|---|---|
| VIN | in | VDDH | 1.0 to 2.5 V | 0 V to 3.2 V, whatever VDDH (also while VDDH is 0) | sg13_hv gate: draws only gate leakage; benches drive it through 100 kΩ |
| VTH | in | VDDH | 1.0 to 2.5 V | 0 V to 3.2 V, as VIN | the threshold; the same input device as VIN |
| OUT | out | VDDL | 0 / VDDL | – | high while VIN is above the trip point; drives one standard-cell input (benches: one sg13g2_inv_1) |
| VDDH | supply | – | 3.0 to 3.6 V | 3.6 V (the highest simulated) | bias, pair, gain |
| VDDL | supply | – | 1.08 to 1.32 V | 1.32 V (the highest simulated) | shift, out; may come up before or after VDDH |
| VSS | ground | – | 0 V | – | substrate |

VIN's allowed range (review L6). The input pair's sg13_hv gates sit over a grounded body
(rating 3.3 V gate to any terminal), so VIN and VTH are limited to 3.2 V in absolute terms, not
to VDDH: with VDDH at 3.6 V an input at VDDH would put 3.6 V across that gate (ratio 1.09 of the
rating in a scratch run of the soa bench on the schematic with the inputs at 3.6 V, all three
corners, 2026-12-24, through tools/spicerun.py; not kept). What was run and kept:
- VIN at 0 V with VDDH at 3.6 V (the sensed rail not yet up; the soa bench's copies 8 and 9):
  the input device's gate stays within its rating because the loads hang from an rhigh header;
  soa peak ratio 0.9685 (ss_cold) in the sign-off run, and the off-side drain stays at least
  0.404 V below VDDH (row vin0_margin, limit 0.3 V);
- VIN and VTH at 3.2 V, separately and together, with VDDH up at 3.6 V and with VDDH at 0
  ramping later (benches/soa_inputs.sp, row soa_inputs): ratio 0.9705 at every corner;
- VIN at 2.5 V while VDDH is 0, and the wide cases VIN 2.5 / VTH 1.0 and back (soa row).

### Receiver `icefall_sense_rx` (VDDL domain, synchronous to `clk` but for `sense_i`)

| port | dir | width | function |
|---|---|---|---|
| clk | in | 1 | the link controller's clock, 50 MHz (20 ns) signed off |
| rst_n | in | 1 | reset, active low: asynchronous assertion, released on clk; clears every flop |
| sense_i | in | 1 | the comparator's OUT (asynchronous) |
| filt_len_i | in | 4 | deglitch length, 0 to 15 clocks |
| clr_rise_i, clr_fall_i | in | 1 each | write-one-to-clear pulses (one clock high) for rise_o, fall_o |
| irq_mask_i | in | 2 | 1 masks: bit 0 the rise event, bit 1 the fall event |
| level_o | out | 1 | the deglitched level |
| rise_o, fall_o | out | 1 each | sticky events: a rising / falling edge of level_o was seen |
| irq_o | out | 1 | level interrupt: high while an unmasked event is set |

## Operating range

| quantity | range | where it is held |
|---|---|---|
| VDDH | 3.0 to 3.6 V | ss_cold at 3.0 V, ff_hot at 3.6 V; hysteresis_range at both on both processes |
| VDDL | 1.08 to 1.32 V | ss_cold at 1.08 V, ff_hot at 1.32 V; decisions_high_vddl at 1.32 V on ss |
| temperature | 0 to 70 °C | ss_cold at 0 °C, ff_hot at 70 °C; decisions at 0 and 70 °C; hysteresis_range |
| VIN, VTH | 1.0 to 2.5 V | trip, delay, hysteresis rows at VTH 1.0, 1.75, 2.5 V; decisions at thresholds 1.0 to 2.5 V |
| VIN slope | up to 100 V/s for the trip points quoted | trip bench (100 V/s ramps) |
| source resistance | 100 kΩ on VIN and VTH in every bench | all benches |

The corners: tt (tt models, 3.3 V, 1.2 V, 27 °C), ss_cold (ss, 3.0 V, 1.08 V, 0 °C, rhigh /
cap / hbt wcs), ff_hot (ff, 3.6 V, 1.32 V, 70 °C, bcs).

Power-up: OUT is valid within 10.5 us (worst, ss_cold) of VDDH ramping from 0 in 10 us (row
startup, limit 200 us; the sign-off run). While VDDH is absent OUT is not defined (today it reads high, held by
leakage): the receiver should ignore it until VDDH has been up for 200 us.

## Electrical characteristics

Rows of the specification (the locked limits) and of the project (signoff/icefall_sense.toml),
each at every corner it names. The rows' conditions: README.md and the configuration.
Stretch rows gate nothing.

<!-- rows: begin -->
<!-- generated by `python3 doc/dstable.py` from doc/data/signoff_values.csv; do not edit -->
From doc/data/signoff_values.csv (generated by `make signoff-data` from build/signoff/icefall_sense/spec/values.csv, the spec/values.csv of `signoff run signoff/icefall_sense.toml -v` on 2026-12-24 at commit 17644d6 (SIGNOFF PASS; extracted layout) on 2026-12-24 at commit 17644d6); least .. greatest over each row's conditions at
that corner; – where the row does not run at that corner.

| row | of | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| supply_current | specification | ≤ 1 uA | 0.27 | – | – |
| supply_current_stretch | specification | ≤ 0.6 uA (stretch) | 0.27 | – | – |
| offset | specification | -18 to 18 mV | -8.866 .. 10.05 | -8.892 .. 10.01 | -8.781 .. 9.984 |
| hysteresis | specification | 15 to 45 mV | 27.03 .. 29.05 | 25.28 .. 27.33 | 29.94 .. 32.31 |
| delay | specification | ≤ 5 us | 1.373 .. 1.392 | 1.797 .. 1.834 | 0.8416 .. 0.8516 |
| delay_stretch | specification | ≤ 2 us (stretch) | 1.373 .. 1.392 | 1.797 .. 1.834 | 0.8416 .. 0.8516 |
| decisions | specification | ≤ 0 count | – | 0 | – |
| startup | specification | ≤ 200 us | 8.914 | 10.45 | 8.732 |
| soa | specification | ≤ 1 | 0.9548 | 0.9685 | 0.9335 |
| model_trips | specification | ≤ 5 mV | 0.162 | 0.418 | 0.337 |
| decisions_high_vddl | project | ≤ 0 count | – | 0 | – |
| vin0_margin | project | ≥ 0.3 V | 0.4491 | 0.4043 | 0.5196 |
| supply_current_corners | project | ≤ 1 uA | 0.27 | 0.1814 | 0.468 |
| hysteresis_mismatch | project | 15 to 45 mV | 21.23 .. 33.17 | 19.4 .. 31.72 | 24.63 .. 36.04 |
| hysteresis_range | project | 15 to 45 mV | – | 25.23 .. 33.27 | 24.19 .. 32.34 |
| soa_inputs | project | ≤ 1 | 0.9705 | 0.9705 | 0.9705 |
| rx_failures | project | ≤ 0 count | 0 | – | – |
| rx_setup_slack | project | ≥ 0 ns | 1.717 | – | – |
| rx_hold_slack | project | ≥ 0 ns | 0.1191 | – | – |
| rx_route_drc | project | ≤ 0 count | 0 | – | – |
| rx_klayout_drc | project | ≤ 0 count | 0 | – | – |
| rx_antenna | project | ≤ 0 count | 0 | – | – |
<!-- rows: end -->

Which row is which:
- supply_current, supply_current_stretch, supply_current_corners: idle current from VDDH and
  VDDL together, the larger of the two output states (benches/idd.sp);
- offset: midpoint of the rising and falling trips minus VTH, mean − 3σ and mean + 3σ of 30
  fixed-seed mismatch samples, untrimmed (VTH 1.0 and 2.5 V);
- hysteresis, hysteresis_mismatch, hysteresis_range: rising minus falling
  trip at 100 V/s (every VTH of the row; _mismatch every one of 30 samples; _range the slow and
  fast process at VDDH 3.0 and 3.6 V, 0 and 70 °C);
- delay, delay_stretch: VIN pin crossing its trip to OUT at VDDL/2, 50 mV overdrive, worse edge;
- decisions, decisions_high_vddl: wrong flags at ±60 mV about thresholds 1.0 to 2.5 V at
  VDDH 3.0 V, ss, 0 and 70 °C (and VDDL 1.32 V);
- startup: last wrong or undefined flag after VDDH ramps from 0 in 10 us;
- soa, soa_inputs, vin0_margin: terminal voltages against the kit's ratings at VDDH 3.6 V,
  every bench state including start-up (see Pins);
- model_trips: the model's rising and falling trips against the extracted ones (see Model);
- rx_*: the receiver logic (see Receiver).

## Main curves

![Trip points against VTH](plot_trip.png)

Trip points minus VTH against VTH, tt: the rising trip is VTH + 13.5 to 14.5 mV, the falling
VTH − 13.5 to 14.5 mV, from VTH 2.5 V to 1.0 V; offset within 0.07 mV (mean models). From doc/data/trip_vs_vth.csv,
`make curves` (`signoff sim ... trip --corner tt --samples 0 --at vthr=1.0,...,2.5`, the
`make trip` sweep) on 2026-12-24 at commit 17644d6.

![Hysteresis over the corners, the range and mismatch](plot_hysteresis.png)

Hysteresis over the corners (lines), 30 mismatch samples each (dashes) and the slow and fast
process at VDDH 3.0 / 3.6 V and 0 / 70 °C (diamonds), against the 15 and 45 mV limits. From
doc/data/signoff_values.csv, the sign-off run.

![Delay against overdrive](plot_delay.png)

Delay from the VIN pin crossing its trip to OUT at VDDL/2 against overdrive, 10 to 100 mV,
VTH 1.75 V, both edges, every corner (benches/delay_od.sp). From doc/data/delay_vs_od.csv,
`make curves` on 2026-12-24 at commit 17644d6. The slowest case, 10 mV on the slow corner,
takes 3.55 us.

![Supply current against temperature](plot_idd.png)

Idle current from VDDH (µA) and VDDL (nA) with OUT high and low, 0 to 70 °C, each corner's
process and supplies. From doc/data/idd_vs_temp.csv, `make curves` on 2026-12-24 at commit
17644d6.

## Layout

![Layout](layout.png)

`make layout` (layout/icefall_sense.py) draws it from the kit's PCells: 79.2 x 104.9 um,
8,308 um²; the input pair common-centroid (ABBA) with dummies, every sg13_hv group in its guard
ring, the lv devices of shift and out in rings of their own. drc (the kit's KLayout deck) no
violation, lvs (Magic and netgen) 87 devices and 6 ports matched, pex: `signoff run
signoff/icefall_sense_layout.toml` on 2026-12-24 at commit 17644d6, SIGNOFF PASS.

## Model

`model/icefall_sense.va` (Verilog-A, OpenVAF, continuous time): the ports of the cell; offset
and hysteresis as quadratics in VTH through VTH 1.0, 1.75 and 2.5 V; hysteresis fed back from
the output state s; one pole per edge, set by the delay at 50 mV overdrive; supply current per
rail as a function of s; OUT = VDDL·s through 10 kΩ; no input current. Parameters per corner in
model/params.inc, generated by `make fit` (model/fit.py) from block corner runs (pair_hyst,
pair_delay and shift_tshift with the bias block's I0; the idd bench on the extracted whole).
Use:

    openvaf model/icefall_sense.va -o icefall_sense.osdi       (ngspice: osdi icefall_sense.osdi)
    .include model/params.inc
    N1 VIN VTH OUT VDDH VDDL VSS icefall_sense_tt              (or _ss_cold, _ff_hot)

Against the extracted comparator, the same trip deck at VTH 1.0, 1.75 and 2.5 V (the model
bench, tools/modelbench.py, in the sign-off run):

| corner | worst trip error (row model_trips, ≤ 5 mV) | delay rise / fall, extracted | delay rise / fall, model |
|---|---|---|---|
| tt | 0.162 mV | 1.383 / 0.968 us | 1.538 / 0.965 us |
| ss_cold | 0.418 mV | 1.813 / 1.373 us | 2.027 / 1.345 us |
| ff_hot | 0.337 mV | 0.843 / 0.638 us | 1.005 / 0.630 us |

The model's delay comes from the gain and shift block runs, not from the whole; its rising
edge is 11 to 19 % slower than the extracted one. It models neither power-up, nor the supply
dependence within a corner, nor mismatch: use the offset row for the untrimmed spread.

## Receiver

Function (rtl/icefall_sense_rx.sv): two flops synchronise sense_i; level_o takes the
synchronised level once it has differed from level_o on more than filt_len_i consecutive clock
edges, so a pulse or gap of g clocks passes when g > filt_len_i and is dropped otherwise
(filt_len_i = 0 passes every change). A clean step of sense_i between clock edges 0 and 1
reaches level_o at edge 3 + filt_len_i. rise_o and fall_o are set by each edge of level_o and
held until their write-one-to-clear pulse; an edge in the same clock as its clear wins.
irq_o = (rise_o and not irq_mask_i[0]) or (fall_o and not irq_mask_i[1]). A flag that is high
when reset ends is reported as a rising edge.

| figure | value | run |
|---|---|---|
| bench failures (tb/icefall_sense_rx_tb.sv, Icarus, fixed seed) | 0 of 140,155 compared values | the sign-off run (row rx_failures) |
| worst setup slack at 50 MHz, slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) libraries | 1.717 ns (the 2 ns bound on sense_i to the first flop) | the sign-off run (row rx_setup_slack; flow/run.py) |
| worst hold slack | 0.119 ns | the sign-off run (row rx_hold_slack) |
| router DRC / KLayout DRC / antenna violations | 0 / 0 / 0 | the sign-off run (rows rx_route_drc, rx_klayout_drc, rx_antenna) |
| standard-cell area, cells | 934 um², 61 cells (core 10,288 um², set by the power ring) | the sign-off run (flow/run.py's figures) |

Planted faults caught by the bench's row in the sign-off run: the synchroniser's second flop
dropped (5,884 failures) and the rise event's clear dropped (43,209 failures).

## Limits of this datasheet

- Corners are the three locked ones and the range row's eight; VDDH steps (a laser driver's
  noisy rail) are not simulated.
- The offset row is untrimmed, from 30 fixed-seed samples; the samples share their seeds
  across corners.
- Nothing here was measured on silicon.
