* Rating post script case: a switch whose gate is a logic pin at -0.2 V, with
* n1 (up to 1.1 V) on its drain, 1.3 V above the gate
.subckt glenlo_core n1 n2 code_tx1 vss
xa n1 n2 vss vss sg13_lv_nmos w=1u l=0.13u
xg n1 code_tx1 n2 vss sg13_lv_nmos w=1u l=0.13u
.ends glenlo_core
