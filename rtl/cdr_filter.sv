// Second-order loop filter and phase accumulator of the bang-bang CDR.
module cdr_filter #(
  parameter int FREQ_LIMIT = 10240   // 1.25 codes per cycle, 610 ppm
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               run,            // low holds the loop cold at the seeded code
  input  logic               vote_up,
  input  logic               vote_down,
  input  logic [6:0]         code_start,
  input  logic [3:0]         proportional,   // phase step of 2^n LSB per vote
  input  logic [3:0]         integral,       // frequency step of 2^n LSB per vote
  output logic [6:0]         code_data,
  output logic signed [15:0] freq_word,      // 2^-13 code per core cycle
  output logic               freq_pinned
);

  localparam int FRACTION = 13;
  localparam logic signed [16:0] FREQ_MAX = 17'(FREQ_LIMIT);

  logic               started;
  logic [19:0]        phase;            // 7.13 codes, wraps at 128
  logic signed [16:0] freq_sum;
  logic signed [16:0] freq_step;
  logic signed [15:0] freq_next;
  logic signed [19:0] phase_step;
  logic signed [19:0] phase_gain;

  assign freq_step  = 17'sd1 <<< integral;
  assign phase_gain = 20'sd1 <<< proportional;

  // INTEGRAL PATH
  always_comb begin
    freq_sum = 17'(freq_word);
    if (vote_up)   freq_sum = freq_sum + freq_step;
    if (vote_down) freq_sum = freq_sum - freq_step;

    if (freq_sum > FREQ_MAX)
      freq_next = FREQ_MAX[15:0];
    else if (freq_sum < -FREQ_MAX)
      freq_next = -FREQ_MAX[15:0];
    else
      freq_next = 16'(freq_sum);
  end

  // PROPORTIONAL PATH
  always_comb begin
    phase_step = 20'(freq_next);
    if (vote_up)   phase_step = phase_step + phase_gain;
    if (vote_down) phase_step = phase_step - phase_gain;
  end

  // PHASE ACCUMULATOR
  // The first running cycle loads the seeded code at the middle of its step.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      started   <= 1'b0;
      phase     <= '0;
      freq_word <= '0;
    end else if (!run) begin
      started   <= 1'b0;
      freq_word <= '0;
    end else if (!started) begin
      started   <= 1'b1;
      phase     <= {code_start, 1'b1, {(FRACTION - 1){1'b0}}};
    end else begin
      phase     <= phase + phase_step;
      freq_word <= freq_next;
    end
  end

  assign freq_pinned = freq_word == FREQ_MAX[15:0] || freq_word == -FREQ_MAX[15:0];

  // The seed is shown until the accumulator holds it, so the code is valid during reset.
  assign code_data = started ? phase[19:FRACTION] : code_start;

endmodule
