* Glenlo amplifier: tailless pseudo-differential npn13G2 cascode
.subckt glenlo_amp xp xn bp bn vb vcas colp coln outp outn vcc vss cow=16u csw=9u

* lower pair: two Nx=10 a side, 0.44 to 0.54 mA per emitter at full scale
* over the corners, low density for small Vbe and re
xq1pa mp bp vss vss npn13G2 Nx=10
xq1pb mp bp vss vss npn13G2 Nx=10
xq1na mn bn vss vss npn13G2 Nx=10
xq1nb mn bn vss vss npn13G2 Nx=10

* upper devices: three Nx=10 a side, so the peak current per emitter stays
* near 1.3 mA and the peak Vbe out of high injection
xq2pa colp vcasi mp vss npn13G2 Nx=10
xq2pb colp vcasi mp vss npn13G2 Nx=10
xq2pc colp vcasi mp vss npn13G2 Nx=10
xq2na coln vcasi mn vss npn13G2 Nx=10
xq2nb coln vcasi mn vss npn13G2 Nx=10
xq2nc coln vcasi mn vss npn13G2 Nx=10

* neutralisation, 4.6 fF from each collector to the other side's midpoint
* against the upper devices' own collector-emitter metal coupling
xcnp colp mn cap_cmim w=1.7u l=1.7u
xcnn coln mp cap_cmim w=1.7u l=1.7u

* cascode base: series rppd damps the base resonance, MIM is the AC ground
xrcas vcas vcasi vss rppd w=2u l=1u
xccas vcasi vss cap_cmim w=20u l=20u

* bias mirror reference, Nx=1 a side, 1:20 to the lower pair. It sees the LO
* through a 1:20 copy of the DC block and base feed, so the pair's DC current
* stays put under drive.
xqrp vb rbp vss vss npn13G2 Nx=1
xqrn vb rbn vss vss npn13G2 Nx=1
xrrp vb rbp vss rppd w=0.5u l=35u
xrrn vb rbn vss rppd w=0.5u l=35u
xcrp xp rbp cap_cmim w=4.4u l=4.4u
xcrn xn rbn cap_cmim w=4.4u l=4.4u
xcvb vb vss cap_cmim w=10u l=10u

* output network. The MIM across the collectors tunes the coil in
* differential mode only; a grounded pair would tune its common mode near the
* second harmonic. The series MIMs and the shunt coil outside the core form
* the step-up section to the port.
xcsh colp coln cap_cmim w={csw} l={csw}
xcop colp outp cap_cmim w={cow} l={cow}
xcon coln outn cap_cmim w={cow} l={cow}

* load rppd across each coil half for the tank's Q
xrqp colp vcc vss rppd w=2u l=12u
xrqn coln vcc vss rppd w=2u l=12u
.ends glenlo_amp
