// Reset test of sar_ctrl from unknown registers, by rst_n and by clk_lost.

`timescale 1ns/1ps

module sar_ctrl_reset_tb;

  localparam real HALF_NS = 41.6667;        // 12 MHz
  localparam real VREF    = 1.0;
  localparam real INPUT   = 0.3;            // code 665

  // rst_n is unknown at power-up until it is driven low.
  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       clk_lost = 1'b0;
  logic       test_en = 1'b0;
  logic       test_shift = 1'b0;
  logic       test_sdi = 1'b0;
  logic       dec_p, dec_n;
  logic       smp_top, smp_in, pre_en, lat, valid, test_cmp;
  logic [9:0] dac, dout;

  sar_ctrl dut (.*);

  // A second copy never sees rst_n, so clk_lost alone must make its
  // sequencer known. Its dout and test_cmp stay unknown.
  logic       cold_lost = 1'b0;
  logic       cold_smp_top, cold_smp_in, cold_pre_en, cold_lat, cold_valid, cold_test_cmp;
  logic [9:0] cold_dac, cold_dout;

  sar_ctrl cold (
    .clk        (clk),
    .rst_n      (1'b1),
    .clk_lost   (cold_lost),
    .dec_p      (1'b0),
    .dec_n      (1'b1),
    .test_en    (1'b0),
    .test_shift (1'b0),
    .test_sdi   (1'b0),
    .smp_top    (cold_smp_top),
    .smp_in     (cold_smp_in),
    .pre_en     (cold_pre_en),
    .lat        (cold_lat),
    .dac        (cold_dac),
    .dout       (cold_dout),
    .valid      (cold_valid),
    .test_cmp   (cold_test_cmp)
  );

  // COMPARATOR
  // Decides at once on a fixed input. Both outputs are high while lat is low.
  logic above;

  assign above = INPUT > VREF * (2.0 * dac - 1023.0) / 1024.0;
  assign dec_p = !(lat === 1'b1 && above);
  assign dec_n = !(lat === 1'b1 && !above);

  // CLOCK
  logic park = 1'b1;

  always begin
    #(HALF_NS);
    if (!park)
      clk = ~clk;
  end

  // UNKNOWN OUTPUTS
  // Each output bit counts once, however often it is found unknown.
  logic [25:0] outputs;
  logic [14:0] cold_sequencer;
  logic [25:0] seen_unknown = '0;
  logic [14:0] cold_seen_unknown = '0;
  int          checkpoints = 0;

  assign outputs        = {test_cmp, valid, dout, dac, lat, pre_en, smp_in, smp_top};
  assign cold_sequencer = {cold_valid, cold_dac, cold_lat, cold_pre_en, cold_smp_in, cold_smp_top};

  function automatic int unknown_bits(input logic [25:0] value);
    int count = 0;
    for (int i = 0; i < 26; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        count++;
    return count;
  endfunction

  function automatic int ones(input logic [25:0] value);
    int count = 0;
    for (int i = 0; i < 26; i++)
      if (value[i] === 1'b1)
        count++;
    return count;
  endfunction

  task automatic check_known(input logic with_cold);
    checkpoints++;
    for (int i = 0; i < 26; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        seen_unknown[i] = 1'b1;
    if (with_cold)
      for (int i = 0; i < 15; i++)
        if (cold_sequencer[i] !== 1'b0 && cold_sequencer[i] !== 1'b1)
          cold_seen_unknown[i] = 1'b1;
  endtask

  logic checking = 1'b0;
  logic cold_checking = 1'b0;

  always @(clk) begin
    #10;
    if (checking)
      check_known(cold_checking);
  end

  // SEQUENCE
  int         unknown_at_power_up;
  logic [9:0] dout_before;
  logic       test_cmp_before;
  logic [9:0] test_code_before;
  int         changed_by_clk_lost = 0;

  initial begin
    // power-up with every register unknown
    #20;
    unknown_at_power_up = unknown_bits(outputs);
    if (unknown_at_power_up == 0)
      $fatal(1, "outputs known before reset, so the simulator does not start its registers unknown");

    // rst_n with the clock stopped, then running
    rst_n = 1'b0;
    #30;
    check_known(1'b0);
    park = 1'b0;
    #200;
    check_known(1'b0);
    @(negedge clk);
    #5;
    rst_n = 1'b1;
    #5;
    check_known(1'b0);
    checking = 1'b1;

    // a conversion, a serial load of 256 and a test frame give known,
    // nonzero results
    repeat (14) @(posedge clk);
    #5;
    test_shift = 1'b1;
    for (int bit_index = 9; bit_index >= 0; bit_index--) begin
      test_sdi = bit_index == 8;
      @(posedge clk);
      #5;
    end
    test_shift = 1'b0;
    test_en = 1'b1;
    repeat (14) @(posedge clk);
    #5;
    test_en = 1'b0;
    repeat (14) @(posedge clk);
    #5;

    // clk_lost with rst_n high and the clock parked low mid-conversion
    @(negedge clk);
    repeat (5) @(negedge clk);
    #2;
    park = 1'b1;
    dout_before      = dout;
    test_cmp_before  = test_cmp;
    test_code_before = dut.test_code;
    #300;
    clk_lost  = 1'b1;
    cold_lost = 1'b1;
    cold_checking = 1'b1;
    #5;
    check_known(1'b1);
    #400;
    clk_lost  = 1'b0;
    cold_lost = 1'b0;
    #5;
    check_known(1'b1);
    if (dout !== dout_before || test_cmp !== test_cmp_before || dut.test_code !== test_code_before)
      changed_by_clk_lost++;
    #200;
    park = 1'b0;

    // a full frame after the clock returns
    repeat (14) @(posedge clk);
    #5;
    check_known(1'b1);

    $display("unknown_at_power_up = %0d", unknown_at_power_up);
    $display("dout_kept = %0d", dout_before);
    $display("test_cmp_kept = %0d", test_cmp_before);
    $display("test_code_kept = %0d", test_code_before);
    $display("changed_by_clk_lost = %0d", changed_by_clk_lost);
    $display("checkpoints = %0d", checkpoints);
    for (int i = 0; i < 26; i++)
      if (seen_unknown[i])
        $display("unknown: output bit %0d of {test_cmp, valid, dout, dac, lat, pre_en, smp_in, smp_top}", i);
    for (int i = 0; i < 15; i++)
      if (cold_seen_unknown[i])
        $display("unknown without rst_n: bit %0d of {valid, dac, lat, pre_en, smp_in, smp_top}", i);
    $display("unknown_outputs = %0d", ones(seen_unknown) + ones(cold_seen_unknown));
    $finish;
  end

endmodule
