* icefall_out: lv inverter XO -> OUT driving one sg13g2_inv_1 input (the link controller).
* OUT is high while VIN is above the trip (XO low). Sized for edges of a few ns into ~3 fF
* and low leakage: the lv NMOS leaks least at the shortest length (halo implant: 0.3 nA at
* ff_hot for 0.3u/0.13u, 3.4 nA at 0.3u/1u), the lv PMOS least when long.
* Junction areas: the kit's pre_layout estimate.
.subckt icefall_out VDDL VSS XO OUT
XMON OUT XO VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XMOP OUT XO VDDL VDDL sg13_lv_pmos w=0.6u l=0.5u
.ends icefall_out
