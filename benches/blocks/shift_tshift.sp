shift_tshift: icefall_shift + icefall_out, sink stepped off/on/off, t_shift and currents
* Block bench (not a sign-off row). Run through tools/spicerun.py CORNER with --param i0=..
* (50n tt, 35n ss_cold, 85n ff_hot), e.g.
*   python3 tools/spicerun.py ss_cold benches/blocks/shift_tshift.sp --param i0=35n
* Matrix: corners tt/ss_cold/ff_hot x --param vddl=1.08/1.32 x --temp 0/70, with i0 moved with
* temperature as I0 = UT*ln(K)/R on rhigh (-2300 ppm/K): tt 42.8n/63.4n, ss 35n/51.8n,
* ff 57.4n/85n at 0/70 C. "switches = 1" when X and OUT settle low with the sink on and high
* with it off, both ways.
* Bias stand-in: ideal {i0} into one unit hv NMOS diode (bench only).
* Gain stand-in: a sink from VG to VSS of 0.2*i0 (off) or 1.2*i0 (on), 100 ns edges, like a MOS
* sink in weak inversion (it stops pulling as VG reaches VSS, and conducts back from VSS,
* as a real NMOS with its drain below VSS does).
* X's and VG's load are this block's own devices (the gain's sink adds its drain capacitance).
.include cells/icefall_shift.sp
.include cells/icefall_out.sp
.param koff=0.2 kon=1.2
* i0 and vddl come from the runner's corner header and --param (no defaults here)
.param t1=40u t2=80u tend=120u
.option method=gear reltol=1e-4

* supplies and bias ramp together over 5 us (no operating point)
VDDL VDDL 0 PWL(0 0 5u {vddl})
VLD  VDDLD 0 PWL(0 0 5u {vddl})
IB   0 NB PWL(0 0 5u {i0})
XMB  NB NB 0 0 sg13_hv_nmos w=8u l=2u ng=2

* gain stand-in: sink off, on at t1, off at t2 (value in nA on node SK)
VSK SK 0 PWL(0 0 5u {koff*i0*1e9} {t1} {koff*i0*1e9} {t1+100n} {kon*i0*1e9}
+ {t2} {kon*i0*1e9} {t2+100n} {koff*i0*1e9})
BSK VG 0 I = v(SK)*1e-9*(1-exp(-v(VG)/0.05))

XS VDDL 0 VG NB XO icefall_shift
XO VDDL 0 XO OUT icefall_out
XL LOADY OUT VDDLD 0 sg13g2_inv_1

.control
set wr_singlescale
save v(VG) v(XO) v(OUT) v(SK) v(VDDL) i(VDDL) v(xs.x) v(xs.pb) v(xs.k)
+ @n.xs.xmu1.nsg13_lv_pmos[ids] @n.xs.xmu2.nsg13_lv_pmos[ids] @n.xs.xmu3.nsg13_lv_pmos[ids]
+ @n.xs.xmu4.nsg13_lv_pmos[ids] @n.xs.xmu5.nsg13_lv_pmos[ids] @n.xs.xmu6.nsg13_lv_pmos[ids]
+ @n.xs.xmu7.nsg13_lv_pmos[ids] @n.xs.xmu8.nsg13_lv_pmos[ids] @n.xs.xmu9.nsg13_lv_pmos[ids] @n.xs.xmu10.nsg13_lv_pmos[ids] @n.xs.xmks.nsg13_lv_pmos[ids]
tran 2n 120u 0 20n
let vl = v(vddl)[length(v(vddl))-1]
let half = vl/2
let ipu = (@n.xs.xmu1.nsg13_lv_pmos[ids] + @n.xs.xmu2.nsg13_lv_pmos[ids] + @n.xs.xmu3.nsg13_lv_pmos[ids] + @n.xs.xmu4.nsg13_lv_pmos[ids] + @n.xs.xmu5.nsg13_lv_pmos[ids] + @n.xs.xmu6.nsg13_lv_pmos[ids] + @n.xs.xmu7.nsg13_lv_pmos[ids] + @n.xs.xmu8.nsg13_lv_pmos[ids] + @n.xs.xmu9.nsg13_lv_pmos[ids] + @n.xs.xmu10.nsg13_lv_pmos[ids])
let ikp = @n.xs.xmks.nsg13_lv_pmos[ids]
let isk = v(sk)*1e-9
let iddl = -i(vddl)
let x = v(xs.x)
* settled states: A sink off (t1-10u..t1), B sink on (t2-10u..t2), C sink off again (end)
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
* edges: from the middle of the sink step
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
* currents while X is on its way (before the half-latch flips): what each edge fights
let x70 = 0.7*vl
let x30 = 0.3*vl
let ipu_f = -1
let ikp_f = -1
let ipu_r = -1
meas tran ipu_f find ipu when v(xs.x)=x70 fall=1 from=40u
meas tran ikp_f find ikp when v(xs.x)=x70 fall=1 from=40u
meas tran ipu_r find ipu when v(xs.x)=x30 rise=1 from=80u
* OUT edge sharpness: 10-90 % times
let tout_f = -1
let tout_r = -1
meas tran o90f when v(out)=0.9*vl fall=1 from=40u
meas tran o10f when v(out)=0.1*vl fall=1 from=40u
meas tran o10r when v(out)=0.1*vl rise=1 from=80u
meas tran o90r when v(out)=0.9*vl rise=1 from=80u
let tout_f = o10f - o90f
let tout_r = o90r - o10r
let ok_low  = (x_b lt 0.1*vl) and (out_b lt 0.1*vl)
let ok_high = (x_a gt 0.9*vl) and (x_c gt 0.9*vl) and (out_a gt 0.9*vl) and (out_c gt 0.9*vl)
let switches = ok_low and ok_high and (tfx gt 0) and (trx gt 0)
let t_shift_fall_us = (tfx - tfa)*1e6
let t_shift_rise_us = (trx - tra)*1e6
let t_xo_fall_us = (tfxo - tfa)*1e6
let t_out_fall_us = (tfout - tfa)*1e6
let t_xo_rise_us = (trxo - tra)*1e6
let t_out_rise_us = (trout - tra)*1e6
let win_on = isink_on/(ipu_f + ikp_f)
let win_off = ipu_r/isink_off
let out_edge_ns = 1e9*max(tout_f, tout_r)
* effective capacitance lifted on the rising edge (X, and VG until the shield cuts off), and
* the plan's t_shift = C_X*VDDL/2 / I_pu with it
let c_x_ff = 1e15*(ipu_r - isink_off)*(trx - tra)/half
let t_shift_plan_us = 1e-9*c_x_ff*half/ipu_xlow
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
wrdata tshift_wave.txt v(xs.x) v(vg) v(xo) v(out) v(xs.pb) ipu ikp isk
.endc
.end
