Design review
=============

This table keeps every finding of the design reviews of icefall-sense with its failing case,
its severity, the fix (or the reason for none) and the test or run that covers it. The plan was
reviewed before any design work, then each landing: the schematic at every corner, the layout,
the model, logic and datasheet. The failure notes (failures.md) hold the design failures met
while building, with their cause and fix.

Severity:

* **high**: a row of the specification fails, or a device leaves its rating, in ordinary use.
* **medium**: a check can pass while the design fails, or a margin goes unseen.
* **low**: cost, time or records, with no wrong result.

Runs named in the table:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Run
     - What was run
   * - S1
     - ``signoff run signoff/icefall_sense.toml -v`` at commit cd7e58f, 2026-12-23: the five
       blocks as schematic, every locked row met at every corner (model_trips pending then).
   * - S2
     - The same at commit 532525b, 2026-12-23: the drawn comparator, extracted (capacitance).
   * - S3
     - The same at commit 17644d6, 2026-12-24: extracted, with the model bench, the receiver's
       bench and flow and four faults. SIGNOFF PASS.
   * - S4
     - The same at commit 3db1652, 2026-12-24: extracted, with the model fitted in the
       run at each corner and six faults. SIGNOFF PASS: every row met, five faults caught. The sixth fault, a slip of the
       layout alone, belongs to the layout configuration, whose run at commit 1b081e2 passed with
       it caught.
   * - S5
     - The same on the tree of commit c84b7e2, 2026-12-24: extracted, with the ready block, the
       five power decks and the step deck. The spec stage passed 27 of 27 rows in 891 s, and
       each of the six faults of this configuration was caught in its own run. The run was then
       stopped before its verdict: beside the faults, signoff had started a single-threaded run
       of the whole spec on a copy of the tree, after the tree had been committed during the
       run; it had done 146 of the 205 trip runs in 17 minutes when stopped. The verdict of the same design is CI's (timing
       table). The layout configuration's run at the same commit gave SIGNOFF PASS, with
       da_riser_via caught.
   * - B
     - Block benches through ``python3 tools/spicerun.py CORNER benches/blocks/DECK.sp`` at
       commit cd7e58f, 2026-12-23 (logs read, not kept).
   * - X
     - ``make crossings`` (tools/crossings.py) at commit 60456e5, 2026-12-24: each block's
       shortest bench at the four crossings of the operating range.
   * - RX
     - benches/blocks/ready_level.sp through ``python3 tools/spicerun.py`` at each crossing, on
       the schematic at commit c84b7e2, 2026-12-24 (logs read, not kept).
   * - RD
     - benches/power.sp (stopped at 200 us) and benches/step.sp, plain ngspice with the ready
       block's nodes saved, on the extracted netlist of the CI run at commit 1d67177 (the
       design of c84b7e2), 2026-12-24, at tt, ss_cold and ff_hot (logs read, not kept).
   * - W
     - ``make sweep`` at commit 60456e5, 2026-12-24: the long VIN sweep by plain ngspice
       at the three corners.
   * - F
     - ``HOME=$(mktemp -d) bash .ci/run`` on a clean clone of commit 2d8cec7 (the design of
       c84b7e2), 2026-12-25, its log written beside the clone: both configurations SIGNOFF
       PASS. The faults' figures were read from its two report.json files.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 35

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, with its result
   * - R1
     - Thick-oxide gates overstressed at VDDH 3.6 V: in the first plan VG swung rail to rail,
       so the off devices of the gain stage carried 3.5 to 3.6 V gate to drain, and a single
       3.6 V rating scored them 1.000.
     - high
     - Ratings per terminal pair (hv gate pairs 3.3 V, other hv pairs 3.7 V, lv 1.6 V), least
       hv lengths 0.6 and 0.5 um. The gain stage ends in an hv NMOS sink and X is pulled up by
       an lv current, so VG and X stay within VSS to VDDL.
     - soa row at every corner (S1: peak ratio 0.955 tt, 0.968 ss_cold); tests/test_soa.py
       flags 3.3 V on a thin-oxide gate and 3.4 V hv gate to drain, passes 3.6 V hv PMOS drain
       to body.
   * - R2
     - The start-up branch is never exercised: a 10 us VDDH ramp starts the loop through
       junction capacitance, so a dead start-up passes the startup row.
     - high
     - A level-sensing start-up switched off by a copy of the loop current and re-armed when it
       falls, with no capacitor kick.
     - B: bias_recover.sp and bias_startup.sp at tt, ss_cold, ff_hot. Re-arm after the loop is
       forced to zero at 3.0 V: 1.39 / 18.5 / 0.19 us; start-up current once running at 3.6 V
       0.46 / 0.067 / 2.56 nA (under 5 nA); restarts after a dip to 0 V.
   * - R3
     - Figures pass when their measurement is missing or has the wrong sign (a negative supply
       current, a stale meas, an OUT stuck wrong, no matched device, a short raw file).
     - high
     - total_ua printed only when neither rail sinks current and OUT reached both states;
       every failed measure voids its run; valid_us is 1e6 for an OUT still wrong; decide counts
       mid-rail as wrong; trip.py and soa.py fail on empty, short and device-less records.
     - tests/test_trip.py and tests/test_soa.py on tests/cases; idd at tt in S1: VDDH 0.209 /
       0.234 uA, VDDL 0.011 / 0.036 uA (OUT high / low), total 0.270 uA.
   * - R4
     - The trip tool misreads real records: power-up motion with VIN still, a repeated
       turnaround point, kickback, a wrong-way step.
     - medium
     - VIN is the ideal source node; the record is split at VIN's extremum, only points moving
       the part's way are kept, and a trip needs one crossing of VDDL/2 the expected way.
     - tests/test_trip.py: every case in tests/cases passes; the 1.737 V step is found within
       1 mV.
   * - R5
     - The half-latch's power-up state and a late VDDL are never judged.
     - medium
     - Each startup case runs with X forced high and low (eight copies); VDDL late and VDDL
       dipping are printed apart.
     - startup row at every corner (S1: 8.76 us tt, 10.3 us ss_cold); vddl_late_valid_us and
       vddl_dip_valid_us 12.6 us at tt (S1); B: shift_power.sp ok_late, ok_dip, ok_restart = 1.
   * - R6
     - The shield passed a rising level too slowly at ss_cold (X at 0.43 V after 100 us), so
       the delay was about 10 us and a short lv inverter never tripped.
     - high
     - X is pulled to VDDL by an lv PMOS current I_pu and pulled low only through the shield.
     - B: shift_tshift.sp at ss_cold, t_shift 0.296 us rising, 0.254 us falling (budget
       0.6 us); delay row 1.55 us worst (S1).
   * - R7
     - DIBL of short devices takes about 20 mV of the 22 to 24 mV hysteresis at ss_cold,
       VTH 2.5 V.
     - high
     - Pair and load L of 2 um, pair W/L of at least 3, alpha = 1.5 from unit fingers.
     - hysteresis row at every corner: 24.95 to 32.1 mV (S1), 25.28 to 32.31 mV extracted
       (S3).
   * - R8
     - At the planned sigma of 4.8 mV the 30-sample estimate of mean + 3 sigma exceeds 18 mV in
       about 6 % of cells.
     - medium
     - Design sigma at most 4.0 mV (pair devices of 11 um2 or more).
     - offset row, 30 samples at every corner: worst mean + 3 sigma 5.62 mV on the schematic
       (S1, sigma 1.70 mV), 10.05 mV extracted (S3, sigma 3.10 to 3.15 mV).
   * - R9
     - About 220 transients would miss CI's time on a 2-core machine at a 0.1 us maximum step.
     - low
     - Trip ramps of 80 mV either side at a 2 us maximum step, one ngspice thread a run.
     - One trip run takes 2.4 s (B); CI times in the timing table below. Not measured on 2
       cores.
   * - R10
     - The plan sized the bias with n·UT·ln(K)/R and put the pair's source at 0.4 V.
     - low
     - I0 = UT·ln(K)/R with the hv NMOS bulk at VSS; the pair's source at 0.25 to 0.30 V at
       ss_cold, VTH 1.0 V.
     - B: I0 / (UT ln 8 / R) = 1.156 / 1.149 / 1.164 (tt / ss_cold / ff_hot). DIBL between M1
       and M2 adds the 15 %, so R is drawn 8 % long (failures, item 6). Tail headroom 0.336 V
       at ss_cold, VTH 1.0 V.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 35

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, with its result
   * - C1
     - A keeper switched straight from VDDL grows with VDDL while the sink and I_pu follow NB:
       at ss, 0 C, VDDL 1.32 V it beats the sink and OUT sticks high.
     - high
     - The keeper is in series with a one-unit lv PMOS mirrored from the I_pu diode.
     - Row decisions_high_vddl: 0 wrong (S1 to S4). Fault keeper_unlimited.patch: 14 wrong,
       caught (S2, S3). B: X switches both ways in all 12 cells of process, VDDL and
       temperature.
   * - C2
     - With VDDH at 3.6 V and VIN at 0 V the cross-coupled load pulls the off-side drain to
       VDDH: 3.6 V gate to drain on the VIN device.
     - high
     - The loads' common source LT hangs from VDDH through an rhigh header.
     - Row vin0_margin: at least 0.404 V (ss_cold, S2 and S3; limit 0.3 V). Fault
       header_shorted.patch leaves 0.42 mV and is caught (S2, S3).

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 35

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, with its result
   * - L1
     - Once the layout is simulated, faults that patch cells/ change nothing simulated.
     - high
     - Each fault patches the drawn device in layout/ as well as the schematic, with
       ``build = "make layout"``.
     - Faults check, extracted: keeper_unlimited caught by decisions_high_vddl, header_shorted
       by vin0_margin (S2, S3, S4).
   * - L2
     - One transient in four to six stops on 'timestep too small'.
     - medium
     - Three recorded attempts at the cause (failures, item 21): the stops follow the lv
       devices' PSP gate-current term. Not removed, since it is the kit's physics; the runner's
       retries stay and no tolerance is loosened.
     - First-attempt share: 192 of 224 runs (S2), 195 of 227 (S3), 197 of 230 (S4), 181 of 248
       (S5, with the power decks; the last six of the runner's fourteen attempts came with them,
       and one run finished at the eighth). Failure notes 40 and 51 give the ready block's share.
   * - L3
     - The range between the locked corners (slow at 3.6 V and 70 C, fast at 3.0 V and 0 C) is
       never simulated.
     - medium
     - Row hysteresis_range: ss and ff process at VDDH 3.0 and 3.6 V, 0 and 70 C.
     - 24.19 to 33.27 mV, 16 values (S2, S3); limit 15 to 45 mV.
   * - L4
     - Supply current is judged at typical only.
     - low
     - Row supply_current_corners, at most 1.0 uA at every corner.
     - 0.270 / 0.181 / 0.468 uA (tt / ss_cold / ff_hot, S2 and S3).
   * - L5
     - Hysteresis is judged without mismatch.
     - medium
     - Row hysteresis_mismatch: every one of 30 samples at every corner, VTH 1.0 and 2.5 V.
     - 19.40 mV (ss_cold, VTH 2.5 V) to 36.04 mV (ff_hot, VTH 1.0 V), 180 values (S2, S3).
   * - L6
     - The soa margin is 3 %: VIN at 0 V, VDDH 3.6 V puts 3.196 V on the input device's gate
       to drain.
     - low
     - None to the circuit (met). The datasheet gives VIN and VTH 0 to 3.2 V whatever VDDH,
       since VIN at VDDH 3.6 V overstresses the pair's gate to body (failures, item 32); row
       soa_inputs holds the 3.2 V case.
     - soa 0.9685 (ss_cold, S3); vin0_margin 0.404 V; soa_inputs 0.9705 at every corner (S3).

