Glenlo gain step settling: code 7 to 0, amplifier, DAC and detector
.include "$ROOT/circuits/glenlo_core.spice"
.include "$ROOT/circuits/glenlo.spice"
.param sel=0 pin_dbm=-2 code=7 code_next=0 tstep=6n
.include "$ROOT/benches/fixture_rf.inc"

.control
set num_threads=1
option method=gear reltol=1e-4
save v(xdut.det) v(c2) v(tx_outp)
* the final level over 12 to 14 ns gives settling times within 0.03 ns of an
* 18 ns run; over 10 to 12 ns the detector is still falling
tran 1p 14n 0 1p
meas tran dethigh avg v(xdut.det) from=5n to=6n
meas tran detlow avg v(xdut.det) from=12n to=14n
let step = dethigh - detlow
let band = detlow + 0.05*step
* the code edge is the falling edge of code bit 2 at the DAC's input
meas tran tcode when v(c2)=0.6 fall=1
meas tran tin when v(xdut.det)=$&band cross=last
let settle = (tin - tcode)*1e9
echo "detector step $&step V"
echo "detector_ns = $&settle"
.endc
.end
