* Glenlo Vcas probes: sel picks the amplifier that is on. The feed's current
* is its voltage over the feed resistor, whose value at this corner comes from
* a like rppd (w = 5 um, l = 1 um) in the bench.
.func pick(tx, rx) {(1-sel)*tx + sel*rx}
bvcas vcas 0 v={pick(v(xdut.xcore.tx_vcas), v(xdut.xcore.rx_vcas))}
bvf vf 0 v={pick(v(xdut.xcore.xdactx_vf), v(xdut.xcore.xdacrx_vf))}
ical 0 rcal 1m
xrcal rcal 0 0 rppd w=5u l=1u
bfeed feed 0 v={(v(vf)-v(vcas))/(v(rcal)/1m)}
