`timescale 1ps / 1ps

module sequencer_tb;

  localparam logic [2:0] RESET         = 3'd0;
  localparam logic [2:0] SIGNAL_DETECT = 3'd1;
  localparam logic [2:0] ACQUIRE       = 3'd2;
  localparam logic [2:0] LOCKED        = 3'd3;
  localparam logic [2:0] FAIL_NOSIGNAL = 3'd4;
  localparam logic [2:0] FAIL_NOLOCK   = 3'd5;

  localparam logic [31:0] SIGNAL  = 32'h5555_5555;   // A above +squelch, B below -squelch
  localparam logic [31:0] SILENCE = 32'hAAAA_AAAA;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        restart = 1'b0;
  logic [31:0] err_word = SILENCE;
  logic        vote_up = 1'b0;
  logic        vote_down = 1'b0;
  logic [5:0]  transitions = 6'd16;
  logic [5:0]  readings = 6'd8;
  logic [5:0]  hits = 6'd4;
  logic [5:0]  level_code = 6'd30;
  logic [5:0]  h1_magnitude = 6'd2;
  logic [5:0]  err_a_magnitude = 6'd32;
  logic [5:0]  err_b_magnitude = 6'd28;
  logic        freq_pinned = 1'b0;
  logic [15:0] sd_timeout = 16'd1000;
  logic [15:0] acq_timeout = 16'd3000;
  logic [15:0] backoff = 16'd200;
  logic [5:0]  eye_floor = 6'd8;
  logic [7:0]  vote_balance = 8'd64;
  logic [2:0]  state;
  logic        locked;
  logic        run_loops;
  logic        squelch_codes;

  sequencer dut (.*);

  `include "checks.svh"
  bit balanced = 1'b1;


  always #1000 clk = ~clk;

  // Balanced votes alternate up and down, unbalanced ones are all up.
  always @(negedge clk) begin
    vote_up   <= balanced ? ~vote_up : 1'b1;
    vote_down <= balanced ? vote_up : 1'b0;
  end

  // Counts core cycles until the state equals target, up to a limit.
  task automatic wait_state(input logic [2:0] target, input int limit, output int cycles);
    cycles = 0;
    while (state != target && cycles <= limit) begin
      @(posedge clk);
      #1;
      cycles++;
    end
  endtask

  task automatic good_lane();
    err_word = SIGNAL;
    balanced = 1'b1;
    transitions = 6'd16;
    readings = 6'd8;
    hits = 6'd4;
    level_code = 6'd30;
    h1_magnitude = 6'd2;
    err_a_magnitude = 6'd32;
    err_b_magnitude = 6'd28;
    freq_pinned = 1'b0;
  endtask

  task automatic reset_dut();
    rst_n = 1'b0;
    #3000;
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  // Runs from reset into ACQUIRE with a good lane, then applies a fault and expects
  // FAIL_NOLOCK at the acquire time-out.
  task automatic expect_no_lock(input string name);
    int cycles;
    wait_state(FAIL_NOLOCK, acq_timeout + 600, cycles);
    check({name, " ends in FAIL_NOLOCK at the time-out"}, state == FAIL_NOLOCK &&
          cycles >= int'(acq_timeout) - 600 && cycles <= int'(acq_timeout) + 600);
  endtask

  initial begin
    int cycles;
    bit seen_locked;

    // RESET DWELL
    reset_dut();
    check("starts in RESET", state == RESET && !run_loops && !squelch_codes);
    wait_state(SIGNAL_DETECT, 100, cycles);
    check("RESET dwells 16 cycles", state == SIGNAL_DETECT && cycles >= 16 && cycles <= 18);
    check("squelch codes while listening", squelch_codes && !run_loops);

    // NO SIGNAL
    err_word = SILENCE;
    wait_state(FAIL_NOSIGNAL, 2000, cycles);
    check("no signal fails at the signal-detect time-out", state == FAIL_NOSIGNAL &&
          cycles >= 999 && cycles <= 1002);
    wait_state(RESET, 1000, cycles);
    check("back-off returns to RESET", state == RESET && cycles >= 199 && cycles <= 202);
    wait_state(SIGNAL_DETECT, 100, cycles);
    check("and listens again", state == SIGNAL_DETECT);

    // LATE TRANSMITTER, THEN LOCK
    good_lane();
    wait_state(ACQUIRE, 200, cycles);
    check("signal detected within two windows", state == ACQUIRE && cycles <= 2 * 64 + 16);
    check("loops run in ACQUIRE", run_loops && !squelch_codes);
    wait_state(LOCKED, 2000, cycles);
    check("locks after two good windows", state == LOCKED && locked && cycles >= 2 * 256 &&
          cycles <= 2 * 256 + 16);

    // LOSS OF SIGNAL
    seen_locked = 1'b1;
    repeat (2000) begin
      @(posedge clk);
      #1;
      if (state != LOCKED) seen_locked = 1'b0;
    end
    check("LOCKED holds on a good lane", seen_locked);
    hits = 6'd0;
    err_word = SILENCE;
    wait_state(SIGNAL_DETECT, 1000, cycles);
    check("loss of signal falls back to SIGNAL_DETECT", state == SIGNAL_DETECT && cycles <= 2 * 256 + 16);
    wait_state(FAIL_NOSIGNAL, 2000, cycles);
    check("and fails without signal", state == FAIL_NOSIGNAL);

    good_lane();
    wait_state(LOCKED, 4000, cycles);
    readings = 6'd0;
    hits = 6'd0;
    wait_state(SIGNAL_DETECT, 1000, cycles);
    check("a data path with no ones loses the signal", state == SIGNAL_DETECT);

    // NEVER LOCKS, THEN RETRIES
    reset_dut();
    good_lane();
    balanced = 1'b0;
    wait_state(ACQUIRE, 200, cycles);
    wait_state(FAIL_NOLOCK, 4000, cycles);
    check("unbalanced votes fail at the acquire time-out", state == FAIL_NOLOCK &&
          cycles >= 2999 && cycles <= 3002);
    check("loops held in the fail state", !run_loops);
    wait_state(RESET, 1000, cycles);
    wait_state(ACQUIRE, 1000, cycles);
    check("retries into ACQUIRE", state == ACQUIRE);
    balanced = 1'b1;
    wait_state(LOCKED, 2000, cycles);
    check("retry locks", state == LOCKED);

    // CONDITIONS THAT BLOCK THE LOCK
    reset_dut();
    good_lane();
    err_a_magnitude = 6'd63;
    expect_no_lock("pinned error code");

    reset_dut();
    good_lane();
    level_code = 6'd14;
    h1_magnitude = 6'd6;
    expect_no_lock("eye estimate at the floor");

    reset_dut();
    good_lane();
    freq_pinned = 1'b1;
    expect_no_lock("pinned frequency word");

    reset_dut();
    good_lane();
    transitions = 6'd3;
    expect_no_lock("sparse transitions");

    reset_dut();
    good_lane();
    transitions = 6'd25;
    expect_no_lock("alternating data");

    // FLOOR JUST CLEARED
    reset_dut();
    good_lane();
    level_code = 6'd17;
    h1_magnitude = 6'd8;
    wait_state(LOCKED, 2000, cycles);
    check("eye estimate one LSB above the floor locks", state == LOCKED);

    // PIN AFTER LOCK
    err_b_magnitude = 6'd63;
    wait_state(FAIL_NOLOCK, 1000, cycles);
    check("an error code pinned in LOCKED ends the lock", state == FAIL_NOLOCK && cycles <= 2 * 256 + 16);
    good_lane();
    wait_state(LOCKED, 4000, cycles);

    // RESTART
    restart = 1'b1;
    @(posedge clk);
    #1;
    restart = 1'b0;
    check("restart returns to RESET", state == RESET);

    report("sequencer_tb");
  end

endmodule
