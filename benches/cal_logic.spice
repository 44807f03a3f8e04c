* cal_sar through d_cosim (icarus), behind bridges with 100 ps edges
.subckt cal_logic clk rst_n rx_en sleep cmp trim5 trim4 trim3 trim2 trim1 trim0 strobe cal_done rx_gate hold pd
abridge_in [clk rst_n rx_en sleep cmp] [clk_d rst_d rx_d sleep_d cmp_d] bridge_in
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
acal [clk_d rst_d rx_d sleep_d cmp_d] [t5_d t4_d t3_d t2_d t1_d t0_d strobe_d done_d rx_gate_d hold_d pd_d] sar
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"]
abridge_out [t5_d t4_d t3_d t2_d t1_d t0_d strobe_d done_d rx_gate_d hold_d pd_d]
+ [trim5 trim4 trim3 trim2 trim1 trim0 strobe cal_done rx_gate hold pd] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=100p t_fall=100p input_load=1e-15
.ends cal_logic
