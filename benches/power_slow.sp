power_slow: OUT through 1 ms rail ramps in either order
.include cells/icefall_sense.sp

* copies 1 to 4 get VDDL first, copies 5 to 8 VDDH first, each rail in 1 ms
VHA vddha 0 PWL(0 0 1m 0 2m {vdd})
VLA vddla 0 PWL(0 0 1m {vddl})
VHB vddhb 0 PWL(0 0 1m {vdd})
VLB vddlb 0 PWL(0 0 1m 0 2m {vddl})

* thresholds and inputs, VIN 60 mV above and below
VT1 vt1 0 1.0
VT3 vt3 0 2.5
VS1 vs1 0 1.06
VS2 vs2 0 0.94
VS3 vs3 0 2.56
VS4 vs4 0 2.44

* VDDL first
RT1 vt1 vth1 100k
RT3 vt3 vth3 100k
RS1 vs1 vin1 100k
RS2 vs2 vin2 100k
RS3 vs3 vin3 100k
RS4 vs4 vin4 100k
XDUT1 vin1 vth1 out1 vddha vddla 0 icefall_sense
XDUT2 vin2 vth1 out2 vddha vddla 0 icefall_sense
XDUT3 vin3 vth3 out3 vddha vddla 0 icefall_sense
XDUT4 vin4 vth3 out4 vddha vddla 0 icefall_sense
XLD1 y1 out1 vddla 0 sg13g2_inv_1
XLD2 y2 out2 vddla 0 sg13g2_inv_1
XLD3 y3 out3 vddla 0 sg13g2_inv_1
XLD4 y4 out4 vddla 0 sg13g2_inv_1

* VDDH first
RT5 vt1 vth5 100k
RT7 vt3 vth7 100k
RS5 vs1 vin5 100k
RS6 vs2 vin6 100k
RS7 vs3 vin7 100k
RS8 vs4 vin8 100k
XDUT5 vin5 vth5 out5 vddhb vddlb 0 icefall_sense
XDUT6 vin6 vth5 out6 vddhb vddlb 0 icefall_sense
XDUT7 vin7 vth7 out7 vddhb vddlb 0 icefall_sense
XDUT8 vin8 vth7 out8 vddhb vddlb 0 icefall_sense
XLD5 y5 out5 vddlb 0 sg13g2_inv_1
XLD6 y6 out6 vddlb 0 sg13g2_inv_1
XLD7 y7 out7 vddlb 0 sg13g2_inv_1
XLD8 y8 out8 vddlb 0 sg13g2_inv_1

.option method=gear reltol=5e-4 rshunt=1e13
.control
set num_threads=1
save v(vddha) v(vddla) v(vddlb) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8)
tran 1u 2.2m 0 2u

* sum the time that a copy with VIN below VTH reads high, VDDL above 0.6 V
let fha = ((v(out2) gt v(vddla)/2) + (v(out4) gt v(vddla)/2)) * (v(vddla) gt 0.6)
let fhb = ((v(out6) gt v(vddlb)/2) + (v(out8) gt v(vddlb)/2)) * (v(vddlb) gt 0.6)
let acc = integ(fha + fhb)
let false_high_us = acc[length(acc)-1]*1e6
echo "false_high_us = $&false_high_us"

* time OUT right from the later rail reaching its range (VDDH 3.0 V, VDDL 1.08 V)
meas tran ta when v(vddha)=2.999 rise=1
meas tran tb when v(vddlb)=1.079 rise=1
let wa = (v(out1) lt 2*v(vddla)/3) + (v(out3) lt 2*v(vddla)/3) + (v(out2) gt v(vddla)/3) + (v(out4) gt v(vddla)/3)
let wb = (v(out5) lt 2*v(vddlb)/3) + (v(out7) lt 2*v(vddlb)/3) + (v(out6) gt v(vddlb)/3) + (v(out8) gt v(vddlb)/3)
let la = vecmax(time*(wa gt 0)*(time ge ta)) - ta
let lb = vecmax(time*(wb gt 0)*(time ge tb)) - tb
let valid = la
if lb gt la
  let valid = lb
end
let valid = valid*(valid gt 0)*1e6 + 0
echo "* VDDH in range at $&ta s (VDDL first), VDDL at $&tb s (VDDH first)"
* a flag still wrong in the last 5 us never became valid
if vecmax(((wa + wb) gt 0)*(time ge 2.195e-3)) gt 0
  let valid = 1e6
end
echo "valid_us = $&valid"
.endc
.end
