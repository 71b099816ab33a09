// Lane logic that recovers the clock and trains h1 blind from the demultiplexed samples.
module gopar_dig (
  input  logic        clk2g,
  input  logic        rst_n,
  input  logic [7:0]  data_in,
  input  logic [7:0]  edge_in,
  input  logic [7:0]  err_in,
  input  logic [6:0]  code_start,
  output logic        clk_core,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic [31:0] data_word,
  output logic [6:0]  code_data,
  output logic [6:0]  code_edge,
  output logic [6:0]  code_h1,
  output logic [6:0]  code_err_a,
  output logic [6:0]  code_err_b,
  output logic [1:0]  ctle_boost,
  output logic        ctle_gain_low,
  output logic [15:0] freq_word,
  output logic [2:0]  state,
  output logic        locked,
  output logic        prbs_locked,
  output logic [31:0] prbs_errors
);

  logic [1:0]  reset_2g;
  logic        rst_2g_n;
  logic [1:0]  reset_core;
  logic        rst_core_n;
  logic [1:0]  divider;
  logic        core_phase;     // follows divider[1], on its own flop
  logic        load;

  logic [31:0] rx_word;
  logic [31:0] edge_word;
  logic [31:0] err_word;
  logic [31:0] rx_word_core;
  logic [31:0] edge_word_core;
  logic [31:0] err_word_core;
  logic [31:0] generate_word;
  logic        vote_up;
  logic        vote_down;
  logic [5:0]  transitions;
  logic        run_loops;
  logic        squelch_codes;

  logic [6:0]  loop_data;
  logic [6:0]  loop_h1;
  logic [6:0]  loop_err_a;
  logic [6:0]  loop_err_b;
  logic [5:0]  level_code;
  logic [5:0]  readings;
  logic [5:0]  hits;
  logic        freq_pinned;

  logic        mode_long;
  logic        restart;
  logic [1:0]  boost_short;
  logic [1:0]  boost_long;
  logic        gain_low_short;
  logic        gain_low_long;
  logic [5:0]  level_short;
  logic [5:0]  level_long;
  logic [5:0]  squelch;
  logic [3:0]  cdr_proportional;
  logic [3:0]  cdr_integral;
  logic [1:0]  h1_gain;
  logic [15:0] sd_timeout;
  logic [15:0] acq_timeout;
  logic [15:0] backoff;
  logic [5:0]  eye_floor;
  logic [7:0]  vote_balance;
  logic        override_data;
  logic [6:0]  override_data_code;
  logic        override_h1;
  logic [6:0]  override_h1_code;
  logic        override_err_a;
  logic [6:0]  override_err_a_code;
  logic        override_err_b;
  logic [6:0]  override_err_b_code;
  logic        override_boost;
  logic [1:0]  override_boost_code;
  logic        override_gain_low;
  logic        prbs_pattern;
  logic        prbs_generate;
  logic        prbs_loopback;
  logic        prbs_clear;

  // RESET AND CORE CLOCK
  // The core clock is a divide-by-4 of clk2g, declared as a generated clock on the buffer
  // behind its flop. The flop is kept apart from the counter, because a generated clock on
  // the counter's own output stops the clock tree builder. Each domain releases its reset on
  // its own clock, and the core domain only after two core edges, so its flops see clock
  // edges in reset even where the simulator starts them without one.
  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) reset_2g <= '0;
    else        reset_2g <= {reset_2g[0], 1'b1};
  end

  assign rst_2g_n = reset_2g[1];

  always_ff @(posedge clk2g or negedge rst_2g_n) begin
    if (!rst_2g_n) begin
      divider    <= '0;
      core_phase <= 1'b0;
    end else begin
      divider    <= divider + 2'd1;
      core_phase <= divider[1] ^ divider[0];
    end
  end

  core_clock_buffer u_core_clock (
    .clock_in  (core_phase),
    .clock_out (clk_core)
  );

  assign load = divider == 2'd3;

  always_ff @(posedge clk_core or negedge rst_2g_n) begin
    if (!rst_2g_n) reset_core <= '0;
    else           reset_core <= {reset_core[0], 1'b1};
  end

  assign rst_core_n = reset_core[1];

  // DATA PATH
  // The words load on the clk2g edge that lowers the core clock, and the core domain takes
  // them at its next rising edge, two clk2g cycles later. Every block reads them from this
  // rank, so that its counts start from a core flop. The rank has no reset, because the core
  // domain leaves reset on its second edge, by which time the rank holds a whole word.
  deser u_deser (
    .clk2g     (clk2g),
    .rst_n     (rst_2g_n),
    .load      (load),
    .data_in   (data_in),
    .edge_in   (edge_in),
    .err_in    (err_in),
    .data_word (rx_word),
    .edge_word (edge_word),
    .err_word  (err_word)
  );

  always_ff @(posedge clk_core) begin
    rx_word_core   <= rx_word;
    edge_word_core <= edge_word;
    err_word_core  <= err_word;
  end

  bbpd u_bbpd (
    .clk         (clk_core),
    .rst_n       (rst_core_n),
    .data_word   (rx_word_core),
    .edge_word   (edge_word_core),
    .vote_up     (vote_up),
    .vote_down   (vote_down),
    .transitions (transitions)
  );

  cdr_filter u_cdr_filter (
    .clk          (clk_core),
    .rst_n        (rst_core_n),
    .run          (run_loops),
    .vote_up      (vote_up),
    .vote_down    (vote_down),
    .code_start   (code_start),
    .proportional (cdr_proportional),
    .integral     (cdr_integral),
    .code_data    (loop_data),
    .freq_word    (freq_word),
    .freq_pinned  (freq_pinned)
  );

  h1_loop u_h1_loop (
    .clk         (clk_core),
    .rst_n       (rst_core_n),
    .run         (run_loops),
    .data_word   (rx_word_core),
    .err_word    (err_word_core),
    .level_start (mode_long ? level_long : level_short),
    .gain        (h1_gain),
    .code_h1     (loop_h1),
    .code_err_a  (loop_err_a),
    .code_err_b  (loop_err_b),
    .level_code  (level_code),
    .readings    (readings),
    .hits        (hits)
  );

  sequencer u_sequencer (
    .clk           (clk_core),
    .rst_n         (rst_core_n),
    .restart       (restart),
    .err_word      (err_word_core),
    .vote_up       (vote_up),
    .vote_down     (vote_down),
    .transitions   (transitions),
    .readings      (readings),
    .hits          (hits),
    .level_code    (level_code),
    .h1_magnitude    (loop_h1[5:0]),
    .err_a_magnitude (loop_err_a[5:0]),
    .err_b_magnitude (loop_err_b[5:0]),
    .freq_pinned   (freq_pinned),
    .sd_timeout    (sd_timeout),
    .acq_timeout   (acq_timeout),
    .backoff       (backoff),
    .eye_floor     (eye_floor),
    .vote_balance  (vote_balance),
    .state         (state),
    .locked        (locked),
    .run_loops     (run_loops),
    .squelch_codes (squelch_codes)
  );

  prbs u_prbs (
    .clk             (clk_core),
    .rst_n           (rst_core_n),
    .pattern         (prbs_pattern),
    .generate_enable (prbs_generate),
    .clear           (prbs_clear),
    .check_word      (prbs_loopback ? generate_word : rx_word_core),
    .generate_word   (generate_word),
    .locked          (prbs_locked),
    .errors          (prbs_errors)
  );

  // OUTPUT CODES
  // While the sequencer listens for a signal, error slicer A sits at +squelch and B at -squelch.
  assign code_data     = override_data ? override_data_code : loop_data;
  assign code_edge     = code_data + 7'd32;
  assign code_h1       = override_h1 ? override_h1_code : loop_h1;
  assign code_err_a    = override_err_a ? override_err_a_code :
                         squelch_codes ? {1'b0, squelch} : loop_err_a;
  assign code_err_b    = override_err_b ? override_err_b_code :
                         squelch_codes ? {1'b1, squelch} : loop_err_b;
  assign ctle_boost    = override_boost ? override_boost_code :
                         mode_long ? boost_long : boost_short;
  assign ctle_gain_low = override_boost ? override_gain_low :
                         mode_long ? gain_low_long : gain_low_short;
  assign data_word     = prbs_generate ? generate_word : rx_word;

  // REGISTERS
  regs u_regs (
    .clk                 (clk_core),
    .rst_n               (rst_core_n),
    .psel                (psel),
    .penable             (penable),
    .pwrite              (pwrite),
    .paddr               (paddr),
    .pwdata              (pwdata),
    .prdata              (prdata),
    .pready              (pready),
    .pslverr             (pslverr),
    .mode_long           (mode_long),
    .restart             (restart),
    .boost_short         (boost_short),
    .boost_long          (boost_long),
    .gain_low_short      (gain_low_short),
    .gain_low_long       (gain_low_long),
    .level_short         (level_short),
    .level_long          (level_long),
    .squelch             (squelch),
    .cdr_proportional    (cdr_proportional),
    .cdr_integral        (cdr_integral),
    .h1_gain             (h1_gain),
    .sd_timeout          (sd_timeout),
    .acq_timeout         (acq_timeout),
    .backoff             (backoff),
    .eye_floor           (eye_floor),
    .vote_balance        (vote_balance),
    .override_data       (override_data),
    .override_data_code  (override_data_code),
    .override_h1         (override_h1),
    .override_h1_code    (override_h1_code),
    .override_err_a      (override_err_a),
    .override_err_a_code (override_err_a_code),
    .override_err_b      (override_err_b),
    .override_err_b_code (override_err_b_code),
    .override_boost      (override_boost),
    .override_boost_code (override_boost_code),
    .override_gain_low   (override_gain_low),
    .prbs_pattern        (prbs_pattern),
    .prbs_generate       (prbs_generate),
    .prbs_loopback       (prbs_loopback),
    .prbs_clear          (prbs_clear),
    .state               (state),
    .locked              (locked),
    .prbs_locked         (prbs_locked),
    .code_data           (code_data),
    .code_edge           (code_edge),
    .ctle_boost          (ctle_boost),
    .ctle_gain_low       (ctle_gain_low),
    .code_h1             (code_h1),
    .code_err_a          (code_err_a),
    .code_err_b          (code_err_b),
    .level               (level_code),
    .freq_word           (freq_word),
    .prbs_errors         (prbs_errors)
  );

endmodule
