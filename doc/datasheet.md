# icefall-sense datasheet

icefall-sense compares a node of the 3.3 V domain with a threshold pin and flags the result in
the 1.2 V domain. You connect VIN to the node through its own source resistance, drive VTH from
your reference, and read OUT with one standard-cell input. OUT is high while VIN is above the
trip point.

The node drives sg13_hv gates directly, so no resistor divider draws current or drifts. Every
sg13_lv device sits on VDDL nodes or behind an sg13_hv NMOS whose gate is held at VDDL (field
shielding). The comparator has no trim. Its receiver logic, icefall_sense_rx, samples OUT on the
link controller's clock, and a Verilog-A model stands in for the comparator in long runs.

| figure | value |
|---|---|
| supply current, both rails together | 0.19 to 0.50 uA over the corners |
| hysteresis | 25 to 32 mV over the corners, 21.3 mV the least of 180 mismatch samples |
| delay from VIN crossing its trip to OUT, 50 mV overdrive | about 1.4 us at tt |
| power states | OUT low while the comparator cannot decide, for VDDH falls of 10 us or slower. Valid within 38 us of the later rail in the power decks, and later with VDDL up long before VDDH |
| core area | 9,205 um² (87.8 x 104.9 um) |
| receiver logic | 61 standard cells at 50 MHz |
| model | within 0.403 mV of the extracted trip points at every corner, fitted in the sign-off run |

