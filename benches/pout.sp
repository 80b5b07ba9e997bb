Glenlo output power and supply current at 32 GHz, -2 dBm in, maximum code
.include "$ROOT/circuits/glenlo_core.spice"
.include "$ROOT/circuits/glenlo.spice"
.param sel=0 pin_dbm=-2 code=7 code_next=7 tstep=1u
.include "$ROOT/benches/fixture_rf.inc"

* fundamental of the on path's differential output, by correlation
bvd vd 0 v={(1-sel)*(v(tx_outp)-v(tx_outn))+sel*(v(rx_outp)-v(rx_outn))}
bvc vc 0 v={v(vd)*cos(2*pi*32e9*time)}
bvs vs 0 v={v(vd)*sin(2*pi*32e9*time)}

.control
set num_threads=1
option method=gear reltol=1e-4

* ngspice's SOA check for benches/rating_post.py, with the cap on warnings of
* each kind far above the time points of one run
option warn=1 maxwarns=1000000

let pmin = 100
let ionmax = 0
let ioffmax = -100
foreach path 0 1
  alterparam sel=$path
  reset
  * reset drops the save list, so it is given again for each run
  save vc vs i(vcctx) i(vccrx) i(vccb) l.xdut.xltx.l1#branch l.xdut.xlrx.l1#branch
  * from the operating point the output settles to within 0.05 dB of a
  * 25 ns run in about 3 ns; the fifth nanosecond (32 periods) is measured
  tran 1p 5n 0 1p
  meas tran ic integ v(vc) from=4n to=5n
  meas tran is integ v(vs) from=4n to=5n
  meas tran itx avg i(vcctx) from=4n to=5n
  meas tran irx avg i(vccrx) from=4n to=5n
  meas tran ib avg i(vccb) from=4n to=5n
  * off path's current, and the full-scale current of one side of the on
  * path: the average current of its coil half, which over whole periods is
  * the DC collector current of that side's cascode (the extracted core has
  * no device names to probe)
  if $path = 0
    let ioff = -1000*irx
    let iq = l.xdut.xltx.l1#branch
  else
    let ioff = -1000*itx
    let iq = l.xdut.xlrx.l1#branch
  end
  meas tran iqside avg iq from=4n to=5n
  let amp = 2/1n*sqrt(ic^2+is^2)
  let p = 10*log10(amp^2/200/1e-3)
  let ion = -1000*(itx+irx+ib)
  let iside = abs(1000*iqside)
  echo "full_scale_ma = $&iside"

  echo "path $path: pout $&p dBm, current of all 1.5 V rails $&ion mA, off path $&ioff mA"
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
