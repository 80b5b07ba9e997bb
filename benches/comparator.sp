Glenlo comparator decision time at both common-mode ends
.param cm=0.45 overdrive=1m preset=0

* supply and clock
vsup vsup 0 {vdig}
rsup vsup vdig 0.5
cdec vdig 0 10p
vclock clocksrc 0 pulse({vdig} 0 2n 50p 50p 2.45n 5n)
rclock clocksrc clk 50
cwclock clk 0 5f

* inputs, DC through the source resistance of a detector output
vinp srcp 0 {cm+overdrive/2}
vinn srcn 0 {cm-overdrive/2}
rinp srcp inp 1k
rinn srcn inn 1k
chinp inp 0 3p
chinn inn 0 3p

xdut inp inn clk cmp vdig 0 glenlo_comparator
xload loadout cmp vdig 0 sg13g2_buf_1
* estimated wire load
cwcmp cmp 0 3f

* The latch starts at the opposite answer, so every decision must move cmp.
.ic v(cmp)={preset*vdig}
.option method=gear reltol=1e-4
.tran 2p 4.6n

.control
set num_threads=1

* common-mode ends from the detector at ss_cold and ss_hot
set cm_low = 0.29
set cm_high = 0.43

set wrong = 0
foreach end 0 1
  if $end eq 0
    set cmnow = $cm_low
  else
    set cmnow = $cm_high
  end
  set worst = 0
  foreach sign 1 -1
    let overdrive = $sign*1e-3
    let preset = (1-$sign)/2
    alterparam cm = $cmnow
    alterparam overdrive = $&overdrive
    alterparam preset = $&preset
    reset
    run
    meas tran vsupply find v(vdig) at=1n
    let vhalf = vsupply/2
    let tclock = -1
    let tcmp = -1
    meas tran tclock when v(clk)=$&vhalf fall=1
    meas tran tcmp when v(cmp)=$&vhalf cross=1
    meas tran vread find v(cmp) at=4.45n
    let high = vread gt vhalf
    let want = $sign gt 0
    let right = (tclock gt 0) and (tcmp gt tclock) and (high eq want)
    if right
      let delay = (tcmp - tclock)*1e9
      if delay gt $worst
        set worst = "$&delay"
      end
    else
      echo "comparator wrong decision: common mode $cmnow V, overdrive $sign mV"
      set wrong = 1
    end
  end
  set worst_$end = $worst
end

if $wrong eq 0
  echo "cm_low_v = $cm_low"
  echo "cm_high_v = $cm_high"
  echo "decision_ns_cm_low = $worst_0"
  echo "decision_ns_cm_high = $worst_1"
end
.endc
.end
