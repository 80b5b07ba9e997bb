Six-port S-parameter export with a known answer
* Each port sees its own element so that a swapped, transposed or re-paired port
* changes the numbers. Ports: 1 lo_inp, 2 lo_inn, 3 tx_outp, 4 tx_outn, 5 rx_outp, 6 rx_outn.

v1 lo_inp 0 dc 0 ac 1 portnum 1 z0 50
v2 lo_inn 0 dc 0 ac 1 portnum 2 z0 50
v3 tx_outp 0 dc 0 ac 1 portnum 3 z0 50
v4 tx_outn 0 dc 0 ac 1 portnum 4 z0 50
v5 rx_outp 0 dc 0 ac 1 portnum 5 z0 50
v6 rx_outn 0 dc 0 ac 1 portnum 6 z0 50

* L pad from lo_inp to tx_outp
r13 lo_inp tx_outp 50
r3 tx_outp 0 100

* lo_inn drives rx_outn one way only
r2 lo_inn 0 150
r6 rx_outn 0 100
g62 0 rx_outn lo_inn 0 30m

r4 tx_outn 0 200
c5 rx_outp 0 0.1p

.control
set num_threads=1
set wr_singlescale
unset wr_vecnames
sp lin 22 29.15e9 34.4e9
echo "! sixport_known: ports lo_inp lo_inn tx_outp tx_outn rx_outp rx_outn" > sixport_known.s6p
echo "# HZ S RI R 50" >> sixport_known.s6p
set appendwrite
wrdata sixport_known.s6p S_1_1 S_1_2 S_1_3 S_1_4 S_1_5 S_1_6 S_2_1 S_2_2 S_2_3 S_2_4 S_2_5 S_2_6 S_3_1 S_3_2 S_3_3 S_3_4 S_3_5 S_3_6 S_4_1 S_4_2 S_4_3 S_4_4 S_4_5 S_4_6 S_5_1 S_5_2 S_5_3 S_5_4 S_5_5 S_5_6 S_6_1 S_6_2 S_6_3 S_6_4 S_6_5 S_6_6
unset appendwrite
.endc
.end
