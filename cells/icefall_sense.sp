* icefall_sense: divider-less, field-shielded rail comparator (IHP SG13G2).
* VIN (1.0..2.5 V, 3.3 V domain) against VTH; OUT (VDDL domain) is high while VIN is above
* the trip point. This file only wires the five blocks; each block's sizes and their reasons
* stand beside its devices in its own file.
.include cells/icefall_bias.sp
.include cells/icefall_pair.sp
.include cells/icefall_gain.sp
.include cells/icefall_shift.sp
.include cells/icefall_out.sp

.subckt icefall_sense VIN VTH OUT VDDH VDDL VSS
* NB: gate of the unit hv NMOS sink (I0 = UT*ln(K)/R, 50 nA typical); the only bias net.
XB  VDDH VSS NB                   icefall_bias
* DA/DB: load nodes of the hysteretic pair; LT: the loads' common source below VDDH.
XP  VDDH VSS VIN VTH NB DA DB LT  icefall_pair
* VG: drain of the gain stage's hv NMOS sink, on while VIN is below the trip.
XG  VDDH VSS LT DA DB NB VG       icefall_gain
* XO: half-latch output in the VDDL domain, high while VIN is below the trip.
XS  VDDL VSS VG NB XO             icefall_shift
XO  VDDL VSS XO OUT               icefall_out
.ends icefall_sense