Every figure here is extracted (the layout drawn by `make layout`, extracted by signoff with
wiring capacitance) unless it says otherwise. Each names the run that made it. The figures of
the table above, and any below that name no run, come from the sign-off run.
**The sign-off run** is `signoff run signoff/icefall_sense.toml -v` on 2026-12-24 at commit
c84b7e2 (run S5 of the review table). Its spec stage met every row below, and each planted fault
was caught in its own run. The run was stopped before its verdict line (the review table says
why), so the verdict of this design is that of CI on a clean clone (the review table's timing).
The curves name their own runs.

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

The comparator is one analog macro, `icefall_sense` (cells/icefall_sense.sp), made of the five
blocks that the section "Design" describes. The receiver is synthesised logic,
`icefall_sense_rx` (rtl/icefall_sense_rx.sv), placed with the link controller.

## Pins

### Comparator `icefall_sense`

| pin | direction | domain | operating range | notes |
|---|---|---|---|---|
| VIN | in | VDDH | 1.0 to 2.5 V | sg13_hv gate that draws only gate leakage. The benches drive it through 100 kΩ. |
| VTH | in | VDDH | 1.0 to 2.5 V | the threshold, on the same kind of input device as VIN |
| OUT | out | VDDL | 0 or VDDL | high while VIN is above the trip point. It drives one standard-cell input (one sg13g2_inv_1 in the benches). |
| VDDH | supply | – | 3.0 to 3.6 V | bias, pair and gain |
| VDDL | supply | – | 1.08 to 1.32 V | shift and out. It may come up before or after VDDH. |
| VSS | ground | – | 0 V | substrate |

### Receiver `icefall_sense_rx`

Every port is in the VDDL domain and synchronous to `clk`, except `sense_i`.

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | the link controller's clock, signed off at 50 MHz (20 ns) |
| rst_n | in | 1 | reset, active low, asserted asynchronously and released on clk. It clears every flop. |
| sense_i | in | 1 | the comparator's OUT (asynchronous) |
| filt_len_i | in | 4 | deglitch length, 0 to 15 clocks |
| clr_rise_i, clr_fall_i | in | 1 each | write-one-to-clear pulses (one clock high) for rise_o and fall_o |
| irq_mask_i | in | 2 | a 1 masks an event (bit 0 the rise event, bit 1 the fall event) |
| level_o | out | 1 | the deglitched level |
| rise_o, fall_o | out | 1 each | sticky events, set when a rising or falling edge of level_o was seen |
| irq_o | out | 1 | level interrupt, high while an unmasked event is set |

## Operating range

| quantity | range | where it is held |
|---|---|---|
| VDDH | 3.0 to 3.6 V | ss_cold at 3.0 V, ff_hot at 3.6 V, and hysteresis_range at both on both processes |
| VDDL | 1.08 to 1.32 V | ss_cold at 1.08 V, ff_hot at 1.32 V, and decisions_high_vddl at 1.32 V on ss |
| temperature | 0 to 70 °C | ss_cold at 0 °C, ff_hot at 70 °C, decisions at 0 and 70 °C, and hysteresis_range |
| VIN, VTH | 1.0 to 2.5 V | trip, delay and hysteresis rows at VTH 1.0, 1.75 and 2.5 V, and decisions at thresholds 1.0 to 2.5 V |
| VIN slope | up to 100 V/s for the trip points quoted | the trip bench (100 V/s ramps) |
| source resistance | 100 kΩ on VIN and VTH | every bench |
| VDDH slew | falls inside the range no faster than 600 mV in 10 us. A fall from 3.6 to 3.0 V in 3 us or less can reset the ready block and hold OUT low for tens of microseconds while VIN is above VTH | not held by a bench; the figures are review finding D1's cases, run outside the project's runs. The step bench holds 300 mV steps in 10 ns. |

| corner | process | VDDH | VDDL | temperature | rhigh, cap, hbt |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 1.2 V | 27 °C | typical |
| ss_cold | ss | 3.0 V | 1.08 V | 0 °C | wcs |
| ff_hot | ff | 3.6 V | 1.32 V | 70 °C | bcs |

OUT is valid within 24.8 us (worst, ss_cold) of VDDH ramping from 0 in 10 us with VDDL rising
in 1 us at the same time (row startup, limit 200 us). With VDDL rising as slowly as VDDH, OUT
becomes valid later (see "Power states"), and with VDDL up long before VDDH later still, because
PB must first fall from its level near VDDL. While the comparator cannot decide, OUT is low,
with VDDH absent or below about VTH + 0.25 V, for the rail sequences and VDDH falls that section
gives.

## Absolute maximum ratings

| quantity | rating |
|---|---|
| VIN, VTH | 0 to 3.2 V whatever VDDH, also while VDDH is 0 |
| VDDH | 3.6 V (the highest simulated) |
| VDDL | 1.32 V (the highest simulated) |

The input pair's sg13_hv gates sit over a grounded body, and their rating is 3.3 V from gate to
any terminal. VIN and VTH are therefore limited to 3.2 V in absolute terms and not to VDDH. With
VDDH at 3.6 V, an input at VDDH would put 3.6 V across that gate. A scratch run of the soa bench
on the schematic with the inputs at 3.6 V gave 1.09 of the rating at all three corners
(2026-12-24, through tools/spicerun.py, not kept). With VIN at 0 V and VDDH up, the input
device's gate stays within its rating because the loads hang from an rhigh header (see "Pair").

The cases below were run and are kept as rows.

| case | row | figure |
|---|---|---|
| VIN at 0 V with VDDH at 3.6 V, the sensed rail not yet up (copies 8 and 9 of the soa bench) | vin0_margin (at least 0.3 V) | the off-side drain stays at least 0.437 V below VDDH (ss_cold) |
| every state of the soa bench, including VIN at 0 V, VIN at 2.5 V while VDDH is 0, and the wide inputs VIN 2.5 V with VTH 1.0 V and back | soa (ratio at most 1) | 0.9585 (ss_cold) |
| VIN and VTH at 3.2 V, each alone and both together, with VDDH up at 3.6 V and with VDDH at 0 and ramping later (benches/soa_inputs.sp) | soa_inputs (ratio at most 1) | 0.9719 to 0.9722 over the corners |

## Electrical characteristics

The rows below are the specification's (the locked limits) and the project's own
(signoff/icefall_sense.toml), each at every corner it names. Stretch rows gate nothing.

<!-- rows: begin -->
<!-- generated by `python3 doc/dstable.py` from doc/data/signoff_values.csv; do not edit -->
From doc/data/signoff_values.csv (generated by `make signoff-data` from build/signoff/icefall_sense/spec/values.csv, the spec/values.csv of signoff run signoff/icefall_sense.toml -v on 2026-12-24 on the tree of commit c84b7e2 (spec 27 of 27 rows met, extracted layout; stopped before its verdict, see doc/design_review.rst, run S5) on 2026-12-24 at commit c84b7e2 (tree with uncommitted changes)); least .. greatest over each row's conditions at
that corner; – where the row does not run at that corner.

| row | of | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| supply_current | specification | ≤ 1 uA | 0.2856 | – | – |
| supply_current_stretch | specification | ≤ 0.6 uA (stretch) | 0.2856 | – | – |
| offset | specification | -18 to 18 mV | -9.046 .. 8.389 | -9.106 .. 8.426 | -8.987 .. 8.318 |
| hysteresis | specification | 15 to 45 mV | 27.04 .. 28.96 | 25.11 .. 27.44 | 30.19 .. 32.33 |
| delay | specification | ≤ 5 us | 1.393 .. 1.412 | 1.83 .. 1.867 | 0.8839 .. 0.9008 |
| delay_stretch | specification | ≤ 2 us (stretch) | 1.393 .. 1.412 | 1.83 .. 1.867 | 0.8839 .. 0.9008 |
| decisions | specification | ≤ 0 count | – | 0 | – |
| function_typical | specification | ≤ 0 count | 0 | – | – |
| function_corners | specification | ≤ 0 count | 0 | 0 | 0 |
| startup | specification | ≤ 200 us | 23.34 | 24.76 | 17.45 |
| soa | specification | ≤ 1 | 0.9439 | 0.9585 | 0.9251 |
| model_trips | specification | ≤ 5 mV | 0.194 | 0.403 | 0.155 |
| rx_failures | project | ≤ 0 count | 0 | – | – |
| rx_setup_slack | project | ≥ 0 ns | 1.717 | – | – |
| rx_hold_slack | project | ≥ 0 ns | 0.1191 | – | – |
| rx_route_drc | project | ≤ 0 count | 0 | – | – |
| rx_klayout_drc | project | ≤ 0 count | 0 | – | – |
| rx_antenna | project | ≤ 0 count | 0 | – | – |
| power_false_high | project | ≤ 0 us | 0 | 0 | 0 |
| power_valid | project | ≤ 50 us | 27.87 | 38.02 | 20 |
| vddh_off_low | project | ≤ 20 us | 2.304 | 3.299 | 1.728 |
| vddh_step | project | ≤ 0 count | 0 | 0 | 0 |
| decisions_high_vddl | project | ≤ 0 count | – | 0 | – |
| vin0_margin | project | ≥ 0.3 V | 0.485 | 0.4371 | 0.5599 |
| supply_current_corners | project | ≤ 1 uA | 0.2856 | 0.1921 | 0.4951 |
| hysteresis_mismatch | project | 15 to 45 mV | 22.94 .. 34.27 | 21.29 .. 32.95 | 26.09 .. 37.44 |
| hysteresis_range | project | 15 to 45 mV | – | 25.11 .. 33.28 | 24.54 .. 32.39 |
| soa_inputs | project | ≤ 1 | 0.9721 | 0.9719 | 0.9722 |
| model_hysteresis | project | 15 to 45 mV | 27.84 | 26.16 | 31.14 |
<!-- rows: end -->

| rows | what is measured | bench |
|---|---|---|
| supply_current, supply_current_stretch, supply_current_corners | idle current from VDDH and VDDL together, the larger of the two output states | idd |
| offset | midpoint of the rising and falling trips minus VTH, as mean − 3σ and mean + 3σ of 30 fixed-seed mismatch samples, untrimmed, at VTH 1.0 and 2.5 V | trip |
| hysteresis, hysteresis_mismatch, hysteresis_range | rising minus falling trip at 100 V/s at every VTH of the row. The _mismatch row takes every one of 30 samples, and the _range row the slow and fast process at VDDH 3.0 and 3.6 V, 0 and 70 °C. | trip |
| delay, delay_stretch | VIN pin crossing its trip to OUT at VDDL/2, 50 mV overdrive, the worse edge | delay |
| decisions, decisions_high_vddl | wrong flags at ±60 mV about thresholds 1.0 to 2.5 V (21 judgements) at VDDH 3.0 V, ss, 0 and 70 °C, and for the second row VDDL 1.32 V. A flag is wrong on the wrong side or between VDDL/3 and 2·VDDL/3. | decide |
| function_typical, function_corners | the same judgements at the corner's own supplies, at tt alone and at every corner | decide |
| startup | the last wrong or undefined flag after VDDH ramps from 0 in 10 us with VDDL rising in 1 us at the same time | startup |
| soa, soa_inputs, vin0_margin | terminal voltages against the kit's ratings at VDDH 3.6 V in every bench state, start-up included (see "Absolute maximum ratings") | soa, soa_inputs |
| model_trips | the model's rising and falling trips against the extracted ones (see "Model") | model |
| model_hysteresis | the hysteresis that the model is fitted to at VTH 1.75 V, from the pair and gain blocks at the corner (schematic) | model |
| rx_* | the receiver logic (see "Receiver") | rx, rx_flow |
| power_false_high, power_valid, vddh_off_low | OUT through rail sequences in both orders, absences, dips, slow ramps and held brown-outs (see "Power states") | power (five decks) |
| vddh_step | OUT's excursions to the wrong side on 300 mV VDDH steps in 10 ns | step |

## Power states

OUT is never high while VIN is 60 mV or more below VTH, in either order of the rails, for VDDH
falls of 10 us or slower: while the comparator cannot decide, the ready block holds X low and
switches I_pu off, so OUT is low (see "Ready" under "Design"). A collapse of VDDH in 3 us or less
with VDDL up can drive OUT high for a few microseconds while VIN is below VTH (review finding D1,
cases run outside the project's runs). The power decks run four copies, VTH 1.0 and 2.5 V with
VIN 60 mV above and below, and read OUT against VDDL/2 while VDDL is above 0.6 V (failure note
44). "OUT right" counts from the later rail reaching its range (VDDH 3.0 V, VDDL 1.08 V) to the
last wrong flag of any copy.

| state | deck | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| VDDL up 40 us before, VDDH ramps in 10 us | power | OUT right after | 18.9 us | 26.4 us | 12.7 us |
| VDDH falls to 0 in 10 us, VIN above VTH | power | OUT low after the fall starts | 2.30 us | 3.30 us | 1.73 us |
| VDDH absent for 200 us, VDDL up | power | OUT high while VIN is below | 0 | 0 | 0 |
| VDDH back after 200 us absent | power | OUT right after | 27.9 us | 38.0 us | 20.0 us |
| VDDH up, VDDL ramps in 10 us | power_order | OUT right after | 20.4 us | 25.1 us | 15.1 us |
| VDDH dips to 0 for 20 us | power_order | OUT right after | 17.0 us | 25.2 us | 11.2 us |
| both rails in 10 us | power_both | OUT right after | 20.0 us | 20.4 us | 14.7 us |
| both rails off for 30 us, then in 10 us | power_both | OUT right after | 5.8 us | 12.0 us | 14.6 us |
| each rail in 1 ms, both orders | power_slow, power_slow_h | OUT high while VIN is below | 0 | 0 | 0 |
| VDDH held at 1.5, 2.0, 2.5 and 2.9 V, rising and falling | power_hold | OUT high while VIN is below | 0 | 0 | 0 |
| VDDH steps of 300 mV in 10 ns, VIN 30 mV either side of 1.75 V | step | OUT past VDDL/2 on the wrong side | 0 | 0 | 0 |

From the sign-off run (rows power_false_high, the sum of the decks' figures; power_valid,
the worst; vddh_off_low; vddh_step). In that run the two 1 ms orders were one deck of eight
copies; they were split into power_slow and power_slow_h afterwards, with the same copies and
measures, because the one deck ran up to 440 s with its retries at ss_cold. Below VDDL of
about 0.6 V neither the thin-oxide inverters nor the standard cell that OUT drives switch
cleanly, and OUT may sit near half of VDDL there.
The slowest case is VDDH coming back after an absence: PB then starts near VDDL and the ready
block's first stage, whose load follows PB, lets go only as the pull-up's mirror settles. The
power-sequence plot under "Main curves" shows the power deck at ss_cold.

## Main curves

![Trip points against VTH](plot_trip.png)

Trip points minus VTH against VTH at tt. The rising trip is VTH + 13.5 to 14.4 mV and the
falling trip VTH − 13.5 to 14.5 mV, from VTH 2.5 V to 1.0 V, and the offset is within 0.09 mV
(mean models). From doc/data/trip_vs_vth.csv, written by `make curves` (the `make trip` sweep,
`signoff sim ... trip --corner tt --samples 0 --at vthr=1.0,...,2.5`) on 2026-12-24 at commit
c84b7e2.

![Hysteresis over the corners, the range and mismatch](plot_hysteresis.png)

Hysteresis over the corners (lines), 30 mismatch samples each (dashes), and the slow and fast
process at VDDH 3.0 and 3.6 V and 0 and 70 °C (diamonds), against the 15 and 45 mV limits. From
doc/data/signoff_values.csv, the sign-off run.

![Delay against overdrive](plot_delay.png)

Delay from the VIN pin crossing its trip to OUT at VDDL/2 against overdrive, 10 to 100 mV, at
VTH 1.75 V, both edges, every corner (benches/delay_od.sp). The slowest case, 10 mV on the slow
corner, takes 3.58 us. From doc/data/delay_vs_od.csv, written by `make curves` on 2026-12-24 at
commit c84b7e2.

![Supply current against temperature](plot_idd.png)

Idle current from VDDH (µA) and VDDL (nA) with OUT high and low, 0 to 70 °C, at each corner's
process and supplies. VDDL's current gained 4.4 to 4.9 nA at 0 and 25 °C over the design before
the ready block (the same curve at commit 17644d6), and up to 11.4 nA at 70 °C on the fast
corner. From doc/data/idd_vs_temp.csv, written by `make curves` on 2026-12-24 at commit c84b7e2.

![Power sequence at ss_cold](plot_power.png)

VDDH, VDDL and OUT of the four copies against time at ss_cold (benches/power.sp): VDDL up first,
VDDH up in 10 us, down at 150 us, absent for 200 us (shaded) and back. The copies with VIN below
VTH stay low throughout, but for a rise to about 0.15 V while VDDL passes 0.3 to 0.5 V; those
above it rise once the ready block lets go, and fall within 3.3 us of VDDH starting to fall. From
doc/data/power_seq.csv, written by `make curves` on 2026-12-24 at commit c84b7e2.

## Design

The comparator's current is set once, in the bias block, and every other block takes a ratio
of it through unit hv NMOS sinks on NB. Figures in this section that name no run are the design
values that the cell files gave beside their devices at commit 6fdb84d, from the block benches
in benches/blocks/. The failure notes ([failures.md](failures.md)) tell how several of these
choices were reached.

| net | meaning |
|---|---|
| NB | gate of the unit hv NMOS sink, the only bias net |
| DA, DB | load nodes of the hysteretic pair (VIN side, VTH side) |
| LT | the loads' common source, below VDDH |
| VG | drain of the gain stage's sink, which is on while VIN is below the trip |
| X | the shift block's level node, pulled up by I_pu |
| XO | half-latch output in the VDDL domain, high while VIN is below the trip |

### Bias

The bias block is a beta multiplier in weak inversion. M1 (one unit diode) and M2 (K = 8 units,
source on R) share the gate NB, with both bulks at VSS. Equal currents then need VS2 = UT·ln K
across R, and the slope factor n drops out:

    I0 = UT·ln 8 / R

NB drives the unit hv NMOS sink (sg13_hv_nmos w=8u l=2u ng=2, source and bulk at VSS), which
carries I0. DIBL between M2 (drain near VDDH − 0.8 V) and M1 (drain at NB) adds 8 to 10 % to
VS2, so R is drawn 8 % long for I0 to land on 50 nA (failure note 6). R is 10 segments of
37.5 um of rhigh with 9 bends, an effective 381 um long and 0.46 um wide (828 squares). I0 is
PTAT over a resistor of −2300 ppm/K.

| quantity | tt | ss_cold | ff_hot |
|---|---|---|---|
| I0 | 49 nA at 3.0 V, 50 nA at 3.6 V | 33 nA | 83 to 85 nA |
| R (the kit's model) | 1.23 MΩ | 1.64 MΩ | 0.84 MΩ |
| start-up leakage current ID | – | 4 pA (3.0 V) | 2.6 nA (3.6 V) |

The start-up senses the loop's level and has no capacitor. MU (gate on VR, source on NB) carries
A·exp(−V(NB)/UT), with A = 2000·ID from its W/L of 16.7 against MD's. It conducts only while the
loop is near zero and is off by more than 1e8 once NB is about 0.5 V. Its current pushes NB
directly and, through the 1:8 mirror MQ:MP and the cascode MPC, pulls the sense node S up (8·A,
tens of nA at the weakest corner). While S is high, the injector MJ pulls PB down hard (about
10 uA), so the loop is driven to full current before MC, a unit sink on NB, discharges S.

S therefore re-arms whenever the loop current falls (a brown-out, a slow ramp, a forced zero),
in 1.39 us at tt, 18.5 us at ss_cold and 0.19 us at ff_hot after a forced zero at 3.0 V (block
run B of the review table). Once the loop runs, S is
near 0 and MJ, MU, MQ and MP are off. The start-up then costs only ID plus leakage, under 5 nA.
ID is a leakage-class current from five source-tied hv PMOS diodes into the diode MD, which sets
VR = VGS(MD), about 0.45 V (W/L 1/120). The five diodes are long and narrow to keep ID at most
about 3 nA at ff_hot and 3.6 V. MD's 30 um² of gate keep VR stiff against the kick through MU's
overlap capacitance when NB falls fast (failure note 5).

Three parts of the start-up exist only to keep its devices within their ratings while the loop
is held at zero.

| device | what it is | what it protects |
|---|---|---|
| MPC | PMOS cascode in its own well, gate at the stack node S3 (about 1.6 V) | U cannot fall below about V(S3) + 0.4 V, so MP's gate (near VDDH while off) stays within 3.3 V of its drain (note 3) |
| MK1, MK2 | two diodes that clamp S to about 1.4 V (at 20 nA) to 2 V (at 10 uA) while the loop is at zero | the MJ and MC gates stay within 3.3 V. They carry nothing while the loop runs (note 4). |
| MJ | the injector, W/L 1/10, about 10 uA at S = 2 V | PB stays above VDDH − 1.6 V, so M3 and M4 stay within 3.3 V from gate to body (note 2). Its small gate (2.5 um²) makes S a light node that re-arms fast. |

### Pair

The input pair is hv NMOS, with VIN on M1 (drain DA) and VTH on M2 (drain DB), on a tail of two
unit sinks (2·I0 = 100 nA at tt). Each side is loaded by an hv PMOS diode of 2 unit fingers and
a cross-coupled hv PMOS of 3 fingers whose gate is on the other side's node. With α = 3/2 the
load latches, and the hysteresis is

    ΔV_hys = 2·n·UT·ln α − ΔH_DIBL

about 27 mV at tt. A length of 2 um holds DIBL's share to about 2 mV.

Each input device is two 4u/2u instances (16 um² a device, an ABBA row in the layout), for
σ(ΔVT) = 7 mV·um / 4 um · √2 = 2.5 mV. W/L = 4 keeps the pair in weak inversion at ff_hot
(85 nA a side). The loads are unit hv PMOS fingers of 2u/2u in the LT well with body tied to
source, so no gate ever sees VDDH across its oxide to the body. Every finger is its own
instance, because copies made with m= share one mismatch draw.

The loads' common source LT hangs from VDDH through an rhigh header of 20 segments of 50 um of
0.5 um rhigh (about 3.0 MΩ typical). The header carries the tail, the gain mirror and its
standing current (115 to 150 nA at tt) and drops 0.37 to 0.44 V at tt, so every load node sits
at least I·R_h below VDDH. With VIN at 0 V the off-side drain DA rises only to LT, and the VIN
gate sees VDDH − I·R_h against its 3.3 V gate-to-drain rating (failure note 7, row vin0_margin).
I0 = UT·ln K / R on the same rhigh, so I·R_h tracks UT alone.

### Gain

MPG, an hv PMOS with source and well at LT like the loads, mirrors the DB-side load diode at
1:4 into the hv NMOS diode N1. N1 is mirrored 1:4 (a 2u/2u diode and four 2u/2u units) to the
hv NMOS sink on VG. The latched load makes the DB diode current digital, either at least
0.4·I_tail or about 0. The sink is therefore on (about 60 nA at tt) while VIN is below the trip
and carries only its standing current above it.

N1 carries a standing current of I0/32 so that its drain never collapses onto VSS. MPG's gate
sits near LT, and a collapsed drain would put about 3.3 V across MPG's gate to drain. The
standing current is made from NB by a stack of four unit sinks (I0/4 = 12.5 nA) into the PMOS
diode PBS (4 × 2u/2u, W/L 4), mirrored 8:1 by MPS (2u/4u, W/L 0.5), so 1.6 nA flows into N1. The
sink current is thus I_DB + 4·I0/32. With 1u/1u units the NMOS mirror's spread was 23 % (failure
note 8). N1 carries about 50 fF and settles in about 0.2 us at 15 nA.

MPD, a dummy of MPG on DA with its drain on its source, gives both load nodes the same
capacitance and draws nothing. VG stays between VSS and VDDL, because the sink's drain goes
only to the shift block's shield.

### Shift

The shift block carries the decision into the VDDL domain. X is pulled up to VDDL by the lv
current I_pu and pulled low by the gain stage's sink through the shield XMSH, an hv NMOS with
its gate at VDDL. The lv inverter from X to XO and the keeper on X form a half-latch, and XO is
high while the sink is on. Every current is a ratio of I0, so the sink, the pull-up and the
keeper track.

| current | ratio | at tt | made by |
|---|---|---|---|
| sink, on | 1.2·I0 | 60 nA | the gain stage |
| sink, off | at most 0.2·I0 | at most 10 nA | the gain stage |
| I_b | I0/8 | 6.3 nA | eight unit hv sinks in series on NB, top drain PB at VDDL − 0.4 V |
| I_pu | 5·I_b = 0.625·I0 | 31 nA, at least 20 nA at ss_cold | 10 lv PMOS units against the 2-unit diode |
| I_kp | I_b/2 | 3.1 nA | the keeper, limited by a 1-unit mirror in series |

The sink when on exceeds I_pu + I_kp = 34 nA by 1.75 times static and at least 1.56 times on an
edge, where Cgd couples X into PB. I_pu exceeds the sink when off by 3.1 times static and at
least 2.98 times on an edge. The VDDL current is I_b + I_pu = 37.5 nA with X low, and I_b plus
the sink's off current, at most 16 nA, with X high.

The level shift takes

    t_shift = C_X·VDDL/2 / I_pu

with C_X about 8 fF (X, and VG until the shield cuts off).

Every lv node (PB, K, X, XO) lies within VSS to VDDL in steady state. PB is an lv PMOS diode
pulled only by hv NMOS drains. X meets the hv side only through XMSH, whose gate at VDDL keeps X
at or below VDDL, and VG is touched only by NMOS drains. A 1 V/us drop of VDDL couples X to
about −0.4 V, where the shield's source junction clamps it, and leaves PB up to 0.7 V above
VDDL for a moment, with no lv pair beyond VDDL (block bench).

| device | size | reason |
|---|---|---|
| mirror diode XMD1, XMD2 | two lv PMOS units of 0.5u/8u | moderate inversion, for more gate capacitance against the mirrors' Cgd, 4 um² a unit for matching, and the least leakage |
| XMC | hv NMOS gate capacitor of about 400 to 500 fF from PB to VSS, depleted | without it X's edges swing I_pu by about ±35 % (note 11). It goes to VSS so that PB starts low at power-up, since a capacitor to VDDL took about 30 us to pull down (note 12). The hv oxide has no gate leakage (note 16). |
| keeper XMKS over XMK1 | a minimum switch on XO at VDDL over a 1-unit limiter (0.5·I_b) whose drain is X | with the switch on top, K stays at VDDL and no charge of the switch's channel joins the keeper current when X falls (note 13). A keeper switched straight from VDDL sticks X high at ss, 0 °C, VDDL 1.32 V (note 14). |
| half-latch inverter | short lv NMOS, long lv PMOS | the short lv NMOS leaks least because of its halo implant (0.3 nA at ff_hot for 0.3u/0.13u against 3.4 nA at 1 um long), and the long lv PMOS leaks least and keeps the gate small (note 15) |

### Out

The lv inverter from XO to OUT drives one sg13g2_inv_1 input of the link controller. OUT is high
while VIN is above the trip (XO low). It is sized for edges of a few ns into about 3 fF and for
low leakage, with the same short NMOS and long PMOS as the half-latch.

### Ready

The ready block decides whether the signal path can decide, and while it cannot, it holds X
low and switches I_pu off, so OUT is low. It works from the path's own condition, not from the
bias alone: the bias runs from VDDH of about 1.2 V, while the pair needs about VIN + 0.5 V.

A replica of the pair's VTH side carries I_r, about I0/9 (5.45 nA at tt, failure note 46), on
LT. XRN has VTH on its gate, as M2 does, and M2's total size. XRP, its load diode, runs at about
four times the current density of the pair's diodes, so the replica runs out of headroom before
the pair does. The witness XRW, the size of XRN, has its gate
on VTH and its source on the replica's drain RD. Against XRN it carries

    I_W / I_r ≈ exp(−(RD − RS) / UT)

so it takes the load's current over as the replica's headroom RD − RS falls below a few UT. XRC
copies what is left of the load current into the sink of node HOLD, through a shield gated from
VDDL like the path's own. A pull-up of 1.5 I_pu units mirrored from PB, 2 units while not ready,
sets the comparison, so HOLD is low (ready) only while the replica has headroom, the bias and the
pull-up's mirror have settled and VDDL is high enough for a shield to pass. A leaker keeps HOLD
high while every current is leakage. The sink and its pull-up draw from VDDL only
while ready. Against the design before the ready block, VDDL's idle current rose by 4.5 to
4.7 nA at tt, 3.1 to 3.2 nA at ss_cold, and 8.6 nA (OUT low) to 11.4 nA (OUT high) at ff_hot
(idd bench, extracted, the sign-off run against the idd curve of commit 17644d6). The last is
over the 10 nA budget and is listed in signoff/pending.

| condition | HOLD | why |
|---|---|---|
| VDDH absent | high | no sink current, the PB mirror and the leaker pull up |
| bias not running | high | the leaker wins over leakage-level sinks |
| pair short of headroom | high | the witness takes the replica's current |
| PB not settled after VDDL comes up | high | the pull-up is boosted with I_pu |
| VDDL below the shield's threshold | high | the shield does not pass the sink |
| running | low | the sink takes 3 times the pull-up |

On slow VDDH ramps the block lets go at 1.51 / 1.86 / 1.57 V with VTH 1.0 V and at 2.78 / 2.75 /
2.84 V with VTH 2.5 V (tt / ss_cold / ff_hot, schematic, the model bench of the sign-off run),
and at the crossings of the range between 2.75 and 2.84 V with VTH 2.5 V (the review table).

The figures below that name run RD come from plain ngspice runs of benches/power.sp (stopped at
200 us) and benches/step.sp with the ready block's nodes saved, on the extracted netlist of the
CI run at commit 1d67177 (the design of c84b7e2), logs read and not kept.

HOLD drives the first stage, XI1N against one I_pu unit (XI1P, on PB). RN falls once HOLD
passes 0.40 V at ss_cold (0.28 V at tt, 0.19 V at ff_hot, run RD), and only HOLD's rise from
about 10 mV to there stands between the sink stopping and the hold. So HOLD is kept short in the drawing: XI1N sits beside the shield
XRSH in a corner that the sink ring's ThickGateOx leaves open, RN leaves it on Metal4, and
HOLD's 5.5 fF of wiring (the extraction of the layout configuration at c84b7e2) meets only the pull-ups at the foot of the VDDL ring
(failure note 49). The stage draws current only while not ready, and since its load follows PB,
RN rises only as fast as the pull-up's mirror settles.

RN low sets D through XDP, past VDDL/2 within 0.18 us at ss_cold (run RD). Once ready, D is let
down by an NB sink into a 31 fF MIM capacitor: from RN's rise to RDYB's fall takes 7 / 11 / 15 us
(ff_hot / tt / ss_cold, run RD), so that PB and the gain stage settle before X is let go. The capacitor goes to VDDL, so D also starts high when VDDL comes up with PB still
charged from before. Two thick-oxide inverters make RDY and RDYB from D, and a 19 fF MIM
capacitor from VDDL makes RDYB follow VDDL up while VDDL is too low for them (failure note 50).
A third MIM capacitor, from LT to the sink's gate RC, pulls RC down at once when VDDH falls fast,
since RC otherwise decays only through its bleed current. At 3u × 3u (14 fF) it takes RC 40 mV down,
a third of the sink's current, within 1.2 to 1.8 us of a 10 us fall, while a 300 mV VDDH step in
10 ns lifts HOLD to 0.23 V at ss_cold, short of the first stage's 0.40 V (run RD).

In the shift block RDYB drives XMH, an lv NMOS that holds X low, and XMSW, an hv PMOS in series
with the ten pull-up units. XMSW is thick-oxide so that I_pu stays off while VDDL is too low for
the shield, and XMSD, an always-on match at a fifth of its W/L, sits in the mirror diode's
source so that I_pu keeps its ratio. XDP is thick-oxide and XMH 0.5 um long: thin-oxide gates
of the least length on the ready block's slow edges stop the kit's models far more often
(failure notes 40 and 51).

| device | size | reason |
|---|---|---|
| XRT | hv NMOS 2u/8u on NB | I_r about I0/9 (5.45 nA at tt; the long device gives more than its W/L) |
| XRN, XRW | hv NMOS 8u/2u, two fingers | M2's total size and length |
| XRP, XRC | hv PMOS 0.5u/4u in the LT well | about four times the pair's diodes' current density |
| XRD, XRS1 to XRS3 | hv NMOS 1u/2u | the sink, 3 times the pull-up, with 2 um² units for matching (failure note 45) |
| XRB | hv NMOS 0.5u/8u on NB | a bleed of about a fifth of I_r, so that RC follows XRC down |
| XRSH | hv NMOS 0.5u/0.6u, gate at VDDL | the shield, small for little capacitance on HOLD |
| XU1, XU2 | lv PMOS 0.75u/8u and 0.5u/24u on PB | the pull-up, 1.5 units, and its hysteresis |
| XI1N, XI1P | lv NMOS 0.6u/0.13u, lv PMOS 0.5u/8u on PB | the first stage, tripping at 0.40 V at ss_cold |
| XDP, XDS | hv PMOS 0.5u/0.5u, hv NMOS 1u/8u on NB | D set within 0.18 us, let down in 7 to 15 us |
| XCD, XCF, XCB | MIM 4.5u × 4.5u, 3u × 3u and 3.5u × 3.5u | the release delay, LT's fast fall onto RC, RDYB with VDDL |

## Layout

![Layout](layout.png)

`make layout` (layout/icefall_sense.py) draws the comparator from the kit's PCells (nmosHV,
pmosHV, nmos, pmos, rhigh, cmim, ptap1, ntap1), placed one at a time, with boxes, wires, vias, guard
rings and pins drawn by the script. It writes build/layout/icefall_sense.gds (not committed)
and doc/layout.png. The top cell icefall_sense measures 87.8 x 104.9 um, 9,205 um² against an
area goal of 15,000 um². It places four regions, each drawn on Metal1 to Metal3 by its own
file, joins their pins on Metal4 (across) and Metal5 (up and down), and labels the six ports.
The gaps between regions are 3.4 um or more, past NW.b1 (1.8 um) and NBL.c (3.2 um).

| region | file | origin | size | contents |
|---|---|---|---|---|
| bias | layout/bias.py | (0, 0) | 74 × 62 um | icefall_sinks, the one array of the 24 unit sinks on NB, over the bias block's own devices (icefall_bias) |
| pair | layout/pair.py | (0, 65) | 53 × 38 um | icefall_pair (input pair, loads and header) and icefall_gain, over the array so that TAIL and PBS are short |
| shift | layout/shift.py | (58, 65.2) | 21 × 39 um | icefall_shift and icefall_out, right of the pair (VG) and over the array's right end (PB) |
| ready | layout/ready.py | (73.9, −0.6) | 13 × 64 um | icefall_ready, right of the array and under the shift's end (RDYB, VDDL) |

The 24 unit sinks stand in 3 rows of 8 with a VSS dummy at each row end, in one ptap ring. The
bias block's eight M2 units sit as a 3 × 3 block around the diode M1 (common centroid), the
tail and the gain stack fill the two columns on the left, and the shift stack and MC the three
on the right. NB runs on Metal1 only, under VSS shields on Metal2 and Metal3, and leaves the
array on Metal2 under a VSS Metal3 shield with nothing crossing it.

The input pair is one ABBA row (D M1A M2A M2B M1B D) with a dummy at each end, centred on the
region's axis. The ten loads are one row in the LT well (MPD D DA DA CB CB CB | CA CA CA DB DB D
MPG), DA's five mirroring DB's. Every DA-gated load sits left of the axis and every DB-gated
load right of it, and each latch node leaves the row by its own Metal3 risers, so DA and DB never
run side by side (failure note 26). The rhigh header lies on its side under the LT well. In the
shift region the fifteen 0.5u/8u lv PMOS units stand in one column at one pitch (dummy, XMK1,
XMU1 to XMU5, XMD1, XMD2, XMU6 to XMU10, dummy), with the diode pair at the centroid of the ten
pull-up units.

