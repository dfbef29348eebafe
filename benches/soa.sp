soa: terminal voltages against ratings
.include cells/icefall_sense.sp

* ramp the supplies, one of each late, VDDL also held at 0
VH   vddh  0 PWL(0 0 10u {vdd})
VHL  vddhl 0 PWL(0 0 100u 0 110u {vdd})
VL   vddl  0 PWL(0 0 10u {vddl})
VLL  vddll 0 PWL(0 0 100u 0 110u {vddl})
VL0  vddl0 0 0

* copy 1, decisions about 1.0 V
VS1 vs1 0 PWL(0 1.06 150u 1.06 150.1u 0.94 250u 0.94 250.1u 1.06)
VT1 vt1 0 1.0
RS1 vs1 vin1 100k
RT1 vt1 vth1 100k
XDUT1 vin1 vth1 out1 vddh vddl 0 icefall_sense
XLD1 y1 out1 vddl 0 sg13g2_inv_1

* copy 2, decisions about 2.5 V
VS2 vs2 0 PWL(0 2.56 150u 2.56 150.1u 2.44 250u 2.44 250.1u 2.56)
VT2 vt2 0 2.5
RS2 vs2 vin2 100k
RT2 vt2 vth2 100k
XDUT2 vin2 vth2 out2 vddh vddl 0 icefall_sense
XLD2 y2 out2 vddl 0 sg13g2_inv_1

* copy 3, VDDL 100 us late
VS3 vs3 0 1.8
VT3 vt3 0 1.75
RS3 vs3 vin3 100k
RT3 vt3 vth3 100k
XDUT3 vin3 vth3 out3 vddh vddll 0 icefall_sense
XLD3 y3 out3 vddll 0 sg13g2_inv_1

* copy 4, VDDL held at 0
VS4 vs4 0 1.7
VT4 vt4 0 1.75
RS4 vs4 vin4 100k
RT4 vt4 vth4 100k
XDUT4 vin4 vth4 out4 vddh vddl0 0 icefall_sense
XLD4 y4 out4 vddl0 0 sg13g2_inv_1

* copy 5, VIN 2.5 V before VDDH
VS5 vs5 0 2.5
VT5 vt5 0 1.0
RS5 vs5 vin5 100k
RT5 vt5 vth5 100k
XDUT5 vin5 vth5 out5 vddhl vddl 0 icefall_sense
XLD5 y5 out5 vddl 0 sg13g2_inv_1

* copy 6, VIN 2.5 V, VTH 1.0 V
VS6 vs6 0 2.5
VT6 vt6 0 1.0
RS6 vs6 vin6 100k
RT6 vt6 vth6 100k
XDUT6 vin6 vth6 out6 vddh vddl 0 icefall_sense
XLD6 y6 out6 vddl 0 sg13g2_inv_1

* copy 7, VIN 1.0 V, VTH 2.5 V
VS7 vs7 0 1.0
VT7 vt7 0 2.5
RS7 vs7 vin7 100k
RT7 vt7 vth7 100k
XDUT7 vin7 vth7 out7 vddh vddl 0 icefall_sense
XLD7 y7 out7 vddl 0 sg13g2_inv_1

* copy 8, VIN 0 V, VTH 1.0 V
VS8 vs8 0 0
VT8 vt8 0 1.0
RS8 vs8 vin8 100k
RT8 vt8 vth8 100k
XDUT8 vin8 vth8 out8 vddh vddl 0 icefall_sense
XLD8 y8 out8 vddl 0 sg13g2_inv_1

* copy 9, VIN 0 V, VTH 2.5 V
VS9 vs9 0 0
VT9 vt9 0 2.5
RS9 vs9 vin9 100k
RT9 vt9 vth9 100k
XDUT9 vin9 vth9 out9 vddh vddl 0 icefall_sense
XLD9 y9 out9 vddl 0 sg13g2_inv_1

.option method=gear reltol=5e-4 rshunt=1e13
.control
set num_threads=1
tran 0.5u 300u 0 1u

* write every node for tools/soa.py
write soa.raw

* find the off-side drain's least distance below VDDH with VIN at 0 V, after 20 us
let m8 = v(vddh) - v(xdut8.da)
let m9 = v(vddh) - v(xdut9.da)
meas tran d8 min m8 from=20u to=300u
meas tran d9 min m9 from=20u to=300u

* print the smaller of copies 8 and 9
let vin0 = d8
if d9 lt d8
  let vin0 = d9
end
echo "vin0_da_margin_v = $&vin0"
.endc
.end
