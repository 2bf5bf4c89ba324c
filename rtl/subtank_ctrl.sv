// Start-up sequencer and channel select of the Subtank receiver.

module subtank_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [1:0] channel,
  output logic       bias_en,
  output logic       lna_en1,
  output logic       lna_en2,
  output logic       rx_en,
  output logic       servo_fast,
  output logic       ready
);

  // Cycles are numbered from the first clock edge that samples the enable pin high.
  // BIAS_EN rises at cycle 2 (0.1 us) and every bias loop has started within 0.55 us
  // of it (bias_start bench). The servo runs fast from cycle FastStart until FastEnd, which leaves room
  // after the bias block's precharge pulse, the latest analog event of the start
  // (it ends about 1.05 us after the pin at ss_cold). READY waits for the slowest
  // settling of the start-up bench over corners and mismatch, with margin.
  localparam logic [5:0] SyncCycle  = 6'd1;   // edge at which the synchronised enable rises
  localparam logic [5:0] FastStart  = 6'd6;   // 0.3 us
  localparam logic [5:0] FastEnd    = 6'd24;  // 1.2 us
  localparam logic [5:0] ReadyCycle = 6'd36;  // 1.8 us
  localparam logic [4:0] ChangeHold = 5'd20;  // READY low after a channel change

  localparam logic [1:0] Channel1    = 2'd0;  // 2.41 GHz
  localparam logic [1:0] Channel2    = 2'd1;  // 2.47 GHz
  localparam logic [1:0] ChannelNone = 2'd3;

  logic       enable_meta, enable_sync;
  logic [1:0] channel_meta, channel_sync, channel_last;
  logic       channel_stable;
  logic [5:0] cycle, cycle_next;
  logic [4:0] hold, hold_next;

  // SYNCHRONISERS
  // A channel code is used only while two successive synchronised samples agree, so
  // a two-bit change caught on different edges never selects a wrong channel.
  // Counted from the first edge that sees a new code at the pin, both LNA_EN are low
  // after edge 2, the new one rises at edge 3 (0.15 to 0.2 us after the pin) and READY
  // returns at edge 22 (1.1 to 1.15 us). For LNA_EN to rise with BIAS_EN the code must
  // reach the pin a clock period before enable does, and reset must be released two
  // periods before.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable_meta  <= 1'b0;
      enable_sync  <= 1'b0;
      channel_meta <= ChannelNone;
      channel_sync <= ChannelNone;
      channel_last <= ChannelNone;
    end else begin
      enable_meta  <= enable;
      enable_sync  <= enable_meta;
      channel_meta <= channel;
      channel_sync <= channel_meta;
      channel_last <= channel_sync;
    end

  // NEXT STATE
  always_comb begin
    channel_stable = channel_sync == channel_last;

    if (!enable_sync)
      cycle_next = SyncCycle;
    else if (cycle == ReadyCycle)
      cycle_next = cycle;
    else
      cycle_next = cycle + 6'd1;

    if (!channel_stable)
      hold_next = ChangeHold;
    else if (hold != 5'd0)
      hold_next = hold - 5'd1;
    else
      hold_next = 5'd0;
  end

  // STATE AND OUTPUTS
  // Reset release needs no synchroniser of its own. On the first edge after it every
  // flop except the first synchroniser stages loads its reset value again.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle      <= SyncCycle;
      hold       <= 5'd0;
      bias_en    <= 1'b0;
      lna_en1    <= 1'b0;
      lna_en2    <= 1'b0;
      rx_en      <= 1'b0;
      servo_fast <= 1'b0;
      ready      <= 1'b0;
    end else begin
      cycle      <= cycle_next;
      hold       <= hold_next;
      bias_en    <= enable_sync;
      rx_en      <= enable_sync;
      lna_en1    <= enable_sync && channel_stable && channel_sync == Channel1;
      lna_en2    <= enable_sync && channel_stable && channel_sync == Channel2;
      servo_fast <= enable_sync && cycle_next >= FastStart && cycle_next < FastEnd;
      ready      <= enable_sync && cycle_next >= ReadyCycle && hold_next == 5'd0
                    && (channel_sync == Channel1 || channel_sync == Channel2);
    end

endmodule
