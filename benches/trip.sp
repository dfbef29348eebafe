trip: trip points by a 100 V/s ramp
.include cells/icefall_sense.sp
.param t0=200u
.param tr=1.6m

* ramp the supplies
VH  vddh 0 PWL(0 0 10u {vdd})
VL  vddl 0 PWL(0 0 10u {vddl})
VLD vld  0 PWL(0 0 10u {vddl})

* ramp VIN from 80 mV below VTH to 80 mV above and back
VS  vs 0 PWL(0 {vthr-0.08} {t0} {vthr-0.08} {t0+tr} {vthr+0.08} {t0+2*tr} {vthr-0.08})
VT  vt 0 {vthr}
RS  vs vin 100k
RT  vt vth 100k

* comparator and its load
XDUT vin vth out vddh vddl 0 icefall_sense
XLD  y out vld 0 sg13g2_inv_1

.option method=gear reltol=5e-4 rshunt=1e13
.control
set num_threads=1
save v(vs) v(out)

* limit the step to 2 us, 0.2 mV of ramp
tran 1u 3.4m 0 2u

* write the source and OUT for tools/trip.py
write trip.raw v(vs) v(out)
.endc
.end
