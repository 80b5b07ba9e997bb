Glenlo Vcas regulator loop gain, maximum code, no LO, each corner's own rail
.include "$ROOT/circuits/glenlo_core.spice"
.include "$ROOT/circuits/glenlo.spice"
.param code=7 sel=0 cbreak=1e-21
.include "$ROOT/benches/fixture_dc.inc"

* LO port at rest, 50 ohm a side, and the mixer loads
vsp sp 0 0
vsn sn 0 0
rsp sp lo_inp 50
rsn sn lo_inn 50
rtxp tx_outp 0 50
rtxn tx_outn 0 50
rrxp rx_outp 0 50
rrxn rx_outn 0 50

* 1 A of AC current into the on path's Vcas, so its voltage is the output
* impedance. The extracted core gives no branch to cut in the loop, so the
* loop is opened by a large capacitor from the generator's base to ground,
* which keeps the operating point. The divider's top resistor then loads Vcas
* to ground instead of the base: about 1 kOhm beside a node held by tens of mS.
iinjtx 0 xdut.xcore.tx_vcas dc 0 ac {1-sel}
iinjrx 0 xdut.xcore.rx_vcas dc 0 ac {sel}
cbreaktx xdut.xcore.xdactx_gb 0 {cbreak*(1-sel)+1e-21}
cbreakrx xdut.xcore.xdacrx_gb 0 {cbreak*sel+1e-21}
.func pick(tx, rx) {(1-sel)*tx + sel*rx}
bvcas vcas 0 v={pick(v(xdut.xcore.tx_vcas), v(xdut.xcore.rx_vcas))}

.control
set num_threads=1
let pmmin = 360
foreach path 0 1
  alterparam sel=$path
  alterparam cbreak=1e-21
  reset
  ac dec 40 1meg 300g
  let zclosed = v(vcas)
  set closed = "$curplot"
  alterparam cbreak=1
  reset
  ac dec 40 1meg 300g

  * Zclosed = Zopen/(1 + T), so T = Zopen/Zclosed - 1
  let loop = v(vcas)/{$closed}.zclosed - 1
  let loopmag = mag(loop)
  let loopphase = 180/pi*cph(loop)
  let sensitivity = mag({$closed}.zclosed/v(vcas))
  let zmag = mag({$closed}.zclosed)
  let t0 = 0
  let fcross = 0
  meas ac t0 find loopmag at=1e6
  meas ac fcross when loopmag=1 fall=last
  meas ac phcross find loopphase at=$&fcross
  meas ac phlow min loopphase
  meas ac speak max sensitivity
  meas ac zdc find zmag at=1e6
  let pm = 180 + phcross
  let t0db = 20*log10(t0)
  let speakdb = 20*log10(speak)

  echo "path $path: loop gain $&t0db dB at 1 MHz, crossover $&fcross Hz, phase margin $&pm deg"
  echo "path $path: largest phase lag to 300 GHz $&phlow deg, sensitivity peak $&speakdb dB"
  echo "path $path: Vcas impedance $&zdc ohm at 1 MHz"
  if pm lt pmmin
    let pmmin = pm
  end
  destroy all
end
echo "vcas_phase_margin_deg = $&pmmin"
.endc
.end
