Glenlo cascode headroom at full swing, -1 dBm in, maximum code
.include "$ROOT/circuits/glenlo_core.spice"
.include "$ROOT/circuits/glenlo.spice"
.param sel=0 pin_dbm=-1 code=7 code_next=7 tstep=1u
.include "$ROOT/benches/fixture_rf.inc"

* lower Vce and upper Vbc of the TX amplifier, both sides
bvcep vcep 0 v={v(xdut.xcore.xamptx.mp)}
bvcen vcen 0 v={v(xdut.xcore.xamptx.mn)}
bvbcp vbcp 0 v={v(xdut.xcore.xamptx.vcasi)-v(xdut.tx_colp)}
bvbcn vbcn 0 v={v(xdut.xcore.xamptx.vcasi)-v(xdut.tx_coln)}

.control
set num_threads=1
option method=gear reltol=1e-4
tran 1p 25n 0 1p
meas tran vcepmin min v(vcep) from=23n to=25n
meas tran vcenmin min v(vcen) from=23n to=25n
meas tran vbcpmax max v(vbcp) from=23n to=25n
meas tran vbcnmax max v(vbcn) from=23n to=25n
meas tran vcas avg v(xdut.xcore.tx_vcas) from=23n to=25n
meas tran vccnow avg v(vcc_tx) from=23n to=25n
meas tran colmax max v(xdut.tx_colp) from=23n to=25n
meas tran colmin min v(xdut.tx_colp) from=23n to=25n
meas tran outmax max v(tx_outp) from=23n to=25n
meas tran outmin min v(tx_outp) from=23n to=25n
let vcemin = min(vcepmin, vcenmin)
let vbcmax = max(vbcpmax, vbcnmax)
let margin = vccnow - vcas
let colswing = (colmax-colmin)/2
let outswing = (outmax-outmin)/2
echo "cascode base $&vcas V, feed margin to the rail $&margin V"
echo "collector swing $&colswing V peak, port swing $&outswing V peak"
echo "vce_lower_min_v = $&vcemin"
echo "vbc_upper_max_v = $&vbcmax"
.endc
.end
