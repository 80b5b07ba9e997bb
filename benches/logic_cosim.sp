Glenlo gain-search logic through d_cosim: one TX and one RX search
.include "$ROOT/benches/glenlo_logic.inc"

.param tedge=100p

* Supply and sources, each through a kit resistor of about 500 ohm
vdig vdig 0 {vdig}
vclk clk_s 0 pulse(0 {vdig} 2.45n 100p 100p 2.4n 5n)
vrst rst_s 0 pwl(0 0 11n 0 {11n+tedge} {vdig})
vsel sel_s 0 pwl(0 0 91n 0 {91n+tedge} {vdig})
vcal cal_s 0 pwl(0 0 31n 0 {31n+tedge} {vdig})

* Comparator answers, changed at falling edges: TX sees 0, 1, 0 (code 5)
* and RX sees 1, 0, 1 (code 2)
vcmp cmp_s 0 pwl(0 0
+ 55n 0 {55n+tedge} {vdig}
+ 65n {vdig} {65n+tedge} 0
+ 130n 0 {130n+tedge} {vdig}
+ 140n {vdig} {140n+tedge} 0
+ 150n 0 {150n+tedge} {vdig})

xrclk clk_s clk 0 rppd w=1u l=1.6u
xrrst rst_s rst_n 0 rppd w=1u l=1.6u
xrsel sel_s sel 0 rppd w=1u l=1.6u
xrcal cal_s cal 0 rppd w=1u l=1.6u
xrcmp cmp_s cmp 0 rppd w=1u l=1.6u

xlogic clk rst_n sel cal cmp code_tx2 code_tx1 code_tx0 en_tx code_rx2 code_rx1 code_rx0 en_rx busy done
+ vdig 0 glenlo_logic

* Loads of about 20 fF, a DAC switch gate and its wire
xc1 code_tx2 0 cap_cmim w=3.6u l=3.6u
xc2 code_tx1 0 cap_cmim w=3.6u l=3.6u
xc3 code_tx0 0 cap_cmim w=3.6u l=3.6u
xc4 en_tx 0 cap_cmim w=3.6u l=3.6u
xc5 code_rx2 0 cap_cmim w=3.6u l=3.6u
xc6 code_rx1 0 cap_cmim w=3.6u l=3.6u
xc7 code_rx0 0 cap_cmim w=3.6u l=3.6u
xc8 en_rx 0 cap_cmim w=3.6u l=3.6u
xc9 busy 0 cap_cmim w=3.6u l=3.6u
xc10 done 0 cap_cmim w=3.6u l=3.6u

.control
set num_threads=1
save v(code_tx2) v(code_tx1) v(code_tx0) v(en_tx) v(code_rx2) v(code_rx1) v(code_rx0)
+ v(en_rx) v(busy) v(done) v(vdig)
tran 50p 170n

let vd = v(vdig)[0]
let v10 = 0.1 * vd
let v90 = 0.9 * vd
let failures = 0

* Output edges, 10 to 90 percent
let busy_rise = -1
let busy_fall = -1
let en_rx_rise = -1
let en_tx_fall = -1
meas tran busy_rise trig v(busy) val=$&v10 td=30n rise=1 targ v(busy) val=$&v90 td=30n rise=1
meas tran busy_fall trig v(busy) val=$&v90 td=70n fall=1 targ v(busy) val=$&v10 td=70n fall=1
meas tran en_rx_rise trig v(en_rx) val=$&v10 td=90n rise=1 targ v(en_rx) val=$&v90 td=90n rise=1
meas tran en_tx_fall trig v(en_tx) val=$&v90 td=90n fall=1 targ v(en_tx) val=$&v10 td=90n fall=1
let edges = vector(4)
let edges[0] = busy_rise
let edges[1] = busy_fall
let edges[2] = en_rx_rise
let edges[3] = en_tx_fall
let edge_min_ps = vecmin(edges) * 1e12
let edge_max_ps = vecmax(edges) * 1e12
if edge_min_ps lt 5 or edge_max_ps gt 200
  echo "edge outside 5 to 200 ps"
  let failures = failures + 1
end

* Logic levels sampled mid-period after each expected change, on a
* uniform time step, which starts a new plot
linearize
let vd = tran1.vd
let failures = tran1.failures
let vhalf = 0.5 * vd
let tx = 4 * (v(code_tx2) gt vhalf) + 2 * (v(code_tx1) gt vhalf) + (v(code_tx0) gt vhalf)
let rx = 4 * (v(code_rx2) gt vhalf) + 2 * (v(code_rx1) gt vhalf) + (v(code_rx0) gt vhalf)
let entx = v(en_tx) gt vhalf
let enrx = v(en_rx) gt vhalf
let bsy = v(busy) gt vhalf
let dne = v(done) gt vhalf

* Worst distance of any output from its nearest rail, and each output's range
let step = time[1] - time[0]
let first = floor(5n / step)
let last = length(time) - 1
let gap = 0 * time
let high_min = vd
let low_max = 0
foreach out code_tx2 code_tx1 code_tx0 en_tx code_rx2 code_rx1 code_rx0 en_rx busy done
  let g = (v($out) gt vhalf) * (vd - v($out)) + (v($out) le vhalf) * v($out)
  let gap = (g gt gap) * g + (g le gap) * gap
  let top = vecmax(v($out)[first,last])
  let bottom = vecmin(v($out)[first,last])
  let high_min = (top lt high_min) * top + (top ge high_min) * high_min
  let low_max = (bottom gt low_max) * bottom + (bottom le low_max) * low_max
end
if high_min lt 0.97 * vd or low_max gt 0.03 * vd
  echo "output short of the rails"
  let failures = failures + 1
end

* wait after reset, idle, TX trials 3, 5, 4 and result 5, switch to RX with
* cal still high, RX trials 3, 1, 2 and result 2
compose at values 20n 35n 45n 55n 65n 80n 110n 125n 135n 145n 165n
compose tx_want values 4 4 3 5 4 5 5 5 5 5 5
compose rx_want values 4 4 4 4 4 4 4 3 1 2 2
compose entx_want values 1 1 1 1 1 1 0 0 0 0 0
compose busy_want values 1 0 1 1 1 0 1 1 1 1 0
compose done_want values 0 0 0 0 0 1 0 0 0 0 1

let i = 0
while i lt length(at)
  let n = floor(at[i] / step + 0.5)
  let tnow = at[i]
  if tx[n] ne tx_want[i] or rx[n] ne rx_want[i]
    echo "wrong code at $&tnow"
    let failures = failures + 1
  end
  if entx[n] ne entx_want[i] or enrx[n] ne 1 - entx_want[i]
    echo "wrong enable at $&tnow"
    let failures = failures + 1
  end
  if bsy[n] ne busy_want[i] or dne[n] ne done_want[i]
    echo "wrong busy or done at $&tnow"
    let failures = failures + 1
  end
  if gap[n] gt 0.03 * vd
    echo "output off the rail at $&tnow"
    let failures = failures + 1
  end
  let i = i + 1
end

let high_level = high_min / vd
let low_level = low_max / vd
let code_tx_final = tx[last]
let code_rx_final = rx[last]
echo "code_tx_final = $&code_tx_final"
echo "code_rx_final = $&code_rx_final"
echo "edge_min_ps = $&tran1.edge_min_ps"
echo "edge_max_ps = $&tran1.edge_max_ps"
echo "high_level = $&high_level"
echo "low_level = $&low_level"
echo "failures = $&failures"
.endc
.end