Review of the layout, model, logic and datasheet landings
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 35

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, with its result
   * - M1
     - With VDDL up and VDDH absent for 200 us, VIN 60 mV either side of VTH 1.75 V, OUT read
       high in both copies at tt, ss_cold and ff_hot, extracted: X was held at VDDL by lv
       leakage.
     - high
     - The ready block (cells/icefall_ready.sp): RDY from a replica of the pair's VTH side with
       a witness device, its sink against a pull-up from PB on HOLD. While RDY is low, RDYB
       holds X low through XMH and switches I_pu off through XMSW in the shift block; a 19 fF
       MIM capacitor makes RDYB follow VDDL up while VDDL is too low for the thick-oxide
       inverters.
     - S5: power_false_high 0 us at every corner (the power deck holds VDDH absent for 200 us
       with VDDL up, at VTH 1.0 and 2.5 V); vddh_off_low 2.30 / 3.30 / 1.73 us (tt / ss_cold /
       ff_hot, limit 20 us). Fault hold_unwired.patch (RDYB not wired to the shift) gives
       2,575 to 3,848 us of false high and is caught.
   * - M2
     - Both rails ramping together in 10 us, VIN 80 mV below VTH 2.5 V, ss_cold, extracted: OUT
       above VDDL/2 from 6.1 to 11.9 us, since PB starts at 0 V and I_pu is fully on before NB
       and the sink come up.
     - high
     - As M1, with I_pu off in series while RDY is low, and a release delay D (an NB sink into a
       30 fF MIM capacitor to VDDL) so that PB and the gain stage settle before X is let go.
     - S5: power_false_high 0 us at every corner over the power_both deck (both rails in 10 us,
       twice), power_order (VDDH first, and a 20 us dip) and power_slow and power_slow_h (1 ms ramps in
       either order); power_valid 27.9 / 38.0 / 20.0 us (limit 50 us). The datasheet's section "Power
       states" gives each sequence at each corner.
   * - M3
     - A long sweep of VIN (0 to 3.2 V over 1.6 ms, plain ngspice, extracted) stops on
       'timestep too small' at the trip at tt and at ff, 3.0 V, 0 C, at 2 us and at 1 us
       maximum step. A user's deck has no runner.
     - medium
     - The datasheet's section "Simulating the comparator" gives the options and the order
       of attempts, with the share of the sign-off runs that finishes at each.
     - W: the sweep finished at attempt 3 at tt (the first two stopped), at attempt 1 at
       ss_cold and ff_hot, with 0 wrong of 636 judged samples at each corner (31.8, 13.7 and
       15.1 s). The sign-off run S4 finished 197 of 230 bench runs and 37 of 39 model-bench runs
       at the first attempt; every other run finished by the fourth. The datasheet gives the
       settings, the order of attempts and these shares.
   * - M4
     - The receiver flow's KLayout DRC ran on two threads (``--density_thr=2`` is the kit
       script's thread count).
     - low
     - flow/run.py runs the DRC on one thread.
     - ``python3 flow/run.py`` on the tree committed as 243e283, twice: each of the three DRC decks'
       logs reports one thread; setup slack 1.7166 ns, hold 0.1191 ns, 0 router DRC, 0 KLayout
       DRC, 0 antenna violations, 61 cells, 934.42 um2, as before. The DRC took 81 to 104 s on
       one thread (43 s on two). The rx_flow bench in S4 gave the same figures, 182 s for the whole flow.
   * - M6
     - The specification's later paragraphs were not all built: no rows of the main function,
       a model read from a committed file, no fault that moves the model or is a slip of the
       layout alone, no review table with severities, no crossings, files not to the Style
       section.
     - medium
     - Rows function_typical and function_corners locked; the model bench fits its card at each
       corner from block runs in the same sign-off run; fault pair_diode_dummy.patch (a diode
       load finger on each side gated from LT) and layout fault da_riser_via.patch (a via left out of the drawn pair region, schematic untouched); this table;
       the crossings below; every source file restyled. The own script of the two kit rules
       (LU.b and the wide-metal spacing) is not written, because signoff's DRC runs the kit's
       deck, which holds both, and the project writes no check of what signoff checks.
     - S4: function_typical and function_corners 0 wrong at every corner; model_trips 0.155 /
       0.421 / 0.361 mV (tt / ss_cold / ff_hot) with the card fitted in the run;
       model_hysteresis 27.84 / 26.16 / 31.14 mV; pair_diode_dummy caught by model_hysteresis
       (67.0 to 83.6 mV); da_riser_via caught by lvs in the layout run at 1b081e2 (40 nets in
       the layout, 39 in the schematic). X: every block works at every crossing.

