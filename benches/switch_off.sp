Glenlo path switching with the LO present: each amplifier switched off and on again through its enable
.include "$ROOT/circuits/glenlo_core.spice"
.include "$ROOT/circuits/glenlo.spice"

* first = 0 starts with TX on and switches it off, 1 starts with RX on; the
* rows run both, one run each. Both enables change on one edge at toff and
* back at ton, as the gain-search logic changes them on a change of sel. The
* amplifier switched off is read for at least 50 ns after its power-down (row
* switch_off_read), and the run goes on 14 ns after ton, past the overshoot of
* its turn-on (about 6 ns after its enable at ss_hot). The control block's
* windows follow toff, ton and the 84 ns run.
.param first=0 pin_dbm=-1 code=7 toff=4n ton=70n
.csparam run_path={first}
.param b2={floor(code/4)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.param vside={0.5*sqrt(8*100*1e-3*pwr(10,pin_dbm/10))}

.include "$ROOT/benches/fixture_supplies.inc"

* fixed code on both paths through 1k, as in the large-signal fixture
vc2 c2s 0 {vdig*b2}
vc1 c1s 0 {vdig*b1}
vc0 c0s 0 {vdig*b0}
rc2 c2s c2 1k
rc1 c1s c1 1k
rc0 c0s c0 1k
vclk clk 0 0

* enables as the logic drives them: 20 ps edges, as its bridge gives, into the
* kit's sg13g2_buf_2 on vdig, whose output is the core's enable pin
.param eon={vdig*(1-first)} eoff={vdig*first}
vetxa etxa 0 pwl(0 {eon} {toff} {eon} {toff+20p} {eoff} {ton} {eoff} {ton+20p} {eon})
verxa erxa 0 pwl(0 {eoff} {toff} {eoff} {toff+20p} {eon} {ton} {eon} {ton+20p} {eoff})
xbtx etx etxa vdig 0 sg13g2_buf_2
xbrx erx erxa vdig 0 sg13g2_buf_2

* LO envelope over the first ten periods, as in the large-signal fixture
bsp sp 0 v={vside}*sin(2*pi*32e9*time)*min(1, time/312.5p)
bsn sn 0 v={-vside}*sin(2*pi*32e9*time)*min(1, time/312.5p)
rsp sp lo_inp 50
rsn sn lo_inn 50

rtxp tx_outp 0 50
rtxn tx_outn 0 50
rrxp rx_outp 0 50
rrxn rx_outn 0 50

.include "$ROOT/benches/fixture_dut.inc"

* Vce of every upper npn13G2: the extracted core names its inner nets by their
* path (xamptx_mp for xamptx.mp)
bvtp vtp 0 v={v(xdut.tx_colp)-v(xdut.xcore.xamptx_mp)}
bvtn vtn 0 v={v(xdut.tx_coln)-v(xdut.xcore.xamptx_mn)}
bvrp vrp 0 v={v(xdut.rx_colp)-v(xdut.xcore.xamprx_mp)}
bvrn vrn 0 v={v(xdut.rx_coln)-v(xdut.xcore.xamprx_mn)}

* The amplifier switched off at toff: its cascode node and base, its DAC's pu
* (the 1.5 V copy of en, which takes the legs off the mirror and pulls Vcas
* down) as a fraction of the rail, and its output at 32 GHz by correlation
.func off(tx, rx) {(1-first)*tx + first*rx}
bvcu vcu 0 v={off(max(v(vtp), v(vtn)), max(v(vrp), v(vrn)))}
bmid mid 0 v={off(v(xdut.xcore.xamptx_mp), v(xdut.xcore.xamprx_mp))}
bcas cas 0 v={off(v(xdut.xcore.xamptx_vcasi), v(xdut.xcore.xamprx_vcasi))}
bpu pu 0 v={off(v(xdut.xcore.xdactx_pu), v(xdut.xcore.xdacrx_pu))/vdd}
bvc vc 0 v={off(v(tx_outp)-v(tx_outn), v(rx_outp)-v(rx_outn))*cos(2*pi*32e9*time)}
bvs vs 0 v={off(v(tx_outp)-v(tx_outn), v(rx_outp)-v(rx_outn))*sin(2*pi*32e9*time)}

.control
set num_threads=1
* reltol 1e-3, as in the switching run of the whole circuit: on path 0 at ff_cold, 1e-4 put the
* upper Vce peak at the turn-on 9 mV lower and took about twice the time
option method=gear reltol=1e-3

* ngspice's SOA check for benches/rating_post.py, as in the headroom bench
option warn=1 maxwarns=1000000

save vtp vtn vrp vrn vcu mid cas pu vc vs
tran 1p 84n 0 1p

* every upper device of both amplifiers over the whole run
meas tran vtpmax max v(vtp) from=0 to=84n
meas tran vtnmax max v(vtn) from=0 to=84n
meas tran vrpmax max v(vrp) from=0 to=84n
meas tran vrnmax max v(vrn) from=0 to=84n
let vce_max = max(max(vtpmax, vtnmax), max(vrpmax, vrnmax))

* the amplifier switched off: its power-down, where pu falls through half
* the rail, and its upper devices while it is off and while it turns on again
meas tran tpd when v(pu)=0.5 fall=1
let tpd_ns = 1e9*(tpd - 4n)
let read_ns = 1e9*(70n - tpd)
meas tran vcuoff max v(vcu) from=4n to=70n
meas tran vcuon max v(vcu) from=70n to=84n
meas tran vcuend avg v(vcu) from=68n to=70n
meas tran midend avg v(mid) from=68n to=70n
meas tran casend avg v(cas) from=68n to=70n

* its output before the switch-off and once it is on again
meas tran vc1 integ v(vc) from=2n to=4n
meas tran vs1 integ v(vs) from=2n to=4n
meas tran vc2 integ v(vc) from=82n to=84n
meas tran vs2 integ v(vs) from=82n to=84n
let pbefore = 10*log10((2/2n*sqrt(vc1^2+vs1^2))^2/200/1e-3)
let pafter = 10*log10((2/2n*sqrt(vc2^2+vs2^2))^2/200/1e-3)

echo "path $&run_path"
echo "upper_vce_max_v = $&vce_max"
echo "powerdown_delay_ns = $&tpd_ns"
echo "off_read_ns = $&read_ns"
echo "path $&run_path: the amplifier switched off, upper Vce at most $&vcuoff V while off and $&vcuon V while it turns on again"
echo "path $&run_path: 2 ns before it is switched on again, upper Vce $&vcuend V, cascode node $&midend V, cascode base $&casend V"
echo "path $&run_path: its output $&pbefore dBm before the switch-off, $&pafter dBm 12 to 14 ns after it is switched on again"
.endc
.end
