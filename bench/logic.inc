* CONTROL BLOCK
.include ctrl.inc
xctrl vdd 0 clk rst_n enable ch0 ch1 bias_en lna_en1 lna_en2 rx_en servo_fast ready ctrl

* CLOCK, RESET AND ENABLE
* 20 MHz clock with 200 ps edges; reset released at 20 ns and the enable pin asserted at 100 ns
vclk clk_src 0 pulse(0 {vdd} 12.5n 200p 200p 24.8n 50n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 20n 0 20.2n {vdd})
rrst rst_src rst_n 100
venable enable_src 0 pwl(0 0 100n 0 100.2n {vdd})
renable enable_src enable 100
vch1 ch1_src 0 0
rch1 ch1_src ch1 100
