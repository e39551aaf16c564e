// Sequencer for the SAR conversion and the comparator test mode.

module sar_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clk_lost,
  input  logic       dec_p,
  input  logic       dec_n,
  input  logic       test_en,
  input  logic       test_shift,
  input  logic       test_sdi,
  output logic       smp_top,
  output logic       smp_in,
  output logic       pre_en,
  output logic       lat,
  output logic [9:0] dac,
  output logic [9:0] dout,
  output logic       valid,
  output logic       test_cmp
);

  localparam logic [3:0] LAST = 4'd11;
  localparam logic [9:0] MID  = 10'b1000000000;

  logic [3:0] step;        // k after rising edge r_k
  logic [3:0] step_next;
  logic       sampled;     // high from r1 to r2
  logic       fire_rise;
  logic       fire_fall;
  logic       test_frame;
  logic       top_hold;    // top plates clamped from f2 of a test frame
  logic [9:0] test_code;
  logic [9:0] trial;
  logic       decision;

  assign step_next = (step >= LAST) ? 4'd0 : step + 4'd1;
  assign trial     = MID >> (step - 4'd2);
  assign decision  = ~dec_p & dec_n;

  // Both outputs combine flops of both clock edges. Only one input moves at
  // any edge, or the others hold the output low, so they cannot glitch.
  assign smp_top = (smp_in | top_hold) & ~sampled;
  assign lat     = fire_rise ^ fire_fall;

  // clk_lost resets the sequencer alone, so a parked clock keeps dout, the
  // test register and test_cmp. Its reset state is tracking.
  logic seq_rst_in_n;
  assign seq_rst_in_n = rst_n & ~clk_lost;

  // RESET SYNCHRONISERS
  // Both resets are asserted at once and released after two rising edges, so
  // every other flop sees the release in step with clk. A release near an
  // edge can leave the first stage metastable, and it has a period to settle.
  logic [1:0] rst_sync;
  logic [1:0] seq_sync;
  logic       res_rst_n;   // results and test register
  logic       seq_rst_n;   // sequencer

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      rst_sync <= '0;
    else
      rst_sync <= {rst_sync[0], 1'b1};
  end

  always_ff @(posedge clk or negedge seq_rst_in_n) begin
    if (!seq_rst_in_n)
      seq_sync <= '0;
    else
      seq_sync <= {seq_sync[0], 1'b1};
  end

  assign res_rst_n = rst_sync[1];
  assign seq_rst_n = seq_sync[1];

  // RISING EDGES
  // Reset leaves the counter at step 0. The rising edge that releases it
  // stands for r0, so the next one is r1.
  always_ff @(posedge clk or negedge seq_rst_n) begin
    if (!seq_rst_n) begin
      step      <= 4'd0;
      sampled   <= 1'b0;
      fire_rise <= 1'b0;
    end else begin
      step    <= step_next;
      sampled <= (step_next == 4'd1);

      if (step_next >= 4'd2 && (!test_frame || step_next == 4'd2))
        fire_rise <= ~fire_rise;
    end
  end

  always_ff @(posedge clk or negedge res_rst_n) begin
    if (!res_rst_n)
      test_code <= MID;
    else if (test_shift)
      test_code <= {test_code[8:0], test_sdi};
  end

  // FALLING EDGES
  always_ff @(negedge clk or negedge seq_rst_n) begin
    if (!seq_rst_n) begin
      smp_in     <= 1'b1;
      pre_en     <= 1'b0;
      fire_fall  <= 1'b0;
      dac        <= '0;
      valid      <= 1'b0;
      test_frame <= 1'b0;
      top_hold   <= 1'b0;
    end else begin
      fire_fall <= fire_rise;
      valid     <= 1'b0;

      // A forced code far from the input leaves up to 2 V across the top
      // plates, so a test frame clamps them at f2 and lets the bottom plates
      // go back to the input only at f3, once the top plates are held.
      if (step == 4'd1) begin
        smp_in     <= 1'b0;
        pre_en     <= 1'b1;
        test_frame <= test_en;
        top_hold   <= 1'b0;
        dac        <= test_en ? test_code : MID;
      end else if (test_frame && step == 4'd2) begin
        pre_en   <= 1'b0;
        top_hold <= 1'b1;
      end else if (test_frame && step == 4'd3) begin
        smp_in <= 1'b1;
        dac    <= '0;
      end else if (!test_frame && step == LAST) begin
        valid  <= 1'b1;
        smp_in <= 1'b1;
        pre_en <= 1'b0;
        dac    <= '0;
      end else if (!test_frame && step >= 4'd2 && step < LAST) begin
        dac <= (decision ? dac : dac & ~trial) | (trial >> 1);
      end
    end
  end

  // RESULTS
  // While clk_lost holds the sequencer idle neither condition is true, so
  // these keep their values.
  always_ff @(negedge clk or negedge res_rst_n) begin
    if (!res_rst_n) begin
      dout     <= '0;
      test_cmp <= 1'b0;
    end else if (test_frame && step == 4'd2) begin
      test_cmp <= decision;
    end else if (!test_frame && step == LAST) begin
      dout <= {dac[9:1], decision};
    end
  end

endmodule
