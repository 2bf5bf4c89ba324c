// Self-checking testbench of subtank_ctrl against a reference model.

`timescale 1ns / 1ps

module tb_subtank_ctrl;

  localparam real Period = 50.0;  // 20 MHz
  localparam int  Seed   = 20240611;
  localparam int  RandomSteps = 4000;
  // The start-up sequence of this revision (review case R3.4), counted in edges
  // from the first edge that samples the enable pin high.
  localparam int  FastStart  = 6;
  localparam int  FastEnd    = 24;
  localparam int  ReadyCycle = 36;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       enable = 1'b0;
  logic [1:0] channel = 2'd0;
  logic       bias_en, lna_en1, lna_en2, rx_en, servo_fast, ready;

  subtank_ctrl dut (.*);

  always #(Period / 2) clk = ~clk;

  // REFERENCE MODEL
  // Pins are sampled at every clock edge after reset release, and edge k sees the
  // pins of edge k-2 through the synchroniser. The channel counts as settled when
  // the pin showed the same code at edges k-2 and k-3. An unsettled edge drops
  // both LNA enables and holds READY low until 20 edges have passed.
  int         edges;             // edges since reset release
  bit         enable_seen[$];
  logic [1:0] channel_seen[$];
  int         run_start[$];      // first edge of the run of enable samples, or -1
  int         last_unsettled;
  logic [5:0] expected;

  function automatic bit enable_at(int k);
    return (k < 0) ? 1'b0 : enable_seen[k];
  endfunction

  function automatic logic [1:0] channel_at(int k);
    return (k < 0) ? 2'd3 : channel_seen[k];
  endfunction

  task automatic model_reset();
    edges = 0;
    enable_seen.delete();
    channel_seen.delete();
    run_start.delete();
    last_unsettled = -1000;
    expected = '0;
  endtask

  task automatic model_edge();
    bit         on, settled, selected;
    int         cycle;
    logic [1:0] code;

    enable_seen.push_back(enable);
    channel_seen.push_back(channel);
    if (!enable)
      run_start.push_back(-1);
    else if (edges > 0 && enable_seen[edges - 1])
      run_start.push_back(run_start[edges - 1]);
    else
      run_start.push_back(edges);

    on    = enable_at(edges - 2);
    cycle = on ? edges - run_start[edges - 2] : 0;

    code     = channel_at(edges - 2);
    settled  = code == channel_at(edges - 3);
    selected = settled && (code == 2'd0 || code == 2'd1);
    if (!settled)
      last_unsettled = edges;

    // {bias_en, lna_en1, lna_en2, rx_en, servo_fast, ready}
    expected[5] = on;
    expected[4] = on && settled && code == 2'd0;
    expected[3] = on && settled && code == 2'd1;
    expected[2] = on;
    expected[1] = on && cycle >= FastStart && cycle < FastEnd;
    expected[0] = on && selected && cycle >= ReadyCycle && edges - last_unsettled >= 20;
    edges++;
  endtask

  // CHECKS
  int   mismatches = 0;
  int   checks = 0;
  int   glitches = 0;
  realtime last_edge = -1.0;
  logic [5:0] outputs;

  assign outputs = {bias_en, lna_en1, lna_en2, rx_en, servo_fast, ready};

  function automatic void compare(string where);
    checks++;
    if (outputs !== expected) begin
      mismatches++;
      if (mismatches <= 20)
        $display("%t %s: outputs %b, model %b (edge %0d)", $realtime, where, outputs,
                 expected, edges - 1);
    end
  endfunction

  always @(posedge clk) begin
    last_edge = $realtime;
    if (rst_n)
      model_edge();
    #2 compare("edge");
  end

  // Outputs move only just after a clock edge or at reset assertion.
  always @(outputs)
    if ($realtime > 0 && rst_n && $realtime != last_edge) begin
      glitches++;
      mismatches++;
      $display("%t output change away from a clock edge: %b", $realtime, outputs);
    end

  // STIMULUS
  integer seed = Seed;

  function automatic int unsigned random();
    return $unsigned($random(seed));
  endfunction

  task automatic wait_cycles(int count);
    repeat (count) @(posedge clk);
  endtask

  // Pins move between edges, at least 5 ns from either edge.
  task automatic settle_offset();
    @(posedge clk);
    #(5.0 + (random() % 4000) / 100.0);
  endtask

  task automatic apply_reset();
    settle_offset();
    rst_n = 1'b0;
    #1 model_reset();
    compare("reset");
    wait_cycles(1 + random() % 3);
    settle_offset();
    rst_n = 1'b1;
  endtask

  task automatic set_pins(bit enable_value, logic [1:0] channel_value);
    settle_offset();
    enable  = enable_value;
    channel = channel_value;
  endtask

  task automatic directed();
    // every channel code through the whole sequence
    for (int code = 0; code < 4; code++) begin
      set_pins(1'b0, code[1:0]);
      wait_cycles(6);
      set_pins(1'b1, code[1:0]);
      wait_cycles(ReadyCycle + 20);
      set_pins(1'b0, code[1:0]);
      wait_cycles(10);
    end

    // changes after READY, both ways and through the unused codes
    set_pins(1'b1, 2'd0);
    wait_cycles(ReadyCycle + 10);
    for (int step = 0; step < 8; step++) begin
      settle_offset();
      channel = step[0] ? 2'd0 : 2'd1;
      wait_cycles(30);
    end
    set_pins(1'b1, 2'd2);
    wait_cycles(30);
    set_pins(1'b1, 2'd1);
    wait_cycles(30);
    set_pins(1'b1, 2'd3);
    wait_cycles(30);
    set_pins(1'b1, 2'd0);
    wait_cycles(30);

    // one-cycle pin glitches and changes during start-up
    set_pins(1'b1, 2'd1);
    settle_offset();
    channel = 2'd0;
    wait_cycles(60);
    settle_offset();
    channel = 2'd1;
    wait_cycles(80);

    // short enable pulses
    for (int width = 1; width < 5; width++) begin
      set_pins(1'b0, 2'd0);
      wait_cycles(5);
      set_pins(1'b1, 2'd0);
      wait_cycles(width - 1);
      set_pins(1'b0, 2'd0);
      wait_cycles(5);
    end

    // disable in fast mode and between fast mode and READY, reset while running
    set_pins(1'b1, 2'd1);
    wait_cycles(FastStart + 4);
    set_pins(1'b0, 2'd1);
    wait_cycles(3);
    set_pins(1'b1, 2'd1);
    wait_cycles(FastEnd + 8);
    set_pins(1'b0, 2'd1);
    wait_cycles(3);
    set_pins(1'b1, 2'd1);
    wait_cycles(ReadyCycle + 5);
    apply_reset();
    wait_cycles(ReadyCycle + 10);
    set_pins(1'b0, 2'd0);
    wait_cycles(4);
  endtask

  task automatic random_steps();
    int choice, gap;

    for (int step = 0; step < RandomSteps; step++) begin
      choice = random() % 100;
      case (random() % 4)
        0: gap = random() % 3;
        1: gap = random() % 25;
        2: gap = 15 + random() % 30;
        default: gap = 100 + random() % 60;
      endcase

      if (choice < 35)
        set_pins(!enable, channel);
      else if (choice < 75)
        set_pins(enable, 2'(random()));
      else if (choice < 97)
        set_pins(1'(random()), 2'(random()));
      else
        apply_reset();
      wait_cycles(gap);
    end
  endtask

  initial begin
    model_reset();
    #(Period * 2.3);
    compare("power-up reset");
    rst_n = 1'b1;

    directed();
    random_steps();
    set_pins(1'b0, 2'd0);
    wait_cycles(5);

    $display("checks = %0d", checks);
    $display("glitches = %0d", glitches);
    $display("mismatches = %0d", mismatches);
    $finish;
  end

endmodule
