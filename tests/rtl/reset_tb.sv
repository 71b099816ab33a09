`timescale 1ps / 1ps

module reset_tb;

  localparam int CYCLES = 4000;   // 2 GHz cycles watched after release

  logic        clk2g = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  data_in = 'x;
  logic [7:0]  edge_in = 'x;
  logic [7:0]  err_in = 'x;
  logic [6:0]  code_start = 'x;
  logic        psel = 1'bx;
  logic        penable = 1'bx;
  logic        pwrite = 1'bx;
  logic [7:0]  paddr = 'x;
  logic [31:0] pwdata = 'x;
  `include "gopar_dig_outputs.svh"

  gopar_dig dut (.*);

  always #250 clk2g = ~clk2g;

  // OUTPUTS
  localparam int OUTPUTS = 17;
  string names [OUTPUTS] = '{"clk_core", "prdata", "pready", "pslverr", "data_word", "code_data",
                             "code_edge", "code_h1", "code_err_a", "code_err_b", "ctle_boost",
                             "ctle_gain_low", "freq_word", "state", "locked", "prbs_locked",
                             "prbs_errors"};
  bit unknown [OUTPUTS];

  task automatic sample();
    bit now [OUTPUTS];
    now = '{$isunknown(clk_core), $isunknown(prdata), $isunknown(pready), $isunknown(pslverr),
            $isunknown(data_word), $isunknown(code_data), $isunknown(code_edge),
            $isunknown(code_h1), $isunknown(code_err_a), $isunknown(code_err_b),
            $isunknown(ctle_boost), $isunknown(ctle_gain_low), $isunknown(freq_word),
            $isunknown(state), $isunknown(locked), $isunknown(prbs_locked), $isunknown(prbs_errors)};
    for (int i = 0; i < OUTPUTS; i++) unknown[i] |= now[i];
  endtask

  int seed = 5;

  initial begin
    int count;

    // RESET WITH UNKNOWN INPUTS
    repeat (40) @(posedge clk2g);

    // RELEASE
    // The inputs become known at release, the samples random from then on.
    @(negedge clk2g);
    code_start = 7'd77;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
    paddr = '0;
    pwdata = '0;
    data_in = 8'($random(seed));
    edge_in = 8'($random(seed));
    err_in = 8'($random(seed));
    rst_n = 1'b1;

    fork
      repeat (CYCLES) begin
        @(negedge clk2g);
        data_in = 8'($random(seed));
        edge_in = 8'($random(seed));
        err_in = 8'b0101_0101 ^ (8'($random(seed)) & 8'h11);
      end
      repeat (CYCLES) begin
        @(posedge clk2g);
        #1;
        sample();
      end
      begin
        // Every address is read once.
        repeat (20) @(posedge clk_core);
        for (int address = 0; address < 256; address += 4) begin
          @(posedge clk_core);
          #1;
          psel = 1'b1;
          paddr = 8'(address);
          @(posedge clk_core);
          #1;
          penable = 1'b1;
          @(posedge clk_core);
          #1;
          psel = 1'b0;
          penable = 1'b0;
        end
      end
    join

    count = 0;
    for (int i = 0; i < OUTPUTS; i++)
      if (unknown[i]) begin
        $display("unknown after release: %s", names[i]);
        count++;
      end
    $display("outputs_checked = %0d", OUTPUTS);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
