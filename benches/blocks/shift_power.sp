shift_power: icefall_shift + icefall_out with VDDL late, VDDL dipping, NB restarting
* Block bench (not a sign-off row), review R5. Run through tools/spicerun.py CORNER with
* --param i0=.. (50n tt, 35n ss_cold, 85n ff_hot). Three copies share NB and VDDL:
*   A  sink on throughout   (VIN below the trip): X low, OUT low
*   B  sink off throughout  (VIN above the trip): X high, OUT high
*   C  sink off, then on while NB is down and restarting: X latched high must be pulled low
*      as NB comes back (sink, I_pu and keeper all grow from zero together)
* Timeline: NB up by 5 us with VDDL held at 0 until 30 us; VDDL ramps 30-40 us; VDDL dips to
* 0 at 80-81 us and returns 86-87 us; NB collapses 130-131 us, C's sink turns on at 132 us,
* NB ramps back 140-160 us; end 220 us. Bias stand-in: {i0} times the ramp into one unit hv
* NMOS diode; sink stand-in: 0.2*I or 1.2*I of the same ramp, like a MOS sink in weak
* inversion (it conducts back from VSS when coupling pulls VG below VSS, as a real NMOS does).
.include cells/icefall_shift.sp
.include cells/icefall_out.sp
.param koff=0.2 kon=1.2
.option method=gear reltol=1e-4

VDDL VDDL 0 PWL(0 0 30u 0 40u {vddl} 80u {vddl} 81u 0 86u 0 87u {vddl})
VLD  VDDLD 0 PWL(0 0 30u 0 40u {vddl} 80u {vddl} 81u 0 86u 0 87u {vddl})
* bias ramp, 0..1
VRB RB 0 PWL(0 0 5u 1 130u 1 131u 0 140u 0 160u 1)
BIB 0 NB I = {i0}*v(RB)
XMB NB NB 0 0 sg13_hv_nmos w=8u l=2u ng=2
* sink requests (multiples of the bias), C flips at 132 us
VRC RC 0 PWL(0 {koff} 132u {koff} 132.1u {kon})
BSA VGA 0 I = {kon*i0}*v(RB)*(1-exp(-v(VGA)/0.05))
BSB VGB 0 I = {koff*i0}*v(RB)*(1-exp(-v(VGB)/0.05))
BSC VGC 0 I = {i0}*v(RC)*v(RB)*(1-exp(-v(VGC)/0.05))

XSA VDDL 0 VGA NB XOA icefall_shift
XOA VDDL 0 XOA OUTA icefall_out
XLA LA OUTA VDDLD 0 sg13g2_inv_1
XSB VDDL 0 VGB NB XOB icefall_shift
XOB VDDL 0 XOB OUTB icefall_out
XLB LB OUTB VDDLD 0 sg13g2_inv_1
XSC VDDL 0 VGC NB XOC icefall_shift
XOC VDDL 0 XOC OUTC icefall_out
XLC LC OUTC VDDLD 0 sg13g2_inv_1

.control
set wr_singlescale
save v(VDDL) v(NB) v(VGA) v(VGB) v(VGC) v(XOA) v(XOB) v(XOC) v(OUTA) v(OUTB) v(OUTC)
+ v(xsa.x) v(xsb.x) v(xsc.x) v(xsa.pb) v(xsb.pb) v(xsc.pb) v(xsa.k) v(xsb.k) v(xsc.k)
+ v(xsa.n1) v(xsa.n5)
tran 5n 220u 0 50n
let vl = v(vddl)[length(v(vddl))-1]
* states after VDDL comes late (60-80 us), after the dip (110-130 us), after NB restarts (200-220 us)
meas tran outa_1 avg v(outa) from=60u to=80u
meas tran outb_1 avg v(outb) from=60u to=80u
meas tran outc_1 avg v(outc) from=60u to=80u
meas tran outa_2 avg v(outa) from=110u to=130u
meas tran outb_2 avg v(outb) from=110u to=130u
meas tran outc_2 avg v(outc) from=110u to=130u
meas tran outa_3 avg v(outa) from=200u to=220u
meas tran outb_3 avg v(outb) from=200u to=220u
meas tran outc_3 avg v(outc) from=200u to=220u
meas tran xc_3 avg v(xsc.x) from=200u to=220u
let lo = 0.1*vl
let hi = 0.9*vl
let ok_late = (outa_1 lt lo) and (outb_1 gt hi) and (outc_1 gt hi)
let ok_dip = (outa_2 lt lo) and (outb_2 gt hi) and (outc_2 gt hi)
let ok_restart = (outa_3 lt lo) and (outb_3 gt hi) and (outc_3 lt lo) and (xc_3 lt lo)
* when C's OUT settles low after NB restarts
let tc = -1
meas tran tc when v(outc)=0.5*vl fall=1 from=132u
let t_restart_us = (tc - 140u)*1e6
* every lv node of the three copies, with VDDL and VSS, at each time point: the largest
* difference between any two of them bounds every lv terminal pair
let nmax = max(max(max(v(xsa.x),v(xsb.x)),max(v(xsc.x),v(xoa))),max(max(v(xob),v(xoc)),max(v(outa),max(v(outb),v(outc)))))
let nmax = max(nmax, max(max(v(xsa.pb),v(xsb.pb)),max(v(xsc.pb),max(v(xsa.k),max(v(xsb.k),v(xsc.k))))))
let nmin = min(min(min(v(xsa.x),v(xsb.x)),min(v(xsc.x),v(xoa))),min(min(v(xob),v(xoc)),min(v(outa),min(v(outb),v(outc)))))
let nmin = min(nmin, min(min(v(xsa.pb),v(xsb.pb)),min(v(xsc.pb),min(v(xsa.k),min(v(xsb.k),v(xsc.k))))))
let zero = 0*v(vddl)
let lvmax = max(nmax, max(v(vddl), zero))
let lvmin = min(nmin, min(v(vddl), zero))
let vgmax = max(v(vga),max(v(vgb),v(vgc)))
let vgmin = min(v(vga),min(v(vgb),v(vgc)))
let lv_peak_v = vecmax(lvmax - lvmin)
let above_vddl = vecmax(nmax - v(vddl))
let lv_below_vss = vecmin(nmin)
* the shield (hv): gate VDDL against drain VG and source X
let shield_gate_v = vecmax(max(abs(v(vddl)-vgmax), abs(v(vddl)-vgmin)))
let vg_peak_v = vecmax(vgmax)
let vg_above_vddl = vecmax(vgmax - v(vddl))
let vg_below_vss = vecmin(vgmin)
echo "--- shift_power figures"
print vl
print ok_late
print ok_dip
print ok_restart
print t_restart_us
print lv_peak_v
print lv_below_vss
print shield_gate_v
print above_vddl
print vg_peak_v
print vg_above_vddl
print vg_below_vss
print outa_1 outb_1 outc_1 outa_2 outb_2 outc_2 outa_3 outb_3 outc_3
wrdata power_wave.txt v(vddl) v(nb) v(xsa.x) v(xsb.x) v(xsc.x) v(outa) v(outb) v(outc) v(vgc)
.endc
.end
