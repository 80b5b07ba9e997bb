* Rating post script case: the known core with a decode switch whose gate is a
* logic pin at 1.35 V, above its drain and source (0.3 V) and its bulk
.subckt glenlo_core n1 n2 n3 code_tx0 vss
xa n1 n2 vss vss sg13_lv_nmos w=1u l=0.13u
xb n3 n2 n2 vss sg13_lv_pmos w=1u l=0.13u
xe n2 code_tx0 n2 vss sg13_lv_nmos w=1u l=0.13u
.ends glenlo_core
