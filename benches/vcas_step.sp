Glenlo Vcas regulator: load step on Vcas at maximum code, no LO, each corner's own rail
.include "$ROOT/circuits/glenlo_core.spice"
.include "$ROOT/circuits/glenlo.spice"
.param sel=0 pin_dbm=-100 code=7 code_next=7 tstep=1u
.include "$ROOT/benches/fixture_rf.inc"

* 0.2 mA taken from the on path's Vcas at 1 ns, about a tenth of the feed
* current at 1.4 V and several times the upper bases' own current at full
* drive. The 300 ps edge is near the fastest change of the base current after
* a code edge; a 50 ps edge only shows the charge taken from the node's own
* capacitance before the loop can act.
iloadtx xdut.xcore.tx_vcas 0 pulse(0 {0.2m*(1-sel)} 1n 300p 300p 1 2)
iloadrx xdut.xcore.rx_vcas 0 pulse(0 {0.2m*sel} 1n 300p 300p 1 2)
.include "$ROOT/benches/fixture_vcas.inc"

.control
set num_threads=1
option method=gear reltol=1e-4
foreach path 0 1
  alterparam sel=$path
  reset
  save vcas feed
  tran 1p 5n 0 2p

  * The loop settles within about 0.3 ns of the edge's end (1.3 ns), and then
  * Vcas creeps up as the shunt device cools, with a time constant of several
  * ns. The step is measured against the level 0.5 ns after the edge, and the
  * creep after it is printed as information.
  meas tran vbefore avg v(vcas) from=0.5n to=1n
  meas tran vafter avg v(vcas) from=1.75n to=1.85n
  meas tran vend avg v(vcas) from=4.8n to=5n
  meas tran ifeed avg v(feed) from=0.5n to=1n
  meas tran vlow min v(vcas) from=1n to=1.8n
  let step = vbefore - vafter

  * the rebound is looked for after the first fall to within 1 % of the step
  * above the lowest point
  let level = vlow + 0.01*step
  meas tran tlow when v(vcas)=$&level fall=1
  meas tran vrebound max v(vcas) from=$&tlow to=1.8n
  let overshoot = 100*(vafter - vlow)/step
  let ringing = 100*(vrebound - vafter)/step
  let creep = 1000*(vend - vafter)
  let creep_pct = 100*(vend - vafter)/step
  let feed_ma = 1000*ifeed
  let rout = step/0.2m
  echo "path $path: Vcas $&vbefore V, drop $&step V ($&rout ohm), lowest at $&tlow s"
  echo "path $path: thermal creep from 1.8 to 5 ns $&creep mV ($&creep_pct % of the step)"
  echo "feed_ma = $&feed_ma"
  echo "vcas_overshoot_pct = $&overshoot"
  echo "vcas_ringing_pct = $&ringing"
  destroy all
end
.endc
.end
