* Glenlo core: the input network, both amplifiers, their DACs, the bias reference and the detector
.subckt glenlo_core lo_inp lo_inn xp xn tx_colp tx_coln rx_colp rx_coln
+ tx_outp tx_outn rx_outp rx_outn code_tx2 code_tx1 code_tx0 en_tx code_rx2 code_rx1 code_rx0 en_rx
+ iref vlevel det ref vcc_tx vcc_rx vcc_bias vss

xin lo_inp lo_inn xp xn tx_bp tx_bn rx_bp rx_bn tx_vb rx_vb vss glenlo_input_net

xref iref ngate idet vcc_bias vss glenlo_bias_ref

xdactx code_tx2 code_tx1 code_tx0 en_tx ngate iref tx_vb tx_vcas vcc_tx vss glenlo_bias_dac
xdacrx code_rx2 code_rx1 code_rx0 en_rx ngate iref rx_vb rx_vcas vcc_rx vss glenlo_bias_dac

xamptx xp xn tx_bp tx_bn tx_vb tx_vcas tx_colp tx_coln tx_outp tx_outn vcc_tx vss glenlo_amp
xamprx xp xn rx_bp rx_bn rx_vb rx_vcas rx_colp rx_coln rx_outp rx_outn vcc_rx vss glenlo_amp

xdet tx_outp tx_outn rx_outp rx_outn vlevel idet det ref vcc_bias vss glenlo_detector

.ends glenlo_core
