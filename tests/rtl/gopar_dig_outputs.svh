// GOPAR_DIG OUTPUTS
  logic        clk_core;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [31:0] data_word;
  logic [6:0]  code_data;
  logic [6:0]  code_edge;
  logic [6:0]  code_h1;
  logic [6:0]  code_err_a;
  logic [6:0]  code_err_b;
  logic [1:0]  ctle_boost;
  logic        ctle_gain_low;
  logic [15:0] freq_word;
  logic [2:0]  state;
  logic        locked;
  logic        prbs_locked;
  logic [31:0] prbs_errors;
