Glenlo gain over the code at 32 GHz
.include "$ROOT/circuits/glenlo_core.spice"
.include "$ROOT/circuits/glenlo.spice"

.param code=7 sel=0

.include "$ROOT/benches/fixture_dc.inc"

* LO port: differential, 50 ohm a side; the source is 2 V differential, so
* S21 is the differential output voltage itself
vsp sp 0 dc 0 ac 1
vsn sn 0 dc 0 ac -1
rsp sp lo_inp 50
rsn sn lo_inn 50

* mixer loads, 50 ohm a side
rtxp tx_outp 0 50
rtxn tx_outn 0 50
rrxp rx_outp 0 50
rrxn rx_outn 0 50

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
      let g = db(v(tx_outp)-v(tx_outn))
    else
      let g = db(v(rx_outp)-v(rx_outn))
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
