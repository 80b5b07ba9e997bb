* Rating post script case: a thin-oxide device on a net that the deck does not write
.subckt glenlo_core n1 n2 n4 vss
xa n1 n2 vss vss sg13_lv_nmos w=1u l=0.13u
xd n4 n2 vss vss sg13_lv_nmos w=1u l=0.13u
.ends glenlo_core
