ready_level release of the ready block by slow VDDH ramps
.include cells/icefall_sense.sp
* Tighten reltol to 1e-4, since ff_hot stopped at 58 us with 'timestep too small' on vth1 at
* 5e-4.
.option method=gear reltol=1e-4 rshunt=1e13

* ramp VDDL, and each VDDH to the start of its slow ramp
* VDDH then rises 1.2 V in 1 ms, from 1.0 V for VTH 1.0 V and from 2.0 V for VTH 2.5 V.
VL   vddl 0 PWL(0 0 10u {vddl})
VLD  vld  0 PWL(0 0 10u {vddl})
VH1  vh1  0 PWL(0 0 10u 1.0 20u 1.0 1.02m 2.2)
VH2  vh2  0 PWL(0 0 10u 2.0 20u 2.0 1.02m 3.2)
VHALF half 0 {vddl/2}

* thresholds, VIN 60 mV below each
VT1 vt1 0 1.0
VS1 vs1 0 0.94
VT2 vt2 0 2.5
VS2 vs2 0 2.44
RT1 vt1 vth1 100k
RS1 vs1 vin1 100k
RT2 vt2 vth2 100k
RS2 vs2 vin2 100k

* comparators and their loads
XDUT1 vin1 vth1 out1 vh1 vddl 0 icefall_sense
XDUT2 vin2 vth2 out2 vh2 vddl 0 icefall_sense
XLD1  y1 out1 vld 0 sg13g2_inv_1
XLD2  y2 out2 vld 0 sg13g2_inv_1

.control
set num_threads=1
save v(vh1) v(vh2) v(half) v(xdut1.rdyb) v(xdut2.rdyb)
tran 1u 1.02m 0 2u

* check that each block holds at the ramps' start
meas tran rdyb1_start find v(xdut1.rdyb) at=20u
meas tran rdyb2_start find v(xdut2.rdyb) at=20u
meas tran half_v find v(half) at=20u

* take VDDH at the last fall of RDYB through VDDL/2
meas tran vrel1 find v(vh1) when v(xdut1.rdyb)=v(half) fall=last
meas tran vrel2 find v(vh2) when v(xdut2.rdyb)=v(half) fall=last

* print figures of the blocks that held, and no figure for one that was ready too early
if rdyb1_start gt half_v
  echo "vrel_1v0_v = $&vrel1"
else
  echo "ready_level: VTH 1.0 V block ready before its ramp"
end
if rdyb2_start gt half_v
  echo "vrel_2v5_v = $&vrel2"
else
  echo "ready_level: VTH 2.5 V block ready before its ramp"
end
.endc
.end