Review of the power-states plan
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 35

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, with its result
   * - P3
     - A ready signal from NB is blind to the signal path: the bias runs from VDDH of about
       1.2 V while the pair needs about VIN + 0.5 V, so a 1 ms ramp at VTH 2.5 V would release X
       for hundreds of microseconds too early, a brown-out held at 2 V leaves OUT arbitrary, and a
       comparator that never recovers scores 0 on both false high and off-low.
     - medium
     - RDY from the path's own condition: a replica of the VTH side, whose load runs at about
       four times the density of the pair's diodes, runs out of headroom before the pair, a
       witness takes its current, and the release waits a further 7 to 15 us on D (run RD). The power_hold deck holds VDDH at 1.5, 2.0, 2.5 and 2.9 V, rising and
       falling; power_valid is 1e6 when OUT is never right; off_low has no figure unless OUT was
       high before the fall.
     - S5: power_false_high 0 us at every corner, power_hold included; power_valid 27.9 / 38.0
       / 20.0 us; vddh_off_low 2.30 / 3.30 / 1.73 us; vddh_step 0 at every corner. The release at
       each crossing is in the table below (ready_level).

Review of the power-states datasheet
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 35

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, with its result
   * - D1
     - Power-state claims held only for the decks' sequences, not for faster VDDH falls or
       VDDL up long before VDDH.
     - medium
     - Claims bound to VDDH falls of 10 us or slower.
     - None; the cases are a filed review's extracted runs.

