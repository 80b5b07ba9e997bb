* Glenlo DC fixture for the small-signal benches: rails, bench references,
* code and enables from 1.2 V CMOS levels through 1k. Set code and sel.
.param b2={floor(code/4)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.include "fixture_supplies.inc"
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
.include "fixture_dut.inc"
