power_slow_h: OUT through 1 ms rail ramps, VDDH first
.include cells/icefall_sense.sp

* VDDH in 1 ms, then VDDL in 1 ms; power_slow.sp runs the other order
VH vddh 0 PWL(0 0 1m {vdd})
VL vddl 0 PWL(0 0 1m 0 2m {vddl})

* copies at VTH 1.0 and 2.5 V, VIN 60 mV above and below
VT1 vt1 0 1.0
VT3 vt3 0 2.5
VS1 vs1 0 1.06
VS2 vs2 0 0.94
VS3 vs3 0 2.56
VS4 vs4 0 2.44
RT1 vt1 vth1 100k
RT3 vt3 vth3 100k
RS1 vs1 vin1 100k
RS2 vs2 vin2 100k
RS3 vs3 vin3 100k
RS4 vs4 vin4 100k
XDUT1 vin1 vth1 out1 vddh vddl 0 icefall_sense
XDUT2 vin2 vth1 out2 vddh vddl 0 icefall_sense
XDUT3 vin3 vth3 out3 vddh vddl 0 icefall_sense
XDUT4 vin4 vth3 out4 vddh vddl 0 icefall_sense
XLD1 y1 out1 vddl 0 sg13g2_inv_1
XLD2 y2 out2 vddl 0 sg13g2_inv_1
XLD3 y3 out3 vddl 0 sg13g2_inv_1
XLD4 y4 out4 vddl 0 sg13g2_inv_1

.option method=gear reltol=5e-4 rshunt=1e13
.control
set num_threads=1
save v(vddh) v(vddl) v(out1) v(out2) v(out3) v(out4)
tran 1u 2.2m 0 2u

* sum the time that a copy with VIN below VTH reads high, VDDL above 0.6 V
let fh = ((v(out2) gt v(vddl)/2) + (v(out4) gt v(vddl)/2)) * (v(vddl) gt 0.6)
let acc = integ(fh)
let false_high_us = acc[length(acc)-1]*1e6
echo "false_high_us = $&false_high_us"

* time OUT right from the later rail, VDDL, reaching its range (1.08 V)
meas tran ta when v(vddl)=1.079 rise=1
let w = (v(out1) lt 2*v(vddl)/3) + (v(out3) lt 2*v(vddl)/3) + (v(out2) gt v(vddl)/3) + (v(out4) gt v(vddl)/3)
let valid = vecmax(time*(w gt 0)*(time ge ta)) - ta
let valid = valid*(valid gt 0)*1e6 + 0
echo "* VDDL in range at $&ta s"
* a flag still wrong in the last 5 us never became valid
if vecmax((w gt 0)*(time ge 2.195e-3)) gt 0
  let valid = 1e6
end
echo "valid_us = $&valid"
.endc
.end
