// Self-checking bench of sar_ctrl around a behavioural comparator and DAC.

`timescale 1ns/1ps

module sar_ctrl_tb;

  localparam real HALF_NS    = 41.6667;     // 12 MHz
  localparam real PERIOD_NS  = 2.0 * HALF_NS;
  localparam real VREF       = 1.0;
  localparam real LSB        = 2.0 * VREF / 1024.0;
  localparam real DECIDE_NS  = 4.0;         // lat rising to one output falling
  localparam real RELEASE_NS = 1.0;         // lat falling to both outputs high
  localparam real CHECK_NS   = 10.0;        // clock edge to the output check
  localparam int  RANDOM_INPUTS = 400;
  localparam int  RANDOM_TESTS  = 40;
  localparam int  SHOWN_FAILURES = 30;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       clk_lost = 1'b0;
  logic       dec_p = 1'b1;
  logic       dec_n = 1'b1;
  logic       test_en = 1'b0;
  logic       test_shift = 1'b0;
  logic       test_sdi = 1'b0;
  logic       smp_top, smp_in, pre_en, lat, valid, test_cmp;
  logic [9:0] dac, dout;

  sar_ctrl dut (.*);

  int failures = 0;
  int checks = 0;
  int conversions = 0;
  int test_decisions = 0;
  int clock_parks = 0;
  int releases = 0;
  int whole_frames = 0;
  logic checking = 1'b0;
  int seed = 1729;

  // TRANSFER FUNCTION
  function automatic real threshold(input int code);
    return VREF * (2.0 * code - 1023.0) / 1024.0;
  endfunction

  function automatic real centre(input int code);
    return VREF * (2.0 * code - 1022.0) / 1024.0;
  endfunction

  function automatic int ideal_code(input real v);
    real level;
    int code;
    level = $floor((1024.0 * v / VREF + 1023.0) / 2.0);
    if (level < 0.0)
      level = 0.0;
    if (level > 1023.0)
      level = 1023.0;
    code = level;
    return code;
  endfunction

  // Trial code after the falling edge f_k of a conversion: bits above the
  // one just decided are final, and the next bit is set.
  function automatic logic [9:0] trial_code(input int code, input int step);
    logic [9:0] final_bits;
    final_bits = ~((10'd1 << (11 - step)) - 10'd1);
    return (code[9:0] & final_bits) | (10'd1 << (10 - step));
  endfunction

  function automatic real uniform(input real low, input real high);
    int draw;
    draw = $random(seed);
    return low + (high - low) * (draw & 32'h7fffffff) / 2147483648.0;
  endfunction

  // CLOCK
  // park stops the toggling on the 12 MHz grid, so the clock holds its phase.
  logic park = 1'b0;

  always begin
    #(HALF_NS);
    if (!park)
      clk = ~clk;
  end

  // COMPARATOR AND DAC
  real vin = 0.0;
  real held = 0.0;                          // top plates, frozen as smp_top opens

  always @(negedge smp_top)
    held = vin;

  always @(posedge lat) begin : decide
    real residue;
    residue = held - threshold(dac);
    #(DECIDE_NS);
    if (lat === 1'b1) begin
      if (residue > 0.0)
        dec_p = 1'b0;
      else
        dec_n = 1'b0;
    end
  end

  always @(negedge lat) begin
    #(RELEASE_NS);
    dec_p = 1'b1;
    dec_n = 1'b1;
  end

  // REFERENCE SEQUENCE
  // Each reset is released through two rising edges, and the second of them
  // stands for r0. ref_res_edges and ref_seq_edges count those edges.
  int         ref_step = 0;
  int         ref_res_edges = 0;
  int         ref_seq_edges = 0;
  logic       ref_test_frame = 1'b0;
  logic [9:0] ref_test_code = 10'd512;
  int         ref_code = 0;
  real        ref_sample = 0.0;

  logic       exp_smp_top = 1'b1;
  logic       exp_smp_in = 1'b1;
  logic       exp_pre_en = 1'b0;
  logic       exp_lat = 1'b0;
  logic       exp_valid = 1'b0;
  logic       exp_test_cmp = 1'b0;
  logic [9:0] exp_dac = '0;
  logic [9:0] exp_dout = '0;

  always @(negedge rst_n or posedge clk_lost) begin
    ref_step       = 0;
    ref_seq_edges  = 0;
    ref_test_frame = 1'b0;
    exp_smp_top    = 1'b1;
    exp_smp_in     = 1'b1;
    exp_pre_en     = 1'b0;
    exp_lat        = 1'b0;
    exp_valid      = 1'b0;
    exp_dac        = '0;
    if (!rst_n) begin
      ref_res_edges = 0;
      ref_test_code = 10'd512;
      exp_dout      = '0;
      exp_test_cmp  = 1'b0;
    end
  end

  always @(posedge clk) begin
    if (ref_res_edges == 2 && test_shift)
      ref_test_code = {ref_test_code[8:0], test_sdi};

    if (ref_seq_edges == 2) begin
      ref_step = (ref_step >= 11) ? 0 : ref_step + 1;
      if (ref_step == 1) begin
        exp_smp_top = 1'b0;
        ref_sample  = vin;
        ref_code    = ideal_code(vin);
      end
      if (ref_step >= 2 && (!ref_test_frame || ref_step == 2))
        exp_lat = 1'b1;
    end

    if (rst_n && ref_res_edges < 2)
      ref_res_edges++;
    if (rst_n && !clk_lost && ref_seq_edges < 2)
      ref_seq_edges++;
  end

  always @(negedge clk) begin
    if (ref_seq_edges == 2) begin
      exp_lat   = 1'b0;
      exp_valid = 1'b0;

      if (ref_step == 1) begin
        ref_test_frame = test_en;
        exp_smp_in     = 1'b0;
        exp_pre_en     = 1'b1;
        exp_dac        = test_en ? ref_test_code : 10'd512;
      end else if (ref_test_frame && ref_step == 2) begin
        exp_pre_en   = 1'b0;
        exp_smp_top  = 1'b1;
        exp_test_cmp = ref_sample > threshold(exp_dac);
      end else if (ref_test_frame && ref_step == 3) begin
        exp_smp_in = 1'b1;
        exp_dac    = '0;
      end else if (!ref_test_frame && ref_step >= 2 && ref_step <= 10) begin
        exp_dac = trial_code(ref_code, ref_step);
      end else if (!ref_test_frame && ref_step == 11) begin
        exp_smp_top = 1'b1;
        exp_smp_in  = 1'b1;
        exp_pre_en  = 1'b0;
        exp_valid   = 1'b1;
        exp_dac     = '0;
        exp_dout    = ref_code;
      end
    end
  end

  // CHECKS
  task automatic fail(input string what, input int got, input int want);
    failures++;
    if (failures <= SHOWN_FAILURES)
      $display("FAIL %0t step %0d %s: %0d, expected %0d", $time, ref_step, what, got, want);
  endtask

  task automatic check_bit(input string what, input logic got, input logic want);
    checks++;
    if (got !== want)
      fail(what, got, want);
  endtask

  task automatic check_code(input string what, input logic [9:0] got, input logic [9:0] want);
    checks++;
    if (got !== want)
      fail(what, got, want);
  endtask

  task automatic check_outputs;
    check_bit("smp_top", smp_top, exp_smp_top);
    check_bit("smp_in", smp_in, exp_smp_in);
    check_bit("pre_en", pre_en, exp_pre_en);
    check_bit("lat", lat, exp_lat);
    check_bit("valid", valid, exp_valid);
    check_bit("test_cmp", test_cmp, exp_test_cmp);
    check_code("dac", dac, exp_dac);
    check_code("dout", dout, exp_dout);
  endtask

  // Every output against the reference after each clock edge and each
  // change of clk_lost.
  logic [9:0] last_dout = '0;

  always @(clk) begin
    #(CHECK_NS);
    if (checking && rst_n) begin
      check_outputs;
      if (dout !== last_dout) begin
        check_bit("valid with a new dout", valid, 1'b1);
        check_bit("dout moved at a falling edge", clk, 1'b0);
      end
      if (!clk && ref_step == 11 && !ref_test_frame) begin
        conversions++;
        if (ideal_code(ref_sample) != dout)
          fail("dout against the input at r1", dout, ideal_code(ref_sample));
      end
      if (!clk && ref_step == 2 && ref_test_frame)
        test_decisions++;
    end
    last_dout = dout;
  end

  always @(clk_lost) begin
    #2;
    if (checking)
      check_outputs;
  end

  // Outputs move only at a clock edge or at a reset.
  realtime last_event = 0;

  always @(clk or clk_lost or rst_n)
    last_event = $realtime;

  always @(smp_top or smp_in or pre_en or lat or dac or dout or valid or test_cmp) begin
    if (checking && $realtime != last_event) begin
      checks++;
      fail("output moved between edges", 0, 0);
    end
  end

  // valid lasts one clock unless clk_lost ends it.
  realtime valid_rise = 0;

  always @(posedge valid)
    valid_rise = $realtime;

  always @(negedge valid) begin
    if (checking && rst_n && !clk_lost) begin
      checks++;
      if ($realtime - valid_rise < PERIOD_NS - 0.01 || $realtime - valid_rise > PERIOD_NS + 0.01)
        fail("valid width in ps", int'(1000.0 * ($realtime - valid_rise)), int'(1000.0 * PERIOD_NS));
    end
  end

  // The latch fires only on a held sample, with the DAC driven.
  always @(posedge lat) begin
    if (checking) begin
      check_bit("smp_top while lat rises", smp_top, 1'b0);
      check_bit("smp_in while lat rises", smp_in, 1'b0);
      check_bit("pre_en while lat rises", pre_en, 1'b1);
    end
  end

  // WHOLE FRAMES
  // Apart from the reference, a conversion frame opens as smp_top falls at
  // r1. valid must end it 10.5 periods later, after ten latch pulses, with
  // the code of the held input. A reset or a test frame's clamp closes it.
  logic    frame_open = 1'b0;
  realtime frame_start = 0;
  int      frame_fires = 0;

  always @(negedge smp_top) begin
    frame_open  = 1'b1;
    frame_start = $realtime;
    frame_fires = 0;
  end

  always @(posedge lat)
    frame_fires++;

  always @(negedge rst_n or posedge clk_lost)
    frame_open = 1'b0;

  // smp_top rises with valid at f11, so the frame closes a little later.
  always @(posedge smp_top) begin
    #0.5;
    frame_open = 1'b0;
  end

  always @(posedge valid) begin : judge_frame
    logic    whole;
    realtime length;
    int      fires;
    whole  = frame_open;
    length = $realtime - frame_start;
    fires  = frame_fires;
    #1;
    if (checking) begin
      checks++;
      if (!whole) begin
        fail("valid without a frame since the last reset", 0, 1);
      end else begin
        if (length < 10.5 * PERIOD_NS - 0.01 || length > 10.5 * PERIOD_NS + 0.01)
          fail("frame length from r1 to valid in ps", int'(1000.0 * length), int'(10500.0 * PERIOD_NS));
        if (fires != 10)
          fail("latch pulses in the frame", fires, 10);
        if (dout !== ideal_code(held))
          fail("dout of the frame against the held input", dout, ideal_code(held));
        whole_frames++;
      end
    end
  end

  // STIMULUS
  // Leaves 1 ns after the edge at which the reference reaches step in the
  // given clock phase.
  task automatic wait_edge(input int step, input logic high);
    do begin
      if (high)
        @(posedge clk);
      else
        @(negedge clk);
      #1;
    end while (ref_step != step);
  endtask

  // The next r1 samples v. The input then moves on at once, so a sample
  // taken at any other edge reads the wrong value.
  task automatic convert(input real v);
    vin = v;
    wait_edge(1, 1'b1);
    #4;
    vin = -v;
  endtask

  task automatic finish_frame;
    wait_edge(11, 1'b0);
    #(PERIOD_NS);
  endtask

  // Shifts on ten rising edges, MSB first, from the next falling edge on.
  task automatic load_test(input logic [9:0] code);
    for (int bit_index = 9; bit_index >= 0; bit_index--) begin
      @(negedge clk);
      #2;
      test_shift = 1'b1;
      test_sdi   = code[bit_index];
    end
    @(negedge clk);
    #2;
    test_shift = 1'b0;
    test_sdi   = 1'b0;
  endtask

  // Loads the code during the running frame (r3 to r0), so the next frame
  // applies it at f1 and decides v at r2.
  task automatic test_frame(input logic [9:0] code, input real v);
    wait_edge(2, 1'b1);
    vin = v;
    load_test(code);
    wait_edge(2, 1'b0);
  endtask

  // Stops the clock after the given edge, raises clk_lost as clk_watch would,
  // and releases it before the clock returns or in its first high phase.
  task automatic park_clock(input int step, input logic high, input logic late_release);
    wait_edge(step, high);
    park = 1'b1;
    #300;
    clk_lost = 1'b1;
    #400;
    if (!late_release) begin
      clk_lost = 1'b0;
      #200;
    end
    park = 1'b0;
    if (late_release) begin
      @(posedge clk);
      #20;
      clk_lost = 1'b0;
    end
    clock_parks++;
  endtask

  // Resets the converter mid-conversion by rst_n, or parks the clock and
  // raises clk_lost, then releases the reset at offset_ns from a rising edge.
  // The frame that follows converts v.
  task automatic release_near_edge(input logic lost, input real offset_ns, input real v);
    wait_edge(6, 1'b1);
    if (lost) begin
      park = 1'b1;
      #300;
      clk_lost = 1'b1;
      #400;
      park = 1'b0;
    end else begin
      rst_n = 1'b0;
      #200;
    end

    @(negedge clk);
    @(negedge clk);
    #(HALF_NS + offset_ns);
    if (lost)
      clk_lost = 1'b0;
    else
      rst_n = 1'b1;
    releases++;
    convert(v);
  endtask

  // SEQUENCE
  function automatic real release_offset_ns(input int index);
    case (index)
      0: return -1.0;
      1: return -0.1;
      2: return -0.005;
      3: return -0.001;
      4: return 0.001;
      5: return 0.005;
      6: return 0.1;
      default: return 1.0;
    endcase
  endfunction

  function automatic int dc_code(input int index);
    case (index)
      0: return 12;
      1: return 150;
      2: return 290;
      3: return 430;
      4: return 594;
      5: return 734;
      6: return 874;
      default: return 1012;
    endcase
  endfunction

  function automatic int edge_code(input int index);
    case (index)
      0: return 1;
      1: return 256;
      2: return 512;
      3: return 768;
      4: return 1000;
      default: return 1023;
    endcase
  endfunction


  initial begin
    $timeformat(-9, 1, " ns", 10);

    // reset from the unknown state
    #5;
    rst_n = 1'b0;
    #1;
    checking = 1'b1;
    repeat (3) @(negedge clk);
    #5;
    rst_n = 1'b1;

    // DC inputs
    for (int i = 0; i < 8; i++)
      convert(centre(dc_code(i)));

    // full scale, over range and either side of thresholds
    convert(centre(0));
    convert(centre(1023));
    convert(-1.3 * VREF);
    convert(1.3 * VREF);
    for (int i = 0; i < 6; i++) begin
      convert(threshold(edge_code(i)) - 0.05 * LSB);
      convert(threshold(edge_code(i)) + 0.05 * LSB);
    end

    // seeded random inputs, 5% over range on either side
    for (int i = 0; i < RANDOM_INPUTS; i++)
      convert(uniform(-1.05 * VREF, 1.05 * VREF));
    convert(centre(594));
    finish_frame;

    // test mode, first frame on the reset code 512
    test_en = 1'b1;
    convert(centre(511));
    convert(centre(512));
    test_frame(10'd0, VREF);
    test_frame(10'd1023, -VREF);
    test_frame(10'd768, centre(767));
    test_frame(10'd768, centre(768));
    test_frame(10'd255, centre(254));
    test_frame(10'd256, centre(256));
    for (int i = 0; i < RANDOM_TESTS; i++) begin : random_tests
      int code;
      code = $unsigned($random(seed)) % 1024;
      test_frame(code, threshold(code) + ((i % 2) ? 0.5 : -0.5) * LSB);
    end
    wait_edge(2, 1'b1);
    test_en = 1'b0;

    // conversions after test mode keep test_cmp
    convert(centre(290));
    convert(centre(734));
    finish_frame;

    // clock parked at every step in either phase
    for (int step = 0; step <= 11; step++) begin
      for (int phase = 0; phase < 2; phase++) begin
        convert(centre(100 + 70 * step + phase));
        park_clock(step, phase == 1, 1'b0);
        convert(centre(900 - 60 * step - phase));
      end
    end
    convert(centre(12));
    park_clock(5, 1'b0, 1'b1);
    convert(centre(1012));
    park_clock(7, 1'b1, 1'b1);
    convert(centre(430));
    finish_frame;

    // a parked clock between the serial load and the next frame keeps the code
    load_test(10'd768);
    park_clock(4, 1'b0, 1'b0);
    test_en = 1'b1;
    convert(centre(767));
    test_frame(10'd300, centre(300));
    park_clock(1, 1'b1, 1'b0);
    convert(centre(299));
    for (int step = 1; step <= 4; step++) begin
      for (int phase = 0; phase < 2; phase++) begin
        test_frame(10'd200 + 100 * step, centre(199 + 100 * step + phase));
        park_clock(step, phase == 1, 1'b0);
      end
    end
    test_frame(10'd512, centre(600));
    wait_edge(2, 1'b1);
    test_en = 1'b0;
    convert(centre(874));
    finish_frame;

    // rst_n and clk_lost released near a rising edge
    for (int i = 0; i < 8; i++) begin
      release_near_edge(1'b0, release_offset_ns(i), centre(40 + 120 * i));
      release_near_edge(1'b1, release_offset_ns(i), centre(980 - 120 * i));
    end
    finish_frame;

    // results
    if (conversions == 0 || test_decisions == 0)
      fail("conversions and test decisions seen", conversions * test_decisions, 1);
    if (whole_frames < conversions)
      fail("whole frames against conversions", whole_frames, conversions);
    $display("conversions = %0d", conversions);
    $display("test_decisions = %0d", test_decisions);
    $display("clock_parks = %0d", clock_parks);
    $display("releases = %0d", releases);
    $display("whole_frames = %0d", whole_frames);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
