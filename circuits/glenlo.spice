* Glenlo LO switch amplifier, top level
.subckt glenlo lo_inp lo_inn tx_outp tx_outn rx_outp rx_outn vcc_tx vcc_rx vcc_bias vdig vss
+ iref vlevel code_tx2 code_tx1 code_tx0 en_tx code_rx2 code_rx1 code_rx0 en_rx clk cmp
+ lin=55.9p lout=62p kout=0.85 lstep=120p kstep=0

* coils tuned on the extracted core: input match and output tank centred on
* the band with the drawn wiring, step-up section for a port swing of about
* 1.45 times the collector's
xlin xp xn vss glenlo_inductor lhalf={lin}

xcore lo_inp lo_inn xp xn tx_colp tx_coln rx_colp rx_coln
+ tx_outp tx_outn rx_outp rx_outn code_tx2 code_tx1 code_tx0 en_tx code_rx2 code_rx1 code_rx0 en_rx
+ iref vlevel det ref vcc_tx vcc_rx vcc_bias vss glenlo_core

* output coils, centre taps to each path's own rail
xltx tx_colp tx_coln vcc_tx glenlo_inductor lhalf={lout} kc={kout}
xlrx rx_colp rx_coln vcc_rx glenlo_inductor lhalf={lout} kc={kout}

* step-up section: shunt coil after the series MIMs, 120 pH a side to ground
xlstx tx_outp tx_outn vss glenlo_inductor lhalf={lstep} kc={kstep}
xlsrx rx_outp rx_outn vss glenlo_inductor lhalf={lstep} kc={kstep}

xcmp det ref clk cmp vdig vss glenlo_comparator
.ends glenlo
