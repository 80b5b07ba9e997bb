Glenlo output power and supply current at 32 GHz, -2 dBm in, maximum code
.include "$ROOT/circuits/glenlo_core.spice"
.include "$ROOT/circuits/glenlo.spice"

.param sel=0 pin_dbm=-2 code=7
.param b2={floor(code/4)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
* open-circuit amplitude a side for the available power into 100 ohm differential
.param vside={0.5*sqrt(8*100*1e-3*pwr(10,pin_dbm/10))}
.param tstop=6n tmeas=1n

* supplies ramp up from zero
vcctx vcc_tx 0 pwl(0 0 1n {vdd})
vccrx vcc_rx 0 pwl(0 0 1n {vdd})
vccb vcc_bias 0 pwl(0 0 1n {vdd})
vdd12 vdig 0 pwl(0 0 1n {vdig})
iref vcc_bias iref pwl(0 0 1n 50u)
vlev vlev0 0 pwl(0 0 1n 1.3)
rlev vlev0 vlevel 1k

* code and enables, 1.2 V CMOS through 1k
vc2 c2s 0 pwl(0 0 1n {vdig*b2})
vc1 c1s 0 pwl(0 0 1n {vdig*b1})
vc0 c0s 0 pwl(0 0 1n {vdig*b0})
vetx etxs 0 pwl(0 0 1n {vdig*(1-sel)})
verx erxs 0 pwl(0 0 1n {vdig*sel})
rc2 c2s c2 1k
rc1 c1s c1 1k
rc0 c0s c0 1k
retx etxs etx 1k
rerx erxs erx 1k
vclk clk 0 0

* LO source, 50 ohm a side
vsp sp 0 sin(0 {vside} 32g)
vsn sn 0 sin(0 {-vside} 32g)
rsp sp lo_inp 50
rsn sn lo_inn 50

* mixer loads
rtxp tx_outp 0 50
rtxn tx_outn 0 50
rrxp rx_outp 0 50
rrxn rx_outn 0 50

xdut lo_inp lo_inn tx_outp tx_outn rx_outp rx_outn vcc_tx vcc_rx vcc_bias vdig 0
+ iref vlevel c2 c1 c0 etx c2 c1 c0 erx clk cmp glenlo

* fundamental of the on path's differential output
bvd vd 0 v={(1-sel)*(v(tx_outp)-v(tx_outn))+sel*(v(rx_outp)-v(rx_outn))}
bvc vc 0 v={v(vd)*cos(2*pi*32e9*time)}
bvs vs 0 v={v(vd)*sin(2*pi*32e9*time)}

.save all @q.xdut.xcore.xamptx.xq1pa.qnpn13g2[ic] @q.xdut.xcore.xamptx.xqrp.qnpn13g2[ic]
.control
set num_threads=1
option method=gear reltol=1e-4
let pmin = 100
let ionmax = 0
let ioffmax = 0
foreach path 0
  alterparam sel=$path
  reset
  tran 1p 20n 0 1p
  meas tran ic integ v(vc) from=19n to=20n
  meas tran is integ v(vs) from=19n to=20n
  meas tran itx avg i(vcctx) from=19n to=20n
  meas tran irx avg i(vccrx) from=19n to=20n
  meas tran ib avg i(vccb) from=19n to=20n
  let nend = length(time)-1
  let vbend = v(xdut.tx_vb)[nend]
  let vcasend = v(xdut.xcore.tx_vcas)[nend]
  meas tran cmax max v(xdut.tx_colp) from=19n to=20n
  meas tran cmin min v(xdut.tx_colp) from=19n to=20n
  meas tran bmax max v(xdut.tx_bp) from=19n to=20n
  meas tran bmin min v(xdut.tx_bp) from=19n to=20n
  meas tran mmin min v(xdut.xcore.xamptx.mp) from=19n to=20n
  meas tran vbav avg v(xdut.tx_bp) from=19n to=20n
  meas tran iq1 avg @q.xdut.xcore.xamptx.xq1pa.qnpn13g2[ic] from=19n to=20n
  meas tran iqr avg @q.xdut.xcore.xamptx.xqrp.qnpn13g2[ic] from=19n to=20n
  meas tran rbmax max v(xdut.xcore.xamptx.rbp) from=19n to=20n
  meas tran rbmin min v(xdut.xcore.xamptx.rbp) from=19n to=20n
  meas tran vcasav avg v(xdut.xcore.tx_vcas) from=19n to=20n
  meas tran dcasav avg v(xdut.xcore.xdactx.dcas) from=19n to=20n
  meas tran vcasiav avg v(xdut.xcore.xamptx.vcasi) from=19n to=20n
  echo "path $path tx_vb $&vbend tx_vcas $&vcasend"
  let amp = 2/1n*sqrt(ic^2+is^2)
  let p = 10*log10(amp^2/200/1e-3)
  let ion = -1000*(itx+irx+ib)
  if $path = 0
    let ioff = -1000*irx
  else
    let ioff = -1000*itx
  end
  echo "path $path pout_path_dbm = $&p i_total_ma = $&ion i_offpath_ma = $&ioff"
  if p < pmin
    let pmin = p
  end
  if ion > ionmax
    let ionmax = ion
  end
  if ioff > ioffmax
    let ioffmax = ioff
  end
end
echo "pout_dbm = $&pmin"
echo "i_on_ma = $&ionmax"
echo "i_off_ma = $&ioffmax"
.endc
.end
