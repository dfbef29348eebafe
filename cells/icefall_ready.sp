* icefall_ready ready signal

.subckt icefall_ready VDDH VDDL VSS NB LT VTH PB RDYB RDY

* replica of the VTH-side input device, I_r = I0/16 at a 32nd of the pair's current density
XRT RS NB VSS VSS sg13_hv_nmos w=2u l=8u
XRN RD VTH RS VSS sg13_hv_nmos w=8u l=2u ng=2

* replica load at twice the loads' density; with XRN the replica runs out of headroom 0.06
* to 0.08 V before the pair does (slow VDDH ramps, VTH 2.5 V)
XRP RD RD LT LT sg13_hv_pmos w=0.5u l=4u

* witness on the replica drain, the size of XRN, takes over the load current as RD nears RS
XRW LT VTH RD VSS sg13_hv_nmos w=8u l=2u ng=2

* copy of the replica load into the HOLD sink's diode
XRC RC RD LT LT sg13_hv_pmos w=0.5u l=4u
XRD RC RC VSS VSS sg13_hv_nmos w=1u l=2u

* MIM capacitor from LT, so that a fast fall of VDDH pulls the sink's gate down at once;
* 3u x 3u cuts the sink off within about 1.5 us of a 10 us fall at ss_cold, while a 300 mV
* VDDH step in 10 ns lifts HOLD to about 0.23 V, short of the first stage's 0.4 V (4u x 4u
* let the step through)
XCF LT RC cap_cmim w=3u l=3u

* bleed of half of I_r, so that the sink stops within a microsecond once XRC stops
XRB RC NB VSS VSS sg13_hv_nmos w=0.5u l=8u

* sink, three 1:3 copies, 4.5 pull-up units against 1.5 while ready and 2 while not
XRS1 RH RC VSS VSS sg13_hv_nmos w=1u l=2u
XRS2 RH RC VSS VSS sg13_hv_nmos w=1u l=2u
XRS3 RH RC VSS VSS sg13_hv_nmos w=1u l=2u

* shield, gate at VDDL, as on the signal path
XRSH RH VDDL HOLD VSS sg13_hv_nmos w=0.5u l=0.6u

* pull-up of HOLD, 1.5 I_pu units while ready, to stay inside 10 nA from VDDL at ff_hot
XU1 HOLD PB VDDL VDDL sg13_lv_pmos w=0.75u l=8u

* half a unit more while not ready, for hysteresis
XU2S U2 RN VDDL VDDL sg13_hv_pmos w=0.6u l=0.5u
XU2 HOLD PB U2 VDDL sg13_lv_pmos w=0.5u l=24u

* off-state leaker; holds HOLD high while the bias is dead and every current is leakage
XLK HOLD VDDL VDDL VDDL sg13_lv_pmos w=0.15u l=0.5u

* first stage, thin oxide so that it works from low VDDL: XI1N against one I_pu unit, which
* sets its threshold near 0.4 V at ss_cold (0.06 V below a CMOS inverter's) and keeps a gate
* off HOLD; it draws current only while not ready, when HOLD is high
XI1N RN HOLD VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XI1P RN PB VDDL VDDL sg13_lv_pmos w=0.5u l=8u

* release delay: D set at once while not ready, then let down by an NB sink into XCD, about
* 5 us at ff_hot and 10 us at ss_cold, so that PB and the gain stage settle before X is let go;
* XCD goes to VDDL, so D also starts high when VDDL comes up with PB still charged;
* XDP thick oxide, since RN now rises slowly on one I_pu unit and a thin-oxide gate there
* stopped the kit's models more often (doc/failures.md); 0.5u/0.5u sets D within 0.1 us
XDP D RN VDDL VDDL sg13_hv_pmos w=0.5u l=0.5u
XDS D NB VSS VSS sg13_hv_nmos w=1u l=8u
XCD VDDL D cap_cmim w=4.5u l=4.5u

* RDY and RDYB, thick oxide, since thin-oxide gates on these edges stop the kit's models
* far more often (doc/failures.md)
XI2N RDY D VSS VSS sg13_hv_nmos w=0.6u l=0.6u
XI2P RDY D VDDL VDDL sg13_hv_pmos w=0.6u l=0.5u
XI3N RDYB RDY VSS VSS sg13_hv_nmos w=0.6u l=0.6u
XI3P RDYB RDY VDDL VDDL sg13_hv_pmos w=0.6u l=0.5u

* MIM capacitor from VDDL, about 18 fF against RDYB's 6 fF, so that RDYB follows VDDL up
* while VDDL is too low for the thick-oxide inverters and XMH holds X from about 0.5 V
XCB RDYB VDDL cap_cmim w=3.5u l=3.5u
.ends icefall_ready
