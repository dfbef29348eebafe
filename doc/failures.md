# Design failures

These notes keep each design failure met while building icefall-sense, with its cause and its
fix. Other documents cite them by item number. You find the design as it stands, with its
figures, in the [datasheet](datasheet.md) and the [README](../README.md).

Block-bench failures were seen on the decks in benches/blocks/ through tools/spicerun.py.
Top-level ones were seen on the benches in benches/ through `signoff sim` and `signoff run`.
Unless a section says otherwise, the figures come from runs made on 2026-12-23 on the design as
it then stood, before each fix. Their logs were not kept.

## Bias (icefall_bias)
1. **Start-up switched itself off at pA levels.** The first injector ran from PB into NB with
   its gate on VR. Its own current raised NB and shut it off while the loop was still at pA, so
   recovery took 283 us at tt and milliseconds at ss_cold. Fix: a sense node S that only the
   copy of the loop current (MC, a unit sink on NB) can pull down, driving a separate injector
   MJ.
2. **Injector overstressed the mirror.** MJ at 8u/2u pulled PB to 0.12 V with the loop held at
   zero, which put 3.48 V gate to body on M3 and M4. Fix: MJ 0.5u/5u, so PB stays above
   VDDH − 1.6 V.
3. **Cascode gate-drain.** MP's gate to drain reached 3.40 to 3.47 V because the NMOS cascode
   MK pulled its drain to S near 0. Fix: a PMOS cascode MPC with its gate on the stack node S3.
4. **Stack node kicked.** MK's gate on S2 was kicked to 3.26 V by the forced-zero edge (ratio
   0.987). Fix: clamp S with two diodes MK1 and MK2, and drop MK.
5. **Slow re-arm at ss_cold.** An abrupt NB drop pulled VR down 90 mV through MU's overlap
   capacitance. With pA in the stack it took about 100 us to re-arm. Fix: MD 60 um long and MU
   10 um wide, which re-arms in 18 us.
6. **Reference 12 to 16 % above UT ln(K)/R.** DIBL between M2 (drain near VDDH − 0.8 V) and M1
   (drain at NB) adds 8 to 10 % to V(NS). Not removed, because a cascode on M2 costs current.
   R is drawn 8 % long so that I0 lands on 50 nA. Open, see R10 of the review table
   ([design_review.rst](design_review.rst)).

## Pair and gain (icefall_pair, icefall_gain)
7. **VIN at 0 V overstressed the input device (second review, case 2).** The cross-coupled load
   pulls the off-side drain to the loads' source. With the loads on VDDH and VIN at 0 V, the VIN
   device had 3.6 V gate to drain. Fix: the loads' common source LT hangs from VDDH through an
   rhigh header that carries the tail and the gain current. The off side now stays 0.43 V or
   more below VDDH (port LT added to pair and gain).
8. **Gain mirror spread.** 1u/1u hv NMOS mirror units gave about 23 % current mismatch, and one
   of ten samples had a 12.5 nA off current against a 10 nA target. Fix: 2u/2u units and a
   2u/4u standing-current PMOS, which give 4.4 to 7.5 nA over ten samples.
9. **Timestep too small on NB at the trip** (ff_hot 1.0 V, tt 2.5 V), block bench. Fix:
   `.option rshunt=1e13` (0.36 pA a node at 3.6 V).

## Shift and out (icefall_shift, icefall_out)
10. **VDDL current over budget.** One unit sink (50 nA) as I_pu's bias plus I_pu gave 80 nA
    against a budget under 40 nA. Fix: eight unit sinks in series (I0/8) and a 1:5 lv PMOS
    mirror, 37.4 nA.
11. **I_pu swung ±35 % on every edge.** The mirrors' Cgd coupled X into the high-impedance PB,
    and t_shift on the falling edge was 0.86 us at ss_cold. Fix: long 0.5u/8u units and an hv
    MOS capacitor of about 0.4 pF on PB. The error is now about 10 %.
12. **Power-up took 30 us at ss_cold.** With the PB capacitor tied to VDDL, PB started at VDDL
    and only I_b pulled it down. Fix: the capacitor to VSS.
13. **Keeper current twice its ratio on falling edges.** With the switch under the limiter, its
    channel charge discharged into X. Fix: the switch on top at VDDL, the limiter's drain on X.
