`timescale 1ps / 1ps

module regs_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;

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

  logic [2:0]  state = 3'd5;
  logic        locked = 1'b1;
  logic        prbs_locked = 1'b0;
  logic [6:0]  code_data = 7'd101;
  logic [6:0]  code_edge = 7'd5;
  logic [1:0]  ctle_boost = 2'd2;
  logic        ctle_gain_low = 1'b1;
  logic [6:0]  code_h1 = 7'h43;
  logic [6:0]  code_err_a = 7'd29;
  logic [6:0]  code_err_b = 7'd25;
  logic [5:0]  level = 6'd27;
  logic [15:0] freq_word = 16'hfa3c;
  logic [31:0] prbs_errors = 32'hdead_0017;

  regs dut (.*);

  logic [7:0] unmapped [7] = '{8'h38, 8'h3C, 8'h54, 8'h80, 8'hFC, 8'h01, 8'h42};

  `include "checks.svh"


  always #1000 clk = ~clk;

  // APB TRANSFERS
  task automatic transfer(input bit write, input logic [7:0] address, input logic [31:0] data,
                          output logic [31:0] read, output bit error);
    @(negedge clk);
    psel = 1'b1;
    penable = 1'b0;
    pwrite = write;
    paddr = address;
    pwdata = data;
    @(negedge clk);
    penable = 1'b1;
    @(posedge clk);
    read = prdata;
    error = pslverr;
    if (!pready) $fatal(1, "pready low");
    @(negedge clk);
    psel = 1'b0;
    penable = 1'b0;
  endtask

  task automatic write_reg(input logic [7:0] address, input logic [31:0] data, output bit error);
    logic [31:0] ignored;
    transfer(1'b1, address, data, ignored, error);
  endtask

  task automatic read_reg(input logic [7:0] address, output logic [31:0] data, output bit error);
    transfer(1'b0, address, '0, data, error);
  endtask

  // Writes a pattern, reads it back through the field mask and restores the old value.
  task automatic round_trip(input string name, input logic [7:0] address, input logic [31:0] mask);
    logic [31:0] saved;
    logic [31:0] readback;
    bit          error_write;
    bit          error_read;
    read_reg(address, saved, error_read);
    write_reg(address, 32'ha5a5_a5a5 & mask, error_write);
    read_reg(address, readback, error_read);
    check({name, " A5 pattern"}, !error_write && !error_read && readback == (32'ha5a5_a5a5 & mask));
    write_reg(address, 32'h5a5a_5a5a & mask, error_write);
    read_reg(address, readback, error_read);
    check({name, " 5A pattern"}, !error_write && !error_read && readback == (32'h5a5a_5a5a & mask));
    write_reg(address, ~32'd0, error_write);
    read_reg(address, readback, error_read);
    check({name, " field mask"}, readback == mask);
    write_reg(address, saved, error_write);
  endtask

  initial begin
    logic [31:0] data;
    bit          error;
    bit          pulse;

    #3500;
    rst_n = 1'b1;

    // RESET VALUES
    read_reg(8'h00, data, error);
    check("CTRL resets to long mode", !error && data == 32'h1);
    read_reg(8'h04, data, error);
    check("BOOST resets to 3 in both modes, low gain in short mode", data == 32'h0307);
    read_reg(8'h08, data, error);
    check("LEVEL resets to 40, 30 and squelch 8", data == 32'h0008_1e28);
    read_reg(8'h0C, data, error);
    check("GAINS reset to 1/8 code, 1/512 code and 1/256 LSB", data == 32'h0000_040a);
    read_reg(8'h10, data, error);
    check("SD_TIMEOUT resets to 2048", data == 32'd2048);
    read_reg(8'h14, data, error);
    check("ACQ_TIMEOUT resets to 8192", data == 32'd8192);
    read_reg(8'h18, data, error);
    check("BACKOFF resets to 512", data == 32'd512);
    read_reg(8'h1C, data, error);
    check("LOCK resets to floor 8 and balance 64", data == 32'h0000_4008);
    for (int address = 8'h20; address <= 8'h34; address += 4) begin
      read_reg(8'(address), data, error);
      check($sformatf("register 0x%02x resets to 0", address), !error && data == 0);
    end

    // WRITE AND READ BACK
    round_trip("CTRL", 8'h00, 32'h0000_0001);
    round_trip("BOOST", 8'h04, 32'h0000_0707);
    round_trip("LEVEL", 8'h08, 32'h003f_3f3f);
    round_trip("GAINS", 8'h0C, 32'h0003_0f0f);
    round_trip("SD_TIMEOUT", 8'h10, 32'h0000_ffff);
    round_trip("ACQ_TIMEOUT", 8'h14, 32'h0000_ffff);
    round_trip("BACKOFF", 8'h18, 32'h0000_ffff);
    round_trip("LOCK", 8'h1C, 32'h0000_ff3f);
    round_trip("OVR_DATA", 8'h20, 32'h8000_007f);
    round_trip("OVR_H1", 8'h24, 32'h8000_007f);
    round_trip("OVR_ERR_A", 8'h28, 32'h8000_007f);
    round_trip("OVR_ERR_B", 8'h2C, 32'h8000_007f);
    round_trip("OVR_BOOST", 8'h30, 32'h8000_0007);
    round_trip("PRBS_CTRL", 8'h34, 32'h0000_0007);

    // FIELDS REACH THEIR OUTPUTS
    write_reg(8'h08, 32'h0011_2233, error);
    check("LEVEL fields", level_short == 6'h33 && level_long == 6'h22 && squelch == 6'h11);
    write_reg(8'h28, 32'h8000_0045, error);
    check("OVR_ERR_A fields", override_err_a && override_err_a_code == 7'h45);
    write_reg(8'h0C, 32'h0002_0305, error);
    check("GAINS fields", cdr_proportional == 4'd5 && cdr_integral == 4'd3 && h1_gain == 2'd2);
    write_reg(8'h04, 32'h0000_0106, error);
    check("BOOST fields, short low", boost_short == 2'd2 && gain_low_short && boost_long == 2'd1 && !gain_low_long);
    write_reg(8'h04, 32'h0000_0601, error);
    check("BOOST fields, long low", boost_short == 2'd1 && !gain_low_short && boost_long == 2'd2 && gain_low_long);
    write_reg(8'h30, 32'h8000_0006, error);
    check("OVR_BOOST fields", override_boost && override_boost_code == 2'd2 && override_gain_low);
    write_reg(8'h30, 32'h0000_0001, error);
    check("OVR_BOOST cleared", !override_boost && override_boost_code == 2'd1 && !override_gain_low);

    // STATUS
    read_reg(8'h40, data, error);
    check("STATUS", !error && data == 32'h0000_000d);
    read_reg(8'h44, data, error);
    check("CODES_PI", !error && data == {13'd0, 1'b1, 2'd2, 1'b0, 7'd5, 1'b0, 7'd101});
    ctle_gain_low = 1'b0;
    read_reg(8'h44, data, error);
    check("CODES_PI follows the gain", !error && data == {14'd0, 2'd2, 1'b0, 7'd5, 1'b0, 7'd101});
    read_reg(8'h48, data, error);
    check("CODES_DAC", !error && data == {2'd0, 6'd27, 1'b0, 7'd25, 1'b0, 7'd29, 1'b0, 7'h43});
    read_reg(8'h4C, data, error);
    check("FREQ", !error && data == 32'h0000_fa3c);
    read_reg(8'h50, data, error);
    check("PRBS_ERRORS", !error && data == 32'hdead_0017);
    state = 3'd3;
    read_reg(8'h40, data, error);
    check("STATUS follows the state", data[2:0] == 3'd3);
    write_reg(8'h40, 32'h0, error);
    check("write to STATUS answers PSLVERR", error);
    write_reg(8'h50, 32'h0, error);
    read_reg(8'h50, data, error);
    check("write to PRBS_ERRORS has no effect", data == 32'hdead_0017);

    // UNMAPPED ADDRESSES
    foreach (unmapped[i]) begin
      logic [7:0] address;
      address = unmapped[i];
      read_reg(address, data, error);
      check($sformatf("read of 0x%02x answers PSLVERR", address), error && data == 0);
      write_reg(address, 32'hffff_ffff, error);
      check($sformatf("write of 0x%02x answers PSLVERR", address), error);
    end
    read_reg(8'h04, data, error);
    check("mapped read after errors", !error);

    // PULSES
    pulse = 1'b0;
    fork
      write_reg(8'h00, 32'h0000_0001, error);
      repeat (4) @(posedge clk) #1 if (restart) pulse = 1'b1;
    join
    check("same mode written does not restart", !pulse);
    pulse = 1'b0;
    fork
      write_reg(8'h00, 32'h0000_0000, error);
      repeat (4) @(posedge clk) #1 if (restart) pulse = 1'b1;
    join
    check("mode change restarts", pulse && !mode_long);
    pulse = 1'b0;
    fork
      write_reg(8'h00, 32'h0000_0002, error);
      repeat (4) @(posedge clk) #1 if (restart) pulse = 1'b1;
    join
    check("restart bit restarts", pulse);
    read_reg(8'h00, data, error);
    check("restart bit reads 0", data == 0);
    pulse = 1'b0;
    fork
      write_reg(8'h34, 32'h0000_0008, error);
      repeat (4) @(posedge clk) #1 if (prbs_clear) pulse = 1'b1;
    join
    check("PRBS clear pulses", pulse);

    report("regs_tb");
  end

endmodule
