power_hold: OUT with VDDH held below its range
.include cells/icefall_sense.sp

* VDDH up through 1.5, 2.0, 2.5 and 2.9 V, 100 us each, to its value, then down the same steps
VH vddh 0 PWL(0 0 10u 1.5 110u 1.5 120u 2.0 220u 2.0 230u 2.5 330u 2.5 340u 2.9 440u 2.9
+ 450u {vdd} 550u {vdd} 560u 2.9 660u 2.9 670u 2.5 770u 2.5 780u 2.0 880u 2.0 890u 1.5 990u 1.5)
VL vddl 0 {vddl}

* copies with VIN 60 mV below VTH 1.0 and 2.5 V
VS2 vs2 0 0.94
VT1 vt1 0 1.0
RS2 vs2 vin2 100k
RT1 vt1 vth1 100k
XDUT2 vin2 vth1 out2 vddh vddl 0 icefall_sense
XLD2 y2 out2 vddl 0 sg13g2_inv_1
VS4 vs4 0 2.44
VT3 vt3 0 2.5
RS4 vs4 vin4 100k
RT3 vt3 vth3 100k
XDUT4 vin4 vth3 out4 vddh vddl 0 icefall_sense
XLD4 y4 out4 vddl 0 sg13g2_inv_1

.option method=gear reltol=5e-4 rshunt=1e13
.control
set num_threads=1
save v(vddh) v(vddl) v(out2) v(out4)
tran 0.5u 990u 0 2u

* sum the time that either copy reads high
let fh = (v(out2) gt v(vddl)/2) + (v(out4) gt v(vddl)/2)
let acc = integ(fh)
let false_high_us = acc[length(acc)-1]*1e6
echo "false_high_us = $&false_high_us"

* OUT at the end of each hold, for the log
foreach t 109 219 329 439 549 659 769 879 989
  let at = $t*1e-6
  meas tran vh find v(vddh) at=$&at
  meas tran o2 find v(out2) at=$&at
  meas tran o4 find v(out4) at=$&at
  let a = vh
  let b = o2
  let c = o4
  echo "* VDDH $&a V: OUT $&b V (VTH 1.0 V), $&c V (VTH 2.5 V)"
end
.endc
.end
