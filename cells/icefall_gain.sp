* icefall_gain mirror gain stage

.subckt icefall_gain VDDH VSS LT DA DB NB VG

* 1:4 mirror of the DB diode, 15 nA at the falling trip (tt)
XMPG N1 DB LT LT sg13_hv_pmos w=1u l=2u ng=1

* dummy on DA, so both load nodes carry the same capacitance; drain on its source
XMPD LT DA LT LT sg13_hv_pmos w=1u l=2u ng=1

* standing current I0/4 from four unit sinks in series
XS1 PBS NB S1 VSS sg13_hv_nmos w=8u l=2u ng=2
XS2 S1 NB S2 VSS sg13_hv_nmos w=8u l=2u ng=2
XS3 S2 NB S3 VSS sg13_hv_nmos w=8u l=2u ng=2
XS4 S3 NB VSS VSS sg13_hv_nmos w=8u l=2u ng=2

* 1:8 copy, I0/32 into N1, since a collapsed N1 puts 3.3 V across MPG's gate to drain
* 8 um2 for MPS holds its share of the sink's off-current spread near 5 %
XPB1 PBS PBS LT LT sg13_hv_pmos w=2u l=2u ng=1
XPB2 PBS PBS LT LT sg13_hv_pmos w=2u l=2u ng=1
XPB3 PBS PBS LT LT sg13_hv_pmos w=2u l=2u ng=1
XPB4 PBS PBS LT LT sg13_hv_pmos w=2u l=2u ng=1
XMPS N1 PBS LT LT sg13_hv_pmos w=2u l=4u ng=1

* NMOS mirror, gain 4, sink = I_DB + 4*I0/32
* 4 um2 a unit holds the mirror's sigma near 11 % (1u/1u gave 23 %)
XND N1 N1 VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XNS1 VG N1 VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XNS2 VG N1 VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XNS3 VG N1 VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XNS4 VG N1 VSS VSS sg13_hv_nmos w=2u l=2u ng=1
.ends icefall_gain
