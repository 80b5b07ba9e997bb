* Rating post script case: the core with two thin-oxide devices on the known
* deck's nets, a thick-oxide one and a resistor that are not read
.subckt glenlo_core n1 n2 n3 vss
xa n1 n2 vss vss sg13_lv_nmos w=1u l=0.13u
+ m=2
xb n3 n2 n2 vss sg13_lv_pmos w=1u l=0.13u
xc n1 n3 vss vss sg13_hv_nmos w=1u l=0.45u
xr n1 vss vss rppd w=1u l=10u
.ends glenlo_core
.subckt glenlo_comparator inp vdig vss
xm inp vdig vss vss sg13_lv_nmos w=1u l=0.13u
.ends glenlo_comparator
