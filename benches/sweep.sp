sweep: VIN 0 to 3.2 V and back, VTH 1.0 and 2.5 V
.include cells/icefall_sense.sp
.param t0=200u
.param tr=1.6m
.param vmax=3.2

* hand the ramp to the control section
.csparam t0v={t0}
.csparam trv={tr}
.csparam vmaxv={vmax}

* ramp the supplies
VH  vddh 0 PWL(0 0 10u {vdd})
VL  vddl 0 PWL(0 0 10u {vddl})
VLD vld  0 PWL(0 0 10u {vddl})

* ramp VIN up and back at 2 V/ms, one source for both copies
VS  vs 0 PWL(0 0 {t0} 0 {t0+tr} {vmax} {t0+2*tr} 0)

* copy 1 at VTH 1.0 V
VT1 vt1 0 1.0
RS1 vs vin1 100k
RT1 vt1 vth1 100k
XDUT1 vin1 vth1 out1 vddh vddl 0 icefall_sense
XLD1 y1 out1 vld 0 sg13g2_inv_1

* copy 2 at VTH 2.5 V
VT2 vt2 0 2.5
RS2 vs vin2 100k
RT2 vt2 vth2 100k
XDUT2 vin2 vth2 out2 vddh vddl 0 icefall_sense
XLD2 y2 out2 vld 0 sg13g2_inv_1

.option method=gear reltol=5e-4 rshunt=1e13
.control
set num_threads=1
save v(vs) v(vddl) v(out1) v(out2)
tran 1u 3.4m 0 2u

* take each copy's trips on the ramp
meas tran vdl find v(vddl) at=100u
let vh = vdl/2
meas tran r1 find v(vs) when v(out1)=vh rise=1 td=150u
meas tran f1 find v(vs) when v(out1)=vh fall=1 td=150u
meas tran r2 find v(vs) when v(out2)=vh rise=1 td=150u
meas tran f2 find v(vs) when v(out2)=vh fall=1 td=150u

* carry the rail and the record's end over to a 1 us grid
let tend = time[length(time)-1]
set vdls = "$&vdl"
set tends = "$&tend"
set r1s = "$&r1"
set f1s = "$&f1"
set r2s = "$&r2"
set f2s = "$&f2"
linearize v(out1) v(out2)
let lo = $vdls/3
let hi = 2*$vdls/3
let n = length(time)

* judge OUT every 10 us from 100 us, both copies, 60 mV or more from VTH
let wrong = 0
let judged = 0
let missing = 0
let i = 100
while i le 3400
  let t = i*1e-6
  let vin = 0
  if t gt t0v
    let vin = vmaxv*(t - t0v)/trv
  end
  if t gt t0v + trv
    let vin = vmaxv*(t0v + 2*trv - t)/trv
  end
  foreach k 1 2
    let vth = 1.0
    if $k eq 2
      let vth = 2.5
    end
    let far = (vin gt vth + 0.06) or (vin lt vth - 0.06)
    if far
      let judged = judged + 1
      * count a sample beyond the record's end as mid-rail
      let o = $vdls/2
      if (t le $tends) and (i lt n)
        let o = v(out$k)[i]
      else
        let missing = missing + 1
      end
      let bad = ((vin gt vth) and (o lt hi)) or ((vin lt vth) and (o gt lo))
      let wrong = wrong + bad
    end
  end
  let i = i + 10
end
echo "judged = $&judged"
echo "missing = $&missing"
echo "wrong = $&wrong"
echo "vth1_rise_v = $r1s"
echo "vth1_fall_v = $f1s"
echo "vth2_rise_v = $r2s"
echo "vth2_fall_v = $f2s"
.endc
.end
