* Glenlo peak detector on both outputs, with replica and threshold divider
.subckt glenlo_detector txp txn rxp rxn vlevel ibias det ref vcc vss

* threshold divider, 8.7 kOhm and 150 uA from vlevel: threshold 0.135 of
* vlevel (175 mV), tapdet near 1.02 V and tapref near 1.19 V. The threshold puts
* the trip between 0.8 and 1.4 dBm at every corner with the amplifier's own
* output driving the detector. One width, so the ratio holds over the rppd
* corners; wide, about 1.5 kOhm a tap, because the detector bases draw several
* uA in high injection at large swings.
xrdtop vlevel tapref vss rppd w=6u l=16.5u
xrdmid tapref tapdet vss rppd w=6u l=26.75u
xrdbot tapdet vss vss rppd w=6u l=155.2u

* tap decoupling, 0.49 pF (10 ohm at 32 GHz) so the on path's common mode stays off the other bases
xcdref tapref vss cap_cmim w=18u l=18u
xcddet tapdet vss cap_cmim w=18u l=18u

* coupling, 97 fF against about 6 fF at the base, so 94 % of the port swing reaches the base
xcctp txp btp cap_cmim w=8u l=8u
xcctn txn btn cap_cmim w=8u l=8u
xccrp rxp brp cap_cmim w=8u l=8u
xccrn rxn brn cap_cmim w=8u l=8u

* detector bases, 10 kOhm each, which loads a port with only 0.15 mS
xrbtp tapdet btp vss rppd w=1u l=38.2u
xrbtn tapdet btn vss rppd w=1u l=38.2u
xrbrp tapdet brp vss rppd w=1u l=38.2u
xrbrn tapdet brn vss rppd w=1u l=38.2u

* detector devices, Nx = 1 for the least base capacitance
xqtp vcc btp det vss npn13G2 Nx=1
xqtn vcc btn det vss npn13G2 Nx=1
xqrp vcc brp det vss npn13G2 Nx=1
xqrn vcc brn det vss npn13G2 Nx=1

* hold, 2 pF for about 1 mV of ripple; it slews the 0.2 V of a full-scale gain step in 1.6 ns
xchdet det vss cap_cmim w=36.5u l=36.5u

* replica bases
* One device sits at tapref and three at tapdet, where the detector's off path sits. At the trip
* the lone device carries the whole bleed, twice the current of an on detector device, and that
* Vt ln 2 removes most of the threshold's temperature drift.
* Its base resistor is half a detector one plus the difference of the tap resistances (5.2 kOhm),
* so the base currents move both sides alike.
xrbon tapref bon vss rppd w=1u l=39u
xrboff1 tapdet boff1 vss rppd w=1u l=38.2u
xrboff2 tapdet boff2 vss rppd w=1u l=38.2u
xrboff3 tapdet boff3 vss rppd w=1u l=38.2u

* replica devices and hold, copies of the detector's
xqon vcc bon ref vss npn13G2 Nx=1
xqoff1 vcc boff1 ref vss npn13G2 Nx=1
xqoff2 vcc boff2 ref vss npn13G2 Nx=1
xqoff3 vcc boff3 ref vss npn13G2 Nx=1
xchref ref vss cap_cmim w=36.5u l=36.5u

* bleeds, five 50 uA units a side from the 50 uA reference
* Units of 10 um by 0.5 um keep Vdsat low enough for ref at 0.3 V (ss_cold).
xmbias ibias ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xmbdet1 det ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xmbdet2 det ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xmbdet3 det ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xmbdet4 det ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xmbdet5 det ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xmbref1 ref ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xmbref2 ref ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xmbref3 ref ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xmbref4 ref ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xmbref5 ref ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u

.ends glenlo_detector
