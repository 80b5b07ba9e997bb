* Glenlo large-signal fixture: rails and references at their values from the
* operating point on (the LO starts at zero phase and ramps up),
* fixed code and enables through 1k, LO through 50 ohm a side at pin_dbm,
* 50 ohm mixer loads. Set code, sel and pin_dbm; code_next and tstep give a
* code step with 50 ps edges.
.param b2={floor(code/4)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.param n2={floor(code_next/4)} n1={floor(code_next/2)-2*floor(code_next/4)} n0={code_next-2*floor(code_next/2)}
* open-circuit amplitude a side for the available power into 100 ohm differential
.param vside={0.5*sqrt(8*100*1e-3*pwr(10,pin_dbm/10))}

.include "fixture_supplies.inc"

* No KLU here: with it the operating point failed at ss_cold, where the cascode
* node of the amplifier that is off is held only by junction leakage, and the
* default solver converges.

vc2 c2s 0 pwl(0 {vdig*b2} {tstep} {vdig*b2} {tstep+50p} {vdig*n2})
vc1 c1s 0 pwl(0 {vdig*b1} {tstep} {vdig*b1} {tstep+50p} {vdig*n1})
vc0 c0s 0 pwl(0 {vdig*b0} {tstep} {vdig*b0} {tstep+50p} {vdig*n0})
vetx etxs 0 {vdig*(1-sel)}
verx erxs 0 {vdig*sel}
rc2 c2s c2 1k
rc1 c1s c1 1k
rc0 c0s c0 1k
retx etxs etx 1k
rerx erxs erx 1k
vclk clk 0 0

* The LO's envelope rises over the first ten periods, as a driver's does;
* switched on at full amplitude, the output tank's ring-up alone takes the
* upper devices past vce_max for a few picoseconds at ff_cold.
bsp sp 0 v={vside}*sin(2*pi*32e9*time)*min(1, time/312.5p)
bsn sn 0 v={-vside}*sin(2*pi*32e9*time)*min(1, time/312.5p)
rsp sp lo_inp 50
rsn sn lo_inn 50

rtxp tx_outp 0 50
rtxn tx_outn 0 50
rrxp rx_outp 0 50
rrxn rx_outn 0 50

.include "fixture_dut.inc"
