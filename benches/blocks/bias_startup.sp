bias_startup slow VDDH ramp
.include cells/icefall_bias.sp
.option method=gear reltol=1e-4

* ramp VDDH to 3.6 V in 10 ms
* The ramp is this slow so that junction coupling into NB stays under 1 pA, which leaves the
* start-up alone to lift the loop.
VH vh 0 pwl(0 0 10m 3.6 10.5m 3.6)
XB vh 0 nb icefall_bias

* read I0 in a unit sink
VM dm 0 1.0
XU dm nb 0 0 sg13_hv_nmos w=8u l=2u ng=2

* copy the resistor at 58 mV
VRB rb 0 58m
XRB rb 0 0 rhigh w=0.5u l=37.5u b=9

* thermal voltage
BUT ut 0 v=8.617333e-5*(temper+273.15)

.control
save v(vh) v(nb) i(VM) i(VRB) v(ut) v(xb.s) v(xb.ns) v(xb.vr) i(VH)
+ @n.xb.xmd.nsg13_hv_nmos[ids] @n.xb.xmu.nsg13_hv_nmos[ids] @n.xb.xmpc.nsg13_hv_pmos[ids]
+ @n.xb.xmj.nsg13_hv_nmos[ids]
tran 5u 10.5m 0 5u

* loop and start-up currents
let iu = -i(VM)
let isu = @n.xb.xmd.nsg13_hv_nmos[ids] + @n.xb.xmu.nsg13_hv_nmos[ids] + abs(@n.xb.xmpc.nsg13_hv_pmos[ids]) + @n.xb.xmj.nsg13_hv_nmos[ids]

* sample the loop along the ramp
meas tran i10 find iu at=2.778m
meas tran i15 find iu at=4.167m
meas tran i20 find iu at=5.556m
meas tran i25 find iu at=6.944m
meas tran i30 find iu at=8.333m
meas tran i33 find iu at=9.167m

* average the running state at 3.6 V
meas tran i36 avg iu from=10.3m to=10.5m
meas tran isu30 find isu at=8.333m
meas tran isu36 avg isu from=10.3m to=10.5m
meas tran nb36 avg v(nb) from=10.3m to=10.5m
meas tran s36 avg v(xb.s) from=10.3m to=10.5m
meas tran smax max v(xb.s) from=0 to=10.5m
meas tran ns36 avg v(xb.ns) from=10.3m to=10.5m
meas tran irb avg i(VRB) from=10.3m to=10.5m
meas tran ut36 avg v(ut) from=10.3m to=10.5m
meas tran ih36 avg i(VH) from=10.3m to=10.5m

* find VDDH at 50 and 90 % of I0
let tl = vecmax((iu lt 0.5*i36)*(time lt 10m)*time)
meas tran v50 find v(vh) at=$&tl
let tl = vecmax((iu lt 0.9*i36)*(time lt 10m)*time)
meas tran v90 find v(vh) at=$&tl

* scale the figures
let i0_10_na = i10*1e9
let i0_15_na = i15*1e9
let i0_20_na = i20*1e9
let i0_25_na = i25*1e9
let i0_30_na = i30*1e9
let i0_33_na = i33*1e9
let i0_36_na = i36*1e9
let vddh_i50_v = v50
let vddh_i90_v = v90
let isu_30_na = isu30*1e9
let isu_36_na = isu36*1e9
let nb_36_v = nb36
let s_run_36_v = s36
let s_peak_v = smax

* compare I0 with UT ln 8 / R
let r_mohm = -58m/irb/1e6
let i_eq_na = ut36*ln(8)/(r_mohm*1e6)*1e9
let i0_over_eq = i0_36_na/i_eq_na
let vns_over_utlnk = ns36/(ut36*ln(8))
let ivddh_na = -ih36*1e9

* print figures
print i0_10_na i0_15_na i0_20_na i0_25_na i0_30_na i0_33_na i0_36_na vddh_i50_v vddh_i90_v
print isu_30_na isu_36_na nb_36_v s_run_36_v s_peak_v r_mohm i_eq_na i0_over_eq vns_over_utlnk ivddh_na
.endc
.end
