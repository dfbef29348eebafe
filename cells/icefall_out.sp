* icefall_out output inverter

.subckt icefall_out VDDL VSS XO OUT
* junction areas from the kit's pre_layout estimate
* shortest lv NMOS (halo implant) and long lv PMOS, each the one that leaks least
XMON OUT XO VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XMOP OUT XO VDDL VDDL sg13_lv_pmos w=0.6u l=0.5u
.ends icefall_out
