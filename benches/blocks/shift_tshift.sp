shift_tshift shift and out switching
.include cells/icefall_shift.sp
.include cells/icefall_out.sp
* sink steps, in units of i0
.param koff=0.2 kon=1.2

* step times
.param t1=40u t2=80u tend=120u
.option method=gear reltol=1e-4

* ramp supplies and bias together
VDDL VDDL 0 PWL(0 0 5u {vddl})
VLD  VDDLD 0 PWL(0 0 5u {vddl})
IB   0 NB PWL(0 0 5u {i0})
XMB  NB NB 0 0 sg13_hv_nmos w=8u l=2u ng=2

* sink stand-in, on at t1 and off at t2
* The sink stops pulling as VG reaches VSS and conducts back from VSS below it, as a MOS sink
* in weak inversion does. SK carries its current in nA.
VSK SK 0 PWL(0 0 5u {koff*i0*1e9} {t1} {koff*i0*1e9} {t1+100n} {kon*i0*1e9}
+ {t2} {kon*i0*1e9} {t2+100n} {koff*i0*1e9})
BSK VG 0 I = v(SK)*1e-9*(1-exp(-v(VG)/0.05))

* shift, ready (HOLD and RDYB low), out and a standard-cell load
XS VDDL 0 VG NB 0 XO PB icefall_shift
XO VDDL 0 XO OUT icefall_out
XL LOADY OUT VDDLD 0 sg13g2_inv_1

.control
set wr_singlescale
save v(VG) v(XO) v(OUT) v(SK) v(VDDL) i(VDDL) v(xs.x) v(pb) v(xs.k)
+ @n.xs.xmu1.nsg13_lv_pmos[ids] @n.xs.xmu2.nsg13_lv_pmos[ids] @n.xs.xmu3.nsg13_lv_pmos[ids]
+ @n.xs.xmu4.nsg13_lv_pmos[ids] @n.xs.xmu5.nsg13_lv_pmos[ids] @n.xs.xmu6.nsg13_lv_pmos[ids]
+ @n.xs.xmu7.nsg13_lv_pmos[ids] @n.xs.xmu8.nsg13_lv_pmos[ids] @n.xs.xmu9.nsg13_lv_pmos[ids] @n.xs.xmu10.nsg13_lv_pmos[ids] @n.xs.xmks.nsg13_lv_pmos[ids]
tran 2n 120u 0 20n
let vl = v(vddl)[length(v(vddl))-1]
let half = vl/2

* pull-up, keeper, sink and VDDL currents
let ipu = (@n.xs.xmu1.nsg13_lv_pmos[ids] + @n.xs.xmu2.nsg13_lv_pmos[ids] + @n.xs.xmu3.nsg13_lv_pmos[ids] + @n.xs.xmu4.nsg13_lv_pmos[ids] + @n.xs.xmu5.nsg13_lv_pmos[ids] + @n.xs.xmu6.nsg13_lv_pmos[ids] + @n.xs.xmu7.nsg13_lv_pmos[ids] + @n.xs.xmu8.nsg13_lv_pmos[ids] + @n.xs.xmu9.nsg13_lv_pmos[ids] + @n.xs.xmu10.nsg13_lv_pmos[ids])
let ikp = @n.xs.xmks.nsg13_lv_pmos[ids]
let isk = v(sk)*1e-9
let iddl = -i(vddl)
let x = v(xs.x)

* average the settled states: off, on, off again
meas tran x_a avg x from=30u to=40u
meas tran x_b avg x from=70u to=80u
meas tran x_c avg x from=110u to=120u
meas tran out_a avg v(out) from=30u to=40u
meas tran out_b avg v(out) from=70u to=80u
meas tran out_c avg v(out) from=110u to=120u
meas tran iddl_xhigh avg iddl from=30u to=40u
meas tran iddl_xlow avg iddl from=70u to=80u
meas tran ipu_xlow avg ipu from=70u to=80u
meas tran isink_off avg isk from=30u to=40u
meas tran isink_on avg isk from=70u to=80u

