delay_od: delay against overdrive
.include cells/icefall_sense.sp
.param t0=200u
.param tr=1.6m
.param mode=0
.param vlo={vthr-0.08}
.param vhi={vthr+0.08}
.param ts1=200u
.param ts2=300u

* take vthr and od from signoff alone, since a .param default here would override its header
.csparam odv={od}

* ramp the supplies
VH  vddh 0 PWL(0 0 10u {vdd})
VL  vddl 0 PWL(0 0 10u {vddl})
VLD vld  0 PWL(0 0 10u {vddl})

* ramp at 100 V/s as the trip bench (mode 0), or step between vlo and vhi (mode 1)
VS  vs 0 PWL(0 {vthr-0.08} {t0} {vthr-0.08} {t0+tr} {vthr+0.08} {t0+2*tr} {vthr-0.08})
VSS vss2 0 PWL(0 {vlo} {ts1} {vlo} {ts1+100n} {vhi} {ts2} {vhi} {ts2+100n} {vlo})
BSEL vsel 0 V = {mode} > 0.5 ? v(vss2) : v(vs)
VT  vt 0 {vthr}
RS  vsel vin 100k
RT  vt vth 100k

* comparator and its load
XDUT vin vth out vddh vddl 0 icefall_sense
XLD  y out vld 0 sg13g2_inv_1

.option method=gear reltol=5e-4 rshunt=1e13
.control
set num_threads=1
save v(vsel) v(vin) v(out) v(vddl)
tran 1u 3.4m 0 2u

* find both trips at OUT's VDDL/2 crossing, after power-up
meas tran vdl find v(vddl) at=100u
let vh = vdl/2
meas tran trise find v(vsel) when v(out)=vh rise=1 td=150u
meas tran tfall find v(vsel) when v(out)=vh fall=1 td=150u
let vlo = tfall - odv
let vhi = trise + odv
echo "trip_rise_v = $&trise"
echo "trip_fall_v = $&tfall"

* carry the values over as variables, since vectors stay with the first plot
set vhs = "$&vh"
set trs = "$&trise"
set tfs = "$&tfall"

* step od past each trip
alterparam mode = 1
alterparam vlo = $&vlo
alterparam vhi = $&vhi
reset

* hold each step 100 us, 28 times the longest delay seen (3.55 us at ss_cold, 10 mV, rising)
tran 10n 400u 0 20n

* time VIN crossing its trip to OUT crossing VDDL/2, each after its step
meas tran tin_r when v(vin)=$trs rise=1 td=190u
meas tran tout_r when v(out)=$vhs rise=1 td=190u
meas tran tin_f when v(vin)=$tfs fall=1 td=290u
meas tran tout_f when v(out)=$vhs fall=1 td=290u
let tpd_r = (tout_r - tin_r)*1e6
let tpd_f = (tout_f - tin_f)*1e6

* print no delay unless OUT crossed within its own step's window
let late = (tout_r gt 300e-6) or (tout_f gt 400e-6) or (tpd_r le 0) or (tpd_f le 0)
if late
  echo "delay_od: OUT crossed outside its step's window; no delay"
else
  echo "tpd_rise_us = $&tpd_r"
  echo "tpd_fall_us = $&tpd_f"
end
.endc
.end
