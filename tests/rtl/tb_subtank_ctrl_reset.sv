// Reset testbench of subtank_ctrl that counts unknown outputs after reset.

`timescale 1ns / 1ps

module tb_subtank_ctrl_reset;

  localparam real Period = 50.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       enable = 1'bx;
  logic [1:0] channel = 2'bxx;
  logic       bias_en, lna_en1, lna_en2, rx_en, servo_fast, ready;
  logic [5:0] outputs;
  bit         armed = 1'b0;  // reset has been asserted once
  int         unknown_outputs = 0;
  int         nonzero_in_reset = 0;
  int         checks = 0;

  subtank_ctrl dut (.*);

  assign outputs = {bias_en, lna_en1, lna_en2, rx_en, servo_fast, ready};

  always #(Period / 2) clk = ~clk;

  // CHECKS
  function automatic void check(string where);
    if (!armed)
      return;
    checks++;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if ($isunknown(outputs[bit_index])) begin
        unknown_outputs++;
        if (unknown_outputs <= 20)
          $display("%t %s: output bit %0d unknown (%b)", $realtime, where, bit_index, outputs);
      end
    if (rst_n === 1'b0 && outputs !== 6'b0) begin
      nonzero_in_reset++;
      $display("%t %s: outputs %b while in reset", $realtime, where, outputs);
    end
  endfunction

  always @(posedge clk) #2 check("edge");
  always @(negedge clk) check("falling edge");
  always @(outputs) #0 check("change");

  // STIMULUS
  task automatic run_sequence(logic [1:0] code);
    #13 enable = 1'b1;
    channel = code;
    repeat (130) @(posedge clk);
    #17 channel = code ^ 2'd1;
    repeat (30) @(posedge clk);
    #9 enable = 1'b0;
    repeat (5) @(posedge clk);
  endtask

  initial begin
    // power-up with floating and unknown pins
    #(Period * 3.1);
    enable  = 1'bz;
    channel = 2'bzz;
    #(Period * 2.2);
    rst_n = 1'b0;
    #1 armed = 1'b1;
    check("reset asserted");
    repeat (4) @(posedge clk);

    // unknown pins cannot reach the outputs while reset is held
    enable  = 1'bx;
    channel = 2'bx1;
    repeat (4) @(posedge clk);
    #11 enable = 1'b0;
    channel = 2'd0;
    #7 rst_n = 1'b1;

    // every code, then reset in the middle of a sequence
    for (int code = 0; code < 4; code++)
      run_sequence(code[1:0]);
    #13 enable = 1'b1;
    repeat (60) @(posedge clk);
    #21 rst_n = 1'b0;
    #1 check("reset while running");
    repeat (3) @(posedge clk);
    #19 enable = 1'b0;
    #5 rst_n = 1'b1;
    repeat (10) @(posedge clk);

    $display("checks = %0d", checks);
    $display("nonzero_in_reset = %0d", nonzero_in_reset);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
