// Single-vector wrapper of subtank_ctrl for d_cosim in ngspice.

`timescale 1ns / 1ps

// d_cosim maps the first node of each SPICE vector to the top bit, so the
// instance lists [CH1 CH0 ENABLE RST_N CLK] and [BIAS_EN LNA_EN1 LNA_EN2 RX_EN SERVO_FAST READY].
module subtank_ctrl_cosim (
  input  logic [4:0] din,   // {channel[1:0], enable, rst_n, clk}
  output logic [5:0] dout   // {bias_en, lna_en1, lna_en2, rx_en, servo_fast, ready}
);

  subtank_ctrl ctrl (
    .clk        (din[0]),
    .rst_n      (din[1]),
    .enable     (din[2]),
    .channel    (din[4:3]),
    .bias_en    (dout[5]),
    .lna_en1    (dout[4]),
    .lna_en2    (dout[3]),
    .rx_en      (dout[2]),
    .servo_fast (dout[1]),
    .ready      (dout[0])
  );

endmodule
