Glenlo gain over the code at 32 GHz
.include "$ROOT/circuits/glenlo_core.spice"
.include "$ROOT/circuits/glenlo.spice"

.param code=7 sel=0
.param b2={floor(code/4)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* supplies and bench references
vcctx vcc_tx 0 {vdd}
vccrx vcc_rx 0 {vdd}
vccb vcc_bias 0 {vdd}
vdd12 vdig 0 {vdig}
iref vcc_bias iref 50u
vlev vlev0 0 1.3
rlev vlev0 vlevel 1k

* code and enables from 1.2 V CMOS levels through 1k
vc2 c2s 0 {vdig*b2}
vc1 c1s 0 {vdig*b1}
vc0 c0s 0 {vdig*b0}
vetx etxs 0 {vdig*(1-sel)}
verx erxs 0 {vdig*sel}
rc2 c2s c2 1k
rc1 c1s c1 1k
rc0 c0s c0 1k
retx etxs etx 1k
rerx erxs erx 1k
vclk clk 0 0

* LO port: differential, 50 ohm a side
vsp sp 0 dc 0 ac 1
vsn sn 0 dc 0 ac -1
rsp sp lo_inp 50
rsn sn lo_inn 50

* mixer loads, 50 ohm a side
rtxp tx_outp 0 50
rtxn tx_outn 0 50
rrxp rx_outp 0 50
rrxn rx_outn 0 50

xdut lo_inp lo_inn tx_outp tx_outn rx_outp rx_outn vcc_tx vcc_rx vcc_bias vdig 0
+ iref vlevel c2 c1 c0 etx c2 c1 c0 erx clk cmp glenlo

.control
set num_threads=1
setplot const
let gain = vector(16)
let k = 0
foreach path 0 1
  foreach c 0 1 2 3 4 5 6 7
    alterparam code=$c
    alterparam sel=$path
    reset
    ac lin 1 32g 32g
    if $path = 0
      let g = db(2*(v(tx_outp)-v(tx_outn)))
    else
      let g = db(2*(v(rx_outp)-v(rx_outn)))
    end
    let const.gain[const.k] = g
    echo "path $path code $c s21_db = $&g"
    setplot const
    let k = k + 1
    destroy ac1
  end
end
let step_min = 100
let range_min = 100
foreach path 0 1
  let base = 8*$path
  let range = gain[base+7] - gain[base]
  if range < range_min
    let range_min = range
  end
  foreach c 1 2 3 4 5 6 7
    let i = base + $c
    let step = gain[i] - gain[i-1]
    if step < step_min
      let step_min = step
    end
  end
end
echo "gain_range_db = $&range_min"
echo "gain_step_min_db = $&step_min"
.endc
.end