Every hv group sits in a guard ring under one ThickGateOx shape, with ptap round the NMOS and
ntap at the well's own potential round each PMOS well. The lv devices of shift and out sit in
rings of their own. The ready block stacks four rings: the hv sinks, replica and shield in a
ptap ring, with XI1N in a corner that its ThickGateOx leaves open so that HOLD stays short; the
replica loads XRP and XRC in the LT well under XCF; the VDDL well with the pull-ups, XI1P, XDP,
XLK and the thick-oxide PMOS of the inverters, under XCD and XCB; and a ptap ring with the
inverters' NMOS. Bars are ptap1 0.78 um wide or ntap1 1 um wide (NBL.a). Failure notes 22 to
25 give the rules that shaped the rings, pads and implants.

`signoff run signoff/icefall_sense_layout.toml` on 2026-12-24 at commit c84b7e2 gave SIGNOFF PASS.
drc (the kit's KLayout deck) found no violation, lvs (Magic and netgen) matched 116 devices and 6
ports, and pex extracted 537.6 fF of wiring.

## Model

The model, model/icefall_sense.va (module icefall_sense_va, compiled by OpenVAF), has the cell's
six ports and one state s between 0 and 1, a voltage on its internal node st. It runs in
continuous time with smooth functions only. With x = V(VTH):

| quantity | equation |
|---|---|
| offset | vos(x), the quadratic through vos1, vos2 and vos3 at VTH 1.0, 1.75 and 2.5 V |
| hysteresis | hys(x), the quadratic through hys1, hys2 and hys3 at the same thresholds |
| comparison | d = V(VIN) − x − vos(x) + hys(x)·(s − ½) |
| release level | vrel = ½·(vrb + x + vrh + sqrt((vrb − x − vrh)² + vrk²)), a smooth maximum of the bias floor vrb and x + vrh |
| ready | r = (1 + tanh((V(VDDH) − vrel)/vrw)) / 2 |
| decision | f = r·(1 + tanh(d/vsm)) / 2, so that OUT goes low while VDDH is below vrel |
| state | ds/dt = (f − s)/τ, with τ = tau_r while s rises and tau_f while it falls, blended smoothly |
| output | OUT = VDDL·s through rout (s/rout to VDDL and (1 − s)/rout to VSS) |
| supply | I(VDDH) = ih0 + (ih1 − ih0)·s and I(VDDL) = il0 + (il1 − il0)·s, each times tanh(V/0.1 V) so that a rail at 0 V draws nothing |
| inputs | I(VIN) = I(VTH) = 0 |

With s = 0 the output flips when VIN rises past x + vos + hys/2, and with s = 1 it flips back
when VIN falls past x + vos − hys/2. The feedback term carries the sign +, which makes it
positive feedback and gives the hysteresis. With the sign − it would be negative feedback, and s
would follow VIN linearly across hys (failure note 30). The loop gain at the flip is
hys/(2·vsm), 125 at vsm = 0.1 mV and hys = 25 mV. The output snaps at the fold of the tanh, not
at d = 0, so each trip lands inside the band by

    vsm·atanh(r) + hys·(1 − r)/2,  with r = sqrt(1 − 2·vsm/hys)

about 0.4 mV. The card's hysteresis is therefore solved so that the folded trips lie exactly the
block's hysteresis apart (failure note 31). A step of VIN past a trip brings OUT to VDDL/2 after
τ·ln 2, so each edge's pole is τ = delay / ln 2, from the delay at 50 mV overdrive.

The card is fitted in each sign-off run at each corner, from block simulations at that corner,
by the model bench (tools/modelbench.py with model/fit.py's code). The bench then runs the trip
deck on the extracted comparator and on the model at VTH 1.0, 1.75 and 2.5 V (row model_trips).
The row model_hysteresis, the project's own, holds the fitted hysteresis within 15 to 45 mV at
every corner.

| parameters | from |
|---|---|
| I0 for the block runs | bias_startup at the corner's VDDH |
| vos1 to vos3, hys1 to hys3 | pair_hyst (pair and gain) at VTH 1.0, 1.75 and 2.5 V |
| tau_r, tau_f | pair_delay (pair and gain to X) plus shift_tshift (X to OUT) at VTH 1.75 V |
| ih0, ih1, il0, il1 | the idd bench on the extracted comparator |
| vrb, vrh | ready_level (the whole comparator, slow VDDH ramps) at VTH 1.0 and 2.5 V: vrb from the release at 1.0 V, vrh from that at 2.5 V less 2.5 V, each taken back through the smooth maximum |
| rout, vsm, vrw, vrk | fixed at 10 kΩ, 0.1 mV, 2 mV and 50 mV |

`make fit` runs the same model bench at the three corners and writes the cards to
model/params.inc for your own decks. Its first line says so. To use the model:

    openvaf model/icefall_sense.va -o icefall_sense.osdi       (ngspice: osdi icefall_sense.osdi)
    .include model/params.inc
    N1 VIN VTH OUT VDDH VDDL VSS icefall_sense_tt              (or _ss_cold, _ff_hot)

In the sign-off run the model bench fitted these cards (its block figures at VTH 1.75 V) and
compared them with the extracted comparator at VTH 1.0, 1.75 and 2.5 V. The delays come from
`signoff sim signoff/icefall_sense.toml model_delay --corner tt,ss_cold,ff_hot --samples 0` on
2026-12-24 at commit 60456e5, which fits the same cards and runs the delay deck at VTH 1.75 V
(50 mV overdrive) on both. `make fit` wrote model/params.inc at the same commit, with the same
cards.

| corner | I0 | hysteresis, block | card's hys2 | worst trip error (model_trips, at most 5 mV) | delay rise / fall, extracted | delay rise / fall, model |
|---|---|---|---|---|---|---|
| tt | 49.60 nA | 27.84 mV | 28.57 mV | 0.194 mV | 1.383 / 0.968 us | 1.538 / 0.964 us |
| ss_cold | 33.36 nA | 26.17 mV | 26.89 mV | 0.403 mV | 1.813 / 1.373 us | 2.027 / 1.345 us |
| ff_hot | 85.45 nA | 31.14 mV | 31.88 mV | 0.155 mV | 0.843 / 0.638 us | 1.005 / 0.630 us |

The model's delay comes from the block runs, not from the whole comparator, and its rising edge
is 11 to 19 % slower than the extracted one. The model covers neither power-up, nor the supply
dependence within a corner, nor mismatch. Use the offset row for the untrimmed spread.

## Simulating the comparator

You can simulate icefall_sense in your own top-level deck with plain ngspice 45 and the IHP
SG13G2 kit under PDK_ROOT. Use the settings below, which every bench of this datasheet uses.
Note that the kit's PSP models stop a transient at random with "Timestep too small" at a
switching event (the latch at a trip, a step of VIN, the end of a supply ramp), whatever
tolerances are set. A run that stops so must be run again with the changes of the table of
attempts, one at a time and in order, until one finishes. No tolerance is loosened on the way.

### Settings

| setting | value | where |
|---|---|---|
| threads | `set num_threads=1` | .spiceinit |
| the kit's device models | `osdi` of psp103.osdi, psp103_nqs.osdi, r3_cmc.osdi and mosvar.osdi from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi | .spiceinit |
| model checks, printed digits | `set ng_nomodcheck`, `set numdgt=10` | .spiceinit |
| corner libraries | cornerMOSlv.lib and cornerMOShv.lib `mos_tt` (`mos_ss`, `mos_ff`), cornerRES.lib `res_typ` (`res_wcs`, `res_bcs`), cornerCAP.lib and cornerHBT.lib likewise, cornerDIO.lib `dio_tt` | the deck, `.lib` |
| load on OUT | one sg13g2_inv_1 from libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice | the deck, `.include` |
| solver options | `.option method=gear reltol=5e-4 rshunt=1e13` | the deck |
| power-up | ramp VDDH and VDDL from 0 in a transient (10 us in the benches) and run no `.op` | the deck |
| inputs | VIN and VTH through their source resistance (100 kΩ in the benches) | the deck |

The .spiceinit beside the deck then reads:

    set num_threads=1
    set ng_nomodcheck
    set numdgt=10
    osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
    osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
    osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
    osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi

Write $PDK_ROOT out as the kit's path on your machine. Power up by transient, because a failed
operating point turns silently into a transient one and can leave the output half-latch
undecided. The shunt of 1e13 Ω puts 0.36 pA on a node at 3.6 V, below the start-up's 4 pA
leakage-class current at ss_cold.

### Maximum step

Give every transient a maximum step (the fourth number of `tran`). The benches use these:

| record | tran line | maximum step |
|---|---|---|
| VIN ramped at 100 V/s for the trip points | `tran 1u 3.4m 0 2u` | 2 us, 0.2 mV of ramp |
| idle current, decisions, start-up, terminal voltages | `tran 0.5u 400u 0 1u` (length as needed) | 1 us |
| steps of VIN for the delay | `tran 10n 400u 0 20n` | 20 ns |
| the long sweep below, 2 V/ms | `tran 1u 3.4m 0 2u` | 2 us, 4 mV of ramp |

### When a run stops

ngspice prints "Timestep too small" and ends the transient early, so the record ends before its
stop time. Run the same deck again with the next attempt of the table. Each attempt changes the
deck as written, not the attempt before it. The maximum step is multiplied by the factor, and
the extra line is placed after the deck's own `.option` line, where it overrides the same key.
The first attempt that finishes gives the result. The project's benches go through the same
order by tools/runbench.py, which prints the attempt that finished.

| attempt | maximum step | extra line | bench runs finishing here | model-bench runs finishing here |
|---|---|---|---|---|
| 1 | as written | – | 181 (73.0 %) | 40 (95.2 %) |
| 2 | × 0.9 | – | 42 (16.9 %) | 2 (4.8 %) |
| 3 | × 0.8 | – | 13 (5.2 %) | 0 |
| 4 | as written | `.option reltol=1e-4` | 5 (2.0 %) | 0 |
| 5 | × 0.7 | `.option reltol=1e-4` | 1 (0.4 %) | 0 |
| 6 | as written | `.option method=trap` | 5 (2.0 %) | 0 |
| 7 | as written | `.option rshunt=1e12` | 0 | 0 |
| 8 | × 0.5 | `.option rshunt=1e12 gmin=1e-11` | 1 (0.4 %) | 0 |
| 9 | × 0.95 | – | 0 | 0 |
| 10 | × 0.85 | – | 0 | 0 |
| 11 | × 0.75 | – | 0 | 0 |
| 12 | × 0.6 | – | 0 | 0 |
| 13 | × 0.9 | `.option reltol=1e-4` | 0 | 0 |
| 14 | × 0.6 | `.option reltol=1e-4` | 0 | 0 |

The counts are those of the sign-off run, 248 runs of the benches and 42 runs of the model
bench (its block runs, the idd run and the trip runs of the extracted comparator and of the
model), of which none stopped at all fourteen attempts. They come from `python3 tools/attempts.py
build/signoff/icefall_sense`, which reads each run's log, and you can count a run of your own
the same way. The planted faults' runs are not counted. The last six attempts came with the
power decks, whose many rail events stop more often (failure note 40). In the sign-off run of
commit 3db1652, before the ready block, 197 of 230 bench runs finished at the first attempt and
none needed more than four. In the run before this one, at the drawing of failure note 51, one
soa run needed thirteen attempts.

Check that the transient reached its stop time before you read a figure, because a `meas` on a
record that ends early can fail or keep an earlier value.

### The long sweep

A sweep of VIN over its whole allowed range shows these settings on your kind of deck, with no
runner of the project's. benches/sweep.sp ramps VIN from 0 to 3.2 V in 1.6 ms and back through
100 kΩ into two copies of the comparator, at VTH 1.0 V and 2.5 V, each loaded by one
sg13g2_inv_1, after a 10 us ramp of both supplies. OUT is judged every 10 us from 100 us
wherever VIN is more than 60 mV from VTH, 318 samples a copy. A sample is wrong when OUT is on
the wrong side, between VDDL/3 and 2·VDDL/3, or beyond the end of a record that stopped.
`make sweep` runs it on the extracted comparator at each corner with plain `ngspice -b`, the
settings above and the order of attempts.

| corner | attempt that finished | wrong samples | time, all attempts | trips at VTH 1.0 V, rising / falling | trips at VTH 2.5 V, rising / falling |
|---|---|---|---|---|---|
| tt | 3 | 0 of 636 | 31.8 s | 1.0212 / 0.9792 V | 2.5196 / 2.4799 V |
| ss_cold | 1 | 0 of 636 | 13.7 s | 1.0236 / 0.9780 V | 2.5222 / 2.4795 V |
| ff_hot | 1 | 0 of 636 | 15.1 s | 1.0188 / 0.9801 V | 2.5201 / 2.4801 V |

From `make sweep` (`signoff sim signoff/icefall_sense.toml -j 2 sweep --corner
tt,ss_cold,ff_hot --samples 0`) on 2026-12-24 at commit 60456e5. At tt the first two attempts stopped. The trips here are taken at 2 V/ms, so each lies
a few millivolts further out than the 100 V/s trip points of the rows, by the delay times the
slope.

## Receiver

Two flops synchronise sense_i. level_o takes the synchronised level once it has differed from
level_o on more than filt_len_i consecutive clock edges. A pulse or gap of g clocks therefore
passes when g > filt_len_i and is dropped otherwise, and filt_len_i = 0 passes every change. A
change of filt_len_i takes effect at once. A clean step of sense_i between clock edges 0 and 1
reaches level_o at edge 3 + filt_len_i. Each edge of level_o sets rise_o or fall_o, which stays
set until its write-one-to-clear pulse. An edge in the same clock as its clear wins, so no event
is lost.

    irq_o = (rise_o and not irq_mask_i[0]) or (fall_o and not irq_mask_i[1])

Reset sets every flop to 0, so a flag that is high when reset ends is reported as a rising edge.

The flow (flow/run.py) runs OpenROAD-flow-scripts on ihp-sg13g2 with these constraints
(flow/constraint.sdc), which your integration must meet:

| constraint | value |
|---|---|
| clock | 50 MHz, uncertainty 0.2 ns against setup and 0.05 ns against hold |
| synchronous inputs | 4 ns of the controller's clock-to-output and wiring at the latest, 0.1 ns at the earliest, each driven by an sg13g2_buf_4 |
| outputs | 4 ns of the controller's wiring and setup, 0 of its hold, each loading 10 fF |
| sense_i | 2 ns from the pin to the first synchroniser flop, without clock latency, and no hold check |
| fanout | at most 8 on every net, clocks included |
| timing corners | slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) libraries |

The core is 210 sites (100.80 um) by 27 rows (102.06 um), since the power ring wants a core of
100 um or more. After routing, the kit's KLayout DRC deck (main rules, the extra rules and the
antenna deck, with density left out because the flow adds no metal fill) runs on the final GDS
on one thread.

