shift_power late VDDL and restarting NB
.include cells/icefall_shift.sp
.include cells/icefall_out.sp
.param koff=0.2 kon=1.2
.option method=gear reltol=1e-4

* bring VDDL up late, then dip it
VDDL VDDL 0 PWL(0 0 30u 0 40u {vddl} 80u {vddl} 81u 0 86u 0 87u {vddl})
VLD  VDDLD 0 PWL(0 0 30u 0 40u {vddl} 80u {vddl} 81u 0 86u 0 87u {vddl})

* ramp the bias, drop it, ramp it again
VRB RB 0 PWL(0 0 5u 1 130u 1 131u 0 140u 0 160u 1)
BIB 0 NB I = {i0}*v(RB)
XMB NB NB 0 0 sg13_hv_nmos w=8u l=2u ng=2

* sink stand-ins, C turned on while NB is down
* Each sink stops pulling as VG reaches VSS and conducts back from VSS below it, as a MOS sink
* in weak inversion does.
VRC RC 0 PWL(0 {koff} 132u {koff} 132.1u {kon})
BSA VGA 0 I = {kon*i0}*v(RB)*(1-exp(-v(VGA)/0.05))
BSB VGB 0 I = {koff*i0}*v(RB)*(1-exp(-v(VGB)/0.05))
BSC VGC 0 I = {i0}*v(RC)*v(RB)*(1-exp(-v(VGC)/0.05))

* copy A, sink on
XSA VDDL 0 VGA NB 0 XOA PBA icefall_shift
XOA VDDL 0 XOA OUTA icefall_out
XLA LA OUTA VDDLD 0 sg13g2_inv_1

* copy B, sink off
XSB VDDL 0 VGB NB 0 XOB PBB icefall_shift
XOB VDDL 0 XOB OUTB icefall_out
XLB LB OUTB VDDLD 0 sg13g2_inv_1

* copy C, sink off then on
XSC VDDL 0 VGC NB 0 XOC PBC icefall_shift
XOC VDDL 0 XOC OUTC icefall_out
XLC LC OUTC VDDLD 0 sg13g2_inv_1

.control
set wr_singlescale
save v(VDDL) v(NB) v(VGA) v(VGB) v(VGC) v(XOA) v(XOB) v(XOC) v(OUTA) v(OUTB) v(OUTC)
+ v(xsa.x) v(xsb.x) v(xsc.x) v(pba) v(pbb) v(pbc) v(xsa.k) v(xsb.k) v(xsc.k)
+ v(xsa.n1) v(xsa.n5)
tran 5n 220u 0 50n
let vl = v(vddl)[length(v(vddl))-1]

* average OUT after the late VDDL, the dip and the restart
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

* judge each state
let lo = 0.1*vl
let hi = 0.9*vl
let ok_late = (outa_1 lt lo) and (outb_1 gt hi) and (outc_1 gt hi)
let ok_dip = (outa_2 lt lo) and (outb_2 gt hi) and (outc_2 gt hi)
let ok_restart = (outa_3 lt lo) and (outb_3 gt hi) and (outc_3 lt lo) and (xc_3 lt lo)

* time C's OUT low after NB restarts
let tc = -1
meas tran tc when v(outc)=0.5*vl fall=1 from=132u
let t_restart_us = (tc - 140u)*1e6

* bound every lv terminal pair
* The largest difference between any two lv nodes, VDDL and VSS at each time point bounds
* every lv terminal pair of the three copies.
let nmax = max(max(max(v(xsa.x),v(xsb.x)),max(v(xsc.x),v(xoa))),max(max(v(xob),v(xoc)),max(v(outa),max(v(outb),v(outc)))))
let nmax = max(nmax, max(max(v(pba),v(pbb)),max(v(pbc),max(v(xsa.k),max(v(xsb.k),v(xsc.k))))))
let nmin = min(min(min(v(xsa.x),v(xsb.x)),min(v(xsc.x),v(xoa))),min(min(v(xob),v(xoc)),min(v(outa),min(v(outb),v(outc)))))
let nmin = min(nmin, min(min(v(pba),v(pbb)),min(v(pbc),min(v(xsa.k),min(v(xsb.k),v(xsc.k))))))
let zero = 0*v(vddl)
let lvmax = max(nmax, max(v(vddl), zero))
let lvmin = min(nmin, min(v(vddl), zero))
let vgmax = max(v(vga),max(v(vgb),v(vgc)))
let vgmin = min(v(vga),min(v(vgb),v(vgc)))
let lv_peak_v = vecmax(lvmax - lvmin)
let above_vddl = vecmax(nmax - v(vddl))
let lv_below_vss = vecmin(nmin)

* take the shield's gate to drain and source
let shield_gate_v = vecmax(max(abs(v(vddl)-vgmax), abs(v(vddl)-vgmin)))
let vg_peak_v = vecmax(vgmax)
let vg_above_vddl = vecmax(vgmax - v(vddl))
let vg_below_vss = vecmin(vgmin)

* print figures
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
