decide: flags at 60 mV about seven thresholds
.include cells/icefall_sense.sp

* ramp the supplies, shared by every copy
VH  vddh 0 PWL(0 0 10u {vdd})
VL  vddl 0 PWL(0 0 10u {vddl})
VLD vld  0 PWL(0 0 10u {vddl})

* step each VIN to vthr-0.3 V, then -60, +60 and -60 mV, 100 us each

* copy at VTH 1.0 V
VS1 vs1 0 PWL(0 0.70 100u 0.70 100.1u 0.94 200u 0.94 200.1u 1.06 300u 1.06 300.1u 0.94)
VT1 vt1 0 1.0
RS1 vs1 vin1 100k
RT1 vt1 vth1 100k
XDUT1 vin1 vth1 out1 vddh vddl 0 icefall_sense
XLD1 y1 out1 vld 0 sg13g2_inv_1

* copy at VTH 1.25 V
VS2 vs2 0 PWL(0 0.95 100u 0.95 100.1u 1.19 200u 1.19 200.1u 1.31 300u 1.31 300.1u 1.19)
VT2 vt2 0 1.25
RS2 vs2 vin2 100k
RT2 vt2 vth2 100k
XDUT2 vin2 vth2 out2 vddh vddl 0 icefall_sense
XLD2 y2 out2 vld 0 sg13g2_inv_1

* copy at VTH 1.5 V
VS3 vs3 0 PWL(0 1.20 100u 1.20 100.1u 1.44 200u 1.44 200.1u 1.56 300u 1.56 300.1u 1.44)
VT3 vt3 0 1.5
RS3 vs3 vin3 100k
RT3 vt3 vth3 100k
XDUT3 vin3 vth3 out3 vddh vddl 0 icefall_sense
XLD3 y3 out3 vld 0 sg13g2_inv_1

* copy at VTH 1.75 V
VS4 vs4 0 PWL(0 1.45 100u 1.45 100.1u 1.69 200u 1.69 200.1u 1.81 300u 1.81 300.1u 1.69)
VT4 vt4 0 1.75
RS4 vs4 vin4 100k
RT4 vt4 vth4 100k
XDUT4 vin4 vth4 out4 vddh vddl 0 icefall_sense
XLD4 y4 out4 vld 0 sg13g2_inv_1

* copy at VTH 2.0 V
VS5 vs5 0 PWL(0 1.70 100u 1.70 100.1u 1.94 200u 1.94 200.1u 2.06 300u 2.06 300.1u 1.94)
VT5 vt5 0 2.0
RS5 vs5 vin5 100k
RT5 vt5 vth5 100k
XDUT5 vin5 vth5 out5 vddh vddl 0 icefall_sense
XLD5 y5 out5 vld 0 sg13g2_inv_1

* copy at VTH 2.25 V
VS6 vs6 0 PWL(0 1.95 100u 1.95 100.1u 2.19 200u 2.19 200.1u 2.31 300u 2.31 300.1u 2.19)
VT6 vt6 0 2.25
RS6 vs6 vin6 100k
RT6 vt6 vth6 100k
XDUT6 vin6 vth6 out6 vddh vddl 0 icefall_sense
XLD6 y6 out6 vld 0 sg13g2_inv_1

* copy at VTH 2.5 V
VS7 vs7 0 PWL(0 2.20 100u 2.20 100.1u 2.44 200u 2.44 200.1u 2.56 300u 2.56 300.1u 2.44)
VT7 vt7 0 2.5
RS7 vs7 vin7 100k
RT7 vt7 vth7 100k
XDUT7 vin7 vth7 out7 vddh vddl 0 icefall_sense
XLD7 y7 out7 vld 0 sg13g2_inv_1

.option method=gear reltol=5e-4 rshunt=1e13
.control
set num_threads=1
save v(vddl) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
tran 0.5u 400u 0 1u

* judge OUT at the end of the last three steps, mid-rail as wrong
meas tran vdl find v(vddl) at=150u
let lo = vdl/3
let hi = 2*vdl/3
let errors = 0
foreach k 1 2 3 4 5 6 7
  meas tran a_$k find v(out$k) at=199u
  meas tran b_$k find v(out$k) at=299u
  meas tran c_$k find v(out$k) at=399u
  * expect low, high, low
  let e = (a_$k gt lo) + (b_$k lt hi) + (c_$k gt lo)
  let errors = errors + e
  let va = a_$k
  let vb = b_$k
  let vc = c_$k
  echo "* threshold copy $k: OUT $&va, $&vb, $&vc V; wrong $&e"
end

* print the wrong judgements of all 21
echo "errors = $&errors"
.endc
.end