14. **Any unlimited keeper sticks the latch (second review, case 1).** Even a 0.15u/10u keeper
    switched straight from VDDL held X high against a 42 nA sink at ss_cold, at VDDL 1.08 and
    1.32 V. Fix: the keeper in series with a one-unit lv PMOS mirrored from the I_pu diode.
15. **lv leakage ran opposite to the first guess.** The lv NMOS leaks least at its shortest
    length (0.30 nA at 0.13 um against 3.4 nA at 1 um, ff_hot), and the lv PMOS least when
    long. Fix: short NMOS and long PMOS in both inverters.
16. **A thin-oxide gate capacitor on PB leaked** 2 nA (tt) to 11 nA (ff_hot). Fix: an hv NMOS
    capacitor, with no gate tunnelling.

## Benches and numerics
17. **Corner parameters overridden by deck defaults.** A `.param vthr/i0/vddl` default in a
    block deck came after the runner's header and replaced the corner's value. Fix: decks hold
    no defaults for corner parameters.
18. **`lt` and `<` in .control.** A net named LT reads as the operator `lt`, and `<` and `>`
    read as redirections. Fix: bench vectors renamed, and comparisons written with `lt` and
    `gt`.
19. **Delay trips taken at power-up.** The delay deck's first `meas ... when v(out)=vh rise=1`
    found OUT rising during power-up (both trips read 0.92 V at vthr 1.0). Fix: td=150u.
20. **Timestep too small at top level, at random.** The step falls to 1e-18 s at a switching
    event (the latch at a trip, a VIN step, the power-up) and the run aborts. The node named is
    most often a pair gate (vin, vth), else NB, NS, LT, XO, OUT or VG. Every setting tried
    still failed some of 16 mismatch seeds of the trip deck at tt, vthr 1.0 V. The counts of
    failed runs were these:
    - reltol 1e-3, 5e-4 and 1e-4 with rshunt 1e13: 1, 5 and 4 of 16
    - trap 4, maxord=1 4, newtrunc 5
    - abstol 1e-13, 1e-11, 1e-10 and 1e-9: 4, 6, 2 and 2
    - chgtol 1e-12 5, vntol 1e-4 4, and itl4=100 no better
    - the kit maintainers' relaxed set (reltol 5e-3, vntol 5e-5, abstol 1e-11, rshunt 1e11):
      2 of 24
    - rshunt 1e11 with gmin 1e-11: 7 of 48
    - Sparse or KLU alike

    Taking out the gate resistance of the hv models, their gate-current and impact-ionisation
    switches, the 100 kOhm source resistors, the dummy or the whole start-up in scratch copies
    moved the failures but did not end them. The cause was not found. The failure depends on the
    exact step sequence, as a Newton stall of the kit's PSP models would. Fix, a work-round in
    the bench runner and not in the design: tools/runbench.py reruns an aborted run with a
    smaller maximum step, then a tighter reltol, trap, and last 1 pS of shunt and gmin 1e-11, in
    a fixed order, and prints the attempt. In the sign-off run of cd7e58f, 169 of 206 runs
    finished at the first attempt and all by the seventh. Settings kept: gear, reltol 5e-4 and
    rshunt 1e13 (0.36 pA a node at 3.6 V, below the start-up's 4 pA leakage-class current at
    ss_cold).