Crossings
---------

Each block's shortest bench was run once, outside CI, at the crossings of the operating range
that the locked corners do not pair: slow and cold with fast passives, fast and cold with slow
passives, fast and hot at low supply, and slow and hot at high supply (run X).

The bias block is judged by bias_startup (its 10 ms ramp leaves the start-up alone to lift the
loop), the pair and gain by pair_hyst at VTH 1.0, 1.75 and 2.5 V, the shift and out by
shift_tshift, and the delay by pair_delay plus shift_tshift at VTH 1.0 and 2.5 V (the block
sum, as the model's fit adds it). I0 comes from the same crossing's bias run. X4, the only
crossing at VDDH 3.6 V, also runs pair_stress. These are schematic block runs with ideal bias
stand-ins, not extracted figures. bias_startup ramps VDDH to 3.6 V whatever the crossing, so
its figures do not depend on the crossing's supplies.

.. list-table::
   :header-rows: 1
   :widths: 17 15 17 21 15 15

   * - Crossing
     - Bias: I0 at 3.0 V, start-up current at 3.0 / 3.6 V
     - Pair and gain: hysteresis at VTH 1.0 / 1.75 / 2.5 V
     - Shift and out: t_shift rise / fall, I_pu, sink on over I_pu + keeper, I_pu over sink off
     - Delay, worse edge, VTH 1.0 / 2.5 V
     - Result
   * - X1: ss, bcs passives, VDDH 3.0 V, 0 C, VDDL 1.08 V
     - 56.08 nA, 0.012 / 0.057 nA
     - 26.98 / 25.76 / 24.90 mV
     - 0.191 / 0.174 us, 34.5 nA, 1.58, 2.97
     - 1.240 / 1.220 us
     - met
   * - X1 with VDDL 1.32 V
     - as above
     - 27.01 / 25.80 / 25.04 mV
     - 0.257 / 0.203 us, 34.6 nA, 1.58, 2.98
     - 1.439 / 1.419 us
     - met
   * - X2: ff, wcs passives, VDDH 3.0 V, 0 C, VDDL 1.08 V
     - 33.85 nA, 0.054 / 0.618 nA
     - 26.64 / 25.50 / 24.64 mV
     - 0.328 / 0.256 us, 21.1 nA, 1.60, 3.02
     - 2.004 / 1.979 us
     - met; delay stretch (2 us) missed at VTH 1.0 V
   * - X2 with VDDL 1.32 V
     - as above
     - 26.68 / 25.54 / 24.82 mV
     - 0.414 / 0.311 us, 21.2 nA, 1.59, 3.02
     - 2.323 / 2.297 us
     - met; delay stretch missed
   * - X3: ff, bcs passives, VDDH 3.0 V, 70 C, VDDL 1.08 V
     - 83.15 nA, 0.519 / 2.552 nA
     - 32.44 / 31.14 / 30.27 mV
     - 0.143 / 0.131 us, 52.4 nA, 1.57, 3.08
     - 0.911 / 0.900 us
     - met
   * - X4: ss, wcs passives, VDDH 3.6 V, 70 C, VDDL 1.32 V
     - 50.09 nA at 3.6 V, 0.086 / 0.557 nA
     - 33.28 / 31.87 / 30.90 mV
     - 0.278 / 0.225 us, 31.4 nA, 1.59, 3.05
     - 1.732 / 1.707 us
     - met; pair_stress: off-side drain 0.521 / 0.554 V below VDDH, hv gate peak 3.082 V

Every block works at every crossing and meets its binding rows and budgets: hysteresis 15 to
45 mV, delay at most 5 us, start-up current under 5 nA, the shift block switching both ways
with both current ratios above 1, the VIN-at-0 margin of at least 0.3 V. The delay stretch of
2 us is missed at X2, fast transistors with slow passives: the wcs rhigh sets I0 as low as at
ss_cold (33.85 nA), so I_pu is low, and a higher VDDL lengthens t_shift (C_X·VDDL/2 over
I_pu). The stretch
row gates nothing, so the case is listed in signoff/pending and not mended.

The ready block was run at the same crossings on the schematic at commit c84b7e2
(benches/blocks/ready_level.sp through tools/spicerun.py with each crossing's overrides, run RX,
logs read, not kept). VDDH rises 1.2 V in 1 ms, and the figure is VDDH where RDYB last falls
through VDDL/2, with VIN 60 mV below VTH. With VTH 2.5 V the block must let go below VDDH 3.0 V,
the bottom of the range, and hold until the pair has headroom.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Crossing
     - Release with VTH 1.0 V
     - Release with VTH 2.5 V
   * - X1, VDDL 1.08 V
     - 1.851 V
     - 2.753 V
   * - X1, VDDL 1.32 V
     - 1.853 V
     - 2.756 V
   * - X2, VDDL 1.08 V
     - 1.561 V
     - 2.749 V
   * - X2, VDDL 1.32 V
     - 1.570 V
     - 2.755 V
   * - X3
     - 1.565 V
     - 2.843 V
   * - X4
     - 1.582 V
     - 2.837 V

Every crossing lets go between 2.75 and 2.84 V with VTH 2.5 V, inside the range's 3.0 V, and at
the three locked corners the model bench of S5 read 2.78 / 2.75 / 2.84 V (tt / ss_cold /
ff_hot). With VTH 1.0 V it lets go at 1.56 to 1.85 V, above the pair's need of about VIN + 0.5 V.

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 60 15 25

   * - What
     - Where
     - Time
   * - One trip run (3.4 ms at 2 us maximum step), tools/spicerun.py
     - 8 cores
     - 2.4 s
   * - S1, the schematic sign-off run
     - 8 cores
     - 2 min 43 s
   * - S2, the first extracted sign-off run
     - 8 cores
     - 3 min 39 s
   * - S3, with the model bench, the receiver and four faults
     - 8 cores
     - 4 min 36 s
   * - CI on a clean clone of ee743aa with an empty HOME
     - 8 cores
     - 5 min 32 s
   * - S4, with the model fitted in the run and six faults
     - 8 cores
     - 10 min 43 s
   * - CI on a clean clone of 54bc1ce with nothing beside it and an empty HOME
     - 8 cores
     - 11 min 7 s
   * - CI on a clean clone of 87e6723 with nothing beside it and an empty HOME (pytest 74
       passed, both configurations SIGNOFF PASS, six faults caught)
     - 8 cores
     - 10 min 52 s
   * - CI on a clean clone of af492e6 with nothing beside it and an empty HOME (pytest 74
       passed, both configurations SIGNOFF PASS, six faults caught, exit 0)
     - 8 cores
     - 10 min 47 s
   * - S5, with the ready block, the power and step benches and seven faults (spec stage; the
       faults' own runs took about 4 min beside it; stopped before its verdict, see Runs)
     - 8 cores
     - 14 min 51 s
   * - CI on a clean clone of 1f5cf0f with nothing beside it and an empty HOME (pytest 95
       passed, both configurations SIGNOFF PASS, seven faults caught, exit 0; the spec stage
       827 s, the faults 225 s)
     - 8 cores
     - 18 min 16 s
   * - CI on a clean clone of 1d67177, with the 1 ms ramps split into two decks (pytest 95
       passed, both configurations SIGNOFF PASS, seven faults caught, exit 0; the spec stage
       631 s, the faults 210 s; every row's figures as in S5)
     - 8 cores
     - 14 min 43 s
   * - CI on a clean clone of 937bcdd with nothing beside it and an empty HOME, CI unset
       (pytest 96 passed, both configurations SIGNOFF PASS, seven faults caught, exit 0; the spec
       stage 553 s, the faults 204 s; every row's figures as at 1d67177)
     - 8 cores
     - 13 min 21 s
   * - CI on a clean clone of f701ba6 with an empty HOME (pytest 96 passed, both
       configurations SIGNOFF PASS, seven faults caught, exit 0; the spec stage 595 s)
     - 8 cores
     - 14 min 9 s
   * - F, CI on a clean clone of 2d8cec7 with an empty HOME (pytest 96 passed, both
       configurations SIGNOFF PASS, seven faults caught, exit 0; the spec stage 600 s, the
       faults 262 s)
     - 8 cores
     - 15 min 12 s

CI misses the 10-minute aim by 5 min 12 s in the last run and 4 min 9 s in the one before (the
specification aims at 30); it took 10 min 47 s before the ready block. The spec stage took 553 to
631 s: the power bench adds six decks at every corner, and the runs that needed more than one
attempt grew from 33 of 230 in S4 to 67 of 248 in S5 (failure notes 40 and 51), so the soa, startup
and decide benches, which run every copy through the ready block's release, take 260 to 365 s each
with their retries. The faults take 204 to 262 s after it, header_shorted the longest (260 s of run
F's 262). With the 1 ms ramps split into two decks the next CI run was 3.5 minutes shorter; the
rest waits on the stops themselves. No run was timed on a 2-core machine.

Findings not yet built
----------------------

The review of the last landings also found that the offset's sigma differs between schematic and
extraction (M5); the review of the power-states plan found P1, P2, P4 and P5, which belong to
standby and accuracy, and the reviews of the second range Q1 to Q4 and T1 to T4. Each gets its
row here when its work is built (signoff/pending lists the parts of the specification that are
not built).
