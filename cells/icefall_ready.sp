* icefall_ready ready signal

.subckt icefall_ready VDDH VDDL VSS NB LT VTH PB RDYB RDY

* replica of the VTH-side input device: XRN is M2's total size (8 um over 2 um) and XRT, a long
* device on NB, gives it I_r of about I0/9 (5.45 nA at tt, failure note 46)
XRT RS NB VSS VSS sg13_hv_nmos w=2u l=8u
XRN RD VTH RS VSS sg13_hv_nmos w=8u l=2u ng=2

* replica load, W/L 1/8 at I0/9: about four times the current density of the pair's diodes
* (2/5 of I0 in W/L 2 at balance), so it needs more source-gate voltage and the replica runs
* out of headroom before the pair does; it lets go at VDDH 2.75 to 2.84 V with VTH 2.5 V
* (doc/design_review.rst, Crossings)
XRP RD RD LT LT sg13_hv_pmos w=0.5u l=4u

* witness on the replica drain, the size of XRN, takes over the load current as RD nears RS
XRW LT VTH RD VSS sg13_hv_nmos w=8u l=2u ng=2

* copy of the replica load into the HOLD sink's diode
XRC RC RD LT LT sg13_hv_pmos w=0.5u l=4u
XRD RC RC VSS VSS sg13_hv_nmos w=1u l=2u

* MIM capacitor from LT, so that a fast fall of VDDH pulls the sink's gate down at once;
* 3u x 3u (14 fF) takes RC 40 mV down within 1.2 to 1.8 us of a 10 us fall, while a 300 mV
* VDDH step in 10 ns lifts HOLD to 0.23 V at ss_cold, short of the first stage's 0.40 V (run
* RD of doc/design_review.rst; 4u x 4u let the step through, failure note 49)
XCF LT RC cap_cmim w=3u l=3u

* bleed of about a fifth of I_r, so that RC follows XRC down (failure note 45)
XRB RC NB VSS VSS sg13_hv_nmos w=0.5u l=8u

* sink, three copies of XRD, 3 times XRC's current: 4.5 pull-up units while ready against
* the pull-up's 1.5, and the pull-up's 2 while not
XRS1 RH RC VSS VSS sg13_hv_nmos w=1u l=2u
XRS2 RH RC VSS VSS sg13_hv_nmos w=1u l=2u
XRS3 RH RC VSS VSS sg13_hv_nmos w=1u l=2u

* shield, gate at VDDL, as on the signal path
XRSH RH VDDL HOLD VSS sg13_hv_nmos w=0.5u l=0.6u

* pull-up of HOLD, 1.5 I_pu units while ready; 2 units took 12 nA from VDDL at ff_hot
* (failure note 39)
XU1 HOLD PB VDDL VDDL sg13_lv_pmos w=0.75u l=8u

* half a unit more while not ready, for hysteresis
XU2S U2 RN VDDL VDDL sg13_hv_pmos w=0.6u l=0.5u
XU2 HOLD PB U2 VDDL sg13_lv_pmos w=0.5u l=24u

* off-state leaker; holds HOLD high while the bias is dead and every current is leakage
XLK HOLD VDDL VDDL VDDL sg13_lv_pmos w=0.15u l=0.5u

* first stage, thin oxide so that it works from low VDDL: XI1N against one I_pu unit, which
* trips at HOLD 0.40 / 0.28 / 0.19 V (ss_cold / tt / ff_hot, run RD), about 0.06 V below a CMOS
* inverter (failure note 49), and keeps a gate off HOLD; it draws current only while not
* ready, when HOLD is high
XI1N RN HOLD VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XI1P RN PB VDDL VDDL sg13_lv_pmos w=0.5u l=8u

* release delay: D set at once while not ready, then let down by an NB sink into XCD (31 fF),
* 7 / 11 / 15 us from RN's rise to RDYB's fall (ff_hot / tt / ss_cold, run RD), so that PB and
* the gain stage settle before X is let go; XCD goes to VDDL, so D also starts high when VDDL
* comes up with PB still charged; XDP thick oxide, since RN rises slowly on one I_pu unit and
* a thin-oxide gate there stopped the kit's models more often (failure note 51); 0.5u/0.5u
* takes D past VDDL/2 within 0.18 us of RN's fall at ss_cold (run RD)
XDP D RN VDDL VDDL sg13_hv_pmos w=0.5u l=0.5u
XDS D NB VSS VSS sg13_hv_nmos w=1u l=8u
XCD VDDL D cap_cmim w=4.5u l=4.5u

* RDY and RDYB, thick oxide, since thin-oxide gates on these edges stop the kit's models
* far more often (doc/failures.md)
XI2N RDY D VSS VSS sg13_hv_nmos w=0.6u l=0.6u
XI2P RDY D VDDL VDDL sg13_hv_pmos w=0.6u l=0.5u
XI3N RDYB RDY VSS VSS sg13_hv_nmos w=0.6u l=0.6u
XI3P RDYB RDY VDDL VDDL sg13_hv_pmos w=0.6u l=0.5u

* MIM capacitor from VDDL, 19 fF against RDYB's 6 fF of wiring and gates, so that RDYB follows
* VDDL up while VDDL is too low for the thick-oxide inverters (failure note 50)
XCB RDYB VDDL cap_cmim w=3.5u l=3.5u
.ends icefall_ready
