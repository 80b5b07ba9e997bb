* Glenlo under test, one code bus for both paths
xdut lo_inp lo_inn tx_outp tx_outn rx_outp rx_outn vcc_tx vcc_rx vcc_bias vdig 0
+ iref vlevel c2 c1 c0 etx c2 c1 c0 erx clk cmp glenlo
