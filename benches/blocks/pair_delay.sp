pair_delay delay at 50 mV overdrive
.include cells/icefall_pair.sp
.include cells/icefall_gain.sp
.option method=gear reltol=1e-4 rshunt=1e13

* supplies
VH VDDH 0 PWL(0 0 10u {vdd})
VL VDDL 0 PWL(0 0 10u {vddl})
VHALF HALF 0 {vddl/2}

* bias stand-in
IB VDDH NB {i0}
XMB NB NB 0 0 sg13_hv_nmos w=8u l=2u ng=2

* step VIN 50 mV past each trip
VVI VINS 0 PWL(0 {vf-0.05} 100u {vf-0.05} 100.1u {vr+0.05} 150u {vr+0.05} 150.1u {vf-0.05})
RVI VINS VIN 100k
VVT VTHS 0 {vthr}
RVT VTHS VTH 100k

* pair and gain
XP VDDH 0 VIN VTH NB DA DB LTOP icefall_pair
XG VDDH 0 LTOP DA DB NB VG icefall_gain

* shift stand-in without its inverter
XSH VG VDDL X 0 sg13_hv_nmos w=1u l=0.6u
IPU PU 0 {0.6*i0}
XPUD PU PU VDDL VDDL sg13_lv_pmos w=1u l=2u
XPU X PU VDDL VDDL sg13_lv_pmos w=1u l=2u
CX X 0 20f

* trip references
VR REFR 0 {vr}
VF REFF 0 {vf}

.control
save v(vins) v(x) v(half) v(refr) v(reff)
tran 10n 200u 0 50n uic

* time each trip crossing to X at VDDL/2
meas tran tin_r when v(vins)=v(refr) rise=1 td=90u
meas tran tx_r when v(x)=v(half) rise=1 td=100u
meas tran tin_f when v(vins)=v(reff) fall=1 td=140u
meas tran tx_f when v(x)=v(half) fall=1 td=150u
let tpd_rise_us = 1e6*(tx_r - tin_r)
let tpd_fall_us = 1e6*(tx_f - tin_f)

* print figures
echo "RESULTS"
print tpd_rise_us tpd_fall_us
.endc
.end
