idd: idle supply current from VDDH and VDDL, both output states (row supply_current)
* Powers up by transient (no operating point), settles, then holds VIN 100 mV above and
* then 100 mV below VTH = 1.75 V. total_ua = -(I(VDDH)+I(VDDL)) averaged over each state, the
* larger state. If either rail sinks current in either state no total_ua is printed, so the
* row cannot pass on a wrong sign (design-review R3); nor is it printed unless OUT reached both
* states (above 2*VDDL/3, then below VDDL/3), so a comparator that never switched gives no
* figure. The load inverter has its own supply
* (VLD) so its current is not counted as the comparator's.
.include cells/icefall_sense.sp

VH  vddh 0 PWL(0 0 10u {vdd})
VL  vddl 0 PWL(0 0 10u {vddl})
VLD vld  0 PWL(0 0 10u {vddl})
* ideal sources, 100 ns edges, then 100 kOhm to the pins
VS  vs 0 PWL(0 1.85 300u 1.85 300.1u 1.65)
VT  vt 0 1.75
RS  vs vin 100k
RT  vt vth 100k
XDUT vin vth out vddh vddl 0 icefall_sense
XLD  y out vld 0 sg13g2_inv_1

.option method=gear reltol=5e-4 rshunt=1e13
.control
set num_threads=1
save v(out) v(vddl) i(VH) i(VL)
tran 0.5u 600u 0 1u
* state 1: VIN above VTH (OUT high); state 2: VIN below VTH (OUT low)
meas tran ih1 avg i(VH) from=200u to=300u
meas tran il1 avg i(VL) from=200u to=300u
meas tran ih2 avg i(VH) from=500u to=600u
meas tran il2 avg i(VL) from=500u to=600u
meas tran out1 avg v(out) from=290u to=300u
meas tran out2 avg v(out) from=590u to=600u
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
let sinks = (vddh_ua_hi lt 0) or (vddl_ua_hi lt 0) or (vddh_ua_lo lt 0) or (vddl_ua_lo lt 0)
meas tran vdl find v(vddl) at=290u
let stuck = (out1 lt 2*vdl/3) or (out2 gt vdl/3)
if sinks
  echo "idd: a rail sinks current; no total_ua"
end
if stuck
  echo "idd: OUT did not reach both states; no total_ua"
end
if (sinks or stuck) eq 0
  let tot = tot1
  if tot2 gt tot1
    let tot = tot2
  end
  echo "total_ua = $&tot"
end
.endc
.end
