// Lane logic that recovers the clock and trains h1 blind from the demultiplexed samples.
module gopar_dig (
  input  logic        clk2g,
  input  logic        clk_core,
  input  logic        rst_n,
  input  logic [7:0]  data_in,
  input  logic [7:0]  edge_in,
  input  logic [7:0]  err_in,
  input  logic        mode_long,
  output logic [31:0] data_word,
  output logic [6:0]  code_data,
  output logic [6:0]  code_edge,
  output logic [6:0]  code_h1,
  output logic [6:0]  code_err_a,
  output logic [6:0]  code_err_b,
  output logic [1:0]  ctle_boost,
  output logic [15:0] freq_word,
  input  logic [6:0]  code_start
);

  logic [31:0] edge_word;
  logic [31:0] err_word;
  logic        vote_up;
  logic        vote_down;

  deser u_deser (
    .clk2g     (clk2g),
    .clk_core  (clk_core),
    .rst_n     (rst_n),
    .data_in   (data_in),
    .edge_in   (edge_in),
    .err_in    (err_in),
    .data_word (data_word),
    .edge_word (edge_word),
    .err_word  (err_word)
  );

  bbpd u_bbpd (
    .clk       (clk_core),
    .rst_n     (rst_n),
    .data_word (data_word),
    .edge_word (edge_word),
    .vote_up   (vote_up),
    .vote_down (vote_down)
  );

  cdr_filter u_cdr_filter (
    .clk        (clk_core),
    .rst_n      (rst_n),
    .vote_up    (vote_up),
    .vote_down  (vote_down),
    .code_start (code_start),
    .code_data  (code_data),
    .code_edge  (code_edge),
    .freq_word  (freq_word)
  );

  h1_loop u_h1_loop (
    .clk        (clk_core),
    .rst_n      (rst_n),
    .data_word  (data_word),
    .err_word   (err_word),
    .mode_long  (mode_long),
    .code_h1    (code_h1),
    .code_err_a (code_err_a),
    .code_err_b (code_err_b)
  );

  // CTLE BOOST
  assign ctle_boost = mode_long ? 2'd3 : 2'd1;

endmodule
