// APB register block holding the lane's modes, limits, overrides and status.
module regs (
  input  logic        clk,
  input  logic        rst_n,

  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0] pwdata,          // bits 30 to 22 hold no field
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // CONTROL
  output logic        mode_long,
  output logic        restart,       // one cycle on a CTRL write that restarts or changes mode
  output logic [1:0]  boost_short,
  output logic [1:0]  boost_long,
  output logic        gain_low_short,
  output logic        gain_low_long,
  output logic [5:0]  level_short,
  output logic [5:0]  level_long,
  output logic [5:0]  squelch,
  output logic [3:0]  cdr_proportional,
  output logic [3:0]  cdr_integral,
  output logic [1:0]  h1_gain,
  output logic [15:0] sd_timeout,
  output logic [15:0] acq_timeout,
  output logic [15:0] backoff,
  output logic [5:0]  eye_floor,
  output logic [7:0]  vote_balance,

  // OVERRIDES
  output logic        override_data,
  output logic [6:0]  override_data_code,
  output logic        override_h1,
  output logic [6:0]  override_h1_code,
  output logic        override_err_a,
  output logic [6:0]  override_err_a_code,
  output logic        override_err_b,
  output logic [6:0]  override_err_b_code,
  output logic        override_boost,
  output logic [1:0]  override_boost_code,
  output logic        override_gain_low,

  // PRBS
  output logic        prbs_pattern,  // 0 PRBS7, 1 PRBS31
  output logic        prbs_generate,
  output logic        prbs_loopback,
  output logic        prbs_clear,

  // STATUS
  input  logic [2:0]  state,
  input  logic        locked,
  input  logic        prbs_locked,
  input  logic [6:0]  code_data,
  input  logic [6:0]  code_edge,
  input  logic [1:0]  ctle_boost,
  input  logic        ctle_gain_low,
  input  logic [6:0]  code_h1,
  input  logic [6:0]  code_err_a,
  input  logic [6:0]  code_err_b,
  input  logic [5:0]  level,
  input  logic [15:0] freq_word,
  input  logic [31:0] prbs_errors
);

  // ADDRESS MAP
  localparam logic [7:0] CTRL        = 8'h00;
  localparam logic [7:0] BOOST       = 8'h04;
  localparam logic [7:0] LEVEL       = 8'h08;
  localparam logic [7:0] GAINS       = 8'h0C;
  localparam logic [7:0] SD_TIMEOUT  = 8'h10;
  localparam logic [7:0] ACQ_TIMEOUT = 8'h14;
  localparam logic [7:0] BACKOFF     = 8'h18;
  localparam logic [7:0] LOCK        = 8'h1C;
  localparam logic [7:0] OVR_DATA    = 8'h20;
  localparam logic [7:0] OVR_H1      = 8'h24;
  localparam logic [7:0] OVR_ERR_A   = 8'h28;
  localparam logic [7:0] OVR_ERR_B   = 8'h2C;
  localparam logic [7:0] OVR_BOOST   = 8'h30;
  localparam logic [7:0] PRBS_CTRL   = 8'h34;
  localparam logic [7:0] STATUS      = 8'h40;
  localparam logic [7:0] CODES_PI    = 8'h44;
  localparam logic [7:0] CODES_DAC   = 8'h48;
  localparam logic [7:0] FREQ        = 8'h4C;
  localparam logic [7:0] PRBS_ERRORS = 8'h50;

  logic        writable;
  logic        readable;
  logic        write;
  logic [31:0] read_data;

  always_comb begin
    case (paddr)
      CTRL, BOOST, LEVEL, GAINS, SD_TIMEOUT, ACQ_TIMEOUT, BACKOFF, LOCK, OVR_DATA, OVR_H1,
      OVR_ERR_A, OVR_ERR_B, OVR_BOOST, PRBS_CTRL:
        writable = 1'b1;
      default:
        writable = 1'b0;
    endcase
  end

  always_comb begin
    case (paddr)
      STATUS, CODES_PI, CODES_DAC, FREQ, PRBS_ERRORS: readable = 1'b1;
      default:                                        readable = writable;
    endcase
  end

  // APB RESPONSE
  // Every access completes in its first access cycle. A write to a status register fails
  // like an unmapped address, so software sees that it had no effect.
  assign pready  = 1'b1;
  assign pslverr = psel && penable && (pwrite ? !writable : !readable);
  assign write   = psel && penable && pwrite && writable;
  assign prdata  = (psel && !pwrite) ? read_data : '0;

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode_long           <= 1'b1;
      restart             <= 1'b0;
      boost_short         <= 2'd3;
      boost_long          <= 2'd3;
      gain_low_short      <= 1'b1;
      gain_low_long       <= 1'b0;
      level_short         <= 6'd40;
      level_long          <= 6'd30;
      squelch             <= 6'd8;
      cdr_proportional    <= 4'd10;
      cdr_integral        <= 4'd4;
      h1_gain             <= 2'd0;
      sd_timeout          <= 16'd2048;
      acq_timeout         <= 16'd8192;
      backoff             <= 16'd512;
      eye_floor           <= 6'd8;
      vote_balance        <= 8'd64;
      override_data       <= 1'b0;
      override_data_code  <= '0;
      override_h1         <= 1'b0;
      override_h1_code    <= '0;
      override_err_a      <= 1'b0;
      override_err_a_code <= '0;
      override_err_b      <= 1'b0;
      override_err_b_code <= '0;
      override_boost      <= 1'b0;
      override_boost_code <= '0;
      override_gain_low   <= 1'b0;
      prbs_pattern        <= 1'b0;
      prbs_generate       <= 1'b0;
      prbs_loopback       <= 1'b0;
      prbs_clear          <= 1'b0;
    end else begin
      restart    <= write && paddr == CTRL && (pwdata[1] || pwdata[0] != mode_long);
      prbs_clear <= write && paddr == PRBS_CTRL && pwdata[3];

      if (write) begin
        case (paddr)
          CTRL:
            mode_long <= pwdata[0];
          BOOST: begin
            boost_short    <= pwdata[1:0];
            gain_low_short <= pwdata[2];
            boost_long     <= pwdata[9:8];
            gain_low_long  <= pwdata[10];
          end
          LEVEL: begin
            level_short <= pwdata[5:0];
            level_long  <= pwdata[13:8];
            squelch     <= pwdata[21:16];
          end
          GAINS: begin
            cdr_proportional <= pwdata[3:0];
            cdr_integral     <= pwdata[11:8];
            h1_gain          <= pwdata[17:16];
          end
          SD_TIMEOUT:
            sd_timeout <= pwdata[15:0];
          ACQ_TIMEOUT:
            acq_timeout <= pwdata[15:0];
          BACKOFF:
            backoff <= pwdata[15:0];
          LOCK: begin
            eye_floor    <= pwdata[5:0];
            vote_balance <= pwdata[15:8];
          end
          OVR_DATA: begin
            override_data      <= pwdata[31];
            override_data_code <= pwdata[6:0];
          end
          OVR_H1: begin
            override_h1      <= pwdata[31];
            override_h1_code <= pwdata[6:0];
          end
          OVR_ERR_A: begin
            override_err_a      <= pwdata[31];
            override_err_a_code <= pwdata[6:0];
          end
          OVR_ERR_B: begin
            override_err_b      <= pwdata[31];
            override_err_b_code <= pwdata[6:0];
          end
          OVR_BOOST: begin
            override_boost      <= pwdata[31];
            override_boost_code <= pwdata[1:0];
            override_gain_low   <= pwdata[2];
          end
          PRBS_CTRL: begin
            prbs_pattern  <= pwdata[0];
            prbs_generate <= pwdata[1];
            prbs_loopback <= pwdata[2];
          end
          default: ;
        endcase
      end
    end
  end

  // READS
  always_comb begin
    case (paddr)
      CTRL:        read_data = {31'd0, mode_long};
      BOOST:       read_data = {21'd0, gain_low_long, boost_long, 5'd0, gain_low_short, boost_short};
      LEVEL:       read_data = {10'd0, squelch, 2'd0, level_long, 2'd0, level_short};
      GAINS:       read_data = {14'd0, h1_gain, 4'd0, cdr_integral, 4'd0, cdr_proportional};
      SD_TIMEOUT:  read_data = {16'd0, sd_timeout};
      ACQ_TIMEOUT: read_data = {16'd0, acq_timeout};
      BACKOFF:     read_data = {16'd0, backoff};
      LOCK:        read_data = {16'd0, vote_balance, 2'd0, eye_floor};
      OVR_DATA:    read_data = {override_data, 24'd0, override_data_code};
      OVR_H1:      read_data = {override_h1, 24'd0, override_h1_code};
      OVR_ERR_A:   read_data = {override_err_a, 24'd0, override_err_a_code};
      OVR_ERR_B:   read_data = {override_err_b, 24'd0, override_err_b_code};
      OVR_BOOST:   read_data = {override_boost, 28'd0, override_gain_low, override_boost_code};
      PRBS_CTRL:   read_data = {29'd0, prbs_loopback, prbs_generate, prbs_pattern};
      STATUS:      read_data = {27'd0, prbs_locked, locked, state};
      CODES_PI:    read_data = {13'd0, ctle_gain_low, ctle_boost, 1'b0, code_edge, 1'b0, code_data};
      CODES_DAC:   read_data = {2'd0, level, 1'b0, code_err_b, 1'b0, code_err_a, 1'b0, code_h1};
      FREQ:        read_data = {16'd0, freq_word};
      PRBS_ERRORS: read_data = prbs_errors;
      default:     read_data = '0;
    endcase
  end

endmodule