| figure | value | row |
|---|---|---|
| bench failures (tb/icefall_sense_rx_tb.sv, Icarus, fixed seed) | 0 of 140,155 compared values | rx_failures |
| worst setup slack at 50 MHz, slow and fast libraries | 1.717 ns (the 2 ns bound on sense_i) | rx_setup_slack |
| worst hold slack | 0.119 ns | rx_hold_slack |
| router DRC, KLayout DRC, antenna violations | 0, 0, 0 | rx_route_drc, rx_klayout_drc, rx_antenna |
| standard-cell area, cells | 934 um², 61 cells, in a 10,288 um² core | flow/run.py's figures |

The bench compares a clock-by-clock reference model with level_o, rise_o, fall_o and irq_o on
every clock. Its directed parts sweep every glitch of 0 to 16 clocks against every setting, run
events across their clears, check the mask and the latency, reset in mid-glitch and change
filt_len_i while a count runs. 10,000 random clocks follow. The bench runs under Icarus
(`sh tb/run.sh`) and also builds with Verilator 5 (`sh tb/run.sh OUTDIR verilator`), which
prints the same counts. The bench's row caught the receiver's two planted faults in run F of
the review table: the synchroniser's second flop dropped (5,884 failures) and the rise event's
clear dropped (43,209 failures).

