Glenlo cascode headroom at full swing, -1 dBm in, maximum code, both amplifiers
.include "$ROOT/circuits/glenlo_core.spice"
.include "$ROOT/circuits/glenlo.spice"
.param sel=0 pin_dbm=-1 code=7 code_next=7 tstep=1u
.include "$ROOT/benches/fixture_rf.inc"

* The core is simulated as extracted, a flat netlist whose inner nets are
* named by their path with underscores (xamptx_mp for xamptx.mp). sel picks
* the amplifier that is on (fixture_vcas.inc). The extraction is capacitance
* only, so every lower emitter sits on the core's vss, the bench's ground.
.include "$ROOT/benches/fixture_vcas.inc"
bmp mp 0 v={pick(v(xdut.xcore.xamptx_mp), v(xdut.xcore.xamprx_mp))}
bmn mn 0 v={pick(v(xdut.xcore.xamptx_mn), v(xdut.xcore.xamprx_mn))}
bvcasi vcasi 0 v={pick(v(xdut.xcore.xamptx_vcasi), v(xdut.xcore.xamprx_vcasi))}
bcolp colp 0 v={pick(v(xdut.tx_colp), v(xdut.rx_colp))}
bcoln coln 0 v={pick(v(xdut.tx_coln), v(xdut.rx_coln))}
bgb gb 0 v={pick(v(xdut.xcore.xdactx_gb), v(xdut.xcore.xdacrx_gb))}
bvcc vcc 0 v={pick(v(vcc_tx), v(vcc_rx))}
bout out 0 v={pick(v(tx_outp), v(rx_outp))}
bouto outo 0 v={pick(v(tx_outn), v(rx_outn))}

* the amplifier that is off: its collectors sit at the rail with the base
* held low, and the LO reaches its emitters through its lower pair
.func other(tx, rx) {sel*tx + (1-sel)*rx}
bvcuoffp vcuoffp 0 v={other(v(xdut.tx_colp)-v(xdut.xcore.xamptx_mp), v(xdut.rx_colp)-v(xdut.xcore.xamprx_mp))}
bvcuoffn vcuoffn 0 v={other(v(xdut.tx_coln)-v(xdut.xcore.xamptx_mn), v(xdut.rx_coln)-v(xdut.xcore.xamprx_mn))}

* lower Vce, upper Vbe, Vce and Vbc, both sides
bvcep vcep 0 v={v(mp)}
bvcen vcen 0 v={v(mn)}
bvbep vbep 0 v={v(vcasi)-v(mp)}
bvben vben 0 v={v(vcasi)-v(mn)}
bvcup vcup 0 v={v(colp)-v(mp)}
bvcun vcun 0 v={v(coln)-v(mn)}
bvbcp vbcp 0 v={v(vcasi)-v(colp)}
bvbcn vbcn 0 v={v(vcasi)-v(coln)}

* fundamentals of the collector and the port, one side, by correlation
bcolc colc 0 v={v(colp)*cos(2*pi*32e9*time)}
bcols cols 0 v={v(colp)*sin(2*pi*32e9*time)}
boutc outc 0 v={v(out)*cos(2*pi*32e9*time)}
bouts outs 0 v={v(out)*sin(2*pi*32e9*time)}

* second harmonic at the output pins, common and differential mode, against
* the fundamental at a pin
bcm2c cm2c 0 v={(v(out)+v(outo))/2*cos(4*pi*32e9*time)}
bcm2s cm2s 0 v={(v(out)+v(outo))/2*sin(4*pi*32e9*time)}
bdm2c dm2c 0 v={(v(out)-v(outo))/2*cos(4*pi*32e9*time)}
bdm2s dm2s 0 v={(v(out)-v(outo))/2*sin(4*pi*32e9*time)}
bdm1c dm1c 0 v={(v(out)-v(outo))/2*cos(2*pi*32e9*time)}
bdm1s dm1s 0 v={(v(out)-v(outo))/2*sin(2*pi*32e9*time)}

.control
set num_threads=1
option method=gear reltol=1e-4

* ngspice's SOA check for benches/rating_post.py. It prints at most maxwarns
* warnings of each kind per analysis, so the cap sits far above the time points
* of one run, and the script fails if a count reaches it.
option warn=1 maxwarns=1000000

* inner nets of the core's thin-oxide devices, as the extracted core names them
set thin_oxide = ( ngate idet xref_pref )
foreach dac xdactx xdacrx
  foreach net sum sumc sumn s1 s2 s3 s4 s5 s6 s7 d3 d5 d6 d7a d7b
    set thin_oxide = ( $thin_oxide {$dac}_{$net} )
  end
end

