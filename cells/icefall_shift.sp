* icefall_shift shielded level shifter

.subckt icefall_shift VDDL VSS VG NB RDYB XO PB
* junction areas from the kit's pre_layout estimate (as = 0)

* bias I_b = I0/8, eight unit sinks in series, each its own mismatch draw
XMB1 PB  NB N1  VSS sg13_hv_nmos w=8u l=2u ng=2
XMB2 N1  NB N2  VSS sg13_hv_nmos w=8u l=2u ng=2
XMB3 N2  NB N3  VSS sg13_hv_nmos w=8u l=2u ng=2
XMB4 N3  NB N4  VSS sg13_hv_nmos w=8u l=2u ng=2
XMB5 N4  NB N5  VSS sg13_hv_nmos w=8u l=2u ng=2
XMB6 N5  NB N6  VSS sg13_hv_nmos w=8u l=2u ng=2
XMB7 N6  NB N7  VSS sg13_hv_nmos w=8u l=2u ng=2
XMB8 N7  NB VSS VSS sg13_hv_nmos w=8u l=2u ng=2

* always-on match of XMSW at a fifth of its W/L, so that I_pu keeps its ratio
XMSD DS VSS VDDL VDDL sg13_hv_pmos w=0.5u l=2.5u

* diode of the pull-up mirror, two 4 um2 units in moderate inversion against the mirrors' Cgd
XMD1 PB  PB DS VDDL sg13_lv_pmos w=0.5u l=8u
XMD2 PB  PB DS VDDL sg13_lv_pmos w=0.5u l=8u

* hold PB to VSS; without it X's edges swing I_pu by about 35 %
* to VSS, not VDDL, since PB then starts low at power-up instead of taking 30 us to fall
XMC  VSS PB VSS VSS sg13_hv_nmos w=16u l=8u ng=2

* switch of I_pu, off while RDYB is high; thick oxide and W/L 1, so I_pu also stays off while
* VDDL is too low for the shield
XMSW VU RDYB VDDL VDDL sg13_hv_pmos w=0.5u l=0.5u

* pull-up I_pu = 5*I_b, ten units, saturated up to X = VDDL - 0.1 V
XMU1  X   PB VU VDDL sg13_lv_pmos w=0.5u l=8u
XMU2  X   PB VU VDDL sg13_lv_pmos w=0.5u l=8u
XMU3  X   PB VU VDDL sg13_lv_pmos w=0.5u l=8u
XMU4  X   PB VU VDDL sg13_lv_pmos w=0.5u l=8u
XMU5  X   PB VU VDDL sg13_lv_pmos w=0.5u l=8u
XMU6  X   PB VU VDDL sg13_lv_pmos w=0.5u l=8u
XMU7  X   PB VU VDDL sg13_lv_pmos w=0.5u l=8u
XMU8  X   PB VU VDDL sg13_lv_pmos w=0.5u l=8u
XMU9  X   PB VU VDDL sg13_lv_pmos w=0.5u l=8u
XMU10 X   PB VU VDDL sg13_lv_pmos w=0.5u l=8u

* keeper through a one-unit limiter, since an unlimited keeper holds X high at ss, 0 C, 1.32 V
* switch on top, so that the charge of K adds nothing to the keeper current when X falls
XMKS K   XO VDDL VDDL sg13_lv_pmos w=0.15u l=0.13u
XMK1 X   PB K   VDDL sg13_lv_pmos w=0.5u l=8u

* shield, gate at VDDL, so X never rises above VDDL; small for little capacitance on X and VG
XMSH VG  VDDL X VSS sg13_hv_nmos w=0.6u l=0.6u

* hold X low while RDYB is high; 0.5 um long, since the minimum length on RDYB's slow edge
* stopped the kit's models more often (failure note 51); at ss_cold it still carries 13 uA with
* its gate at VDDL and 1.3 uA at half of VDDL (operating points), against I_pu's 21.6 nA
XMH  X   RDYB VSS VSS sg13_lv_nmos w=0.15u l=0.5u

* half-latch inverter, short lv NMOS and long lv PMOS for the least leakage
XMIN XO  X  VSS VSS  sg13_lv_nmos w=0.3u l=0.13u
XMIP XO  X  VDDL VDDL sg13_lv_pmos w=0.3u l=0.5u
.ends icefall_shift
