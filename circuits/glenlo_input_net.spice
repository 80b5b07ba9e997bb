* Glenlo shared input network
.subckt glenlo_input_net lo_inp lo_inn xp xn tx_bp tx_bn rx_bp rx_bn tx_vb rx_vb vss

* series MIM from the port, 0.30 pF (17 ohm at 32 GHz), the series arm of the
* high-pass match
xcsp lo_inp xp cap_cmim w=14u l=14u
xcsn lo_inn xn cap_cmim w=14u l=14u

* shunt rppd sets the real part; the lumped coil, on pins xp and xn outside
* the core, tunes out the bases
xrsp xp vss vss rppd w=2.2u l=3.4u
xrsn xn vss vss rppd w=2.2u l=3.4u

* DC blocks, one per amplifier, 0.60 pF (8 ohm at 32 GHz), small enough for the
* base feed below to settle
xctp xp tx_bp cap_cmim w=20u l=20u
xctn xn tx_bn cap_cmim w=20u l=20u
xcrp xp rx_bp cap_cmim w=20u l=20u
xcrn xn rx_bn cap_cmim w=20u l=20u

* base feeds, about 0.9 kohm: against the DC block and base, the gain step
* settles in about 0.5 ns
xrftp tx_vb tx_bp vss rppd w=0.5u l=1.5u
xrftn tx_vb tx_bn vss rppd w=0.5u l=1.5u
xrfrp rx_vb rx_bp vss rppd w=0.5u l=1.5u
xrfrn rx_vb rx_bn vss rppd w=0.5u l=1.5u
.ends glenlo_input_net
