power_order: OUT as VDDL comes after VDDH, and through a 20 us VDDH dip
.include cells/icefall_sense.sp

* VDDH first, VDDL in 10 us at 50 us; VDDH dips to 0 for 20 us at 150 us
VH vddh 0 PWL(0 0 10u {vdd} 150u {vdd} 160u 0 180u 0 190u {vdd})
VL vddl 0 PWL(0 0 50u 0 60u {vddl})

* copies at VTH 1.0 V, VIN 60 mV above and below
VS1 vs1 0 1.06
VS2 vs2 0 0.94
VT1 vt1 0 1.0
RS1 vs1 vin1 100k
RS2 vs2 vin2 100k
RT1 vt1 vth1 100k
XDUT1 vin1 vth1 out1 vddh vddl 0 icefall_sense
XDUT2 vin2 vth1 out2 vddh vddl 0 icefall_sense
XLD1 y1 out1 vddl 0 sg13g2_inv_1
XLD2 y2 out2 vddl 0 sg13g2_inv_1

* copies at VTH 2.5 V
VS3 vs3 0 2.56
VS4 vs4 0 2.44
VT3 vt3 0 2.5
RS3 vs3 vin3 100k
RS4 vs4 vin4 100k
RT3 vt3 vth3 100k
XDUT3 vin3 vth3 out3 vddh vddl 0 icefall_sense
XDUT4 vin4 vth3 out4 vddh vddl 0 icefall_sense
XLD3 y3 out3 vddl 0 sg13g2_inv_1
XLD4 y4 out4 vddl 0 sg13g2_inv_1

.option method=gear reltol=5e-4 rshunt=1e13
.control
set num_threads=1
save v(vddh) v(vddl) v(out1) v(out2) v(out3) v(out4)
tran 0.5u 300u 0 1u

* sum the time that a copy with VIN below VTH reads high, VDDL above 0.6 V
let fh = ((v(out2) gt v(vddl)/2) + (v(out4) gt v(vddl)/2)) * (v(vddl) gt 0.6)
let acc = integ(fh)
let false_high_us = acc[length(acc)-1]*1e6
echo "false_high_us = $&false_high_us"

* mark the copies wrong while OUT is off its side by a third of VDDL
let wrong = (v(out1) lt 2*v(vddl)/3) + (v(out3) lt 2*v(vddl)/3) + (v(out2) gt v(vddl)/3) + (v(out4) gt v(vddl)/3)
let wrong = wrong gt 0

* time OUT right from the later rail's return to its range (VDDL 1.08 V, then VDDH 3.0 V), to
* the next event or the end
meas tran ta when v(vddl)=1.079 rise=1
meas tran tb when v(vddh)=2.999 rise=2
let valid = 0
let tr = vector(2)
let te = vector(2)
let tr[0] = ta
let te[0] = 150e-6
let tr[1] = tb
let te[1] = 300e-6
let k = 0
while k lt 2
  let win = (time ge tr[k]) * (time lt te[k])
  let tl = vecmax(time*wrong*win) - tr[k]
  let tl = tl*(tl gt 0)*1e6
  * a flag still wrong in the last 5 us of its window never became valid
  if vecmax(wrong*win*(time ge te[k] - 5e-6)) gt 0
    let tl = 1e6
  end
  let trus = tr[k]*1e6
  echo "* rails in range at $&trus us: OUT right after $&tl us"
  if tl gt valid
    let valid = tl
  end
  let k = k + 1
end
echo "valid_us = $&valid"
.endc
.end