* time the edges from mid-step
let tfa = 40.05u
let tra = 80.05u
let tfx = -1
let tfxo = -1
let tfout = -1
let trx = -1
let trxo = -1
let trout = -1
meas tran tfx when v(xs.x)=half fall=1 from=40u
meas tran tfxo when v(xo)=half rise=1 from=40u
meas tran tfout when v(out)=half fall=1 from=40u
meas tran trx when v(xs.x)=half rise=1 from=80u
meas tran trxo when v(xo)=half fall=1 from=80u
meas tran trout when v(out)=half rise=1 from=80u

* sample the currents with X on its way
let x70 = 0.7*vl
let x30 = 0.3*vl
let ipu_f = -1
let ikp_f = -1
let ipu_r = -1
meas tran ipu_f find ipu when v(xs.x)=x70 fall=1 from=40u
meas tran ikp_f find ikp when v(xs.x)=x70 fall=1 from=40u
meas tran ipu_r find ipu when v(xs.x)=x30 rise=1 from=80u

* time OUT's 10-90 % edges
let tout_f = -1
let tout_r = -1
meas tran o90f when v(out)=0.9*vl fall=1 from=40u
meas tran o10f when v(out)=0.1*vl fall=1 from=40u
meas tran o10r when v(out)=0.1*vl rise=1 from=80u
meas tran o90r when v(out)=0.9*vl rise=1 from=80u
let tout_f = o10f - o90f
let tout_r = o90r - o10r

* judge switching both ways
let ok_low  = (x_b lt 0.1*vl) and (out_b lt 0.1*vl)
let ok_high = (x_a gt 0.9*vl) and (x_c gt 0.9*vl) and (out_a gt 0.9*vl) and (out_c gt 0.9*vl)
let switches = ok_low and ok_high and (tfx gt 0) and (trx gt 0)

* scale the times and current ratios
let t_shift_fall_us = (tfx - tfa)*1e6
let t_shift_rise_us = (trx - tra)*1e6
let t_xo_fall_us = (tfxo - tfa)*1e6
let t_out_fall_us = (tfout - tfa)*1e6
let t_xo_rise_us = (trxo - tra)*1e6
let t_out_rise_us = (trout - tra)*1e6
let win_on = isink_on/(ipu_f + ikp_f)
let win_off = ipu_r/isink_off
let out_edge_ns = 1e9*max(tout_f, tout_r)

* estimate C_X from the rising edge
* The capacitance lifted is X's and VG's until the shield cuts off; t_shift_plan_us is
* C_X*VDDL/2 / I_pu with it.
let c_x_ff = 1e15*(ipu_r - isink_off)*(trx - tra)/half
let t_shift_plan_us = 1e-9*c_x_ff*half/ipu_xlow

* print figures
echo "--- shift_tshift figures"
print vl
print switches
print t_shift_rise_us
print t_shift_fall_us
print t_xo_fall_us
print t_out_rise_us
print t_xo_rise_us
print t_out_fall_us
print out_edge_ns
print c_x_ff
print t_shift_plan_us
let ipu_na = ipu_xlow*1e9
let ipu_mid_rise_na = ipu_r*1e9
let ipu_mid_fall_na = ipu_f*1e9
let ikp_mid_fall_na = ikp_f*1e9
let isink_on_na = isink_on*1e9
let isink_off_na = isink_off*1e9
let iddl_xhigh_na = iddl_xhigh*1e9
let iddl_xlow_na = iddl_xlow*1e9
print ipu_na
print ipu_mid_rise_na
print ipu_mid_fall_na
print ikp_mid_fall_na
print isink_on_na
print isink_off_na
print win_on
print win_off
print iddl_xhigh_na
print iddl_xlow_na
wrdata tshift_wave.txt v(xs.x) v(vg) v(xo) v(out) v(pb) ipu ikp isk
.endc
.end
