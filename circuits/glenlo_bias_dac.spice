* Glenlo 3-bit bias DAC with cascode base generator and power-down
.subckt glenlo_bias_dac code2 code1 code0 en iin vb vcas vcc vss

* reference diode, 25 uA from the bias reference
xmn0 iin iin vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* geometric legs, 1.22x (1.72 dB) per code from 28.1 uA at code 0 to 112.5 uA at code 7;
* widths follow the current, 4u per 25 uA
xmlb sb iin vss vss sg13_lv_nmos w=4.5u l=1u ad=1.53p as=1.53p pd=9.68u ps=9.68u
xml1 s1 iin vss vss sg13_lv_nmos w=0.99u l=1u ad=0.34p as=0.34p pd=2.66u ps=2.66u
xml2 s2 iin vss vss sg13_lv_nmos w=1.20u l=1u ad=0.41p as=0.41p pd=3.08u ps=3.08u
xml3 s3 iin vss vss sg13_lv_nmos w=1.46u l=1u ad=0.50p as=0.50p pd=3.60u ps=3.60u
xml4 s4 iin vss vss sg13_lv_nmos w=1.78u l=1u ad=0.61p as=0.61p pd=4.24u ps=4.24u
xml5 s5 iin vss vss sg13_lv_nmos w=2.18u l=1u ad=0.74p as=0.74p pd=5.04u ps=5.04u
xml6 s6 iin vss vss sg13_lv_nmos w=2.66u l=1u ad=0.90p as=0.90p pd=6.00u ps=6.00u
xml7 s7 iin vss vss sg13_lv_nmos w=3.23u l=1u ad=1.10p as=1.10p pd=7.14u ps=7.14u

* thermometer decode in series NMOS switches, leg k on when code >= k;
* every function is monotone, so the 1.2 V code drives NMOS gates only
.param wsw=2u
* k1: b0 | b1 | b2
xd1a sum code0 s1 vss sg13_lv_nmos w={wsw} l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd1b sum code1 s1 vss sg13_lv_nmos w={wsw} l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd1c sum code2 s1 vss sg13_lv_nmos w={wsw} l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* k2: b1 | b2
xd2a sum code1 s2 vss sg13_lv_nmos w={wsw} l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd2b sum code2 s2 vss sg13_lv_nmos w={wsw} l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* k3: b2 | (b1 & b0)
xd3a sum code2 s3 vss sg13_lv_nmos w={wsw} l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd3b sum code1 d3 vss sg13_lv_nmos w={wsw} l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd3c d3 code0 s3 vss sg13_lv_nmos w={wsw} l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* k4: b2
xd4a sum code2 s4 vss sg13_lv_nmos w={wsw} l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* k5: b2 & (b1 | b0)
xd5a sum code2 d5 vss sg13_lv_nmos w={wsw} l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd5b d5 code1 s5 vss sg13_lv_nmos w={wsw} l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd5c d5 code0 s5 vss sg13_lv_nmos w={wsw} l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* k6: b2 & b1
xd6a sum code2 d6 vss sg13_lv_nmos w={wsw} l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd6b d6 code1 s6 vss sg13_lv_nmos w={wsw} l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* k7: b2 & b1 & b0
xd7a sum code2 d7a vss sg13_lv_nmos w={wsw} l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd7b d7a code1 d7b vss sg13_lv_nmos w={wsw} l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd7c d7b code0 s7 vss sg13_lv_nmos w={wsw} l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* base leg, switched by the enable alone
xdb sum en sb vss sg13_lv_nmos w={wsw} l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* enable in series with the sum, so a disabled DAC draws no leg current
xmen pd0 en sum vss sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u

* PMOS mirror, 1:4 to the base feed and to the Vcas diode
xmp0 pd0 pd0 vcc vcc sg13_hv_pmos w=40u l=0.5u ng=8 ad=6.8p as=7.65p pd=46.7u ps=52.5u
xmpb vb pd0 vcc vcc sg13_hv_pmos w=184u l=0.5u ng=32 ad=31.3p as=32.2p pd=196u ps=202u
xmpd dcas pd0 vcc vcc sg13_hv_pmos w=160u l=0.5u ng=32 ad=27.2p as=28.05p pd=179u ps=185u

* Vcas generator: one Vbe at the upper device's density (Nx=1 at a tenth of its
* current) plus about 0.38 V from a fixed current in rppd
xqd dcas dcas vss vss npn13G2 Nx=1
xmnf sf iin vss vss sg13_lv_nmos w=2.4u l=1u ad=0.82p as=0.82p pd=5.48u ps=5.48u
xmenf pf0 en sf vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpf0 pf0 pf0 vcc vcc sg13_hv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* wide, because at 1.4 V and -40 C it has under 0.1 V across it
xmpf vcas pf0 vcc vcc sg13_hv_pmos w=16u l=0.5u ng=4 ad=2.72p as=3.4p pd=18.72u ps=22.8u
xroff vcas dcas vss rppd w=1u l=36u

* power-down: pd is the inverse of en, made with an NMOS and a pull-up,
* and clamps both bases to ground through hv NMOS
xrpu vcc pdn vss rhigh w=0.5u l=25u
xmpd1 pdn en vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmcb vb pdn vss vss sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmcc vcas pdn vss vss sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends glenlo_bias_dac
