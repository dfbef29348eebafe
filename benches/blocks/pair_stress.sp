pair_stress VIN at 0 V with VDDH up
.include cells/icefall_pair.sp
.include cells/icefall_gain.sp
.option method=gear reltol=1e-4 rshunt=1e13

* supplies
VH VDDH 0 PWL(0 0 10u {vdd})
VL VDDL 0 PWL(0 0 10u {vddl})

* bias stand-in
IB VDDH NB {i0}
XMB NB NB 0 0 sg13_hv_nmos w=8u l=2u ng=2

* hold VIN at 0 V, then step it to 2.5 V and back
VVI VINS 0 PWL(0 0 300u 0 310u 2.5 600u 2.5 610u 0)
RVI VINS VIN 100k
VVT VTHS 0 {vthr}
RVT VTHS VTH 100k

* pair and gain
XP VDDH 0 VIN VTH NB DA DB LTOP icefall_pair
XG VDDH 0 LTOP DA DB NB VG icefall_gain

* shift stand-in
XSH VG VDDL X 0 sg13_hv_nmos w=1u l=0.6u
IPU PU 0 {0.6*i0}
XPUD PU PU VDDL VDDL sg13_lv_pmos w=1u l=2u
XPU X PU VDDL VDDL sg13_lv_pmos w=1u l=2u
CX X 0 20f

.control
save v(vddh) v(ltop) v(vin) v(vth) v(da) v(db) v(nb) v(vg) v(xp.tail) v(xg.n1) v(xg.pbs) v(xg.s1) v(xg.s2) v(xg.s3)
tran 1u 900u 0 2u uic
let ltv = v(ltop)
let tl = v(xp.tail)
let n1 = v(xg.n1)
let pb = v(xg.pbs)

* measure the off-side drains below VDDH
meas tran off_da_v find v(da) at=290u
meas tran vddh_v find v(vddh) at=290u
meas tran off_db_v find v(db) at=590u
meas tran lt0_v find v(ltop) at=290u
let offside_below_vddh_v = vddh_v - off_da_v
let offside_b_below_vddh_v = vddh_v - off_db_v
let lt_below_vddh_v = vddh_v - lt0_v

* take the pair's gate to drain
let gd1 = abs(v(da) - v(vin))
let gd2 = abs(v(db) - v(vth))
let pair_gd_max_v = vecmax(gd1)
if vecmax(gd2) > pair_gd_max_v
  let pair_gd_max_v = vecmax(gd2)
end

* take every hv gate to its drain, source and body
let pk = vecmax(abs(v(vin) - v(da)))
let a1 = vecmax(abs(v(vin) - tl))
let a2 = vecmax(abs(v(vin)))
let a3 = vecmax(abs(v(vth) - v(db)))
let a4 = vecmax(abs(v(vth) - tl))
let a5 = vecmax(abs(v(vth)))
let a6 = vecmax(abs(v(nb) - tl))
let a7 = vecmax(abs(v(nb)))
let a8 = vecmax(abs(v(da) - ltv))
let a9 = vecmax(abs(v(db) - ltv))
let a10 = vecmax(abs(v(db) - v(da)))
let a11 = vecmax(abs(v(db) - n1))
let a12 = vecmax(abs(v(nb) - pb))
let a13 = vecmax(abs(v(nb) - v(xg.s1)))
let a14 = vecmax(abs(v(nb) - v(xg.s2)))
let a15 = vecmax(abs(v(nb) - v(xg.s3)))
let a16 = vecmax(abs(pb - ltv))
let a17 = vecmax(abs(pb - n1))
let a18 = vecmax(abs(n1))
let a19 = vecmax(abs(n1 - v(vg)))
let hv_gate_peak_v = pk
foreach k a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19
  if $k > hv_gate_peak_v
    let hv_gate_peak_v = $k
  end
end
let vg_max_v = vecmax(v(vg))

* print figures
echo "RESULTS"
print offside_below_vddh_v offside_b_below_vddh_v lt_below_vddh_v pair_gd_max_v hv_gate_peak_v vg_max_v
print a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19
.endc
.end
