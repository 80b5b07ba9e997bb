Glenlo stability: both paths, every code, 1 to 100 GHz
.include "$ROOT/circuits/glenlo_core.spice"
.include "$ROOT/circuits/glenlo.spice"
.param code=7 sel=0
.include "$ROOT/benches/fixture_dc.inc"

* six single-ended 50 ohm ports
v1 lo_inp 0 dc 0 ac 1 portnum 1 z0 50
v2 lo_inn 0 dc 0 ac 1 portnum 2 z0 50
v3 tx_outp 0 dc 0 ac 1 portnum 3 z0 50
v4 tx_outn 0 dc 0 ac 1 portnum 4 z0 50
v5 rx_outp 0 dc 0 ac 1 portnum 5 z0 50
v6 rx_outn 0 dc 0 ac 1 portnum 6 z0 50

.control
set num_threads=1
set wr_singlescale
unset wr_vecnames

* TX on
alterparam sel=0
foreach c 0 1 2 3 4 5 6 7
  alterparam code=$c
  reset
  sp dec 50 1e9 100e9
  echo "! st_tx_c$c: ports lo_inp lo_inn tx_outp tx_outn rx_outp rx_outn" > st_tx_c{$c}.s6p
  echo "# HZ S RI R 50" >> st_tx_c{$c}.s6p
  set appendwrite
  wrdata st_tx_c{$c}.s6p S_1_1 S_1_2 S_1_3 S_1_4 S_1_5 S_1_6 S_2_1 S_2_2 S_2_3 S_2_4 S_2_5 S_2_6 S_3_1 S_3_2 S_3_3 S_3_4 S_3_5 S_3_6 S_4_1 S_4_2 S_4_3 S_4_4 S_4_5 S_4_6 S_5_1 S_5_2 S_5_3 S_5_4 S_5_5 S_5_6 S_6_1 S_6_2 S_6_3 S_6_4 S_6_5 S_6_6
  unset appendwrite
  destroy all
end

* RX on
alterparam sel=1
foreach c 0 1 2 3 4 5 6 7
  alterparam code=$c
  reset
  sp dec 50 1e9 100e9
  echo "! st_rx_c$c: ports lo_inp lo_inn tx_outp tx_outn rx_outp rx_outn" > st_rx_c{$c}.s6p
  echo "# HZ S RI R 50" >> st_rx_c{$c}.s6p
  set appendwrite
  wrdata st_rx_c{$c}.s6p S_1_1 S_1_2 S_1_3 S_1_4 S_1_5 S_1_6 S_2_1 S_2_2 S_2_3 S_2_4 S_2_5 S_2_6 S_3_1 S_3_2 S_3_3 S_3_4 S_3_5 S_3_6 S_4_1 S_4_2 S_4_3 S_4_4 S_4_5 S_4_6 S_5_1 S_5_2 S_5_3 S_5_4 S_5_5 S_5_6 S_6_1 S_6_2 S_6_3 S_6_4 S_6_5 S_6_6
  unset appendwrite
  destroy all
end
.endc
.end
