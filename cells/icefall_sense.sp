* icefall_sense divider-less rail comparator

.include cells/icefall_bias.sp
.include cells/icefall_pair.sp
.include cells/icefall_gain.sp
.include cells/icefall_shift.sp
.include cells/icefall_out.sp
.include cells/icefall_ready.sp

.subckt icefall_sense VIN VTH OUT VDDH VDDL VSS
* bias, NB its only net
XB  VDDH VSS NB                   icefall_bias

* input pair on the header LT
XP  VDDH VSS VIN VTH NB DA DB LT  icefall_pair

* gain, sink on VG while VIN is below the trip
XG  VDDH VSS LT DA DB NB VG       icefall_gain

* level shifter and output
XS  VDDL VSS VG NB RDYB XO PB    icefall_shift

* ready, from a replica of the VTH side of the pair
XR  VDDH VDDL VSS NB LT VTH PB RDYB RDY icefall_ready
XO  VDDL VSS XO OUT               icefall_out
.ends icefall_sense
