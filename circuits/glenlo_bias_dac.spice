* Glenlo 3-bit bias DAC with cascode base generator and power-down
.subckt glenlo_bias_dac code2 code1 code0 en iin vb vcas vcc vss

* reference diode, 67 uA from the bias reference
xmn0 iin iin vss vss sg13_lv_nmos w=16.00u l=2u ng=4 ad=2.72p as=4.08p pd=9.36u ps=14.04u

* geometric legs, 1.22x (1.72 dB) per code from 70 uA at code 0 (xmlb, always on,
* straight into sum) to 280 uA at code 7;
* widths follow the current, 16u per 67 uA. Wide, because at ss_cold the
* PMOS diode leaves them about 0.35 V. L=2u halves the pull of their drain
* voltage, which sits 0.2 V above the diode.
xmlb sum iin vss vss sg13_lv_nmos w=18.00u l=2u ng=4 ad=3.06p as=4.59p pd=10.36u ps=15.54u
xml1 s1 iin vss vss sg13_lv_nmos w=3.96u l=2u ad=1.35p as=1.35p pd=8.6u ps=8.6u
xml2 s2 iin vss vss sg13_lv_nmos w=4.80u l=2u ad=1.63p as=1.63p pd=10.28u ps=10.28u
xml3 s3 iin vss vss sg13_lv_nmos w=5.84u l=2u ng=2 ad=0.99p as=1.99p pd=3.6u ps=7.2u
xml4 s4 iin vss vss sg13_lv_nmos w=7.12u l=2u ng=2 ad=1.21p as=2.42p pd=4.24u ps=8.48u
xml5 s5 iin vss vss sg13_lv_nmos w=8.72u l=2u ng=2 ad=1.48p as=2.96p pd=5.04u ps=10.08u
xml6 s6 iin vss vss sg13_lv_nmos w=10.64u l=2u ng=4 ad=1.81p as=2.71p pd=6.68u ps=10.02u
xml7 s7 iin vss vss sg13_lv_nmos w=12.92u l=2u ng=4 ad=2.2p as=3.29p pd=7.82u ps=11.73u

* thermometer decode in series NMOS switches, leg k on when code >= k;
* every function is monotone, so the 1.2 V code drives NMOS gates only
.param wsw=4u
* k1: b0 | b1 | b2
xd1a sum code0 s1 vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd1b sum code1 s1 vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd1c sum code2 s1 vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* k2: b1 | b2
xd2a sum code1 s2 vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd2b sum code2 s2 vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* k3: b2 | (b1 & b0)
xd3a sum code2 s3 vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd3b sum code1 d3 vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd3c d3 code0 s3 vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* k4: b2
xd4a sum code2 s4 vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* k5: b2 & (b1 | b0)
xd5a sum code2 d5 vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd5b d5 code1 s5 vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd5c d5 code0 s5 vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* k6: b2 & b1
xd6a sum code2 d6 vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd6b d6 code1 s6 vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* k7: b2 & b1 & b0
xd7a sum code2 d7a vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd7b d7a code1 d7b vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd7c d7b code0 s7 vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* PMOS mirror, 1:2 to the base feed and 1:1.74 to the Vcas diode. Short, and
* with a diode that carries half the output current, so that its gate settles
* within 1 ns of a code change even at code 0 and ss_hot.
xmp0 sum sum vcc vcc sg13_hv_pmos w=92u l=0.5u ng=16 ad=15.6p as=16.5p pd=101u ps=107u
xmpb vb sum vcc vcc sg13_hv_pmos w=184u l=0.5u ng=32 ad=31.3p as=32.2p pd=196u ps=202u
xmpd dcas sum vcc vcc sg13_hv_pmos w=160u l=0.5u ng=32 ad=27.2p as=28.05p pd=179u ps=185u

* Vcas generator: one Vbe at the upper device's density (Nx=1 at a tenth of its
* current) plus about 0.38 V from a fixed 200 uA in rppd. The low resistance
* keeps the cascode base within 1 ns of a code change.
xqd dcas dcas vss vss npn13G2 Nx=1
xmnf pf0 iin vss vss sg13_lv_nmos w=4.15u l=2u ad=1.41p as=1.41p pd=8.98u ps=8.98u
xmpf0 pf0 pf0 vcc vcc sg13_hv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* wide, because at 1.4 V and -40 C it has only about 0.2 V across it
xmpf vcas pf0 vcc vcc sg13_hv_pmos w=40u l=0.5u ng=8 ad=6.8p as=7.65p pd=46.7u ps=52.5u
xroff vcas dcas vss rppd w=2u l=14u
* the upper bases draw about 2.7 % of the base feed current; this leg supplies
* it, so the offset does not move with the code
xmpc vcas sum vcc vcc sg13_hv_pmos w=5u l=0.5u ad=1.7p as=1.7p pd=10.68u ps=10.68u

* power-down: pdn is the inverse of en, made with an NMOS and a pull-up. It
* grounds the mirror gate, which turns every leg off without a series switch
* in the crowded leg stack, and clamps both bases to ground through hv NMOS.
xrpu vcc pdn vss rhigh w=0.5u l=25u
xmpd1 pdn en vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmcb vb pdn vss vss sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmoff iin pdn vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmcc vcas pdn vss vss sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends glenlo_bias_dac
