# Design failures

Each failure met while building icefall-sense, with its cause and its fix. Block-bench
failures were seen on the decks in benches/blocks/ through tools/spicerun.py; top-level ones on
the benches in benches/ through `signoff sim` and `signoff run`. The figures in these notes come
from those runs, made on 2026-12-23 on the design as it then stood, before each fix; their logs
were not kept. The figures of the design as committed are in README.md and docs/review.md.

## Bias (icefall_bias)
1. **Start-up switched itself off at pA levels.** The first injector ran from PB into NB with
   its gate on VR; its own current raised NB and shut it off while the loop was still at pA:
   283 us to recover at tt, milliseconds at ss_cold. Fix: a sense node S that only the copy of
   the loop current (MC, a unit sink on NB) can pull down, driving a separate injector MJ.
2. **Injector overstressed the mirror.** MJ at 8u/2u pulled PB to 0.12 V with the loop held at
   zero: 3.48 V gate to body on M3/M4. Fix: MJ 0.5u/5u, PB stays above VDDH - 1.6 V.
3. **Cascode gate-drain.** MP's gate to drain reached 3.40-3.47 V because the NMOS cascode MK
   pulled its drain to S near 0. Fix: a PMOS cascode MPC with its gate on the stack node S3.
4. **Stack node kicked.** MK's gate on S2 was kicked to 3.26 V by the forced-zero edge (ratio
   0.987). Fix: clamp S with two diodes MK1/MK2 and drop MK.
5. **Slow re-arm at ss_cold.** An abrupt NB drop pulled VR down 90 mV through MU's overlap
   capacitance; with pA in the stack it took about 100 us to re-arm. Fix: MD 60 um long and MU
   10 um wide: 18 us.
6. **Reference 12-16 % above UT ln(K)/R.** DIBL between M2 (drain near VDDH - 0.8 V) and M1
   (drain at NB) adds 8-10 % to V(NS). Not removed (a cascode on M2 costs current); R is drawn
   8 % long so that I0 lands on 50 nA. Open, see docs/review.md R10.

## Pair and gain (icefall_pair, icefall_gain)
7. **VIN at 0 V overstressed the input device (second review, case 2).** The cross-coupled load
   pulls the off-side drain to the loads' source; with the loads on VDDH and VIN at 0 V the VIN
   device had 3.6 V gate to drain. Fix: the loads' common source LT hangs from VDDH through an
   rhigh header carrying the tail and the gain current; the off side now stays 0.43 V or more
   below VDDH (port LT added to pair and gain).
8. **Gain mirror spread.** 1u/1u hv NMOS mirror units gave about 23 % current mismatch; one of
   ten samples had a 12.5 nA off current against a 10 nA target. Fix: 2u/2u units and a 2u/4u
   standing-current PMOS: 4.4-7.5 nA over ten samples.
9. **Timestep too small on NB at the trip** (ff_hot 1.0 V, tt 2.5 V), block bench. Fix:
   `.option rshunt=1e13` (0.36 pA at 3.6 V a node).

## Shift and out (icefall_shift, icefall_out)
10. **VDDL current over budget.** One unit sink (50 nA) as I_pu's bias plus I_pu gave 80 nA
    against < 40 nA. Fix: eight unit sinks in series (I0/8) and a 1:5 lv PMOS mirror: 37.4 nA.
11. **I_pu swung +-35 % on every edge.** The mirrors' Cgd coupled X into the high-impedance PB;
    t_shift on the falling edge was 0.86 us at ss_cold. Fix: long 0.5u/8u units and an hv MOS
    capacitor of about 0.4 pF on PB; the error is now about 10 %.
12. **Power-up took 30 us at ss_cold.** With the PB capacitor tied to VDDL, PB started at VDDL
    and only I_b pulled it down. Fix: the capacitor to VSS.
13. **Keeper current twice its ratio on falling edges.** With the switch under the limiter, its
    channel charge discharged into X. Fix: switch on top at VDDL, limiter drain on X.
14. **Any unlimited keeper sticks the latch (second review, case 1).** Even a 0.15u/10u keeper
    switched straight from VDDL held X high against a 42 nA sink at ss_cold, at VDDL 1.08 and
    1.32 V. Fix: the keeper in series with a one-unit lv PMOS mirrored from the I_pu diode.
15. **lv leakage ran opposite to the first guess.** The lv NMOS leaks least at its shortest
    length (0.30 nA at 0.13 um against 3.4 nA at 1 um, ff_hot); the lv PMOS least when long.
    Fix: short NMOS and long PMOS in both inverters.
16. **A thin-oxide gate capacitor on PB leaked** 2 nA (tt) to 11 nA (ff_hot). Fix: an hv NMOS
    capacitor, with no gate tunnelling.

## Benches and numerics
17. **Corner parameters overridden by deck defaults.** A `.param vthr/i0/vddl` default in a
    block deck came after the runner's header and replaced the corner's value. Fix: decks hold
    no defaults for corner parameters.
18. **`lt` and `<` in .control.** A net named LT reads as the operator `lt`, and `<`/`>` as
    redirections. Fix: bench vectors renamed; comparisons written with `lt`/`gt`.
19. **Delay trips taken at power-up.** The delay deck's first `meas ... when v(out)=vh rise=1`
    found OUT rising during power-up (both trips read 0.92 V at vthr 1.0). Fix: td=150u.
20. **Timestep too small at top level, at random.** The step falls to 1e-18 s at a switching
    event (the latch at a trip, a VIN step, the power-up) and the run aborts; the node named is
    most often a pair gate (vin, vth), else NB, NS, LT, XO, OUT or VG. Counted over 16
    mismatch seeds of the trip deck at tt, vthr 1.0 V, every setting tried still failed some:
    reltol 1e-3 / 5e-4 / 1e-4 with rshunt 1e13: 1 / 5 / 4 of 16; trap 4; maxord=1 4; newtrunc
    5; abstol 1e-13, 1e-11, 1e-10, 1e-9: 4, 6, 2, 2; chgtol 1e-12 5; vntol 1e-4 4; itl4=100 no
    better; the kit maintainers' relaxed set (reltol 5e-3, vntol 5e-5, abstol 1e-11, rshunt
    1e11) 2 of 24; rshunt 1e11 with gmin 1e-11 7 of 48; Sparse or KLU alike. Taking out the
    gate resistance of the hv models, their gate-current and impact-ionisation switches, the
    100 kOhm source resistors, the dummy or the whole start-up in scratch copies moved the
    failures but did not end them. Cause not found: the failure depends on the exact step
    sequence, as a Newton stall of the kit's PSP models would. Fix (a work-round in the bench
    runner, not in the design): tools/runbench.py reruns an aborted run with a smaller maximum
    step, then a tighter reltol, trap, and last 1 pS of shunt and gmin 1e-11, in a fixed order,
    and prints the attempt; in the sign-off run of cd7e58f 169 of 206 runs finished at the first
    attempt and all by the seventh. Settings kept: gear, reltol 5e-4, rshunt 1e13 (0.36 pA a
    node at 3.6 V, below the start-up's 4 pA leakage-class current at ss_cold).
