* Glenlo bias reference: takes the 50 uA pin current
.subckt glenlo_bias_ref iref ngate idet vcc vss

* Stacked diodes. ngate is the gate line of both DACs' legs and iref the gate
* line of their cascodes, so each leg mirrors the pin current in one step, with
* its drain held near this diode's own drain and no PMOS stage between them.
* Short, because the pin current alone charges both gate lines at start-up
* (about 15 ns).
xmc0 iref iref ngate vss sg13_lv_nmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmn0 ngate ngate vss vss sg13_lv_nmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* detector bleed reference, 50 uA through a PMOS mirror
xmn1 pref ngate vss vss sg13_lv_nmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmp0 pref pref vcc vcc sg13_hv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.7u ps=33.4u
xmpdt idet pref vcc vcc sg13_hv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.7u ps=33.4u
.ends glenlo_bias_ref
