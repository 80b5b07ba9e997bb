Glenlo whole circuit: TX search at -2 dBm
.include "$ROOT/circuits/glenlo_core.spice"
.include "$ROOT/circuits/glenlo.spice"
.include "$ROOT/benches/glenlo_logic.inc"
.param pin_dbm=-2
vsel sel_s 0 0
.include "$ROOT/benches/fixture_top.inc"

.control
set num_threads=1
* reltol 1e-3 here: at tt it moved the searched output by 0.09 dB and left the codes
* alone, against 1e-4, and cut the switching run from 1387 s to 783 s
option method=gear reltol=1e-3
save v(tx_outp) v(tx_outn) v(vctx) v(vstx) v(cmp) v(busy) v(done) v(code_tx2) v(code_tx1) v(code_tx0) v(en_tx) v(en_rx)
* reset ends at 6 ns, the search runs from about 26 to 53 ns
tran 1p 58n 0 1p

* the search must have finished, and cmp must have been seen both ways
meas tran tdone when v(done)=0.6 rise=1
meas tran cmpmax max v(cmp) from=26n to=54n
meas tran cmpmin min v(cmp) from=26n to=54n
meas tran c2 avg v(code_tx2) from=56n to=58n
meas tran c1 avg v(code_tx1) from=56n to=58n
meas tran c0 avg v(code_tx0) from=56n to=58n
meas tran ic integ v(vctx) from=56n to=58n
meas tran is integ v(vstx) from=56n to=58n
let code = 4*(c2 gt 0.6) + 2*(c1 gt 0.6) + (c0 gt 0.6)
let both = (cmpmax gt 0.6) * (cmpmin lt 0.6)
let amp = 2/2n*sqrt(ic^2+is^2)
let p = 10*log10(amp^2/200/1e-3)
echo "final_code = $&code"
echo "cmp_both = $&both"
echo "search done at $&tdone s"
echo "pout_cal_dbm = $&p"
.endc
.end