21. **The cause of item 20, three recorded attempts (review L2).** Each attempt ran the trip
    deck at tt, vthr 1.0 V, on the schematic, for mismatch seeds 1 to 48, through
    tools/spicerun.py with the committed settings (gear, reltol 5e-4, rshunt 1e13). The changes
    were made in scratch copies of the deck, the cells or the kit's model cards under build/,
    and none was committed. The count is the runs that stopped on 'timestep too small'.
    Baseline: 10 of 48 (a batch of seeds 1 to 16 gave 5 of 16).
    - Attempt 1, the shunt. rshunt taken out gave 9 of 48. Not the cause.
    - Attempt 2, the resistor model (ngspice named the bias resistor's top node). Both rhigh
      instances replaced by ideal resistors of their typical values (1.23 and 3.0 MOhm) gave
      12 of 48. Not the cause.
    - Attempt 3, the MOS gate current (ngspice named the pair's gate node). The PSP
      gate-current switch swigate set to 0 in copies of the model cards gave 1 of 48 in every
      card, 10 of 48 in the hv cards only, and 1 of 48 in the lv cards only. Switched off in one
      lv group at a time (copies of the lv subcircuits with their own cards), it gave 4 of 48
      for the shift mirror, 6 of 48 for the half-latch and 8 of 48 for the output inverter. With
      the kit load inverter removed from the deck it gave 11 of 48. These were diagnostic runs,
      not attempts.

    Finding: the stops follow the thin-oxide (lv) devices' gate-tunnelling current in the kit's
    PSP model, spread over every lv group of the design, although ngspice names hv nodes (vin,
    NB, NS, LT) as the trouble. The step falls to 2.5e-18 s from an accepted point, so Newton
    fails however small the step. That suggests the derivatives of that model term rather than
    the time step, but it was not shown. Not removed, because the gate current is physics that
    the supply-current and leakage rows must keep, and the model cards are the kit's. The
    runner's retries stay, no tolerance was loosened and no bench changed. In the sign-off run
    on the extracted layout at commit 532525b, 192 of 224 runs finished at the first attempt, 22
    at the second, 5 at the third and 5 at the fourth (the two planted faults' runs not
    counted).

## Layout (layout/*.py)
Seen through `signoff run` of the layout configuration (drc, lvs, pex) on each region and on the
whole, and in the extracted sign-off runs, on 2026-12-23.

22. **ThickGateOx pieces too close (TGO.e, 0.86 um).** Each hv PCell draws its own TGO, and two
    unit sinks side by side left a gap under 0.86 um. Fix: one TGO shape over each hv group,
    kept about 0.5 um inside its guard ring (kit.tgo).
23. **Guard-ring corners with contacts 0.16 um apart (Cnt.b) and Metal1 notches (M1.b).** ntap1
    bars abutting at a corner put the end contacts of one bar 0.16 um from the contacts of the
    other. Fix: the top and bottom ntap1 bars stop 0.25 um short of the side bars, and one
    Metal1 band as wide as the PCells' own ties the four bars (kit.ring). Their NWell and
    nBuLay still merge, and Activ is 0.25 um apart, over Act.b's 0.21.
24. **Lone via pads under the minimum area.** A Metal2 pad that a Metal1-to-Metal3 stack passes
    through, 0.29 um square, has 0.084 um² against Mn.d's 0.144 (15 places in the bias region).
    A Metal1 pad on a 0.3 um lv strip had 0.087 against M1.d's 0.09. Fix: pads that a stack
    passes through are stretched to 0.5 x 0.29 um, and Metal1 pads are 0.31 um (kit.via).
25. **pSD of stacked PMOS rows 0.1 to 0.2 um apart (pSD.b, 0.31 um).** The PCells' own pSD ends
    short of the neighbouring row's. Fix: one pSD box over each PMOS row group (pair, shift).
26. **Latch nodes loaded by their own wiring, delay 1.55 to 2.20 us.** The first extracted
    sign-off run (commit ee55d6f) gave the delay row 2.20 us at ss_cold, vthr 1.0 V, against
    1.55 us on the schematic, and the stretch row (2 us) was missed. Runs of that deck with the
    extracted capacitors of one net at a time taken out (scratch copies) put 0.52 us on DA and
    DB, and about 0.2 us each on N1, VG and X. DA and DB carried 20.4 and 19.3 fF of wiring,
    8.5 fF of it between them, because their tracks ran side by side and each crossed the load
    row to the far side's gates. Fix: the load row is ordered so that every DA-gated load sits
    on one side of the axis and every DB-gated load on the other. Each gate is contacted through
    a short poly neck, and each latch node has one Metal3 riser per side, DA's mirroring DB's.
    DA and DB now carry 10.9 fF each and 1.6 fF between them, of which 6.3 and 0.7 fF are the
    devices' own poly, measured on a copy of the region with no wires. The delay at ss_cold came
    back to 1.83 us (`signoff sim ... delay --corner ss_cold`, commit 532525b).
27. **Resistor bodies on floating nets.** Magic extracts the capacitance of each rhigh body
    (70 fF for the header, 29 fF for the bias resistor, mostly to VSS) onto a net of its own,
    which signoff ties to ground through 1e15 ohm. The body's capacitance therefore reaches
    neither terminal. Kept, because the kit's rhigh model carries its own distributed
    capacitance, and the nets couple to signal nodes by under 0.1 fF each.
28. **Offset spread larger on the extracted netlist, sigma 1.71 to 2.96 mV.** Not a layout
    effect, as far as it was followed. The same trip deck at tt, vthr 1.0 V, seeds 1 to 20 (16
    or 17 finished at the first attempt, scratch runs in build/) gave these sigmas:
    - mismatch on every device: 1.80 mV on the schematic and 3.04 mV extracted
    - mismatch only on the pair and its ten loads (mm_ok=0 on every other device): 3.12 mV on
      the schematic and 2.72 mV extracted

    The plan's design sigma for the pair and loads is about 2.9 mV. Mismatch on more devices
    cannot lower an independent spread, so the schematic's full-mismatch figure of the first
    landing (1.70 mV) was low for a cause that was not found. The extracted figure is the one
    kept. The row (mean + 3 sigma within 18 mV) holds either way.
29. **Fault build failed in CI because a PCell module was deleted under another build.** In the
    CI run of commit 1f82118 the keeper fault's `make layout` stopped with FileNotFoundError on
    /tmp/via_stack_code_pre.py. The kit's PCell library writes each preprocessed PCell module to
    a fixed name in the temporary folder and deletes it once loaded, and signoff built both
    faults' layouts at once. Fix: layout/kit.py gives each run a temporary folder of its own
    while the library loads. Four `make layout` runs started together all finished, with the
    same GDS as before.

## Model, receiver logic and datasheet
Runs of 2026-12-24 through `signoff sim` and the block benches, on the drawn comparator of
commit ec001ee (unchanged since).

30. **The plan's hysteresis feedback had the wrong sign.** The plan wrote the model's
    comparison as VIN − VTH − offset − hyst·(s − ½). With s = 0 that moves the rising trip down
    to VTH − hyst/2, and with s = 1 the falling trip up. That is negative feedback, under which s
    follows VIN linearly across hyst and no hysteresis is left. Fix: the model uses
    + hyst·(s − ½) (the datasheet's section "Model" says why), and tests/test_model.py holds the
    trips at VTH + offset ± hyst/2.
31. **A smooth decision folds the trips inward.** s is driven by (1 + tanh(d/vsm))/2 inside a
    positive feedback of gain hyst/(2·vsm). The output snaps at the fold of that curve, not at
    d = 0, so each trip lands inside the band by vsm·atanh(r) + hyst·(1 − r)/2 with
    r = sqrt(1 − 2·vsm/hyst). That is 0.37 mV at vsm 0.1 mV and 27 mV (2.5 mV at vsm 1 mV).
    Found by analysis before the first model run. Fix: vsm = 0.1 mV, and the card's hysteresis
    is solved so that its folded trips are the block's (card_hys in model/fit.py). At tt the
    model bench gave 0.56 mV worst with a trial card whose hysteresis was typed in by hand near
    the block's (29.0, 27.6 and 27.0 mV, no fold correction), and 0.16 mV with the fitted card.
32. **A VIN range of 0 V to VDDH, as the review proposed, overstresses the input pair at VDDH
    3.6 V.** The input devices' gates sit over the grounded body (sg13_hv rating 3.3 V gate to
    any terminal). A scratch copy of the soa bench with VIN (and VTH) at 3.6 V, run on the
    schematic through tools/spicerun.py at tt, ss_cold and ff_hot, gave peak ratio 1.092
    (xp.xm1a and xm2a, gate to body 3.603 V). At 3.3 V it gave 1.0008. Fix: the datasheet gives
    VIN and VTH an absolute maximum of 3.2 V whatever VDDH, held by a new row of the project's
    own, soa_inputs. Its bench (benches/soa_inputs.sp) puts each input and both at 3.2 V, with
    VDDH up and while it is 0, and gives a ratio of 0.9705 at every corner. The circuit is
    unchanged, since an input divider or clamp would cost the current that the design has no
    divider to save.
33. **The receiver's first floorplan lost a row.** CORE_AREA 20 20 124 124 snapped to 26 rows
    (98.28 um), under the 100 um that the platform's power ring wants. Fix: the core is given on
    the cells' grid (sites 0.48 um, rows 3.78 um), 27 rows, 100.80 x 102.06 um.
34. **The model's OSDI does not reach a command bench.** `signoff help spec` says that [spice]
    applies to all simulations. A command bench that printed its environment and folder got the
    header (models, options, temperature, parameters) and the netlist, but no OSDI line in the
    header, no SIGNOFF_* variable naming it and no .spiceinit. How deck benches get it was not
    looked at, since the project has none. Fix, in the project: tools/modelbench.py reads the
    configuration's spice.osdi and loads each file in the model runs' .spiceinit, and fails when
    the key is empty or a file is missing. Not a pending item, because signoff judges the row as
    it stands.
35. **The receiver's flow failed in CI.** CI on a clean clone of commit 944a3aa stopped the
    rx_flow bench at ORFS's first synthesis step. ORFS's Makefile runs its scripts/defaults.py
    with PYTHON_EXE, which imports yaml. CI exports PYTHON_EXE as its own venv's Python (KLayout
    and psutil for the layout script), which has no yaml. On the machine's shell PYTHON_EXE has
    it, so the runs outside CI passed. Fix: flow/run.py hands ORFS a Python that imports yaml
    (PYTHON_EXE, else its own Python, python3 or /usr/bin/python3) and fails when none does, and
    .ci/run installs python3-yaml from Debian. With PYTHON_EXE set to CI's venv, flow/run.py then
    gave the same figures as before.

## Model fitted in the run, crossings and CI time

The figures in this section come from the runs of 2026-12-24 that each item names.

36. **The delay stretch is missed where fast transistors meet slow passives.** `make crossings`
    at commit 60456e5 ran each block's shortest bench at four crossings of the operating range.
    At ff with wcs passives, VDDH 3.0 V and 0 C, the block sum of the delay (pair_delay plus
    shift_tshift) is 2.00 us at VDDL 1.08 V and VTH 1.0 V, and 2.32 us at VDDL 1.32 V, against
    the 2 us stretch. The wcs rhigh sets I0 as low as at ss_cold (33.85 nA), so I_pu is low
    (21.1 nA), and a higher VDDL lengthens t_shift (0.414 us against 0.328 us). Not mended: the
    binding 5 us row holds there, and the stretch row gates nothing. The case is listed in
    signoff/pending.
37. **A trip error far under its bound read as a missing unit prefix.** The model bench at tt
    printed trip_error_mv = 0.155, and `signoff sim` judged the row "not measured", saying that
    the figure seemed not to be printed in mV. Fix: the model bench's [[bench]] lists the figure
    in as_printed, since the bench does print it in mV.
38. **The sign-off run grew from 4 min 36 s to 13 min 24 s.** At commit 1b081e2 the run added
    the decide bench at tt and ff_hot (rows function_typical and function_corners, seven decide
    runs in all, 27 to 160 s each with their retries), the model's fit with a delay comparison
    of about 50 s a run at each corner, the same again for the model-moving fault, and the
    receiver flow's KLayout DRC on one thread (about 100 s against 43 s), whose bench came last
    in the run's order and ran alone for about 200 s at its end. Fix: the delay comparison moved
    to a bench of its own (model_delay, no row), which left the model bench at about 25 s a
    corner, and the receiver's rows moved ahead of the project's other rows. The run at commit
    3db1652 took 10 min 43 s, with the flow still last; the reorder came after it. CI on a clean
    clone of 87e6723 took 10 min 52 s in all, and the flow still ended the run about half a minute
    after the last other bench.

## Power states (icefall_ready and the hold in icefall_shift)

The figures in this section come from scratch runs of 2026-12-24 on the schematic, through
tools/spicerun.py and `signoff sim --schematic`, on the design as it then stood. Their logs were
not kept.

39. **The first hold came too late on a fast VDDH fall.** With VDDH falling from 3.0 V to 0 in
    10 us at ss_cold, the copy at VTH 2.5 V with VIN 60 mV below read high for 1.1 to 3 us. The
    replica lost its headroom about 2 us before the pair did, but its mirror node RC, on 2u/2u
    units, decayed only through its own diode, and HOLD rose at a few nA into about 20 fF of
    shield gate. Fix: the mirror on 0.5u/2u units with a bleed of half the replica current, a
    0.5u/0.6u shield, a first inverter with its threshold near 0.35 V, and 1.5 pull-up units
    while ready. The fast power deck then read no false high at any corner. Two pull-up units
    would have been faster but took 12 nA from VDDL at ff_hot against the 10 nA budget.
40. **Thin-oxide inverters on the ready edges stopped the kit's models far more often.** On a
    190 us cut of the power deck at tt, run at twelve maximum steps, 7 or 8 of 12 runs stopped on
    'timestep too small' with thin-oxide inverters from HOLD to RDYB, against 2 of 12 for the
    design before the ready block and 4 of 12 with thick-oxide inverters. It is the gate-current
    term of item 21 again, now on the new lv gates that the slow HOLD and RDYB edges drive. Fix:
    RDYB and RDY come from thick-oxide inverters. The first inverter stays thin-oxide, since it
    must work from low VDDL. The runner's order of attempts grew from 8 to 14, with six more
    maximum-step and reltol settings after the first eight.
41. **OUT rose while VDDL came up after VDDH.** With VDDH up and VDDL ramping in 1 ms, OUT
    followed VDDL between about 0.55 and 0.65 V (tt and ss_cold). The lv pull-up works from about
    0.4 V, the shield (an hv NMOS with its gate at VDDL) only from about 0.7 V, and the
    thick-oxide logic could not drive RDYB yet. Fix: I_pu's switch XMSW is a thick-oxide PMOS,
    which stays off until VDDL is past the shield's threshold, with a matched always-on device
    XMSD in the diode's source so that I_pu keeps its ratio, and the hold NMOS XMH takes its gate
    from HOLD itself, which the PB mirror pulls up while PB is still low.
42. **The replica's margin grew with temperature.** With the replica input at 8u/2u and its
    load at 0.5u/8u, the ready block at VTH 2.5 V released at VDDH 2.99 V on ff at 70 C, so the
    hysteresis_range row's run at ff, 3.0 V, 70 C had 12 mV to spare; at ss_cold it released at
    2.84 V. The density terms of the margin grow as n·UT. Fix: the replica input at 4u/2u and its
    load at 1u/4u. The pair then has 0.07 to 0.12 V of headroom at the release (slow VDDH ramps,
    VTH 2.5 V, five process and temperature points), and the release is 2.77 V at ss_cold.
43. **The startup deck's first time point failed with the ready block.** With VDDL on at t = 0
    and the transient started from the forced conditions (uic), every one of the 14 attempts
    failed at the initial time point at tt and ss_cold. Starting from an operating point instead
    moved valid_us from about 11 to 34 us, since the mirror's PB then starts near VDDL. Fix: VDDL
    and the dip copy's VDDL rise in 1 us from t = 0, which the row still reads as VDDL up before
    VDDH (VDDH is at 0.33 V by then).
44. **OUT sits at mid-rail while VDDL is near 0.5 V.** In every rail order OUT rose to about
    half of VDDL while VDDL passed 0.45 to 0.55 V, where neither the thin-oxide inverters nor
    the standard cell that OUT drives switch cleanly. The power decks count a false high only
    while VDDL is above 0.6 V, half its nominal value.
45. **Mismatch broke the ready block's comparison.** With the sink built of 0.5u/2u units and fed
    by I_r less a bleed of half of it, 3 of 16 mismatch samples (seeds 1 to 8 at ss_cold and
    ff_hot, benches/blocks/ready_level.sp) never released at VTH 2.5 V with VDDH up to 3.2 V.
    The subtraction doubles the relative spread of the sink's input, and the small units add
    about 20 % of their own, so the sink stood at about the pull-up. Fix: a bleed of about a
    fifth of I_r, 1u/2u mirror units, a sink of 3 times the pull-up while ready and of 2.5 times
    the pull-up and its hysteresis while not. All 16 samples then released, at 2.66 to 2.82 V
    (ss_cold) and 2.77 to 2.91 V (ff_hot).
46. **Long devices do not ratio by their W/L.** The replica's source XRT (2u/8u) was meant to
    carry I0/16 against the 8u/2u unit sink and carried I0/8.8 at tt (5.45 against 47.9 nA),
    and the 1u/8u bleed carried I0/20. The sink's ratio to the pull-up was then 6.3 where 3
    was meant, which moved the release by about 0.1 V. Fix: the sizes were set from the
    devices' measured currents in a static run at each corner.
47. **The ready block let go before the path had settled.** With both rails coming up together,
    and again 30 us after both had gone, the replica was ready while PB was still rising from
    the charge it had kept and the gain stage's sink was not yet on, and OUT read high for up
    to 0.9 us (ff_hot). Fix: the release delay D, an NB sink letting down a 30 fF MIM capacitor
    tied to VDDL, so that D also starts high whenever VDDL comes up.
48. **The sink's gate followed a fast VDDH fall too slowly.** With the matched sink of note 45,
    RC fell only through its bleed, and the copy at VTH 2.5 V read high for 0.25 us when VDDH
    fell in 10 us at ss_cold. Fix: a 6 fF MIM capacitor (2u × 2u) from LT to RC, which pulls RC down as LT
    falls. With it the 300 mV VDDH steps of the step bench still gave 0 wrong flags at every
    corner.
49. **The drawn HOLD node was too slow for a fast VDDH fall.** In the first extracted sign-off
    run of the ready block (tree of 18d31fa), power_false_high read 0.48 us at tt and 6.53 us at
    ss_cold: with VDDH falling from 3.0 V to 0 in 10 us, the copy at VTH 2.5 V with VIN 60 mV
    below read high from 153.9 to 156.4 us, where the schematic had read nothing. HOLD's riser
    ran 54 um, from XRSH in the sink ring to XI1N at the top of the cell, beside RN's riser for
    17 um, and the extraction gave it 12 fF of wiring: 3.5 fF to VDDL, 2.4 fF to VSS and 2.8 fF
    to RN, which the first inverter's gain turns into a Miller plateau of about 2.5 us at a
    pull-up of about 1 nA. Scaling those capacitances in a copy of the extracted netlist
    (scratch runs of the power deck at ss_cold) showed that the drawing and the first stage
    had to change together. Fix: XI1N moved beside XRSH in a corner that the sink ring's
    ThickGateOx leaves open, XLK onto HOLD's rail at the foot of the VDDL ring, and RN onto a
    Metal4 riser 1.7 um off HOLD's, so that HOLD's riser ends at the VDDL ring (5.5 fF of
    wiring, 0.2 fF to RN); the first stage against one I_pu unit in place of a CMOS inverter,
    which trips about 0.06 V lower and puts no PMOS gate on HOLD; XI1N 0.6 um wide; XCF 3u × 3u.
    A 4u × 4u XCF was tried and let the 300 mV steps of the step bench through (3 wrong flags at
    each corner in the scratch runs).
50. **OUT rose while VDDL passed 0.6 V at ss_cold, extracted.** In the same run OUT read VDDL
    for one time step at VDDL 0.61 V, in every copy, while VDDH was still 0. X follows VDDL up
    through 1.65 fF of wiring and the half-latch PMOS's gate, and RDYB, from thick-oxide
    inverters that cannot drive below about 0.7 V, floated at half of VDDL, so XMH held X
    too weakly. Fix: a 19 fF MIM capacitor XCB from VDDL to RDYB, so that RDYB follows VDDL up
    and XMH holds X from about 0.5 V of VDDL.
51. **The first stage's slow RN edge stopped the kit's models at the release.** With XI1N
    against one I_pu unit, RN rises in microseconds, and in the sign-off run of that design the
    soa bench at tt (VDDH 3.6 V, VDDL 1.32 V, nine copies) stopped on 'timestep too small' at 12
    of the runner's 14 attempts, at the releases at about 30 and 130 us and at the VIN step at
    250 us. On a 140 us cut of that deck at tt, run at twelve maximum steps (scratch runs on the
    extracted netlist), 9 of 12 runs stopped as drawn; 5 with XDP, the thin-oxide PMOS on RN,
    made thick-oxide; 3 with that and XMH, the minimum-length hold on RDYB, 0.5 um long. Sharper
    release edges did not help: a feedback NMOS on D from RDY gave 10 and 12 of 12, leaving XCB
    out 11 of 12, and a larger XCB 7. Fix: XDP thick-oxide at 0.5u/0.5u and XMH 0.5 um long.
    The thick-oxide XDP sets D about 0.2 us later on a fast VDDH fall at ss_cold, which leaves
    the hold about 0.4 us ahead of OUT's rise there, against 0.55 us before.
