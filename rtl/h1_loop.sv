// Sign-sign LMS of the first DFE tap and the data level from the two error slicers.
module h1_loop
  import gopar_pkg::*;
#(
  parameter int SWAP_LOG2    = 10,   // role swap after 2^SWAP_LOG2 readings
  parameter int BLANK_CYCLES = 8,    // readings ignored after a code change, at most 15
  parameter int HYSTERESIS   = 192   // code follows its accumulator beyond 0.75 LSB
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,          // low holds the loop cold at its start codes
  input  logic [31:0] data_word,
  input  logic [31:0] err_word,
  input  logic [5:0]  level_start,  // dLev start in LSB
  input  logic [1:0]  gain,         // step of 2^n / 256 LSB per reading
  output logic [6:0]  code_h1,
  output logic [6:0]  code_err_a,
  output logic [6:0]  code_err_b,
  output logic [5:0]  level_code,   // dLev rounded to LSB
  output logic [5:0]  readings,
  output logic [5:0]  hits          // readings above their threshold
);

  localparam int FRACTION = 8;                     // one reading moves 1/256 LSB
  localparam logic signed [15:0] CODE_MAX = 16'sd63 <<< FRACTION;
  localparam logic [31:0] EVEN = 32'h5555_5555;    // slicer A
  localparam logic [31:0] ODD  = 32'hAAAA_AAAA;    // slicer B

  logic                 started;
  logic                 swapped;                   // A at dLev - h1, B at dLev + h1
  logic [3:0]           blank;
  logic [SWAP_LOG2-1:0] readings_total;
  logic signed [15:0]   level;
  logic signed [15:0]   h1_straight;
  logic signed [15:0]   h1_swapped;

  logic                 data_last;
  logic [31:0]          prior;
  logic [31:0]          plus_read;
  logic [31:0]          minus_read;
  logic [5:0]           plus_count;
  logic [5:0]           plus_hits;
  logic [5:0]           minus_count;
  logic [5:0]           minus_hits;
  logic signed [6:0]    plus_net;
  logic signed [6:0]    minus_net;
  logic signed [16:0]   plus_step;
  logic signed [16:0]   minus_step;

  logic signed [15:0]   h1_active;
  logic [6:0]           start_code;
  logic signed [17:0]   plus_value;
  logic signed [17:0]   minus_value;
  logic [6:0]           h1_next;
  logic [6:0]           err_a_next;
  logic [6:0]           err_b_next;
  logic [6:0]           h1_reg;
  logic [6:0]           err_a_reg;
  logic [6:0]           err_b_reg;
  logic                 code_change;
  logic [SWAP_LOG2:0]   readings_next;
  logic                 swap;

  // Rounds a value in 1/256 LSB, clamps it to +-63 and returns sign and magnitude.
  function automatic logic [6:0] dac_code(input logic signed [17:0] value);
    logic signed [17:0] rounded;
    rounded = (value + 18'sd128) >>> FRACTION;
    if (rounded > 18'sd63)       return 7'b0111111;
    else if (rounded < -18'sd63) return 7'b1111111;
    else if (rounded < 18'sd0)   return {1'b1, 6'(-rounded)};
    else                         return {1'b0, rounded[5:0]};
  endfunction

  // Moves a code only when its value has left the dead band around it. Without the dead
  // band a level sitting between two codes toggles the DAC every few cycles and the
  // blanking that follows each change starves the loop.
  function automatic logic [6:0] follow(input logic [6:0] current,
                                        input logic signed [17:0] value);
    logic signed [17:0] distance;
    distance = value - ((current[6] ? -18'(current[5:0]) : 18'(current[5:0])) <<< FRACTION);
    if (distance > 18'(HYSTERESIS) || distance < -18'(HYSTERESIS)) return dac_code(value);
    else                                                           return current;
  endfunction

  function automatic logic signed [15:0] clamp(input logic signed [16:0] value,
                                               input logic signed [15:0] low);
    if (value > 17'(CODE_MAX))  return CODE_MAX;
    else if (value < 17'(low))  return low;
    else                        return value[15:0];
  endfunction

  // READING SELECTION
  // The plus level (1 after 1) is read from even samples while A holds it and from odd
  // samples after a swap, so each slicer is only read at its own threshold.
  always_ff @(posedge clk) data_last <= data_word[31];

  assign prior      = {data_word[30:0], data_last};
  assign plus_read  = data_word &  prior & (swapped ? ODD : EVEN);
  assign minus_read = data_word & ~prior & (swapped ? EVEN : ODD);

  // Each net is its hits less its misses, so four counts serve all four registers. The plus
  // and minus readings never share a bit, so their sums stay within 32.
  assign plus_count  = popcount(plus_read);
  assign plus_hits   = popcount(plus_read & err_word);
  assign minus_count = popcount(minus_read);
  assign minus_hits  = popcount(minus_read & err_word);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      plus_net  <= '0;
      minus_net <= '0;
      readings  <= '0;
      hits      <= '0;
    end else begin
      plus_net  <= 7'({plus_hits, 1'b0}) - 7'(plus_count);
      minus_net <= 7'({minus_hits, 1'b0}) - 7'(minus_count);
      readings  <= plus_count + minus_count;
      hits      <= plus_hits + minus_hits;
    end
  end

  assign plus_step  = 17'(plus_net) <<< gain;
  assign minus_step = 17'(minus_net) <<< gain;

  // THRESHOLD CODES
  assign h1_active  = swapped ? h1_swapped : h1_straight;
  assign start_code = {1'b0, level_start};
  assign plus_value  = 18'(level) + 18'(h1_active);
  assign minus_value = 18'(level) - 18'(h1_active);
  assign h1_next     = follow(h1_reg, (18'(h1_straight) + 18'(h1_swapped)) >>> 1);
  assign err_a_next  = follow(err_a_reg, swapped ? minus_value : plus_value);
  assign err_b_next  = follow(err_b_reg, swapped ? plus_value : minus_value);

  assign code_change = (h1_next != h1_reg) || (err_a_next != err_a_reg) ||
                       (err_b_next != err_b_reg);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      h1_reg    <= '0;
      err_a_reg <= '0;
      err_b_reg <= '0;
    end else if (!run || !started) begin
      h1_reg    <= '0;
      err_a_reg <= start_code;
      err_b_reg <= start_code;
    end else begin
      h1_reg    <= h1_next;
      err_a_reg <= err_a_next;
      err_b_reg <= err_b_next;
    end
  end

  assign level_code = level[13:8] + {5'd0, level[7]};
  assign code_h1    = started ? h1_reg : 7'd0;
  assign code_err_a = started ? err_a_reg : start_code;
  assign code_err_b = started ? err_b_reg : start_code;

  // ACCUMULATORS
  // A reading above its threshold raises dLev, and raises h1 when it came from the plus
  // level or lowers it when it came from the minus level.
  assign readings_next = {1'b0, readings_total} + (SWAP_LOG2 + 1)'(readings);
  assign swap          = (blank == 4'd0) && readings_next[SWAP_LOG2];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      started        <= 1'b0;
      swapped        <= 1'b0;
      blank          <= '0;
      readings_total <= '0;
      level          <= '0;
      h1_straight    <= '0;
      h1_swapped     <= '0;
    end else if (!run || !started) begin
      started        <= run;
      swapped        <= 1'b0;
      blank          <= 4'(BLANK_CYCLES);
      readings_total <= '0;
      level          <= 16'(start_code) <<< FRACTION;
      h1_straight    <= '0;
      h1_swapped     <= '0;
    end else begin
      if (code_change || swap) blank <= 4'(BLANK_CYCLES);
      else if (blank != 4'd0)  blank <= blank - 4'd1;

      if (blank == 4'd0) begin
        level <= clamp(17'(level) + plus_step + minus_step, 16'sd0);

        if (swapped)
          h1_swapped  <= clamp(17'(h1_swapped) + plus_step - minus_step, -CODE_MAX);
        else
          h1_straight <= clamp(17'(h1_straight) + plus_step - minus_step, -CODE_MAX);

        readings_total <= readings_next[SWAP_LOG2-1:0];
        if (swap) swapped <= ~swapped;
      end
    end
  end

endmodule
