step: wrong flags on 300 mV VDDH steps
.include cells/icefall_sense.sp

* VDDH steps 300 mV in 10 ns every 20 us from 100 us, inside 3.0 to 3.6 V
.param vst = {vdd + 0.3 > 3.61 ? vdd - 0.3 : vdd + 0.3}
VH vddh 0 PWL(0 0 10u {vdd} 100u {vdd} 100.01u {vst} 120u {vst} 120.01u {vdd} 140u {vdd}
+ 140.01u {vst} 160u {vst} 160.01u {vdd} 180u {vdd} 180.01u {vst} 200u {vst} 200.01u {vdd})
VL vddl 0 PWL(0 0 10u {vddl})

* VIN 30 mV above and below VTH 1.75 V
VS1 vs1 0 1.78
VS2 vs2 0 1.72
VT vt 0 1.75
RS1 vs1 vin1 100k
RS2 vs2 vin2 100k
RT vt vth 100k
XDUT1 vin1 vth out1 vddh vddl 0 icefall_sense
XDUT2 vin2 vth out2 vddh vddl 0 icefall_sense
XLD1 y1 out1 vddl 0 sg13g2_inv_1
XLD2 y2 out2 vddl 0 sg13g2_inv_1

.option method=gear reltol=5e-4 rshunt=1e13
.control
set num_threads=1
save v(vddh) v(vddl) v(out1) v(out2)
tran 0.1u 230u 0 0.2u

* count OUT's crossings of VDDL/2 to the wrong side from 90 us
let late = time ge 90e-6
let w1 = (v(out1) lt v(vddl)/2) * late
let w2 = (v(out2) gt v(vddl)/2) * late
let n = length(time)
let e1 = w1[1,n-1] - w1[0,n-2]
let e2 = w2[1,n-1] - w2[0,n-2]
let false_flags = length(e1)*mean(e1 gt 0) + length(e2)*mean(e2 gt 0)
* a copy already wrong at 90 us counts once
meas tran o1 find v(out1) at=90u
meas tran o2 find v(out2) at=90u
meas tran vl find v(vddl) at=90u
let false_flags = floor(false_flags + (o1 lt vl/2) + (o2 gt vl/2) + 0.5)
echo "false_flags = $&false_flags"
.endc
.end
