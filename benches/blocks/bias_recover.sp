bias_recover loop release and VDDH dips
.include cells/icefall_bias.sp
.option method=gear reltol=1e-4

* step VDDH through its dips
* The returns take 1 ms so that junction coupling into NB stays well under 1 pA, which leaves
* the start-up alone to restart the loop.
VH vh 0 pwl(0 0 10u 3.6 600u 3.6 610u 3.0 900u 3.0 910u 0.8 1100u 0.8 2100u 3.0
+ 2800u 3.0 2810u 0 2900u 0 3900u 3.0 4200u 3.0)
XB vh 0 nb icefall_bias

* read I0 in a unit sink
VM dm 0 1.0
XU dm nb 0 0 sg13_hv_nmos w=8u l=2u ng=2

* force the loop to zero, bench switch
VF f 0 pwl(0 0 300u 0 301u 1 400u 1 401u 0 2400u 0 2401u 1 2500u 1 2501u 0)
SF nb 0 f 0 swf
.model swf sw vt=0.5 vh=0.1 ron=100 roff=1e13

* copy the resistor at 58 mV
VRB rb 0 58m
XRB rb 0 0 rhigh w=0.5u l=37.5u b=9

* thermal voltage
BUT ut 0 v=8.617333e-5*(temper+273.15)

.control
save all @n.xb.xmd.nsg13_hv_nmos[ids] @n.xb.xmu.nsg13_hv_nmos[ids] @n.xb.xmpc.nsg13_hv_pmos[ids]
+ @n.xb.xmj.nsg13_hv_nmos[ids]
tran 0.5u 4200u 0 1u
write bias_recover.raw

* loop, start-up and injector currents
let iu = -i(VM)
let isu = @n.xb.xmd.nsg13_hv_nmos[ids] + @n.xb.xmu.nsg13_hv_nmos[ids] + abs(@n.xb.xmpc.nsg13_hv_pmos[ids]) + @n.xb.xmj.nsg13_hv_nmos[ids]
let id = @n.xb.xmd.nsg13_hv_nmos[ids]
let ij = @n.xb.xmj.nsg13_hv_nmos[ids]

* time the power-up to within 10 % of I0
meas tran i0a avg iu from=250u to=300u
let tl = vecmax((abs(iu/i0a-1) gt 0.1)*(time lt 300u)*time)
let tup_us = tl*1e6

* time the re-arm to S above 0.5 V (1e6 us if never)
let x = (v(xb.s) gt 0.5)*(time gt 300.5u)*(time lt 400u)
let tarm_36_us = (vecmin(time + (1-x)) - 300.5u)*1e6
let x = (v(xb.s) gt 0.5)*(time gt 2400.5u)*(time lt 2500u)
let tarm_30_us = (vecmin(time + (1-x)) - 2400.5u)*1e6

* average the running state at 3.6 V
meas tran isua avg isu from=250u to=300u
meas tran nba avg v(nb) from=250u to=300u
meas tran sa avg v(xb.s) from=250u to=300u

* average the forced zero at 3.6 V
meas tran ija avg ij from=350u to=400u
meas tran sza avg v(xb.s) from=350u to=400u

* time the release at 3.6 V to within 10 % of I0
let tl = vecmax((abs(iu/i0a-1) gt 0.1)*(time gt 300u)*(time lt 600u)*time)
let trel_36_us = (tl-400.5u)*1e6

* average the running state at 3.0 V
meas tran i0b avg iu from=800u to=900u
meas tran isub avg isu from=800u to=900u
meas tran idb avg id from=800u to=900u
meas tran nbb avg v(nb) from=800u to=900u
meas tran sb avg v(xb.s) from=800u to=900u
meas tran vrb avg v(xb.vr) from=800u to=900u
meas tran vns avg v(xb.ns) from=800u to=900u
meas tran irb avg i(VRB) from=800u to=900u
meas tran utb avg v(ut) from=800u to=900u

* time the dip to 0.8 V from the end of its return ramp
* A negative time means that the loop was back before VDDH was.
meas tran idip avg iu from=1050u to=1100u
let tl = vecmax((abs(iu/i0b-1) gt 0.1)*(time gt 900u)*(time lt 2400u)*time)
let tdip08_us = (tl-2100u)*1e6
meas tran i0c avg iu from=2300u to=2400u

* time the release at 3.0 V
meas tran ijc avg ij from=2450u to=2500u
meas tran szc avg v(xb.s) from=2450u to=2500u
let tl = vecmax((abs(iu/i0c-1) gt 0.1)*(time gt 2400u)*(time lt 2800u)*time)
let trel_30_us = (tl-2500.5u)*1e6
meas tran i0f avg iu from=4100u to=4200u
meas tran isuf avg isu from=4100u to=4200u

* find the restart after the dip to 0 V
meas tran i0e avg iu from=2700u to=2800u
meas tran idip0 avg iu from=2850u to=2900u
let tl = vecmax((iu lt 0.5*i0e)*(time gt 2800u)*time)
meas tran vrestart find v(vh) at=$&tl
let tl = vecmax((abs(iu/i0f-1) gt 0.1)*(time gt 2800u)*time)
let tdip0_us = (tl-3900u)*1e6

* scale the figures
* A measure that failed leaves its name undefined, so the print below errs.
let r_mohm = -58m/irb/1e6
let ut_mv = utb*1e3
let utlnk_mv = utb*ln(8)*1e3
let vns_mv = vns*1e3
let vns_over_utlnk = vns_mv/utlnk_mv
let i_eq_na = utb*ln(8)/(r_mohm*1e6)*1e9
let i0_30_na = i0b*1e9
let i0_over_eq = i0b*1e9/i_eq_na
let i0_36_na = i0a*1e9
let i0_end_na = i0f*1e9
let nb_36_v = nba
let nb_30_v = nbb
let vr_30_v = vrb
let isu_36_na = isua*1e9
let isu_30_na = isub*1e9
let isu_end_na = isuf*1e9
let id_30_pa = idb*1e12
let s_run_36_v = sa
let s_run_30_v = sb
let s_zero_36_v = sza
let s_zero_30_v = szc
let inj_zero_36_na = ija*1e9
let inj_zero_30_na = ijc*1e9
let i0_dip08_na = idip*1e9
let i0_dip0_na = idip0*1e9
let vddh_restart_v = vrestart

* print figures
print r_mohm ut_mv utlnk_mv vns_mv vns_over_utlnk i_eq_na i0_30_na i0_over_eq
print i0_36_na i0_end_na nb_36_v nb_30_v vr_30_v isu_36_na isu_30_na isu_end_na id_30_pa
print s_run_36_v s_run_30_v s_zero_36_v s_zero_30_v inj_zero_36_na inj_zero_30_na
print tup_us tarm_36_us tarm_30_us trel_36_us trel_30_us i0_dip08_na tdip08_us i0_dip0_na vddh_restart_v tdip0_us
.endc
.end
