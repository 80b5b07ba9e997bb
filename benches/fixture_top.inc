* Glenlo whole-circuit fixture: rails ramp up from zero, bench references,
* 200 MHz clock and controls through kit resistors, LO through 50 ohm a side
* at pin_dbm, 50 ohm mixer loads, and the gain-search logic in Icarus.
* The deck sets pin_dbm and drives sel_s.
.param vside={0.5*sqrt(8*100*1e-3*pwr(10,pin_dbm/10))}

* KLU gives the same figures as the default sparse solver in less time
.option klu

vcctx vcc_tx 0 pwl(0 0 1n {vdd})
vccrx vcc_rx 0 pwl(0 0 1n {vdd})
vccb vcc_bias 0 pwl(0 0 1n {vdd})
vdd12 vdig 0 pwl(0 0 1n {vdig})
iref vcc_bias iref pwl(0 0 1n 50u)
vlev vlev0 0 pwl(0 0 1n 1.3)
rlev vlev0 vlevel 100

* clock: rising edges at 5k + 2.5 ns, where codes change, and falling edges at
* 5k ns, where the comparator decides
vclk clk_s 0 pulse(0 {vdig} 2.45n 100p 100p 2.4n 5n)
* reset held across the first clock edge; cal held high, so the logic
* searches once after reset and once after every change of sel
vrst rst_s 0 pwl(0 0 6n 0 6.1n {vdig})
vcal cal_s 0 pwl(0 0 1n {vdig})
xrclk clk_s clk 0 rppd w=1u l=1.6u
xrrst rst_s rst_n 0 rppd w=1u l=1.6u
xrsel sel_s sel 0 rppd w=1u l=1.6u
xrcal cal_s cal 0 rppd w=1u l=1.6u

vsp sp 0 sin(0 {vside} 32g)
vsn sn 0 sin(0 {-vside} 32g)
rsp sp lo_inp 50
rsn sn lo_inn 50

rtxp tx_outp 0 50
rtxn tx_outn 0 50
rrxp rx_outp 0 50
rrxn rx_outn 0 50

xdut lo_inp lo_inn tx_outp tx_outn rx_outp rx_outn vcc_tx vcc_rx vcc_bias vdig 0
+ iref vlevel code_tx2 code_tx1 code_tx0 en_tx code_rx2 code_rx1 code_rx0 en_rx clk cmp glenlo

xlogic clk rst_n sel cal cmp code_tx2 code_tx1 code_tx0 en_tx code_rx2 code_rx1 code_rx0 en_rx busy done
+ vdig 0 glenlo_logic

* fundamental of each path's differential output, by correlation
bvctx vctx 0 v={(v(tx_outp)-v(tx_outn))*cos(2*pi*32e9*time)}
bvstx vstx 0 v={(v(tx_outp)-v(tx_outn))*sin(2*pi*32e9*time)}
bvcrx vcrx 0 v={(v(rx_outp)-v(rx_outn))*cos(2*pi*32e9*time)}
bvsrx vsrx 0 v={(v(rx_outp)-v(rx_outn))*sin(2*pi*32e9*time)}
