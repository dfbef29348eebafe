idd: idle supply current
.include cells/icefall_sense.sp

* ramp the supplies
VH  vddh 0 PWL(0 0 10u {vdd})
VL  vddl 0 PWL(0 0 10u {vddl})

* supply the load inverter apart, so that its current is not counted as the comparator's
VLD vld  0 PWL(0 0 10u {vddl})

* step VIN from 100 mV above VTH to 100 mV below
VS  vs 0 PWL(0 1.85 300u 1.85 300.1u 1.65)
VT  vt 0 1.75
RS  vs vin 100k
RT  vt vth 100k

* comparator and its load
XDUT vin vth out vddh vddl 0 icefall_sense
XLD  y out vld 0 sg13g2_inv_1

.option method=gear reltol=5e-4 rshunt=1e13
.control
set num_threads=1
save v(out) v(vddl) i(VH) i(VL)
tran 0.5u 600u 0 1u

* average each rail, OUT high then low
meas tran ih1 avg i(VH) from=200u to=300u
meas tran il1 avg i(VL) from=200u to=300u
meas tran ih2 avg i(VH) from=500u to=600u
meas tran il2 avg i(VL) from=500u to=600u
meas tran out1 avg v(out) from=290u to=300u
meas tran out2 avg v(out) from=590u to=600u

* print each rail's drawn current
let vddh_ua_hi = -ih1*1e6
let vddl_ua_hi = -il1*1e6
let vddh_ua_lo = -ih2*1e6
let vddl_ua_lo = -il2*1e6
let tot1 = vddh_ua_hi + vddl_ua_hi
let tot2 = vddh_ua_lo + vddl_ua_lo
echo "vddh_ua_hi = $&vddh_ua_hi"
echo "vddl_ua_hi = $&vddl_ua_hi"
echo "vddh_ua_lo = $&vddh_ua_lo"
echo "vddl_ua_lo = $&vddl_ua_lo"
echo "out_hi_v = $&out1"
echo "out_lo_v = $&out2"

* withhold total_ua if a rail sinks current or OUT missed a state, so that neither a wrong
* sign nor a comparator that never switched can pass
let sinks = (vddh_ua_hi lt 0) or (vddl_ua_hi lt 0) or (vddh_ua_lo lt 0) or (vddl_ua_lo lt 0)
meas tran vdl find v(vddl) at=290u
let stuck = (out1 lt 2*vdl/3) or (out2 gt vdl/3)
if sinks
  echo "idd: a rail sinks current; no total_ua"
end
if stuck
  echo "idd: OUT did not reach both states; no total_ua"
end

* print the larger state's total
if (sinks or stuck) eq 0
  let tot = tot1
  if tot2 gt tot1
    let tot = tot2
  end
  echo "total_ua = $&tot"
end
.endc
.end
