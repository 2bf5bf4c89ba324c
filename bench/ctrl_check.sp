ctrl_check: control sequence through d_cosim

.include $ROOT/bench/ctrl.inc

* SUPPLY
vvdd vdd 0 {vdd}

* CLOCK AND PINS
* Clock edges fall 25 ns after each multiple of 50 ns, so no pin moves on an edge.
vclk clk_source 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 20n 0 20.1n {vdd})
rrst rst_source rst_n 50
ven enable_source 0 pwl(0 0 100n 0 100.1n {vdd})
ren enable_source enable 50
vch0 ch0_source 0 pwl(0 0 9.2u 0 9.2001u {vdd})
rch0 ch0_source ch0 50
vch1 ch1_source 0 0
rch1 ch1_source ch1 50
cclk clk 0 5f
crst rst_n 0 5f
cen enable 0 5f
cch0 ch0 0 5f
cch1 ch1 0 5f

* CONTROL BLOCK
xctrl vdd 0 clk rst_n enable ch0 ch1 bias_en lna_en1 lna_en2 rx_en servo_fast ready ctrl

* LOADS
cbias_en bias_en 0 20f
clna_en1 lna_en1 0 20f
clna_en2 lna_en2 0 20f
crx_en rx_en 0 20f
cservo_fast servo_fast 0 20f
cready ready 0 20f

.option method=gear reltol=1e-4
.tran 0.5n 11u

* SEQUENCE TIMES
.meas tran bias_en_s when v(bias_en)='vdd/2' rise=1
.meas tran lna_en1_s when v(lna_en1)='vdd/2' rise=1
.meas tran servo_fast_on_s when v(servo_fast)='vdd/2' rise=1
.meas tran servo_fast_off_s when v(servo_fast)='vdd/2' fall=1
.meas tran ready_s when v(ready)='vdd/2' rise=1
.meas tran lna_en1_off_s when v(lna_en1)='vdd/2' fall=1
.meas tran lna_en2_s when v(lna_en2)='vdd/2' rise=1
.meas tran ready_again_s when v(ready)='vdd/2' rise=2
.meas tran bias_en_us param='bias_en_s*1e6'
.meas tran lna_en1_us param='lna_en1_s*1e6'
.meas tran servo_fast_on_us param='servo_fast_on_s*1e6'
.meas tran servo_fast_off_us param='servo_fast_off_s*1e6'
.meas tran ready_us param='ready_s*1e6'
.meas tran lna_en1_off_us param='lna_en1_off_s*1e6'
.meas tran lna_en2_us param='lna_en2_s*1e6'
.meas tran ready_again_us param='ready_again_s*1e6'

.control
set num_threads=1
.endc

.end
