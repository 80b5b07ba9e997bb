* Glenlo StrongARM comparator, PMOS input, with NAND set-reset latch
.subckt glenlo_comparator inp inn clk cmp vdig vss

* clock buffer, so the pin sees one small gate and the latch gets a local edge
xmck1p clkb clk vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmck1n clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmck2p clki clkb vdig vdig sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xmck2n clki clkb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* tail switch, on while clk is low
* Wide, because the pair has only 0.65 V of gate drive at 0.43 V common mode and 1.08 V.
xmtail tail clki vdig vdig sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u

* input pair, 24 um2 a device for 0.45 mV of threshold mismatch; 0.5 um long
* because the kit spreads length by 2 nm whatever the size
xminp xa inp tail vdig sg13_lv_pmos w=48u l=0.5u ng=24 ad=9.12p as=9.72p pd=57.1u ps=61.7u
xminn xb inn tail vdig sg13_lv_pmos w=48u l=0.5u ng=24 ad=9.12p as=9.72p pd=57.1u ps=61.7u

* cross-coupled pairs, sized for offset rather than speed (long NMOS)
xmlpa outa outb xa vdig sg13_lv_pmos w=8u l=0.25u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u
xmlpb outb outa xb vdig sg13_lv_pmos w=8u l=0.25u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u
xmlna outa outb vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
xmlnb outb outa vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u

* reset to ground while clk is high
* 1 um is about 0.9 kOhm at ss and 1.08 V, so each node is at ground long before the 2.5 ns
* reset phase ends, and a wider switch would only load the latch.
xmrxa xa clki vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmrxb xb clki vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmroa outa clki vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmrob outb clki vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output inverters
* Both latch outputs see one small inverter whatever state the set-reset latch holds, which keeps the load balanced.
xmiap seta outa vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmian seta outa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmibp setb outb vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmibn setb outb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* set-reset latch
* 1 um devices are enough: cmp drives one logic input and is read at the next rising edge,
* 2.5 ns after the decision.
* outb rises when inp is above inn, so setb falls and sets cmp. Both inverter outputs rest high
* through reset, so the NAND pair holds cmp until the next decision.
xmq1p cmp setb vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmq2p cmp cmpb vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmq1n cmp setb qn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmq2n qn1 cmpb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmb1p cmpb seta vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmb2p cmpb cmp vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmb1n cmpb seta bn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmb2n bn1 cmp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends glenlo_comparator
