Glenlo core supply current at maximum code, TX on, no RF
* The core with its coils around it, 50 uA into iref, the TX path at code 7
* and the RX path powered down; the three 1.5 V rails are summed. The coils
* stay outside the drawn core, so the bench takes them from their schematic.
.include "$ROOT/circuits/glenlo_inductor.spice"
vcctx vcc_tx 0 {vdd}
vccrx vcc_rx 0 {vdd}
vccb vcc_bias 0 {vdd}
iref vcc_bias iref 50u
vlev vlevel 0 1.3
* TX at code 7, RX powered down: 1.2 V CMOS levels through 1k
vhi hi 0 {vdig}
rc2 hi c2 1k
rc1 hi c1 1k
rc0 hi c0 1k
retx hi etx 1k
rerx 0 erx 1k
* 100 ohm differential source and loads
rsp lo_inp 0 50
rsn lo_inn 0 50
rtp tx_outp 0 50
rtn tx_outn 0 50
rrp rx_outp 0 50
rrn rx_outn 0 50
xlin xp xn 0 glenlo_inductor lhalf=55.9p
xltx tx_colp tx_coln vcc_tx glenlo_inductor lhalf=70p kc=0.85
xlrx rx_colp rx_coln vcc_rx glenlo_inductor lhalf=70p kc=0.85
xcore lo_inp lo_inn xp xn tx_colp tx_coln rx_colp rx_coln
+ tx_outp tx_outn rx_outp rx_outn c2 c1 c0 etx c2 c1 c0 erx
+ iref vlevel det ref vcc_tx vcc_rx vcc_bias 0 glenlo_core
.control
set num_threads=1
op
let icc = -1000*(i(vcctx) + i(vccrx) + i(vccb))
let itx = -1000*i(vcctx)
let irx = -1000*i(vccrx)
echo "icc_ma = $&icc"
echo "tx_ma = $&itx"
echo "rx_ma = $&irx"
.endc
.end
