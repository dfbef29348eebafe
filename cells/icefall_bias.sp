* icefall_bias beta-multiplier current reference

.subckt icefall_bias VDDH VSS NB

* unit diode, the same device as every block's unit sink
XM1  NB NB VSS VSS  sg13_hv_nmos w=8u l=2u ng=2

* K = 8 unit copies, each its own instance for its own mismatch draw
XM2A PB NB NS VSS   sg13_hv_nmos w=8u l=2u ng=2
XM2B PB NB NS VSS   sg13_hv_nmos w=8u l=2u ng=2
XM2C PB NB NS VSS   sg13_hv_nmos w=8u l=2u ng=2
XM2D PB NB NS VSS   sg13_hv_nmos w=8u l=2u ng=2
XM2E PB NB NS VSS   sg13_hv_nmos w=8u l=2u ng=2
XM2F PB NB NS VSS   sg13_hv_nmos w=8u l=2u ng=2
XM2G PB NB NS VSS   sg13_hv_nmos w=8u l=2u ng=2
XM2H PB NB NS VSS   sg13_hv_nmos w=8u l=2u ng=2

* R = UT*ln 8 / I0 plus 8-10 % for DIBL: 828 squares, 1.23 MOhm at tt
XR1  NS VSS VSS     rhigh w=0.5u l=37.5u b=9

* PMOS mirror 1:1, 4 um long for low DIBL between the branches
XM3  PB PB VDDH VDDH sg13_hv_pmos w=4u l=4u
XM4  NB PB VDDH VDDH sg13_hv_pmos w=4u l=4u

* start-up current ID, five diodes each in its own well, so no gate sees more than 0.5 V
* long and narrow to hold ID near 3 nA at ff_hot, 3.6 V
XS1  S1 S1 VDDH VDDH sg13_hv_pmos w=0.5u l=30u
XS2  S2 S2 S1 S1     sg13_hv_pmos w=0.5u l=30u
XS3  S3 S3 S2 S2     sg13_hv_pmos w=0.5u l=30u
XS4  S4 S4 S3 S3     sg13_hv_pmos w=0.5u l=30u
XS5  VR VR S4 S4     sg13_hv_pmos w=0.5u l=30u

* VR near 0.45 V; 30 um2 of gate hold VR against MU's overlap kick when NB falls fast
XMD  VR VR VSS VSS   sg13_hv_nmos w=0.5u l=60u

* level sensor, 2000x MD's W/L, source on NB so that it turns off as the loop starts
XMU  Q VR NB VSS     sg13_hv_nmos w=10u l=0.6u

* 1:8 mirror of the sensor current onto the cascode
XMQ  Q Q VDDH VDDH   sg13_hv_pmos w=0.5u l=2u
XMP  U Q VDDH VDDH   sg13_hv_pmos w=4u l=2u

* cascode in its own well, gate at S3, keeps MP's gate within 3.3 V of its drain
XMPC S S3 U U        sg13_hv_pmos w=4u l=1u

* clamp S to 1.4 to 2 V while the loop is at zero, for the MJ and MC gates
XMK1 S S SK VSS      sg13_hv_nmos w=2u l=1u
XMK2 SK SK VSS VSS   sg13_hv_nmos w=2u l=1u

* unit sink that holds S low once the loop runs
XMC  S NB VSS VSS    sg13_hv_nmos w=8u l=2u ng=2

* injector on PB while S is high; W/L 1/10 sinks about 10 uA at S = 2 V and keeps PB above
* VDDH - 1.6 V, and 2.5 um2 of gate leave S light, so that it re-arms fast
XMJ  PB S VSS VSS    sg13_hv_nmos w=0.5u l=5u
.ends icefall_bias
