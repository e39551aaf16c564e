// Sequencer for the SAR conversion and the comparator test mode.

module sar_ctrl (
  input  logic       clk,
  input  logic       rst_n,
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
  localparam logic [3:0] IDLE = 4'd15;
  localparam logic [9:0] MID  = 10'b1000000000;

  logic [3:0] step;        // k after rising edge r_k
  logic [3:0] step_next;
  logic       sampled;     // high from r1 to r2
  logic       fire_rise;
  logic       fire_fall;
  logic       test_frame;
  logic [9:0] test_code;
  logic [9:0] trial;
  logic       decision;

  assign step_next = (step >= LAST) ? 4'd0 : step + 4'd1;
  assign trial     = MID >> (step - 4'd2);
  assign decision  = ~dec_p & dec_n;

  // Both outputs combine one flop of each clock edge, and only one of the
  // two inputs moves at any edge, so they cannot glitch.
  assign smp_top = smp_in & ~sampled;
  assign lat     = fire_rise ^ fire_fall;

  // RISING EDGES
  // Reset leaves the counter idle, so the first rising edge after reset is r0.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step      <= IDLE;
      sampled   <= 1'b0;
      fire_rise <= 1'b0;
      test_code <= MID;
    end else begin
      step    <= step_next;
      sampled <= (step_next == 4'd1);

      if (step_next >= 4'd2 && (!test_frame || step_next == 4'd2))
        fire_rise <= ~fire_rise;

      if (test_shift)
        test_code <= {test_code[8:0], test_sdi};
    end
  end

  // FALLING EDGES
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      smp_in     <= 1'b1;
      pre_en     <= 1'b0;
      fire_fall  <= 1'b0;
      dac        <= '0;
      dout       <= '0;
      valid      <= 1'b0;
      test_cmp   <= 1'b0;
      test_frame <= 1'b0;
    end else begin
      fire_fall <= fire_rise;
      valid     <= 1'b0;

      if (step == 4'd1) begin
        smp_in     <= 1'b0;
        pre_en     <= 1'b1;
        test_frame <= test_en;
        dac        <= test_en ? test_code : MID;
      end else if (test_frame && step == 4'd2) begin
        test_cmp <= decision;
        smp_in   <= 1'b1;
        pre_en   <= 1'b0;
        dac      <= '0;
      end else if (!test_frame && step == LAST) begin
        dout   <= {dac[9:1], decision};
        valid  <= 1'b1;
        smp_in <= 1'b1;
        pre_en <= 1'b0;
        dac    <= '0;
      end else if (!test_frame && step >= 4'd2 && step < LAST) begin
        dac <= (decision ? dac : dac & ~trial) | (trial >> 1);
      end
    end
  end

endmodule
