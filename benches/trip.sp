trip: rising and falling trip points by a 100 V/s ramp (rows offset, hysteresis)
* Powers up with VIN at vthr-80 mV, then the ideal source ramps at 100 V/s to vthr+80 mV and
* back. tools/trip.py (the post script) reads the ideal source's node vs and OUT from trip.raw
* and prints trip_rise_v, trip_fall_v, offset_mv and hyst_mv; a record that ends before the
* stop time fails there (design-review R3, R4). 2 us maximum step = 0.2 mV of ramp (R9).
.include cells/icefall_sense.sp
.param t0=200u
.param tr=1.6m

VH  vddh 0 PWL(0 0 10u {vdd})
VL  vddl 0 PWL(0 0 10u {vddl})
VLD vld  0 PWL(0 0 10u {vddl})
VS  vs 0 PWL(0 {vthr-0.08} {t0} {vthr-0.08} {t0+tr} {vthr+0.08} {t0+2*tr} {vthr-0.08})
VT  vt 0 {vthr}
RS  vs vin 100k
RT  vt vth 100k
XDUT vin vth out vddh vddl 0 icefall_sense
XLD  y out vld 0 sg13g2_inv_1

.option method=gear reltol=5e-4 rshunt=1e13
.control
set num_threads=1
save v(vs) v(out)
tran 1u 3.4m 0 2u
write trip.raw v(vs) v(out)
.endc
.end
