* Glenlo bias reference: splits the 50 uA pin current
.subckt glenlo_bias_ref iref itx irx idet vcc vss

* input diode, L=1u for matching with the DAC and detector mirrors
xmn0 iref iref vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
xmn1 pref iref vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u

* PMOS mirror: 32.5 uA to each DAC, 50 uA to the detector bleeds
xmp0 pref pref vcc vcc sg13_hv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
xmptx itx pref vcc vcc sg13_hv_pmos w=5.2u l=1u ad=1.77p as=1.77p pd=11.1u ps=11.1u
xmprx irx pref vcc vcc sg13_hv_pmos w=5.2u l=1u ad=1.77p as=1.77p pd=11.1u ps=11.1u
xmpdt idet pref vcc vcc sg13_hv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
.ends glenlo_bias_ref
