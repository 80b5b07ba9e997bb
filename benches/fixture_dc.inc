* Glenlo DC fixture for the small-signal benches: rails, bench references,
* code and enables from 1.2 V CMOS levels through 1k. Set code and sel.
*
* 100 Tohm from every node to ground (10 fA a volt): at ss_cold the off
* amplifier's cascode node is held by junction leakage of a few fA, Newton's
* method and every stepping method failed on it, and the transient fallback
* left operating points that moved the gain by up to 2 dB from run to run.
* With the shunt the operating point converges by gmin stepping.
.option rshunt=1e14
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
