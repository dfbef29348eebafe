startup: valid OUT after VDDH ramps
.include cells/icefall_sense.sp

* ramp VDDH in 10 us, VDDL already on
VH  vddh 0 PWL(0 0 10u {vdd})
VL  vddl 0 PWL(0 0 1u {vddl})

* bring VDDL late, or dip it
VL2 vddl2 0 PWL(0 0 100u 0 110u {vddl})
VL3 vddl3 0 PWL(0 0 1u {vddl} 200u {vddl} 210u 0 230u 0 240u {vddl})

* copy 1 at VTH 1.0 V, VIN +60 mV, X high
VS1 vs1 0 1.06
VT1 vt1 0 1.0
RS1 vs1 vin1 100k
RT1 vt1 vth1 100k
XDUT1 vin1 vth1 out1 vddh vddl 0 icefall_sense
XLD1 y1 out1 vddl 0 sg13g2_inv_1

* copy 2 at VTH 1.0 V, VIN +60 mV, X low
VS2 vs2 0 1.06
VT2 vt2 0 1.0
RS2 vs2 vin2 100k
RT2 vt2 vth2 100k
XDUT2 vin2 vth2 out2 vddh vddl 0 icefall_sense
XLD2 y2 out2 vddl 0 sg13g2_inv_1

* copy 3 at VTH 1.0 V, VIN -60 mV, X high
VS3 vs3 0 0.94
VT3 vt3 0 1.0
RS3 vs3 vin3 100k
RT3 vt3 vth3 100k
XDUT3 vin3 vth3 out3 vddh vddl 0 icefall_sense
XLD3 y3 out3 vddl 0 sg13g2_inv_1

* copy 4 at VTH 1.0 V, VIN -60 mV, X low
VS4 vs4 0 0.94
VT4 vt4 0 1.0
RS4 vs4 vin4 100k
RT4 vt4 vth4 100k
XDUT4 vin4 vth4 out4 vddh vddl 0 icefall_sense
XLD4 y4 out4 vddl 0 sg13g2_inv_1

* copy 5 at VTH 2.5 V, VIN +60 mV, X high
VS5 vs5 0 2.56
VT5 vt5 0 2.5
RS5 vs5 vin5 100k
RT5 vt5 vth5 100k
XDUT5 vin5 vth5 out5 vddh vddl 0 icefall_sense
XLD5 y5 out5 vddl 0 sg13g2_inv_1

* copy 6 at VTH 2.5 V, VIN +60 mV, X low
VS6 vs6 0 2.56
VT6 vt6 0 2.5
RS6 vs6 vin6 100k
RT6 vt6 vth6 100k
XDUT6 vin6 vth6 out6 vddh vddl 0 icefall_sense
XLD6 y6 out6 vddl 0 sg13g2_inv_1

* copy 7 at VTH 2.5 V, VIN -60 mV, X high
VS7 vs7 0 2.44
VT7 vt7 0 2.5
RS7 vs7 vin7 100k
RT7 vt7 vth7 100k
XDUT7 vin7 vth7 out7 vddh vddl 0 icefall_sense
XLD7 y7 out7 vddl 0 sg13g2_inv_1

* copy 8 at VTH 2.5 V, VIN -60 mV, X low
VS8 vs8 0 2.44
VT8 vt8 0 2.5
RS8 vs8 vin8 100k
RT8 vt8 vth8 100k
XDUT8 vin8 vth8 out8 vddh vddl 0 icefall_sense
XLD8 y8 out8 vddl 0 sg13g2_inv_1

* copy 9 at VTH 1.0 V, VIN +60 mV, VDDL late
VS9 vs9 0 1.06
VT9 vt9 0 1.0
RS9 vs9 vin9 100k
RT9 vt9 vth9 100k
XDUT9 vin9 vth9 out9 vddh vddl2 0 icefall_sense
XLD9 y9 out9 vddl2 0 sg13g2_inv_1

* copy 10 at VTH 2.5 V, VIN -60 mV, VDDL late
VS10 vs10 0 2.44
VT10 vt10 0 2.5
RS10 vs10 vin10 100k
RT10 vt10 vth10 100k
XDUT10 vin10 vth10 out10 vddh vddl2 0 icefall_sense
XLD10 y10 out10 vddl2 0 sg13g2_inv_1

* copy 11 at VTH 1.0 V, VIN +60 mV, VDDL dip
VS11 vs11 0 1.06
VT11 vt11 0 1.0
RS11 vs11 vin11 100k
RT11 vt11 vth11 100k
XDUT11 vin11 vth11 out11 vddh vddl3 0 icefall_sense
XLD11 y11 out11 vddl3 0 sg13g2_inv_1

