pair_hyst hysteresis and headroom
.include cells/icefall_pair.sp
.include cells/icefall_gain.sp
* Shunt every node with 10 TOhm (0.3 pA at 3 V), because tt and ff_hot otherwise stop at the
* trip with 'timestep too small' on NB.
.option method=gear reltol=1e-4 rshunt=1e13

* supplies
VH VDDH 0 PWL(0 0 10u {vdd})
VL VDDL 0 PWL(0 0 10u {vddl})
VHALF HALF 0 {vddl/2}

* bias stand-in
IB VDDH NB {i0}
XMB NB NB 0 0 sg13_hv_nmos w=8u l=2u ng=2

* ramp VIN at 100 V/s through VTH
VVI VINS 0 PWL(0 {vthr-0.08} 100u {vthr-0.08} 1.7m {vthr+0.08} 3.3m {vthr-0.08})
RVI VINS VIN 100k
VVT VTHS 0 {vthr}
RVT VTHS VTH 100k

* pair and gain, header current metered
VAM VDDH VDDHP 0
XP VDDHP 0 VIN VTH NB DA DB LTOP icefall_pair
XG VDDH 0 LTOP DA DB NB VG icefall_gain

* shift stand-in
VMG VGM VG 0
XSH VGM VDDL X 0 sg13_hv_nmos w=1u l=0.6u
IPU PU 0 {0.6*i0}
XPUD PU PU VDDL VDDL sg13_lv_pmos w=1u l=2u
XPU X PU VDDL VDDL sg13_lv_pmos w=1u l=2u
CX X 0 20f

* replica sink at VG 0.3 V
* Its LT follows the real one through an ideal buffer, so that it draws nothing from the header.
ELT LT2 0 LTOP 0 1
XG2 VDDH 0 LT2 DA DB NB VG2 icefall_gain
VG2 VG2 0 0.3

.control
save v(vins) v(x) v(half) v(vddh) v(ltop) v(da) v(db) v(xp.tail) v(vths) i(vg2) i(vmg) i(vam)
tran 1u 3.3m 0 2u uic

* header drop and pair drain-source voltages
let hd = v(vddh)-v(ltop)
let dsa = v(da)-v(xp.tail)
let dsb = v(db)-v(xp.tail)

* find the trips at X = VDDL/2
meas tran t_rise when v(x)=v(half) rise=1 td=100u
meas tran t_fall when v(x)=v(half) fall=1 td=1.7m
meas tran trip_rise_v find v(vins) when v(x)=v(half) rise=1 td=100u
meas tran trip_fall_v find v(vins) when v(x)=v(half) fall=1 td=1.7m
meas tran vth_v find v(vths) at=1m
let hyst_mv = 1000*(trip_rise_v - trip_fall_v)
let mid_mv = 1000*((trip_rise_v + trip_fall_v)/2 - vth_v)

* sample the replica sink 10 us off each trip
let tb = t_rise - 10u
let ta = t_rise + 10u
let tf = t_fall + 10u
meas tran ion_min find i(vg2) at=$&tb
meas tran ion_fall find i(vg2) at=$&tf
meas tran ioff_a find i(vg2) at=$&ta
meas tran ioff_hi find i(vg2) at=1.7m

* sample the header
meas tran hdr_lo find hd at=$&tb
meas tran hdr_hi find hd at=1.7m
meas tran iam_lo find i(vam) at=100u
meas tran iam_hi find i(vam) at=1.7m
let ivddh_lo_na = 1e9*iam_lo
let ivddh_hi_na = 1e9*iam_hi

* sample the pair 1 us before each trip
let tr1 = t_rise - 1u
meas tran vdsa_r find dsa at=$&tr1
meas tran vdsb_r find dsb at=$&tr1
meas tran vtail_r find v(xp.tail) at=$&tr1
let tf1 = t_fall - 1u
meas tran vdsa_f find dsa at=$&tf1
meas tran vdsb_f find dsb at=$&tf1
meas tran vtail_f find v(xp.tail) at=$&tf1

* scale the sink currents
let sink_on_min_na = -1e9*ion_min
let sink_on_na = -1e9*ion_fall
let sink_off_na = -1e9*ioff_a
let sink_off_hi_na = -1e9*ioff_hi
let hdr_drop_lo_v = hdr_lo
let hdr_drop_hi_v = hdr_hi

* take the least pair and tail voltages
let pair_vds_min_v = vdsa_r
if vdsb_r < pair_vds_min_v
  let pair_vds_min_v = vdsb_r
end
if vdsa_f < pair_vds_min_v
  let pair_vds_min_v = vdsa_f
end
if vdsb_f < pair_vds_min_v
  let pair_vds_min_v = vdsb_f
end
let tail_vds_v = vtail_r
if vtail_f < tail_vds_v
  let tail_vds_v = vtail_f
end

* print figures
echo "RESULTS"
print trip_rise_v trip_fall_v hyst_mv mid_mv
print sink_on_na sink_on_min_na sink_off_na sink_off_hi_na
print hdr_drop_lo_v hdr_drop_hi_v pair_vds_min_v tail_vds_v
print ivddh_lo_na ivddh_hi_na
.endc
.end
