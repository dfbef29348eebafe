* icefall_bias: subthreshold beta-multiplier current reference on rhigh, with a
* level-sensing start-up (no capacitor). NB is the gate of the unit hv NMOS sink
* (sg13_hv_nmos w=8u l=2u ng=2, source and bulk at VSS) carrying I0 = UT*ln(K)/R.
*
* Loop: M1 (unit diode) and M2 (K = 8 units, source on R) share the gate NB; with both bulks
* at VSS the weak-inversion currents are I = Is*exp((VP - VS)/UT), so equal currents need
* VS2 = UT*ln(K) across R and n drops out: I0 = UT*ln(8)/R. DIBL (M2's drain near VDDH - 0.8 V,
* M1's at NB) adds 8-10 % to VS2 (simulated), and R is sized for that: I0 = 49 nA at tt 3.0 V,
* 50 nA at 3.6 V; PTAT over a -2300 ppm/K resistor: 33 nA at ss_cold, 83-85 nA at ff_hot.
*
* Start-up, level sensing, switched off by a copy of the loop current (MC), no capacitor:
*   ID   a leakage-class current (five source-tied hv PMOS diodes into the diode MD; 4 pA at
*        ss_cold 3.0 V .. 2.6 nA at ff_hot 3.6 V), the only standing cost. VR = VGS(MD).
*   MU   gate VR, source NB: carries A*exp(-V(NB)/UT), A = 2000*ID (W/L ratio to MD), so it is
*        on only while the loop is near zero (NB near 0) and is off by > 1e8 once NB is ~0.5 V.
*        Its current goes into NB (a first push) and, through the mirror MQ:MP (1:8) and the
*        cascode MPC, pulls the sense node S up (8*A, tens of nA at the weakest corner), so S
*        re-arms whenever the loop current falls (brown-out, slow ramp, forced zero): within
*        1 us at tt and ff_hot, 18 us at ss_cold 3.0 V.
*   MC   unit sink on NB (a copy of I0) pulls S down; while S is high MJ pulls PB down hard
*        (about 10 uA), so the loop is driven to full current before MC can discharge S.
*   MPC  PMOS cascode (gate at the stack node S3) that keeps MP's gate-drain inside 3.3 V;
*   MK   two diodes that clamp S below about 2 V (MJ and MC gates inside 3.3 V).
* Running: S near 0, MJ off, MU and MP off; start-up current = ID + leakage < 5 nA.
.subckt icefall_bias VDDH VSS NB
* --- loop, NMOS side (bulks at VSS so that n drops out)
* unit diode: identical to every block's unit sink so that each copies I0
XM1  NB NB VSS VSS  sg13_hv_nmos w=8u l=2u ng=2
* K = 8 unit copies, each its own instance (separate mismatch draws)
XM2A PB NB NS VSS   sg13_hv_nmos w=8u l=2u ng=2
XM2B PB NB NS VSS   sg13_hv_nmos w=8u l=2u ng=2
XM2C PB NB NS VSS   sg13_hv_nmos w=8u l=2u ng=2
XM2D PB NB NS VSS   sg13_hv_nmos w=8u l=2u ng=2
XM2E PB NB NS VSS   sg13_hv_nmos w=8u l=2u ng=2
XM2F PB NB NS VSS   sg13_hv_nmos w=8u l=2u ng=2
XM2G PB NB NS VSS   sg13_hv_nmos w=8u l=2u ng=2
XM2H PB NB NS VSS   sg13_hv_nmos w=8u l=2u ng=2
* R = VS2/I0: 10 segments of 37.5 um, 9 bends, leff 381 um at weff 0.46 um = 828 squares;
* the kit's model gives 1.23 Mohm at tt (1.64 at ss_cold, 0.84 at ff_hot)
XR1  NS VSS VSS     rhigh w=0.5u l=37.5u b=9
* --- loop, PMOS mirror 1:1 on VDDH (L = 4 um for low DIBL between the two branches)
XM3  PB PB VDDH VDDH sg13_hv_pmos w=4u l=4u
XM4  NB PB VDDH VDDH sg13_hv_pmos w=4u l=4u
* --- start-up
* ID source: five hv PMOS diodes, each in its own well (body = source) so no gate sees more
* than its own 0.5 V; long and narrow to keep ID at most about 3 nA at ff_hot, 3.6 V
XS1  S1 S1 VDDH VDDH sg13_hv_pmos w=0.5u l=30u
XS2  S2 S2 S1 S1     sg13_hv_pmos w=0.5u l=30u
XS3  S3 S3 S2 S2     sg13_hv_pmos w=0.5u l=30u
XS4  S4 S4 S3 S3     sg13_hv_pmos w=0.5u l=30u
XS5  VR VR S4 S4     sg13_hv_pmos w=0.5u l=30u
* MD: diode that sets VR (about 0.45 V); W/L 1/120; its 30 um2 of gate also make VR stiff
* against the kick through MU's overlap capacitance when NB falls fast
XMD  VR VR VSS VSS   sg13_hv_nmos w=0.5u l=60u
* MU: level sensor, W/L 16.7 = 2000x MD; source on NB, so exp(-V(NB)/UT) switches it off
XMU  Q VR NB VSS     sg13_hv_nmos w=10u l=0.6u
* MQ:MP = 1:8 PMOS mirror of MU's current onto the cascode (MQ carries no current when running)
XMQ  Q Q VDDH VDDH   sg13_hv_pmos w=0.5u l=2u
XMP  U Q VDDH VDDH   sg13_hv_pmos w=4u l=2u
* MPC: PMOS cascode, gate at the stack node S3 (about 1.6 V), own well: U cannot fall below
* about V(S3) + 0.4 V, so MP's gate (near VDDH while off) stays inside 3.3 V of its drain
XMPC S S3 U U        sg13_hv_pmos w=4u l=1u
* MK1, MK2: two diodes that clamp S to about 1.4 V (20 nA) .. 2 V (10 uA) while the loop is at
* zero (MJ and MC gates inside 3.3 V); they carry nothing while the loop runs (S near 0)
XMK1 S S SK VSS      sg13_hv_nmos w=2u l=1u
XMK2 SK SK VSS VSS   sg13_hv_nmos w=2u l=1u
* MC: the copy of the loop current that holds S low once the loop runs (unit sink)
XMC  S NB VSS VSS    sg13_hv_nmos w=8u l=2u ng=2
* MJ: injector, pulls PB down (current into M3, mirrored by M4 into NB) while S is high;
* W/L 1/10 so that at S = 2 V it sinks about 10 uA and PB stays above VDDH - 1.6 V (M3, M4
* gate to body inside 3.3 V even with the loop held at zero); small gate (2.5 um2) so that S
* is a light node that re-arms fast
XMJ  PB S VSS VSS    sg13_hv_nmos w=0.5u l=5u
.ends icefall_bias