foreach path 0 1
  alterparam sel=$path
  reset
  save vcep vcen vbep vben vcup vcun vbcp vbcn colc cols outc outs vcc colp vcas gb feed
  save vcuoffp vcuoffn cm2c cm2s dm2c dm2s dm1c dm1s
  save c2 c1 c0 etx erx iref xdut.det xdut.ref
  foreach net $thin_oxide
    save xdut.xcore.$net
  end
  tran 1p 5n 0 1p

  * thin-oxide nets for the post script, ports by their names in the core
  foreach net $thin_oxide
    let $net = v(xdut.xcore.$net)
  end
  let code_tx2 = v(c2)
  let code_tx1 = v(c1)
  let code_tx0 = v(c0)
  let code_rx2 = v(c2)
  let code_rx1 = v(c1)
  let code_rx0 = v(c0)
  let en_tx = v(etx)
  let en_rx = v(erx)
  let det = v(xdut.det)
  let ref = v(xdut.ref)
  set filetype=binary
  write thin_oxide_{$path}.raw $thin_oxide code_tx2 code_tx1 code_tx0 code_rx2 code_rx1 code_rx0 en_tx en_rx iref det ref

  * headroom rows
  meas tran vcepmin min v(vcep) from=4n to=5n
  meas tran vcenmin min v(vcen) from=4n to=5n
  meas tran vbcpmax max v(vbcp) from=4n to=5n
  meas tran vbcnmax max v(vbcn) from=4n to=5n
  let vcemin = min(vcepmin, vcenmin)
  let vbcmax = max(vbcpmax, vbcnmax)

  * Vcas generator and its feed
  meas tran vcasavg avg v(vcas) from=4n to=5n
  meas tran vbeg avg v(gb) from=4n to=5n
  meas tran ifeed avg v(feed) from=4n to=5n
  meas tran vccnow avg v(vcc) from=4n to=5n
  let offset = vcasavg - vbeg
  let feed_v = vccnow - vcasavg
  let feed_ma = 1000*ifeed

  * upper devices at the peak
  meas tran vbepmax max v(vbep) from=4n to=5n
  meas tran vbenmax max v(vben) from=4n to=5n
  meas tran vcupmax max v(vcup) from=4n to=5n
  meas tran vcunmax max v(vcun) from=4n to=5n
  let vbe_upper_peak = max(vbepmax, vbenmax)
  let vce_upper_max = max(vcupmax, vcunmax)
  meas tran vcuoffpmax max v(vcuoffp) from=4n to=5n
  meas tran vcuoffnmax max v(vcuoffn) from=4n to=5n
  let vce_off_max = max(vcuoffpmax, vcuoffnmax)

  * harmonics at the pins
  meas tran cm2ci integ v(cm2c) from=4n to=5n
  meas tran cm2si integ v(cm2s) from=4n to=5n
  meas tran dm2ci integ v(dm2c) from=4n to=5n
  meas tran dm2si integ v(dm2s) from=4n to=5n
  meas tran dm1ci integ v(dm1c) from=4n to=5n
  meas tran dm1si integ v(dm1s) from=4n to=5n
  let h1 = sqrt(dm1ci^2+dm1si^2)
  let h2cm = 20*log10(sqrt(cm2ci^2+cm2si^2)/h1)
  let h2dm = 20*log10(sqrt(dm2ci^2+dm2si^2)/h1)

  * collector trough against its fundamental, and the port
  meas tran coldc avg v(colp) from=4n to=5n
  meas tran colmin min v(colp) from=4n to=5n
  meas tran colci integ v(colc) from=4n to=5n
  meas tran colsi integ v(cols) from=4n to=5n
  meas tran outci integ v(outc) from=4n to=5n
  meas tran outsi integ v(outs) from=4n to=5n
  let trough = coldc - colmin
  let colfund = 2/1n*sqrt(colci^2+colsi^2)
  let portfund = 2/1n*sqrt(outci^2+outsi^2)
  let trough_ratio = trough/colfund
  let port_ratio = portfund/colfund

  echo "path $path"
  echo "vcas_v = $&vcasavg"
  echo "generator_vbe_v = $&vbeg"
  echo "generator_offset_v = $&offset"
  echo "feed_v = $&feed_v"
  echo "feed_ma = $&feed_ma"
  echo "upper_peak_vbe_v = $&vbe_upper_peak"
  echo "upper_vce_max_v = $&vce_upper_max"
  echo "upper_vce_off_max_v = $&vce_off_max"
  echo "path $path: second harmonic at the pins $&h2cm dBc common mode, $&h2dm dBc differential"
  echo "collector_trough_v = $&trough"
  echo "collector_fundamental_v = $&colfund"
  echo "trough_over_fundamental = $&trough_ratio"
  echo "port_over_collector = $&port_ratio"
  echo "vce_lower_min_v = $&vcemin"
  echo "vbc_upper_max_v = $&vbcmax"
  destroy all
end
.endc
.end
