Glenlo comparator input offset with no mismatch, at both common-mode ends
.param cm=0.45 vdiff=0 preset=0

* supply and clock as in the decision-time bench, with the clock held low 4 ns so that
* a decision that regenerates from a few uV still ends before it is read
vsup vsup 0 {vdig}
rsup vsup vdig 0.5
cdec vdig 0 10p
vclock clocksrc 0 pulse({vdig} 0 2n 50p 50p 4n 10n)
rclock clocksrc clk 50
cwclock clk 0 5f

* inputs, DC through the source resistance of a detector output
vinp srcp 0 {cm+vdiff/2}
vinn srcn 0 {cm-vdiff/2}
rinp srcp inp 1k
rinn srcn inn 1k
chinp inp 0 3p
chinn inn 0 3p

xdut inp inn clk cmp vdig 0 glenlo_comparator
xload loadout cmp vdig 0 sg13g2_buf_1
cwcmp cmp 0 3f

* The set-reset latch starts from a stated answer: left to the operating point, it sits at
* its metastable point and resolves during the decision, which couples into outa and outb.
.ic v(cmp)={preset*vdig}
.option method=gear reltol=1e-4
.tran 2p 5.95n

.control
set num_threads=1

set cm_low = 0.29
set cm_high = 0.43

* Bisection over -5 to +5 mV in ten runs (10 uV), once with the latch holding each
* answer. The decision is read from the StrongARM's own outputs just before the
* clock rises, because cmp keeps its old value after a decision that has not
* resolved. outb above outa means inp was taken as the higher input.
set failed = 0
foreach case 0 1 2 3
  if $case lt 2
    set cmnow = $cm_low
  else
    set cmnow = $cm_high
  end
  let held = $case % 2
  alterparam preset = $&held
  set low = -5e-3
  set high = 5e-3
  set moved_low = 0
  set moved_high = 0
  repeat 10
    let midpoint = ($low + $high)/2
    set vdiff = "$&midpoint"
    alterparam cm = $cmnow
    alterparam vdiff = $vdiff
    reset
    run
    let va = -10
    let vb = -10
    meas tran va find v(xdut.outa) at=5.9n
    meas tran vb find v(xdut.outb) at=5.9n
    let read = (va gt -1) and (vb gt -1)
    if read eq 0
      echo "comparator_offset: a measure failed at $vdiff V"
      set failed = 1
    end
    let split = abs(vb - va)
    if split lt 0.5
      echo "comparator_offset: no decision at $vdiff V (outa $&va V, outb $&vb V)"
      set failed = 1
    end
    let high_side = vb gt va
    if high_side
      set high = $vdiff
      set moved_high = 1
    else
      set low = $vdiff
      set moved_low = 1
    end
  end
  if ($moved_low eq 0) or ($moved_high eq 0)
    echo "comparator_offset: no trip within -5 to +5 mV at common mode $cmnow V"
    set failed = 1
  end
  let offset = 1e3*($low + $high)/2
  set offset_$case = "$&offset"
end

* the offset is the mean over the two held answers, and the latch term half their difference
if $failed eq 0
  let low_mean = ($offset_0 + $offset_1)/2
  let high_mean = ($offset_2 + $offset_3)/2
  let low_latch = ($offset_1 - $offset_0)/2
  let high_latch = ($offset_3 - $offset_2)/2
  echo "offset_mv_cm_low = $&low_mean"
  echo "offset_mv_cm_high = $&high_mean"
  echo "latch_mv_cm_low = $&low_latch"
  echo "latch_mv_cm_high = $&high_latch"
end
.endc
.end
