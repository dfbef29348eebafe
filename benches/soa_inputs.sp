soa_inputs: inputs at 3.2 V
.include cells/icefall_sense.sp
.param vmax=3.2

* ramp the supplies, one VDDH 100 us late
VH   vddh  0 PWL(0 0 10u {vdd})
VHL  vddhl 0 PWL(0 0 100u 0 110u {vdd})
VL   vddl  0 PWL(0 0 10u {vddl})

* copy 1, VIN at 3.2 V
VS1 vs1 0 {vmax}
VT1 vt1 0 1.0
RS1 vs1 vin1 100k
RT1 vt1 vth1 100k
XDUT1 vin1 vth1 out1 vddh vddl 0 icefall_sense
XLD1 y1 out1 vddl 0 sg13g2_inv_1

* copy 2, VTH at 3.2 V
VS2 vs2 0 1.0
VT2 vt2 0 {vmax}
RS2 vs2 vin2 100k
RT2 vt2 vth2 100k
XDUT2 vin2 vth2 out2 vddh vddl 0 icefall_sense
XLD2 y2 out2 vddl 0 sg13g2_inv_1

* copy 3, both at 3.2 V
VS3 vs3 0 {vmax}
VT3 vt3 0 {vmax}
RS3 vs3 vin3 100k
RT3 vt3 vth3 100k
XDUT3 vin3 vth3 out3 vddh vddl 0 icefall_sense
XLD3 y3 out3 vddl 0 sg13g2_inv_1

* copy 4, both at 3.2 V before VDDH
VS4 vs4 0 {vmax}
VT4 vt4 0 {vmax}
RS4 vs4 vin4 100k
RT4 vt4 vth4 100k
XDUT4 vin4 vth4 out4 vddhl vddl 0 icefall_sense
XLD4 y4 out4 vddl 0 sg13g2_inv_1

.option method=gear reltol=5e-4 rshunt=1e13
.control
set num_threads=1
tran 0.5u 300u 0 1u

* write every node for tools/soa.py
write soa.raw
.endc
.end
