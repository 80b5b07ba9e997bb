Glenlo detector threshold error, one mismatch sample
* aref: the drawn detector's trip amplitude a side at tt with no mismatch (detector_threshold),
* to which each sample's error is referred
.param level_db=0 aref=0.2476 amp={aref*10^(level_db/20)}
varef aref 0 {aref}

* supplies
vccsrc vccsrc 0 {vdd}
rcc vccsrc vcc 0.5
cdeccc vcc 0 20p
vdigsrc vdigsrc 0 {vdig}
rdig vdigsrc vdig 0.5
cdecdig vdig 0 10p

* level and reference current
vlevsrc vlevsrc 0 1.3
rlev vlevsrc vlevel 100
iref pref 0 50u
xmrefd pref pref vcc vcc sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmrefo ibias pref vcc vcc sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* TX output on, 50 ohm source and 50 ohm load per side
vtxp srctp 0 dc 0 sin(0 {2*amp} 32e9 0 0 0)
vtxn srctn 0 dc 0 sin(0 {2*amp} 32e9 0 0 180)
rsrctp srctp txp 50
rsrctn srctn txn 50
rloadtp txp 0 50
rloadtn txn 0 50

* RX output off, load and amplifier output in parallel
rloadrp rxp 0 25
rloadrn rxn 0 25

* estimated wire load
cwtp txp 0 5f
cwtn txn 0 5f
cwrp rxp 0 5f
cwrn rxn 0 5f
cwdet det 0 10f
cwref ref 0 10f
cwcmp cmp 0 3f

xdet txp txn rxp rxn vlevel ibias det ref vcc 0 glenlo_detector
xcmp det ref clk cmp vdig 0 glenlo_comparator
xload loadout cmp vdig 0 sg13g2_buf_1

* clock falls at 3.5 ns, once det has settled, and cmp is read at the rising edge
vclock clocksrc 0 pulse({vdig} 0 3.5n 50p 50p 2.45n 5n)
rclock clocksrc clk 50

* a 2 ps step moved the tt trip level by 0.013 dB against 1 ps and takes 40 % less time
.option method=gear reltol=1e-4
.tran 2p 6n

.control
set num_threads=1

* Bisection over -1.25 to +1.25 dB in seven runs (0.02 dB), where every trip
* so far lies, mismatch and corners included. A trip outside it leaves one
* end unmoved, and a second pass of seven runs bisects from the last level
* out to 3.75 dB on that side.
set low = -1.25
set high = 1.25
set amplow = 0
set amphigh = 0
set failed = 0
let pass = 0
repeat 2
  let outside = ($amplow eq 0) or ($amphigh eq 0)
  if (pass eq 0) or outside
    if pass gt 0
      if $amplow eq 0
        set low = -3.75
      else
        set high = 3.75
      end
    end
    let pass = pass + 1
    repeat 7
      let midpoint = ($low + $high)/2
      set level = "$&midpoint"
      alterparam level_db = $level
      reset
      run

      * port amplitude, fundamental over 64 periods
      let phase = 2*pi*32e9*time
      let vport = (v(txp) - v(txn))/2
      let vcos = vport*cos(phase)
      let vsin = vport*sin(phase)
      let icos = 0
      let isin = 0
      let vsupply = -1
      let cmpread = -10
      let vref = -1
      meas tran icos integ vcos from=1.5n to=3.5n
      meas tran isin integ vsin from=1.5n to=3.5n
      meas tran vsupply avg v(vdig) from=1n to=2n
      meas tran cmpread find v(cmp) at=5.95n
      meas tran vref avg v(ref) from=1.5n to=3.5n
      meas tran arefread find v(aref) at=1n
      set decision_cm = "$&vref"
      let aport = sqrt(icos^2 + isin^2)/1e-9
      let measured = (vsupply gt 0) and (cmpread gt -1) and (vref gt 0) and (aport gt 0)
      if measured eq 0
        echo "detector_mc: a measure failed at $level dB"
        set failed = 1
      end
      set aport = "$&aport"
      let tripped = cmpread gt vsupply/2
      if tripped
        set high = $level
        set amphigh = $aport
      else
        set low = $level
        set amplow = $aport
      end
      echo "level $level dB, port $aport V, cmp $&tripped"
    end
  end
end

* a limit never moved means the trip lies outside the range
let reached = ($amplow gt 0) and ($amphigh gt 0)
if reached eq 0
  echo "detector_mc: no trip within -3.75 to +3.75 dB"
  set failed = 1
end

if $failed eq 0
  let atrip = sqrt($amplow*$amphigh)
  let error_db = 20*log10(atrip/arefread)
  let trip_dbm = 10*log10((2*atrip)^2/100/2/1e-3)
  echo "threshold_error_db = $&error_db"
  echo "trip_dbm = $&trip_dbm"
  echo "trip_amplitude_v = $&atrip"
  echo "decision_cm_v = $decision_cm"
end
.endc
.end
