* Glenlo rails and bench references
vcctx vcc_tx 0 {vdd}
vccrx vcc_rx 0 {vdd}
vccb vcc_bias 0 {vdd}
vdd12 vdig 0 {vdig}
iref vcc_bias iref 50u
vlev vlev0 0 1.3
rlev vlev0 vlevel 100
