* icefall_shift: field-shielded level shifter with a current-limited half-latch.
*
* VG is the drain of the gain stage's hv NMOS sink (on, ~1.2*I0, while VIN is below the trip;
* off, <= 0.2*I0, while above). X is pulled up to VDDL by the lv current I_pu and pulled low
* through the shield XMSH by that sink; the lv inverter X -> XO and the keeper on X make a
* half-latch. XO is high while the sink is on (VIN below the trip).
*
* Currents, all ratios of I0 (50 nA tt) through NB, so sink, pull-up and keeper track:
*   I_b  = I0/8    ~ 6.3 nA : eight unit hv sinks in series on NB (one unit 8x as long)
*   I_pu = 5 I_b   ~ 31 nA  : 10 lv PMOS units against the 2-unit diode (>= 20 nA at ss_cold)
*   I_kp = I_b/2   ~ 3.1 nA : keeper, limited by a 1-unit mirror in series. (Review: a keeper
*                             switched straight from VDDL nearly doubles its current from VDDL
*                             1.08 to 1.32 V at ss, 0 C, and X sticks high.)
* sink on 1.2 I0 = 60 nA > I_pu + I_kp = 34 nA (1.75x static, >= 1.56x on the edge, where
* Cgd couples X into PB); I_pu > sink off 0.2 I0 = 10 nA (3.1x static, >= 2.98x).
* VDDL current: I_b + I_pu = 37.5 nA with X low, I_b + sink off <= 16 nA with X high.
* t_shift = C_X*VDDL/2 / I_pu with C_X ~ 8 fF (X, VG up to VDDL - Vth of the shield).
*
* Ratings: every lv node (PB, K, X, XO) lies within VSS..VDDL in steady state: PB is an lv
* PMOS diode pulled only by hv NMOS drains; X meets the hv side only through XMSH, whose gate
* at VDDL keeps X <= VDDL; VG is touched only by NMOS drains, so it stays within VSS..VDDL.
* A 1 V/us VDDL drop couples X to about -0.4 V (the shield's source junction clamps it) and
* leaves PB up to 0.7 V above VDDL for a moment: no lv pair beyond VDDL (block bench).
* Junction areas: the kit's pre_layout estimate (as = 0).
.subckt icefall_shift VDDL VSS VG NB XO
* bias: I_b = I0/8 from eight unit hv NMOS sinks in series (a unit of 8x the length; each its
* own mismatch draw); the top drain PB sits at VDDL - 0.4 V, far inside its headroom
XMB1 PB  NB N1  VSS sg13_hv_nmos w=8u l=2u ng=2
XMB2 N1  NB N2  VSS sg13_hv_nmos w=8u l=2u ng=2
XMB3 N2  NB N3  VSS sg13_hv_nmos w=8u l=2u ng=2
XMB4 N3  NB N4  VSS sg13_hv_nmos w=8u l=2u ng=2
XMB5 N4  NB N5  VSS sg13_hv_nmos w=8u l=2u ng=2
XMB6 N5  NB N6  VSS sg13_hv_nmos w=8u l=2u ng=2
XMB7 N6  NB N7  VSS sg13_hv_nmos w=8u l=2u ng=2
XMB8 N7  NB VSS VSS sg13_hv_nmos w=8u l=2u ng=2
* lv PMOS diode, 2 units of 0.5u/8u (moderate inversion: more gate capacitance against the
* mirrors' Cgd, 4 um^2 a unit for matching, least leakage)
XMD1 PB  PB VDDL VDDL sg13_lv_pmos w=0.5u l=8u
XMD2 PB  PB VDDL VDDL sg13_lv_pmos w=0.5u l=8u
* PB held by an hv NMOS gate capacitor to VSS (~400-500 fF, depleted, no gate leakage);
* without it X's edges couple through the mirrors' Cgd into PB and swing I_pu by ~+-35 %
* against every edge. To VSS, not VDDL: at power-up PB then starts low and the diode charges
* it at once (a capacitor to VDDL starts PB at VDDL and I_b takes ~30 us to pull it down).
XMC  VSS PB VSS VSS sg13_hv_nmos w=16u l=8u ng=2
* I_pu: 10 units against the 2-unit diode, 5 x I_b = 0.625 I0; saturated up to X = VDDL - 0.1 V
XMU1  X   PB VDDL VDDL sg13_lv_pmos w=0.5u l=8u
XMU2  X   PB VDDL VDDL sg13_lv_pmos w=0.5u l=8u
XMU3  X   PB VDDL VDDL sg13_lv_pmos w=0.5u l=8u
XMU4  X   PB VDDL VDDL sg13_lv_pmos w=0.5u l=8u
XMU5  X   PB VDDL VDDL sg13_lv_pmos w=0.5u l=8u
XMU6  X   PB VDDL VDDL sg13_lv_pmos w=0.5u l=8u
XMU7  X   PB VDDL VDDL sg13_lv_pmos w=0.5u l=8u
XMU8  X   PB VDDL VDDL sg13_lv_pmos w=0.5u l=8u
XMU9  X   PB VDDL VDDL sg13_lv_pmos w=0.5u l=8u
XMU10 X   PB VDDL VDDL sg13_lv_pmos w=0.5u l=8u
* keeper: a minimum switch on XO at VDDL over a 1-unit limiter (0.5 x I_b) whose drain is X.
* Switch on top: K stays at VDDL while the keeper is on, so no charge of K (the switch's
* channel) joins the keeper current when X falls; the limiter's source sits within mV of VDDL.
XMKS K   XO VDDL VDDL sg13_lv_pmos w=0.15u l=0.13u
XMK1 X   PB K   VDDL sg13_lv_pmos w=0.5u l=8u
* shield: gate at VDDL keeps X <= VDDL; small, for little capacitance on X and VG
XMSH VG  VDDL X VSS sg13_hv_nmos w=0.6u l=0.6u
* half-latch inverter X -> XO. Short lv NMOS: it leaks least (halo; 0.3 nA at ff_hot for
* 0.3u/0.13u against 3.4 nA at 1u); long lv PMOS: leaks least and keeps the gate small.
XMIN XO  X  VSS VSS  sg13_lv_nmos w=0.3u l=0.13u
XMIP XO  X  VDDL VDDL sg13_lv_pmos w=0.3u l=0.5u
.ends icefall_shift