## Verification

Every row runs in `signoff run signoff/icefall_sense.toml`, on the extracted comparator at the
three corners, with a fixed-seed mismatch run where the row asks for one. Each row's bench is a
plain ngspice deck in benches/ that feeds VIN and VTH through 100 kΩ and loads OUT with one
sg13g2_inv_1 on a supply of its own, so that the load's current is not counted as the
comparator's. A figure is printed only when its measurement ran. For example idd prints no total
when either rail sinks current or OUT did not reach both states, and the startup bench runs
every case with the half-latch node X forced high and forced low at the start.

tools/trip.py takes the trip points from a ramp record. It splits the record at VIN's turning
point and keeps only the points that move the part's way. Each trip is where |dOUT/dVIN|
between neighbouring points peaks, at the midpoint of those two points. A trip counts only where
OUT crosses VDDL/2 exactly once, the expected way, and swings over at least VDDL/2.

tools/soa.py checks every MOS terminal pair of a bench, the kit's standard cells included,
against these ratings:

| device | gate to drain, source and body | drain to source, drain to body, source to body | least length |
|---|---|---|---|
| sg13_hv_nmos | 3.3 V | 3.7 V | 0.6 um |
| sg13_hv_pmos | 3.3 V | 3.7 V | 0.5 um |
| sg13_lv_nmos, sg13_lv_pmos | 1.6 V | 1.6 V | – |

