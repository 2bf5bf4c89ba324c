* subtank_ctrl through d_cosim, with kit buffers on the analog enables

.subckt ctrl VDD VSS CLK RST_N ENABLE CH0 CH1 BIAS_EN LNA_EN1 LNA_EN2 RX_EN SERVO_FAST READY

* INPUT BRIDGES
ain [%vd(CH1 VSS) %vd(CH0 VSS) %vd(ENABLE VSS) %vd(RST_N VSS) %vd(CLK VSS)]
+ [d_ch1 d_ch0 d_enable d_rst_n d_clk] ctrl_adc
.model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* LOGIC
* The first node of each vector is the top bit of din and dout. The outputs change 150 ps after a clock
* edge. At 100 ps the whole-circuit benches stopped at the servo's fast-mode end with 'timestep too
* small': d_cosim cannot step back when ngspice rejects a step after the logic has run ahead of it
* (design note on the co-simulation's fast-mode end).
alogic [d_ch1 d_ch0 d_enable d_rst_n d_clk]
+ [d_bias_en d_lna_en1 d_lna_en2 d_rx_en d_servo_fast d_ready] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" delay=150p
+ sim_args=["$ROOT/build/rtl/subtank_ctrl_cosim.vvp"]

* OUTPUT BRIDGES
* XSPICE bridges default to 1 ns edges, too slow beside the kit buffers.
aout [d_bias_en d_lna_en1 d_lna_en2 d_rx_en d_servo_fast d_ready]
+ [%vd(bias_en_d VSS) %vd(lna_en1_d VSS) %vd(lna_en2_d VSS) %vd(rx_en_d VSS)
+ %vd(servo_fast_d VSS) %vd(READY VSS)] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

* OUTPUT BUFFERS
xbias_en    BIAS_EN    bias_en_d    VDD VSS sg13g2_buf_1
xlna_en1    LNA_EN1    lna_en1_d    VDD VSS sg13g2_buf_1
xlna_en2    LNA_EN2    lna_en2_d    VDD VSS sg13g2_buf_1
xrx_en      RX_EN      rx_en_d      VDD VSS sg13g2_buf_1
xservo_fast SERVO_FAST servo_fast_d VDD VSS sg13g2_buf_1

.ends ctrl
