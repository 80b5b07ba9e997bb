* Glenlo bias reference: splits the 50 uA pin current
.subckt glenlo_bias_ref iref itx irx idet vcc vss

* input diode and its copy; wide and long, because at ss_cold the hv PMOS diode above
* xmn1 leaves it only about 0.4 V
xmn0 iref iref vss vss sg13_lv_nmos w=32u l=2u ng=4 ad=5.44p as=6.8p pd=34.7u ps=43.4u
xmn1 pref iref vss vss sg13_lv_nmos w=32u l=2u ng=4 ad=5.44p as=6.8p pd=34.7u ps=43.4u

* PMOS mirror: 67 uA to each DAC, 50 uA to the detector bleeds; L=1u keeps
* the ratio while the outputs sit 0.4 to 0.5 V from the diode's drain voltage,
* and the gate charges in about 2 ns at start-up
xmp0 pref pref vcc vcc sg13_hv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.7u ps=33.4u
xmptx itx pref vcc vcc sg13_hv_pmos w=21.4u l=1u ng=4 ad=3.64p as=5.46p pd=24.1u ps=36.1u
xmprx irx pref vcc vcc sg13_hv_pmos w=21.4u l=1u ng=4 ad=3.64p as=5.46p pd=24.1u ps=36.1u
xmpdt idet pref vcc vcc sg13_hv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.7u ps=33.4u
.ends glenlo_bias_ref
