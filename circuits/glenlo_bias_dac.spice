* Glenlo 3-bit bias DAC with cascode base generator and power-down
.subckt glenlo_bias_dac code2 code1 code0 en ngate ncas vb vcas vcc vss

* legs on the reference's gate line: always-on leg, then 1.22x (1.72 dB) a code
xmlb sumn ngate vss vss sg13_lv_nmos w=7.2u l=1u ng=2 ad=1.224p as=2.448p pd=4.28u ps=8.56u
xml1 s1 ngate vss vss sg13_lv_nmos w=1.98u l=1u ng=1 ad=0.673p as=0.673p pd=4.64u ps=4.64u
xml2 s2 ngate vss vss sg13_lv_nmos w=2.4u l=1u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xml3 s3 ngate vss vss sg13_lv_nmos w=2.92u l=1u ng=1 ad=0.993p as=0.993p pd=6.52u ps=6.52u
xml4 s4 ngate vss vss sg13_lv_nmos w=3.56u l=1u ng=1 ad=1.21p as=1.21p pd=7.8u ps=7.8u
xml5 s5 ngate vss vss sg13_lv_nmos w=4.36u l=1u ng=1 ad=1.48p as=1.48p pd=9.4u ps=9.4u
xml6 s6 ngate vss vss sg13_lv_nmos w=5.32u l=1u ng=1 ad=1.81p as=1.81p pd=11.32u ps=11.32u
xml7 s7 ngate vss vss sg13_lv_nmos w=6.46u l=1u ng=2 ad=1.1p as=2.2p pd=3.91u ps=7.82u

* thermometer decode, leg k on when code >= k; NMOS only, so the 1.2 V code
* drives no PMOS gate
.param wsw=4u
* k1: b0 | b1 | b2
xd1a sumn code0 s1 vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd1b sumn code1 s1 vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd1c sumn code2 s1 vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* k2: b1 | b2
xd2a sumn code1 s2 vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd2b sumn code2 s2 vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* k3: b2 | (b1 & b0)
xd3a sumn code2 s3 vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd3b sumn code1 d3 vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd3c d3 code0 s3 vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* k4: b2
xd4a sumn code2 s4 vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* k5: b2 & (b1 | b0)
xd5a sumn code2 d5 vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd5b d5 code1 s5 vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd5c d5 code0 s5 vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* k6: b2 & b1
xd6a sumn code2 d6 vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd6b d6 code1 s6 vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* k7: b2 & b1 & b0
xd7a sumn code2 d7a vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd7b d7a code1 d7b vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd7c d7b code0 s7 vss sg13_lv_nmos w={wsw} l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* cascode on the reference's cascode line holds the leg drains near the
* reference drain
xmcs sumc ncas sumn vss sg13_lv_nmos w=16.5u l=0.5u ng=2 ad=2.81p as=5.61p pd=8.93u ps=17.85u

* enable switch: thick oxide, because with the path off its drain floats up to
* a threshold under the rail; driven from pu, the 1.5 V copy of en
xmen sum pu sumc vss sg13_hv_nmos w=96u l=0.45u ng=4 ad=16.3p as=24.5p pd=97.4u ps=146u

* PMOS mirror to the base feed, 1:3.875 (62 fingers against 16, all 5.75 um),
* for the full-scale current of the step-up output. Short, so the gate settles
* within 1 ns of a code change.
xmp0 sum sum vcc vcc sg13_hv_pmos w=92u l=0.5u ng=16 ad=15.6p as=16.5p pd=101u ps=107u
xmpb vb sum vcc vcc sg13_hv_pmos w=356.5u l=0.5u ng=62 ad=63.7p as=64.7p pd=396u ps=403u

* Vcas generator: shunt Vbe multiplier, Vcas = Vbe (1 + R1/R2), offset a
* ratio of like rppd. Its loop gain is about V(feed)/(Vt + Ic re) times the
* divider ratio, so the feed is a narrow rppd (about 0.8 to 2.5 mA over the
* corners) and the device is Nx=4 for a small Ic re: with only 75 mV across
* the feed at 1.4 V, the loop still crosses unity at ss_cold. R1 puts Vcas
* where the lower devices' Vce and the upper devices' base-collector voltage
* both clear their 0.3 V limits by at least 40 mV at -40 C and 1.4 V.
xmpv vf pds vcc vcc sg13_hv_pmos w=400u l=0.45u ng=20 ad=68p as=74.8p pd=206.8u ps=227.5u
xrfeed vf vcas vss rppd w=5u l=1u
xqg vcas gb vss vss npn13G2 Nx=4
xrg1 vcas gb vss rppd w=2u l=12.4u
xrg2 gb vss vss rppd w=2u l=23.8u

* power-down: pdn = not en, buffered twice for the feed switch's gate (about 0.9 pF);
* pdn clamps the lower bases to ground, and pu takes the legs off the mirror

* pdn from en
* 81 kOhm pull-up, about 17 uA with the path on and only leakage with it off. The 2 um NMOS
* holds pdn within 0.1 V of ground against it.
xrpu vcc pdn vss rhigh w=0.5u l=25u
xmpd1 pdn en vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* buffers, tapered by 2
* The second stage's 0.8 kOhm up and 0.4 kOhm down (tt) give the feed switch's gate a time
* constant of 0.4 to 0.7 ns.
xmi1p pu pdn vcc vcc sg13_hv_pmos w=8u l=0.45u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
xmi1n pu pdn vss vss sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmi2p pds pu vcc vcc sg13_hv_pmos w=16u l=0.45u ng=4 ad=2.72p as=4.08p pd=9.36u ps=14.04u
xmi2n pds pu vss vss sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.36p as=2.72p pd=4.68u ps=9.36u

* lower bases clamped to ground, 0.6 to 1.3 kOhm, so the off pair sees the LO
* from a low-impedance base
xmcb vb pdn vss vss sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* With the path off, Vcas is held at about half the rail by this switch and
* rppd against the multiplier's own rppd. The off lower pair still conducts
* while its bases discharge, and the LO at its bases drives it after that; the
* upper devices carry that current with their emitters clear of ground, which
* at -40 C takes about 0.6 V of Vbe. The cascode node then rests near 0.2 V
* (6 mV at ss_cold, whose 1.4 V rail leaves the upper Vce under vce_max).
* xroff, 12 um, sets that level. The off path draws about 0.15 mA, most of it
* in this divider.
xmpo vo pu vcc vcc sg13_hv_pmos w=8u l=0.45u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
xroff vo vcas vss rppd w=1u l=12u
.ends glenlo_bias_dac
