Glenlo whole circuit: TX search, switch to RX, RX search at -2 dBm
.include "$ROOT/circuits/glenlo_core.spice"
.include "$ROOT/circuits/glenlo.spice"
.include "$ROOT/benches/glenlo_logic.inc"
.param pin_dbm=-2
vsel sel_s 0 pwl(0 0 48n 0 48.1n {vdig})
.include "$ROOT/benches/fixture_top.inc"

.control
set num_threads=1
* reltol 1e-3 here: at tt it moved the searched output by 0.09 dB and left the codes
* alone, against 1e-4, and cut the switching run from 1387 s to 783 s
option method=gear reltol=1e-3
save v(tx_outp) v(tx_outn) v(rx_outp) v(rx_outn) v(vctx) v(vstx) v(vcrx) v(vsrx) v(cmp) v(busy) v(done)
+ v(code_tx2) v(code_tx1) v(code_tx0) v(code_rx2) v(code_rx1) v(code_rx0) v(en_tx) v(en_rx)
* TX: reset ends at 6 ns, search from about 26 to 53 ns, measured at 56 to 58 ns.
* RX: sel rises at 48 ns and the logic changes path on the third clock edge
* (62.5 ns), after the TX window. The RX search sets its codes from 82.5 to
* 112.5 ns and is measured at 115.5 to 117.5 ns, 3 ns after its last code edge
* as on TX.
tran 1p 117.5n 0 1p

meas tran cmptxmax max v(cmp) from=26n to=54n
meas tran cmptxmin min v(cmp) from=26n to=54n
meas tran t2 avg v(code_tx2) from=56n to=58n
meas tran t1 avg v(code_tx1) from=56n to=58n
meas tran t0 avg v(code_tx0) from=56n to=58n
meas tran ictx integ v(vctx) from=56n to=58n
meas tran istx integ v(vstx) from=56n to=58n
meas tran trx when v(en_rx)=0.6 rise=1
meas tran cmprxmax max v(cmp) from=80n to=112n
meas tran cmprxmin min v(cmp) from=80n to=112n
meas tran r2 avg v(code_rx2) from=115.5n to=117.5n
meas tran r1 avg v(code_rx1) from=115.5n to=117.5n
meas tran r0 avg v(code_rx0) from=115.5n to=117.5n
meas tran icrx integ v(vcrx) from=115.5n to=117.5n
meas tran isrx integ v(vsrx) from=115.5n to=117.5n
meas tran enrx avg v(en_rx) from=115.5n to=117.5n
meas tran entx avg v(en_tx) from=115.5n to=117.5n
let codetx = 4*(t2 gt 0.6) + 2*(t1 gt 0.6) + (t0 gt 0.6)
let coderx = 4*(r2 gt 0.6) + 2*(r1 gt 0.6) + (r0 gt 0.6)
let bothtx = (cmptxmax gt 0.6) * (cmptxmin lt 0.6)
let bothrx = (cmprxmax gt 0.6) * (cmprxmin lt 0.6) * (enrx gt 0.6) * (entx lt 0.6)
let ptx = 10*log10((2/2n*sqrt(ictx^2+istx^2))^2/200/1e-3)
let prx = 10*log10((2/2n*sqrt(icrx^2+isrx^2))^2/200/1e-3)
echo "final_code = $&codetx"
echo "final_code = $&coderx"
echo "cmp_both = $&bothtx"
echo "cmp_both = $&bothrx"
echo "RX enabled at $&trx s"
echo "pout_cal_dbm = $&ptx"
echo "pout_cal_dbm = $&prx"
.endc
.end
