* icefall_pair: input stage of icefall-sense with hysteresis.
* hv NMOS differential pair (VIN on the M1 side, drain DA; VTH on the M2 side, drain DB) on a
* tail of two unit sinks, loaded on each side by an hv PMOS diode (2 unit fingers) and a
* cross-coupled hv PMOS (3 unit fingers, gate on the other side's node): alpha = 3/2, so the
* load latches and the hysteresis is 2*n*UT*ln(1.5) - dH_DIBL (about 27 mV at tt).
* The loads' common source LT hangs from VDDH through an rhigh header that carries the tail
* and the gain stage's current, so every load node sits at least I*R_h below VDDH: with VIN
* at 0 V the off-side drain DA rises only to LT, and the VIN gate sees VDDH - I*R_h less than
* 3.6 V (gate-drain rating 3.3 V). I0 = UT*ln(K)/R on the same rhigh, so I*R_h tracks UT only.
* Every finger is its own instance (m= copies share one mismatch draw).
.subckt icefall_pair VDDH VSS VIN VTH NB DA DB LT

* header: 20 x 50 um segments of 0.5 um rhigh, about 3.0 MOhm typ, carrying the tail, the gain
* mirror and its standing current (115-150 nA at tt): 0.37-0.44 V below VDDH at tt; with
* VIN = 0 V and VDDH 3.6 V the off-side drain sits 0.43 V below VDDH at ss, 0 C (need >= 0.35)
XRH VDDH LT VSS rhigh w=0.5u l=50u b=19

* input pair: each device two 4u/2u instances (ABBA row later): 16 um^2 a device for
* sigma(dVT) = 7 mV*um/4 um * sqrt(2) = 2.5 mV; W/L = 4 keeps weak inversion at ff_hot
* (85 nA a side); L = 2 um holds DIBL's bite from the hysteresis to about 2 mV
XM1A DA VIN TAIL VSS sg13_hv_nmos w=4u l=2u ng=1
XM1B DA VIN TAIL VSS sg13_hv_nmos w=4u l=2u ng=1
XM2A DB VTH TAIL VSS sg13_hv_nmos w=4u l=2u ng=1
XM2B DB VTH TAIL VSS sg13_hv_nmos w=4u l=2u ng=1

* tail: two unit sinks on NB, 2*I0 = 100 nA at tt
XT1 TAIL NB VSS VSS sg13_hv_nmos w=8u l=2u ng=2
XT2 TAIL NB VSS VSS sg13_hv_nmos w=8u l=2u ng=2

* loads: unit finger hv PMOS 2u/2u in the LT well (body = source, so no gate ever sees VDDH
* across its oxide to the body); diode 2 fingers, cross-coupled 3 fingers: alpha = 1.5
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
