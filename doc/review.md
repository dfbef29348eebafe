# Review table

Each finding of the plan's design review (R1-R10), each case of the second review and each
finding of the review of the first landing (L1-L6), with the test or run that covers it and its
result. "Sign-off run" means `signoff run
signoff/icefall_sense.toml -v` on 2026-12-23 at commit cd7e58f (SIGNOFF OPEN: every row met on
the schematic at every corner but model_trips, which is pending). "Block run" means
`python3 tools/spicerun.py CORNER benches/blocks/DECK.sp ...` on the same commit, on the same
day; its logs were read, not kept (build/ is not committed).

## Design review of the plan

| id | finding | test or run | result |
|---|---|---|---|
| R1 | thick-oxide gate overstress hidden by a 3.6 V rating | soa row at every corner (benches/soa.sp: VDDH ramp, VDDL late, VDDL at 0, VIN 2.5 V with VDDH off, wide inputs, VIN 0 V, decisions at 1.0 and 2.5 V; tools/soa.py with per-pair ratings); tests/test_soa.py: 3.3 V on a thin-oxide gate flagged, 3.4 V hv gate-drain flagged, 3.6 V hv PMOS drain-body passed | peak_ratio 0.955 tt, 0.968 ss_cold, worst hv gate pair 3.20 V (ss_cold); the three soa cases pass |
| R2 | start-up branch never exercised | block runs of bias_recover.sp and bias_startup.sp at tt, ss_cold, ff_hot: 10 us ramp, 10 ms ramp, loop forced to zero at 3.6 and 3.0 V and released, dips to 0.8 V and to 0 V | re-arm after forcing at 3.0 V: 1.39 / 18.5 / 0.19 us (tt / ss_cold / ff_hot); back within 10 % 0.79 / 0.85 / 0.77 us after release; start-up current once running at 3.6 V 0.46 / 0.067 / 2.56 nA (< 5 nA); the loop stays up through the 0.8 V dip, so the 0 V dip is the one that tests the start-up, and it restarts |
| R3 | figures that pass when their measurement is missing or has the wrong sign | idd prints total_ua only if neither rail sinks current; each measure failing voids its run (runbench fails on any ngspice error); startup gives 1e6 for an OUT still wrong at 400 us; decide counts mid-rail as wrong; trip.py and soa.py cases in tests/cases (empty, truncated, no device, unrated MOS, too-short hv device, missing node, early end); each bench's figure read at tt in the `make typ` output of 2026-12-23 | pytest 25 passed (22 tool cases, 3 runner checks); idd at tt: VDDH 0.209 / 0.234 uA, VDDL 0.011 / 0.036 uA (OUT high / low), both positive, total 0.270 uA |
| R4 | trip tool misreads real records | tests/test_trip.py on tests/cases: power-up motion with VIN still, repeated turnaround point, kickback (VIN running back 0.3 mV), wrong-way step, step-less record, double crossing, both orders, the 1.737 V step on a 10 mV / 1 mV grid | all pass: the step is found within 1 mV; bad records exit non-zero with no figure |
| R5 | half-latch power-up state and late VDDL never judged | startup row: eight copies, X forced high and low by .ic; VDDL late (100 us after VDDH) and VDDL dip (to 0 at 200-230 us) printed apart; block run of shift_power.sp at ss_cold | valid_us 8.76 us tt, 10.3 us ss_cold (≤ 200); vddl_late_valid_us 12.6 us and vddl_dip_valid_us 12.6 us at tt (sign-off run); shift_power ok_late, ok_dip, ok_restart = 1 |
| R6 | shield passes a rising level too slowly at ss_cold | block run of shift_tshift.sp at ss_cold (i0 = 35 nA); delay row at ss_cold | t_shift 0.296 us rising, 0.254 us falling (≤ 0.6); I_pu 21.6 nA; delay row 1.55 us worst (ss_cold vthr 1.0) |
| R7 | hysteresis lost to DIBL at VTH 2.5 V | block runs of pair_hyst.sp at ss_cold vthr 2.5 and ff_hot vthr 1.0; hysteresis row at every corner | block: 25.3 mV (ss_cold 2.5), 32.2 mV (ff_hot 1.0); row: 24.95 to 32.1 mV over all corners and thresholds; least of 30 mismatch samples 20.6 mV (ss_cold 2.5) |
| R8 | offset budget on the edge of the 30-sample statistic | offset row, 30 fixed-seed samples at tt, ss_cold, ff_hot and vthr 1.0, 2.5 | schematic (cd7e58f), mean / sigma in mV: tt 1.0: 0.48 / 1.71; tt 2.5: 0.48 / 1.70; ss_cold 1.0: 0.45 / 1.70; ss_cold 2.5: 0.50 / 1.71; ff_hot 1.0: 0.48 / 1.70; ff_hot 2.5: 0.48 / 1.70; worst mean + 3 sigma 5.62 mV (±18). Extracted (the layout's sign-off run below): tt 1.0: 0.59 / 3.15; tt 2.5: 0.59 / 3.12; ss_cold 1.0: 0.56 / 3.15; ss_cold 2.5: 0.60 / 3.13; ff_hot 1.0: 0.60 / 3.13; ff_hot 2.5: 0.59 / 3.10; worst mean + 3 sigma 10.05 mV, under the plan's design sigma of 4.0 mV; why the schematic's sigma was lower is open (doc/failures.md, item 28). The samples share their seeds across corners, so the six cells are not independent |
| R9 | CI time on a 2-core machine | time of one trip run (ngspice alone, tools/spicerun.py, ss_cold vthr 2.5 and tt vthr 1.0); the sign-off run; the CI run | 2.4 s a trip run (plan ≤ 20 s); sign-off run 2 min 43 s on 8 cores, 206 runs plus the two faults; CI 3 min 34 s (plan ≤ 30 min on 8 cores); not measured on 2 cores |
| R10 | bias equation and headroom numbers | block runs of bias_startup.sp and bias_recover.sp print the loop current against UT·ln(K)/R from the resistor's own value; pair_hyst.sp prints the headroom | I0 / (UT ln 8 / R) = 1.156 / 1.149 / 1.164 (tt / ss_cold / ff_hot, bias_startup): DIBL between M1 and M2 adds 8-10 % to V(NS), so R is drawn 8 % long and I0 is 49.0 / 33.4 / 83.2 nA at 3.0 V. Open: the 15 % is not removed (a cascode on M2 would be). Headroom at ss_cold: pair Vds 0.36 V at vthr 2.5 (≥ 4 UT), tail Vds 0.336 V at vthr 1.0 (≥ 4 UT + 60 mV) |

## Second review of the plan

Cases found by reading the plan; each was simulated at the shortest bench that shows it, held
for the first plan, was fixed at its cause, and is kept as a row of the project's own
configuration with a planted fault that the row catches.

| case | what held for the plan | fix | test | result |
|---|---|---|---|---|
| 1 | a keeper switched straight from VDDL grows with VDDL while the sink and I_pu follow NB; at ss, 0 C, VDDL 1.32 V it beats the sink and OUT sticks high; the locked rows judge 1.32 V only at ff_hot | keeper in series with a one-unit lv PMOS mirrored from the I_pu diode (I_kp = I0/16) | row decisions_high_vddl (decide at ss_cold, VDDL 1.32 V, 0 and 70 C); fault tests/faults/keeper_unlimited.patch; block run of shift_tshift.sp over process × VDDL 1.08/1.32 × 0/70 C | 0 wrong; the fault gives 14 wrong at ss_cold 0 C, VDDL 1.32 V and is caught; block matrix: X switches both ways in all 12 cells, sink on / (I_pu + keeper) ≥ 1.56, I_pu / sink off ≥ 2.98 |
| 2 | with VDDH at 3.6 V and VIN at 0 V the cross-coupled load pulls the off-side drain to VDDH: 3.6 V gate to drain on the VIN device | the loads' common source LT hangs from VDDH through an rhigh header carrying the tail and gain currents (port LT added to pair and gain) | row vin0_margin (soa bench copies 8 and 9, VIN 0 V with VTH 1.0 and 2.5 V); fault tests/faults/header_shorted.patch; block run of pair_stress.sp | margin ≥ 0.404 V (ss_cold; 0.449 V tt), pair gate-drain ≤ 3.18 V; the fault leaves 6 uV of margin and is caught |

## Review of the first landing (L1-L6)

"Layout sign-off run" means `signoff run signoff/icefall_sense.toml -v` on 2026-12-23 at commit
532525b, on the comparator drawn by `make layout` at that commit and extracted by signoff
(SIGNOFF OPEN: every row met but model_trips, pending); "layout run" means `signoff run
signoff/icefall_sense_layout.toml -v` at the same commit (SIGNOFF PASS: drc, lvs, pex, the row
hysteresis_drawn and the area goal).

| id | finding | fix | test or run | result |
|---|---|---|---|---|
| L1 | planted faults lose their bite once the layout is simulated | each fault patches the drawn device in layout/*.py as well as the schematic; `build = "make layout"` draws the copy again | faults check of the layout sign-off run, on the extracted netlist | keeper_unlimited: 14 wrong decisions (ss_cold 0 C, VDDL 1.32 V), caught by decisions_high_vddl; header_shorted (header drawn 0.96 um long, no bend): VIN-0 margin 0.42 mV against at least 0.3 V, caught by vin0_margin |
| L2 | one transient in four to six stops on 'timestep too small' | three recorded attempts at the cause (doc/failures.md, item 21): not the shunt, not the resistor model; the stops follow the lv devices' PSP gate-current term (1 of 48 with it off in the lv cards, 10 of 48 with it on). Not removed (the kit's physics); retries stay, no tolerance loosened | first-attempt share of the layout sign-off run, read from each run's runner line | 192 of 224 runs at the first attempt (86 %), 22 at the second, 5 at the third, 5 at the fourth; the schematic sign-off run of cd7e58f had 169 of 206 |
| L3 | the range between the locked corners is never simulated | row hysteresis_range (project's own): ss_cold and ff_hot process with VDDH 3.0 and 3.6 V, 0 and 70 C, VTH 1.0 and 2.5 V | that row in the layout sign-off run, extracted | 24.19 mV (ff, 3.6 V, 0 C, VTH 2.5) to 33.27 mV (ss, 3.0 V, 70 C, VTH 1.0), 16 values, limit 15 to 45: met |
| L4 | supply current judged at typical only | row supply_current_corners (project's own): at most 1.0 uA at every corner | that row, extracted | tt 0.270, ss_cold 0.181, ff_hot 0.468 uA: met |
| L5 | hysteresis judged without mismatch | row hysteresis_mismatch (project's own): every one of 30 fixed-seed samples at every corner, VTH 1.0 and 2.5 V, 15 to 45 mV | that row, extracted (180 values) | least 19.40 mV (ss_cold, VTH 2.5, sample 25), greatest 36.04 mV (ff_hot, VTH 1.0): met; least per cell tt 23.11 / 21.23, ss_cold 21.39 / 19.40, ff_hot 26.44 / 24.63 mV (VTH 1.0 / 2.5) |
| L6 | the soa margin is 3 % | none to the circuit (met). The datasheet states the inputs' range: VIN and VTH 0 V to 3.2 V whatever VDDH, not 0 V to VDDH, which overstresses the input pair's gate-to-body at VDDH 3.6 V (doc/failures.md, item 32); row soa_inputs (project's own) holds the 3.2 V case | soa row, vin0_margin row and soa_inputs row, extracted; the final sign-off run | soa peak ratio 0.9685 (ss_cold; schematic 0.968), 0.9548 tt, 0.9335 ff_hot; VIN-0 margin 0.404 V (ss_cold; schematic 0.404); soa_inputs 0.9705 at every corner (sign-off run of 17644d6); the 3.6 V case 1.092 in a scratch run on the schematic (not kept). doc/datasheet.md, Pins, states the range with the VIN-at-0 V case |

"Final sign-off run" means `signoff run signoff/icefall_sense.toml -v` on 2026-12-24 at commit
17644d6 (SIGNOFF PASS, every row met, with the model, the receiver and the L6 row), on a clean
clone of that commit.

## Timing (R9)

| what | where | time |
|---|---|---|
| one trip run (3.4 ms at 2 us maximum step) | tools/spicerun.py, this machine, 8 cores | 2.4 s |
| the sign-off run on the schematic, commit cd7e58f | signoff run, this machine, 8 cores | 2 min 43 s |
| the CI run (.ci/run on a clean clone of commit 43c88c8, empty HOME, apt and pip installs included) | this machine, 8 cores | 3 min 34 s (SIGNOFF OPEN, pytest 25 passed) |
| the layout run (drc, lvs, pex and three trip runs), commit 532525b | signoff run, this machine, 8 cores | 9 s |
| the layout sign-off run (224 runs on the extracted netlist plus the two faults), commit 532525b | signoff run, this machine, 8 cores | 3 min 39 s |
| the CI run (.ci/run on a clean clone of commit caf1f62 beside ../shared, empty HOME, CI=true; apt and pip installs, pytest, the layout, both configurations) | this machine, 8 cores | 4 min 2 s (pytest 28 passed; layout SIGNOFF PASS; SIGNOFF OPEN, model_trips pending); not measured on 2 cores |
| the final sign-off run (227 bench runs, the model bench's 3 corners, the receiver's bench and flow, four faults), commit 17644d6 | signoff run, this machine, 8 cores | 4 min 36 s |
| the curve runs (`make curves CURVE_J=8`: 35 trip, 12 idd and 18 delay_od runs), commit 17644d6 | signoff sim, this machine, 8 cores | 1 min 48 s |
| the receiver's flow alone (flow/run.py: ORFS 42 s, KLayout DRC 43 s) | the final sign-off run, 2 cores | 1 min 25 s |
| the CI run (.ci/run on a clean clone of commit c2556b5 beside ../shared, empty HOME, CI=true; apt and pip installs, pytest, the datasheet's table check and plot script, the layout, both configurations with the model bench, the receiver's bench and flow and four faults) | this machine, 8 cores | 5 min 6 s (pytest 43 passed; layout SIGNOFF PASS; SIGNOFF PASS; nothing pending); the first CI run of this landing, at 944a3aa, failed in the receiver's flow (doc/failures.md, item 35); not measured on 2 cores |
| the CI run after the review mends (HOME=$(mktemp -d) bash .ci/run on a clean clone of commit ee743aa beside ../shared) | this machine, 8 cores | 5 min 32 s (pytest 43 passed; layout SIGNOFF PASS; SIGNOFF PASS, four faults caught; nothing pending) |
