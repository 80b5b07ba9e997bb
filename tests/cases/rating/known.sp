Rating post script, known answer: SOA lines from ngspice itself and a raw file of known waveforms
* rbv passes its bv_max of 1 V from 0.15 to 0.35 ns and from 1.15 to 1.35 ns of
* each path's run. n1 swings 0.1 to 1.1 V, n2 sits at 0.3 V and n3 swings 0.2
* to 0.6 V in phase with n1. code_tx0 stands at 1.35 V and
* code_tx1 at -0.2 V.
va a 0 sin(0.6 0.5 1g)
rbv a 0 rmod r=1k
.model rmod r bv_max=1
vg g 0 0.3
vd d 0 sin(0.4 0.2 1g)
vc c 0 1.35
vl l 0 -0.2

.control
set num_threads=1
option warn=1 maxwarns=1000
foreach path 0 1
  reset
  save a g d c l
  tran 10p 2n
  let n1 = v(a)
  let n2 = v(g)
  let n3 = v(d)
  let code_tx0 = v(c)
  let code_tx1 = v(l)
  set filetype=binary
  write thin_oxide_{$path}.raw n1 n2 n3 code_tx0 code_tx1
  echo "path $path"
  destroy all
end
.endc
.end