The block benches in benches/blocks/ are not rows. They run one corner at a time through
tools/spicerun.py, with ideal stand-ins for the neighbouring blocks, and `make crossings` runs
the shortest of them at the crossings of the operating range that the corners do not pair.

| block bench | blocks | what it shows |
|---|---|---|
| bias_startup | bias | the loop comes up through the start-up on a 10 ms VDDH ramp, too slow for junction coupling to start it, and I0 against UT·ln 8/R |
| bias_recover | bias | re-arm and release after the loop is forced to zero at 3.6 and 3.0 V, and recovery from VDDH dips to 0.8 V and to 0 V |
| pair_hyst | pair, gain | hysteresis, the sink's current on and off, the header's drop and headroom |
| pair_delay | pair, gain | delay to X at 50 mV overdrive |
| pair_stress | pair, gain | VIN at 0 V with VDDH up, then wide input differences, and the largest voltage across any hv gate |
| shift_tshift | shift, out | t_shift and the currents that each edge fights, with the sink stepped off, on and off |
| shift_power | shift, out | VDDL arriving late, VDDL dipping, and NB restarting with X latched high |
| ready_level | the whole comparator | the ready block's release on slow VDDH ramps at VTH 1.0 and 2.5 V, which the model bench fits |

Planted faults in tests/faults/ are patches applied to a copy of the project, and each must turn
a met row into a missed one. The review table ([design_review.rst](design_review.rst)) lists
every finding with the run that covers it.

## Limits of this datasheet

- The corners are the three locked ones and the range row's eight. VDDH steps are simulated as
  300 mV in 10 ns at VTH 1.75 V only (step bench); other step sizes and thresholds are not. A
  fall from 3.6 to 3.0 V in 3 us or less can fail (see Operating range).
- The power states are simulated for the sequences of the power decks, on mean models; no
  mismatch sample runs them.
- The offset row is untrimmed, from 30 fixed-seed samples. The samples share their seeds across
  corners.
- Nothing here was measured on silicon.
