delay_od: VIN crossing its trip to OUT at VDDL/2 against overdrive {od}, both edges (datasheet curve)
* The delay bench (benches/delay.sp) with the overdrive as a parameter: a first transient finds
* both trips by the trip bench's 100 V/s ramp (VIN at OUT's VDDL/2 crossing), then a second
* transient steps the ideal source (100 ns edges) from od below the falling trip to od above
* the rising trip and back. Each delay runs from the VIN pin crossing that trip to OUT crossing
* VDDL/2, each measure started after its step (td).
* Parameters: vthr and od come from signoff (`--at vthr=1.75 --at od=0.01,0.02,...`, in volts);
* the deck sets no default of its own, since a deck's .param would override signoff's header,
* so a run without them stops on ngspice's undefined-parameter error. No row names this bench,
* and `signoff run` does not run a bench that no row names (it notes it as not run); `make
* curves` runs it through `signoff sim`.
* Checks: a measure that does not run leaves its vector undefined, the next line errors and the
* run gives no value (as in delay.sp); OUT must also cross within its step's own window, before
* the next step or the end, or no delay is printed (and doc/curvedata.py, which needs both
* delays of every run, fails `make curves`).
.include cells/icefall_sense.sp
.param t0=200u
.param tr=1.6m
.param mode=0
.param vlo={vthr-0.08}
.param vhi={vthr+0.08}
* the steps: up at ts1, down at ts2 (the measures below start 10 us before each)
.param ts1=200u
.param ts2=300u
* the overdrive as a vector of the control section
.csparam odv={od}

VH  vddh 0 PWL(0 0 10u {vdd})
VL  vddl 0 PWL(0 0 10u {vddl})
VLD vld  0 PWL(0 0 10u {vddl})
* mode 0: the ramp; mode 1: the steps between vlo and vhi
VS  vs 0 PWL(0 {vthr-0.08} {t0} {vthr-0.08} {t0+tr} {vthr+0.08} {t0+2*tr} {vthr-0.08})
VSS vss2 0 PWL(0 {vlo} {ts1} {vlo} {ts1+100n} {vhi} {ts2} {vhi} {ts2+100n} {vlo})
BSEL vsel 0 V = {mode} > 0.5 ? v(vss2) : v(vs)
VT  vt 0 {vthr}
RS  vsel vin 100k
RT  vt vth 100k
XDUT vin vth out vddh vddl 0 icefall_sense
XLD  y out vld 0 sg13g2_inv_1

.option method=gear reltol=5e-4 rshunt=1e13
.control
set num_threads=1
save v(vsel) v(vin) v(out) v(vddl)
tran 1u 3.4m 0 2u
meas tran vdl find v(vddl) at=100u
let vh = vdl/2
meas tran trise find v(vsel) when v(out)=vh rise=1 td=150u
meas tran tfall find v(vsel) when v(out)=vh fall=1 td=150u
let vlo = tfall - odv
let vhi = trise + odv
echo "trip_rise_v = $&trise"
echo "trip_fall_v = $&tfall"
* vectors stay with the first plot: carry the values over as variables
set vhs = "$&vh"
set trs = "$&trise"
set tfs = "$&tfall"
alterparam mode = 1
alterparam vlo = $&vlo
alterparam vhi = $&vhi
reset
* the steps at ts1 = 200 us and ts2 = 300 us, then 100 us after the last; 100 us a step is
* 28 times the longest delay seen (3.55 us: ss_cold, 10 mV, rising)
tran 10n 400u 0 20n
meas tran tin_r when v(vin)=$trs rise=1 td=190u
meas tran tout_r when v(out)=$vhs rise=1 td=190u
meas tran tin_f when v(vin)=$tfs fall=1 td=290u
meas tran tout_f when v(out)=$vhs fall=1 td=290u
let tpd_r = (tout_r - tin_r)*1e6
let tpd_f = (tout_f - tin_f)*1e6
* OUT must follow each step within its own window: rise before the fall step, fall before the end
let late = (tout_r gt 300e-6) or (tout_f gt 400e-6) or (tpd_r le 0) or (tpd_f le 0)
if late
  echo "delay_od: OUT crossed outside its step's window; no delay"
else
  echo "tpd_rise_us = $&tpd_r"
  echo "tpd_fall_us = $&tpd_f"
end
.endc
.end
