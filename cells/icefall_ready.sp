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

* MIM capacitor from LT, so that a fast fall of VDDH pulls the sink's gate down at once
XCF LT RC cap_cmim w=2u l=2u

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

* first inverter, thin oxide so that it works from low VDDL; weak PMOS sets its threshold
* near 0.35 V to act early when HOLD rises
XI1N RN HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI1P RN HOLD VDDL VDDL sg13_lv_pmos w=0.15u l=1u

* release delay: D set at once while not ready, then let down by an NB sink into XCD, about
* 5 us at ff_hot and 10 us at ss_cold, so that PB and the gain stage settle before X is let go;
* XCD goes to VDDL, so D also starts high when VDDL comes up with PB still charged
XDP D RN VDDL VDDL sg13_lv_pmos w=0.15u l=0.5u
XDS D NB VSS VSS sg13_hv_nmos w=1u l=8u
XCD VDDL D cap_cmim w=4.5u l=4.5u

* RDY and RDYB, thick oxide, since thin-oxide gates on these edges stop the kit's models
* far more often (doc/failures.md)
XI2N RDY D VSS VSS sg13_hv_nmos w=0.6u l=0.6u
XI2P RDY D VDDL VDDL sg13_hv_pmos w=0.6u l=0.5u
XI3N RDYB RDY VSS VSS sg13_hv_nmos w=0.6u l=0.6u
XI3P RDYB RDY VDDL VDDL sg13_hv_pmos w=0.6u l=0.5u
.ends icefall_ready
