* Gain-search logic for transistor benches: glenlo_sar in Icarus through d_cosim
*
* The compiled module must exist first:
*   iverilog -g2012 -o build/rtl/glenlo_sar.vvp rtl/glenlo_sar.sv
* signoff replaces $ROOT with the project root. Use one instance per deck,
* because ngspice 45 stopped with a segmentation fault when given two.

.subckt glenlo_logic clk rst_n sel cal cmp
+ code_tx2 code_tx1 code_tx0 en_tx code_rx2 code_rx1 code_rx0 en_rx busy done
+ vdig vss

* cmp enters through a kit buffer, so the comparator drives a real gate load.
* The bench's own controls go to the bridge directly.
xin_cmp cmp_b cmp vdig vss sg13g2_buf_1

* One threshold at half the rail. A band between in_low and in_high would
* pass through 'x', and Verilog counts 0->x and x->1 as two rising edges.
ain [%vd(clk vss) %vd(rst_n vss) %vd(sel vss) %vd(cal vss) %vd(cmp_b vss)]
+ [clk_d rst_n_d sel_d cal_d cmp_d] glenlo_logic_in
.model glenlo_logic_in adc_bridge in_low={vdig/2} in_high={vdig/2}
+ rise_delay=20p fall_delay=20p

* Ports in the module's order, vectors MSB first. The shim sets its inputs at
* time zero without an event, so reset only acts on the first rising clk edge
* and the outputs read 0 until then. Benches must hold rst_n low across at
* least one clk edge, because a reset released earlier is missed altogether.
asar [clk_d rst_n_d sel_d cal_d cmp_d]
+ [code_tx2_d code_tx1_d code_tx0_d en_tx_d code_rx2_d code_rx1_d code_rx0_d en_rx_d busy_d done_d]
+ glenlo_logic_sar
.model glenlo_logic_sar d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/glenlo_sar.vvp"] delay=20p

* Outputs at the rail's nominal level. The high level is the vdig parameter,
* fixed for the run, and the kit buffers restore the level if the rail moves.
aout [code_tx2_d code_tx1_d code_tx0_d en_tx_d code_rx2_d code_rx1_d code_rx0_d en_rx_d busy_d done_d]
+ [%vd(code_tx2_a vss) %vd(code_tx1_a vss) %vd(code_tx0_a vss) %vd(en_tx_a vss)
+ %vd(code_rx2_a vss) %vd(code_rx1_a vss) %vd(code_rx0_a vss) %vd(en_rx_a vss)
+ %vd(busy_a vss) %vd(done_a vss)] glenlo_logic_out
.model glenlo_logic_out dac_bridge out_low=0 out_high={vdig} out_undef={vdig/2}
+ input_load=1f t_rise=20p t_fall=20p

* Output drivers
xout_code_tx2 code_tx2 code_tx2_a vdig vss sg13g2_buf_2
xout_code_tx1 code_tx1 code_tx1_a vdig vss sg13g2_buf_2
xout_code_tx0 code_tx0 code_tx0_a vdig vss sg13g2_buf_2
xout_en_tx en_tx en_tx_a vdig vss sg13g2_buf_2
xout_code_rx2 code_rx2 code_rx2_a vdig vss sg13g2_buf_2
xout_code_rx1 code_rx1 code_rx1_a vdig vss sg13g2_buf_2
xout_code_rx0 code_rx0 code_rx0_a vdig vss sg13g2_buf_2
xout_en_rx en_rx en_rx_a vdig vss sg13g2_buf_2
* busy and done only report to the bench
rout_busy busy_a busy 1
rout_done done_a done 1

.ends glenlo_logic

* Any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole
* circuit, which halves the analog time step. We set it back to the default
* that every bench without the logic runs with.
.control
set xtrtol=7
.endc
