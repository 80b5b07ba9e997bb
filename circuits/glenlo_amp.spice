* Glenlo amplifier: tailless pseudo-differential npn13G2 cascode
.subckt glenlo_amp xp xn bp bn vb vcas colp coln outp outn vcc vss cow=16u csw=9u

* lower common-emitter pair, two Nx=10 per side, about 5.3 mA per side at
* full scale under drive (tt); the low density keeps Vbe and re small
xq1pa mp bp vss vss npn13G2 Nx=10
xq1pb mp bp vss vss npn13G2 Nx=10
xq1na mn bn vss vss npn13G2 Nx=10
xq1nb mn bn vss vss npn13G2 Nx=10

* upper common-base devices, two Nx=10 per side, about 1 mA per emitter at
* the peak of a full-scale swing, so their peak Vbe stays out of high injection
xq2pa colp vcasi mp vss npn13G2 Nx=10
xq2pb colp vcasi mp vss npn13G2 Nx=10
xq2pc colp vcasi mp vss npn13G2 Nx=10
xq2na coln vcasi mn vss npn13G2 Nx=10
xq2nb coln vcasi mn vss npn13G2 Nx=10
xq2nc coln vcasi mn vss npn13G2 Nx=10

* neutralisation: each collector to the other side's midpoint, 4.6 fF, which
* cancels the upper devices' own collector-emitter metal coupling (about 3.3 fF
* a side in the extracted core, enough to take Rollett K below 1 near 72 GHz)
xcnp colp mn cap_cmim w=1.7u l=1.7u
xcnn coln mp cap_cmim w=1.7u l=1.7u

* cascode base: small series rppd damps the base resonance, MIM makes it an AC ground
xrcas vcas vcasi vss rppd w=2u l=1u
xccas vcasi vss cap_cmim w=20u l=20u

* bias mirror reference: one Nx=1 per side, 1:20 to the lower pair. It takes
* the LO from the shared network through a 1:20 copy of the DC block and
* base feed, so its fixed collector current sets the driven base voltage and
* the pair's DC current stays put under drive.
xqrp vb rbp vss vss npn13G2 Nx=1
xqrn vb rbn vss vss npn13G2 Nx=1
xrrp vb rbp vss rppd w=0.5u l=35u
xrrn vb rbn vss rppd w=0.5u l=35u
xcrp xp rbp cap_cmim w=4.4u l=4.4u
xcrn xn rbn cap_cmim w=4.4u l=4.4u
xcvb vb vss cap_cmim w=10u l=10u


* output network: the MIM across the collectors tunes the coil in differential
* mode only. A grounded pair would tune the coil's common mode near the
* second harmonic and let it swing the collectors far below the rail.
* Series MIM to the port, shunt rppd across the load for Q.
xcsh colp coln cap_cmim w={csw} l={csw}
xcop colp outp cap_cmim w={cow} l={cow}
xcon coln outn cap_cmim w={cow} l={cow}
xrqp colp vcc vss rppd w=2u l=12u
xrqn coln vcc vss rppd w=2u l=12u
.ends glenlo_amp
