* icefall_gain: gain stage of icefall-sense.
* An hv PMOS (source and well at LT, like the loads) mirrors the DB-side load diode at 1:4
* into an hv NMOS diode N1, which is mirrored 1:4 to the hv NMOS sink on VG. The latched load
* makes the DB diode current digital (>= 0.4*I_tail or about 0), so the sink is ON (about
* 60 nA at tt) while VIN is below the trip and OFF (standing current only) above it.
* N1 carries a standing current I0/32 so that it never collapses onto VSS (R1: MPG's gate
* sits near LT, so a collapsed drain would put about 3.3 V across its gate to drain), made
* from NB by a stack of four unit sinks (I0/4) into the PMOS diode PBS, mirrored 8:1.
* DA drives a dummy of MPG so that both load nodes carry the same capacitance.
* VG stays between VSS and VDDL: the sink's drain goes only to the shift block's shield.
.subckt icefall_gain VDDH VSS LT DA DB NB VG

* mirror of the DB diode (2 fingers of 2u/2u): 1u/2u is 1:4, 15 nA at the falling trip (tt)
XMPG N1 DB LT LT sg13_hv_pmos w=1u l=2u ng=1
* dummy on DA, same device; drain on its source so it draws nothing
XMPD LT DA LT LT sg13_hv_pmos w=1u l=2u ng=1

* standing current: four unit sinks in series on NB give I0/4 = 12.5 nA into PBS
XS1 PBS NB S1 VSS sg13_hv_nmos w=8u l=2u ng=2
XS2 S1 NB S2 VSS sg13_hv_nmos w=8u l=2u ng=2
XS3 S2 NB S3 VSS sg13_hv_nmos w=8u l=2u ng=2
XS4 S3 NB VSS VSS sg13_hv_nmos w=8u l=2u ng=2
* PMOS diode 4 x 2u/2u (W/L 4) and its 2u/4u copy (W/L 0.5): 1:8, I0/32 = 1.6 nA into N1;
* 8 um^2 for MPS keeps its share of the sink's off-current spread near 5 %
XPB1 PBS PBS LT LT sg13_hv_pmos w=2u l=2u ng=1
XPB2 PBS PBS LT LT sg13_hv_pmos w=2u l=2u ng=1
XPB3 PBS PBS LT LT sg13_hv_pmos w=2u l=2u ng=1
XPB4 PBS PBS LT LT sg13_hv_pmos w=2u l=2u ng=1
XMPS N1 PBS LT LT sg13_hv_pmos w=2u l=4u ng=1

* NMOS mirror: diode 2u/2u, sink four 2u/2u units: gain 4, so sink = I_DB + 4*I0/32.
* 4 um^2 a unit holds the mirror's sigma near 11 % (1u/1u gave 23 %, an off current up to
* 12.5 nA in ten samples); N1 stays near 50 fF, about 0.2 us to settle at 15 nA
XND N1 N1 VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XNS1 VG N1 VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XNS2 VG N1 VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XNS3 VG N1 VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XNS4 VG N1 VSS VSS sg13_hv_nmos w=2u l=2u ng=1
.ends icefall_gain
