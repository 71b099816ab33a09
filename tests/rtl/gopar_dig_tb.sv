`timescale 1ps / 1ps

module gopar_dig_tb;

  localparam int    DELAY       = 8;              // 2 GHz cycles from code to sample
  localparam real   PPM_LSB     = 16.777216;      // freq_word per ppm
  localparam int    SETTLE      = 6000;           // core cycles before the checks
  localparam int    WINDOW      = 2000;           // core cycles checked
  localparam logic [7:0] CTRL      = 8'h00;
  localparam logic [7:0] BOOST     = 8'h04;
  localparam logic [7:0] OVR_BOOST = 8'h30;
  localparam logic [7:0] PRBS_CTRL = 8'h34;

  logic        clk2g = 1'b0;
  `include "gopar_dig_outputs.svh"
  logic        rst_n = 1'b0;
  logic [7:0]  data_in = '0;
  logic [7:0]  edge_in = '0;
  logic [7:0]  err_in = '0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [6:0]  code_start = 7'd0;

  gopar_dig dut (.*);

  `include "checks.svh"
  int seed = 11;


  // CLOCK
  // Inputs change on the falling 2 GHz edge, and the core clock comes from the logic.
  always #250 clk2g = ~clk2g;

  // APB
  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(posedge clk_core);
    #1;
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(posedge clk_core);
    #1;
    penable = 1'b1;
    @(posedge clk_core);
    if (pslverr) $fatal(1, "write to 0x%02x refused", address);
    #1;
    psel = 1'b0;
    penable = 1'b0;
  endtask

  function automatic int signed_code(input logic [6:0] code);
    return code[6] ? -int'(code[5:0]) : int'(code[5:0]);
  endfunction

  // PRBS7
  bit prbs [127];
  initial begin
    logic [6:0] state;
    state = 7'h7f;
    for (int i = 0; i < 127; i++) begin
      prbs[i] = state[6];
      state = {state[5:0], state[6] ^ state[5]};
    end
  end

  function automatic real symbol(input longint index);
    longint wrapped;
    wrapped = index % 127;
    if (wrapped < 0) wrapped += 127;
    return prbs[wrapped] ? 1.0 : -1.0;
  endfunction

  // BEHAVIOURAL LINK
  // Bit n of the stream is centred at n UI. Slot k is sampled at k UI plus the code offset
  // from the data phase theta, with 64 codes to a UI.
  real    theta;
  real    drift;                                   // codes per bit
  real    level;                                   // LSB
  real    h1_true;
  real    offset_a;
  real    offset_b;
  real    noise;                                   // LSB rms
  real    jitter;                                  // UI rms
  longint slot;
  longint code_unwrapped;
  logic [6:0] code_last;
  longint code_pipe [DELAY];
  int     err_a_pipe [DELAY];
  int     err_b_pipe [DELAY];

  function automatic real gauss();
    return $dist_normal(seed, 0, 10000) / 10000.0;
  endfunction

  task automatic link_reset(input real theta_start);
    theta = theta_start;
    slot = 0;
    code_unwrapped = code_start;
    code_last = code_start;
    for (int i = 0; i < DELAY; i++) begin
      code_pipe[i] = code_start;
      err_a_pipe[i] = signed_code(code_err_a);
      err_b_pipe[i] = signed_code(code_err_b);
    end
  endtask

  task automatic link_cycle();
    real    position;
    real    sample;
    longint index;
    for (int i = DELAY - 1; i > 0; i--) begin
      code_pipe[i] = code_pipe[i-1];
      err_a_pipe[i] = err_a_pipe[i-1];
      err_b_pipe[i] = err_b_pipe[i-1];
    end
    code_unwrapped += ((int'(code_data) - int'(code_last) + 192) % 128) - 64;
    code_last = code_data;
    code_pipe[0] = code_unwrapped;
    err_a_pipe[0] = signed_code(code_err_a);
    err_b_pipe[0] = signed_code(code_err_b);

    for (int i = 0; i < 8; i++) begin
      position = real'(slot) + (real'(code_pipe[DELAY-1]) - theta) / 64.0;
      index = longint'($floor(position + 0.5 + jitter * gauss()));
      sample = level * symbol(index) + h1_true * symbol(index - 1) + noise * gauss();
      data_in[i] = symbol(index) > 0.0;
      if (i % 2 == 0) err_in[i] = sample > real'(err_a_pipe[DELAY-1]) + offset_a;
      else            err_in[i] = sample > real'(err_b_pipe[DELAY-1]) + offset_b;
      index = longint'($floor(position + 1.0 + jitter * gauss()));
      edge_in[i] = symbol(index) > 0.0;
      theta += drift;
      slot++;
    end
  endtask

  // Phase error of the applied code from the eye centre, in codes.
  function automatic real phase_error();
    real error;
    error = real'(code_pipe[DELAY-1]) - theta;
    error = error - 64.0 * $floor(error / 64.0 + 0.5);
    return error;
  endfunction

  task automatic apply_reset();
    rst_n = 1'b0;
    repeat (12) @(posedge clk2g);
    @(negedge clk2g);
    rst_n = 1'b1;
  endtask

  // LOCK SCENARIO
  task automatic run_lock(input string name, input bit long_channel, input int start,
                          input real ppm, input real level_value, input real h1_value,
                          input real offset_a_value, input real offset_b_value);
    real freq_sum;
    real error;
    real error_min;
    real error_max;
    real h1_sum;
    real level_sum;
    int  swaps;
    int  h1_min;
    int  h1_max;
    bit  edge_offset;
    bit  plus_on_a;
    bit  plus_on_a_last;

    code_start = 7'(start);
    drift = ppm * 1.0e-6 * 64.0;
    level = level_value;
    h1_true = h1_value;
    offset_a = offset_a_value;
    offset_b = offset_b_value;
    noise = 2.0;
    jitter = 0.01;
    apply_reset();
    link_reset(0.0);

    fork
      apb_write(CTRL, {31'd0, long_channel});
    join_none
    repeat (SETTLE * 4) begin
      @(negedge clk2g);
      link_cycle();
    end
    check({name, " LOCKED"}, state == 3'd3 && locked);
    fork
      apb_write(PRBS_CTRL, 32'h8);
    join_none
    repeat (16) begin
      @(negedge clk2g);
      link_cycle();
    end

    freq_sum = 0.0;
    h1_sum = 0.0;
    level_sum = 0.0;
    error_min = 64.0;
    error_max = -64.0;
    swaps = 0;
    h1_min = 63;
    h1_max = -63;
    edge_offset = 1'b1;
    plus_on_a_last = signed_code(code_err_a) > signed_code(code_err_b);
    for (int cycle = 0; cycle < WINDOW * 4; cycle++) begin
      @(negedge clk2g);
      link_cycle();
      if (cycle % 4 == 0) begin
        error = phase_error();
        if (error < error_min) error_min = error;
        if (error > error_max) error_max = error;
        freq_sum += real'($signed(freq_word));
        h1_sum += real'(signed_code(code_h1));
        if (signed_code(code_h1) < h1_min) h1_min = signed_code(code_h1);
        if (signed_code(code_h1) > h1_max) h1_max = signed_code(code_h1);
        if (code_edge != code_data + 7'd32) edge_offset = 1'b0;
        level_sum += real'(signed_code(code_err_a) + signed_code(code_err_b)) / 2.0;
        plus_on_a = signed_code(code_err_a) > signed_code(code_err_b);
        if (plus_on_a != plus_on_a_last) swaps++;
        plus_on_a_last = plus_on_a;
      end
    end

    freq_sum /= WINDOW * PPM_LSB;
    h1_sum /= WINDOW;
    level_sum /= WINDOW;
    $display("%s: freq %.1f ppm, phase error %.1f to %.1f codes, h1 %.2f (%0d to %0d), dLev %.2f, swaps %0d",
             name, freq_sum, error_min, error_max, h1_sum, h1_min, h1_max, level_sum, swaps);
    check({name, " frequency"}, freq_sum > ppm - 10.0 && freq_sum < ppm + 10.0);
    check({name, " phase"}, error_min > -8.0 && error_max < 8.0);
    check({name, " h1"}, h1_sum > h1_value - 1.0 && h1_sum < h1_value + 1.0);
    check({name, " h1 steady"}, h1_max - h1_min <= 2);
    check({name, " edge code"}, edge_offset);
    check({name, " level"}, level_sum > level_value - (offset_a + offset_b) / 2.0 - 1.5 &&
                            level_sum < level_value - (offset_a + offset_b) / 2.0 + 1.5);
    check({name, " swaps"}, swaps > 6);
    check({name, " PRBS7 checker clean"}, prbs_locked && prbs_errors == 0 && locked);
  endtask

  task automatic wait_acquire();
    while (state != 3'd2) @(posedge clk_core);
  endtask

  // DIRECTED PATTERNS
  // Alternating data with every edge sample equal to the bit before it reads as early.
  task automatic run_pattern(input bit early, input int cycles);
    repeat (cycles * 4) begin
      @(negedge clk2g);
      data_in = 8'b1010_1010;
      edge_in = early ? 8'b1010_1010 : 8'b0101_0101;
      err_in = 8'b0101_0101;
    end
  endtask

  initial begin
    int code_before;
    int ordered;
    logic [31:0] word_last;
    time period_start;

    // RESET VALUES
    code_start = 7'd100;
    rst_n = 1'b0;
    repeat (12) @(posedge clk2g);
    #1;
    check("reset known", !$isunknown({data_word, code_data, code_edge, code_h1, code_err_a,
                                      code_err_b, ctle_boost, ctle_gain_low, freq_word, state,
                                      locked, prbs_locked, prbs_errors, clk_core, prdata, pready,
                                      pslverr}));
    check("reset code_data", code_data == 7'd100);
    check("reset code_edge", code_edge == 7'd4);
    check("reset code_h1", code_h1 == 7'd0);
    check("reset err codes long", code_err_a == 7'd30 && code_err_b == 7'd30);
    check("reset boost long", ctle_boost == 2'd3);
    check("reset gain long normal", !ctle_gain_low);
    check("reset freq_word", freq_word == 16'd0);
    check("reset state", state == 3'd0 && !locked);
    apply_reset();
    apb_write(CTRL, 32'd0);
    check("err codes short", code_err_a == 7'd40 && code_err_b == 7'd40);
    check("boost short", ctle_boost == 2'd3);
    check("gain short low", ctle_gain_low);

    // GAIN SELECTION
    // Each mode takes its own bit, and the override takes both boost and gain.
    apb_write(BOOST, 32'h0000_0601);
    check("short mode takes its own boost and gain", ctle_boost == 2'd1 && !ctle_gain_low);
    apb_write(CTRL, 32'd1);
    check("long mode takes its own boost and gain", ctle_boost == 2'd2 && ctle_gain_low);
    apb_write(OVR_BOOST, 32'h8000_0000);
    check("override sets normal gain", ctle_boost == 2'd0 && !ctle_gain_low);
    apb_write(CTRL, 32'd0);
    apb_write(OVR_BOOST, 32'h8000_0007);
    check("override sets low gain", ctle_boost == 2'd3 && ctle_gain_low);
    apb_write(OVR_BOOST, 32'h0000_0007);
    check("override released", ctle_boost == 2'd1 && !ctle_gain_low);

    // ONE CLOCK IN
    // The core clock is clk2g divided by four, and every word holds four consecutive bytes and
    // follows the previous word with none missed or repeated.
    apply_reset();
    ordered = 1;
    fork
      for (int cycle = 0; cycle < 80; cycle++) begin
        @(negedge clk2g);
        data_in = 8'(cycle);
      end
      begin
        repeat (3) @(posedge clk_core);
        period_start = $time;
        @(posedge clk_core);
        check("core clock period 2 ns", $time - period_start == 2000);
        word_last = data_word;
        repeat (12) begin
          @(posedge clk_core);
          for (int b = 1; b < 4; b++)
            if (data_word[8*b +: 8] != data_word[8*(b-1) +: 8] + 8'd1) ordered = 0;
          if (data_word[7:0] != word_last[31:24] + 8'd1) ordered = 0;
          word_last = data_word;
        end
      end
    join
    check("each word holds four consecutive bytes", ordered == 1);

    // DETECTOR SIGN AND FREQUENCY CLAMP
    // The error samples read as a signal, so the sequencer starts the loops.
    code_start = 7'd64;
    apply_reset();
    fork
      run_pattern(1'b1, 120);
      wait_acquire();
    join
    check("early pattern reaches ACQUIRE", state == 3'd2);
    run_pattern(1'b1, 20);
    check("early moves later", code_data > 7'd64 && $signed(freq_word) > 0);
    run_pattern(1'b1, 700);
    check("frequency clamp high", $signed(freq_word) == 16'sd10240);
    check("pinned frequency does not lock", state == 3'd2);
    apply_reset();
    fork
      run_pattern(1'b0, 120);
      wait_acquire();
    join
    run_pattern(1'b0, 20);
    code_before = int'(code_data);
    check("late moves earlier", code_before < 64 && $signed(freq_word) < 0);
    run_pattern(1'b0, 700);
    check("frequency clamp low", $signed(freq_word) == -16'sd10240);

    // PRBS GENERATOR IN LOOPBACK
    apply_reset();
    apb_write(PRBS_CTRL, 32'h7);
    repeat (4) @(posedge clk_core);
    apb_write(PRBS_CTRL, 32'hf);
    repeat (200) @(posedge clk_core);
    check("PRBS31 loopback locked and clean", prbs_locked && prbs_errors == 0);
    apb_write(PRBS_CTRL, 32'h0);

    // BLIND LOCK
    run_lock("short +200 ppm", 1'b0, 96, 200.0, 48.6, 6.3, -3.75, 3.75);
    run_lock("long -200 ppm", 1'b1, 32, -200.0, 36.3, 17.6, 3.75, -3.75);
    run_lock("long +200 ppm", 1'b1, 5, 200.0, 36.3, 17.6, 0.0, 0.0);

    report("gopar_dig_tb");
  end

endmodule