* copy 12 at VTH 2.5 V, VIN -60 mV, VDDL dip
VS12 vs12 0 2.44
VT12 vt12 0 2.5
RS12 vs12 vin12 100k
RT12 vt12 vth12 100k
XDUT12 vin12 vth12 out12 vddh vddl3 0 icefall_sense
XLD12 y12 out12 vddl3 0 sg13g2_inv_1

* force X high and low in copies 1 to 8, so that the solver cannot pick one state for all
.ic v(xdut1.xs.x)={vddl} v(xdut2.xs.x)=0 v(xdut3.xs.x)={vddl} v(xdut4.xs.x)=0 v(xdut5.xs.x)={vddl} v(xdut6.xs.x)=0 v(xdut7.xs.x)={vddl} v(xdut8.xs.x)=0

.option method=gear reltol=5e-4 rshunt=1e13
.control
set num_threads=1
save v(vddl) v(vddl2) v(vddl3) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12)
tran 0.5u 400u 0 1u uic

* find each copy's last wrong or mid-rail flag
let lo = v(vddl)/3
let hi = 2*v(vddl)/3
let n = length(time)
let valid = 0
let stuck = 0
let bad = v(out1) lt hi
let tl = vecmax(time*bad)*1e6
let stuck = stuck + bad[n-1]
if tl gt valid
  let valid = tl
end
echo "* copy 1: last wrong or mid-rail at $&tl us"

let bad = v(out2) lt hi
let tl = vecmax(time*bad)*1e6
let stuck = stuck + bad[n-1]
if tl gt valid
  let valid = tl
end
echo "* copy 2: last wrong or mid-rail at $&tl us"

let bad = v(out3) gt lo
let tl = vecmax(time*bad)*1e6
let stuck = stuck + bad[n-1]
if tl gt valid
  let valid = tl
end
echo "* copy 3: last wrong or mid-rail at $&tl us"

let bad = v(out4) gt lo
let tl = vecmax(time*bad)*1e6
let stuck = stuck + bad[n-1]
if tl gt valid
  let valid = tl
end
echo "* copy 4: last wrong or mid-rail at $&tl us"

let bad = v(out5) lt hi
let tl = vecmax(time*bad)*1e6
let stuck = stuck + bad[n-1]
if tl gt valid
  let valid = tl
end
echo "* copy 5: last wrong or mid-rail at $&tl us"

let bad = v(out6) lt hi
let tl = vecmax(time*bad)*1e6
let stuck = stuck + bad[n-1]
if tl gt valid
  let valid = tl
end
echo "* copy 6: last wrong or mid-rail at $&tl us"

let bad = v(out7) gt lo
let tl = vecmax(time*bad)*1e6
let stuck = stuck + bad[n-1]
if tl gt valid
  let valid = tl
end
echo "* copy 7: last wrong or mid-rail at $&tl us"

let bad = v(out8) gt lo
let tl = vecmax(time*bad)*1e6
let stuck = stuck + bad[n-1]
if tl gt valid
  let valid = tl
end
echo "* copy 8: last wrong or mid-rail at $&tl us"

* give 1e6 if any copy is still wrong at the end
if stuck gt 0
  let valid = 1e6
end
echo "valid_us = $&valid"

* time VDDL late from the start of its ramp, copies 9 and 10
let fig = 0
let stuck = 0
let bad = (v(out9) lt 2*v(vddl2)/3) or (v(vddl2) lt 2*v(vddl)/3)
let tl = vecmax(time*bad)*1e6 - 100
let stuck = stuck + bad[n-1]
if tl gt fig
  let fig = tl
end

let bad = (v(out10) gt v(vddl2)/3) or (v(vddl2) lt 2*v(vddl)/3)
let tl = vecmax(time*bad)*1e6 - 100
let stuck = stuck + bad[n-1]
if tl gt fig
  let fig = tl
end
if stuck gt 0
  let fig = 1e6
end
echo "vddl_late_valid_us = $&fig"

* time the VDDL dip from its return at 230 us, copies 11 and 12
let fig = 0
let stuck = 0
let bad = (v(out11) lt 2*v(vddl3)/3) or (v(vddl3) lt 2*v(vddl)/3)
let tl = vecmax(time*bad)*1e6 - 230
let stuck = stuck + bad[n-1]
if tl gt fig
  let fig = tl
end

let bad = (v(out12) gt v(vddl3)/3) or (v(vddl3) lt 2*v(vddl)/3)
let tl = vecmax(time*bad)*1e6 - 230
let stuck = stuck + bad[n-1]
if tl gt fig
  let fig = tl
end
if stuck gt 0
  let fig = 1e6
end
echo "vddl_dip_valid_us = $&fig"
.endc
.end
