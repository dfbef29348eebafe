* icefall_pair hysteretic input pair

.subckt icefall_pair VDDH VSS VIN VTH NB DA DB LT

* header, about 3.0 MOhm at tt, which keeps every load node below VDDH
* VIN at 0 V and VDDH 3.6 V leave the off-side drain 0.43 V below VDDH at ss, 0 C (need >= 0.35)
XRH VDDH LT VSS rhigh w=0.5u l=50u b=19

* input pair, two 4u/2u instances a side, 16 um2 for a sigma(dVT) of 2.5 mV
* W/L = 4 keeps weak inversion at ff_hot; L = 2 um holds DIBL's bite from the hysteresis to 2 mV
XM1A DA VIN TAIL VSS sg13_hv_nmos w=4u l=2u ng=1
XM1B DA VIN TAIL VSS sg13_hv_nmos w=4u l=2u ng=1
XM2A DB VTH TAIL VSS sg13_hv_nmos w=4u l=2u ng=1
XM2B DB VTH TAIL VSS sg13_hv_nmos w=4u l=2u ng=1

* tail, two unit sinks, 2*I0
XT1 TAIL NB VSS VSS sg13_hv_nmos w=8u l=2u ng=2
XT2 TAIL NB VSS VSS sg13_hv_nmos w=8u l=2u ng=2

* loads in the LT well, diode 2 fingers and cross-coupled 3, alpha = 1.5
XDA1 DA DA LT LT sg13_hv_pmos w=2u l=2u ng=1
XDA2 DA DA LT LT sg13_hv_pmos w=2u l=2u ng=1
XCA1 DA DB LT LT sg13_hv_pmos w=2u l=2u ng=1
XCA2 DA DB LT LT sg13_hv_pmos w=2u l=2u ng=1
XCA3 DA DB LT LT sg13_hv_pmos w=2u l=2u ng=1
XDB1 DB DB LT LT sg13_hv_pmos w=2u l=2u ng=1
XDB2 DB DB LT LT sg13_hv_pmos w=2u l=2u ng=1
XCB1 DB DA LT LT sg13_hv_pmos w=2u l=2u ng=1
XCB2 DB DA LT LT sg13_hv_pmos w=2u l=2u ng=1
XCB3 DB DA LT LT sg13_hv_pmos w=2u l=2u ng=1
.ends icefall_pair
