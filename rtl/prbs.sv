// PRBS7 and PRBS31 generator and self-synchronising checker on 32-bit words.
module prbs
  import gopar_pkg::*;
#(
  parameter int BAD_BITS  = 8,   // a locked word with more errors than this is a bad word
  parameter int BAD_WORDS = 3    // bad words in a row that drop the lock
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        pattern,        // 0 PRBS7 (x^7 + x^6 + 1), 1 PRBS31 (x^31 + x^28 + 1)
  input  logic        generate_enable,
  input  logic        clear,
  input  logic [31:0] check_word,
  output logic [31:0] generate_word,
  output logic        locked,
  output logic [31:0] errors
);

  localparam int HISTORY = 31;

  logic [HISTORY-1:0] generator_history;   // bit 30 is the latest
  logic [HISTORY-1:0] reference;
  logic [HISTORY-1:0] received;
  logic [31:0]        generator_next;
  logic [31:0]        reference_next;
  logic [62:0]        received_all;
  logic               pattern_last;
  logic               inverted;
  logic [1:0]         bad_words;
  logic [4:0]         run_length;          // current run of equal bits, modulo 32

  logic [31:0] syndrome;
  logic        constant;
  logic [31:0] expected;
  logic [31:0] mismatch;
  logic [5:0]  mismatch_count;
  logic [31:0] changes;
  logic [5:0]  leading;
  logic [5:0]  trailing;
  logic        run_error;
  logic [4:0]  run_next;
  logic [32:0] error_sum;
  logic [5:0]  error_step;

  // Returns the next 32 bits of the selected sequence after a history of 31 bits.
  function automatic logic [31:0] extend(input logic [HISTORY-1:0] history, input logic long_pattern);
    logic [62:0] bits;
    bits = {32'd0, history};
    for (int i = HISTORY; i < 63; i++)
      bits[i] = long_pattern ? bits[i-31] ^ bits[i-28] : bits[i-7] ^ bits[i-6];
    return bits[62:31];
  endfunction

  // GENERATOR
  // The generator rests at all ones while disabled, so its first word is always the same.
  assign generator_next = extend(generator_history, pattern);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      generator_history <= '1;
      generate_word     <= '0;
    end else if (!generate_enable || pattern != pattern_last) begin
      generator_history <= '1;
      generate_word     <= '0;
    end else begin
      generator_history <= generator_next[31:1];
      generate_word     <= generator_next;
    end
  end

  // SYNDROME OF THE RECEIVED BITS
  // Every bit of either sequence is the XOR of its two taps, and of an inverted sequence the
  // XNOR, so a clean word gives a syndrome of all zeros or all ones.
  assign received_all = {check_word, received};

  always_comb begin
    for (int i = 0; i < 32; i++)
      syndrome[i] = pattern ? received_all[31+i] ^ received_all[i] ^ received_all[i+3]
                            : received_all[31+i] ^ received_all[i+24] ^ received_all[i+25];
  end

  assign constant = check_word == '0 || check_word == '1;

  // COMPARISON AFTER LOCK
  assign reference_next = extend(reference, pattern);
  assign expected       = reference_next ^ {32{inverted}};
  assign mismatch       = check_word ^ expected;
  assign mismatch_count = locked ? popcount(mismatch) : 6'd0;

  // The received bits and the reference have no reset. Both are written on every edge, and
  // the reference is read only while locked, so its value from the locking edge is the one
  // that counts.
  always_ff @(posedge clk) begin
    received  <= check_word[31:1];
    reference <= locked ? reference_next[31:1] : check_word[31:1] ^ {HISTORY{syndrome[0]}};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pattern_last <= 1'b0;
      inverted     <= 1'b0;
      locked       <= 1'b0;
      bad_words    <= '0;
    end else begin
      pattern_last <= pattern;

      if (pattern != pattern_last) begin
        locked    <= 1'b0;
        bad_words <= '0;
      end else if (!locked) begin
        bad_words <= '0;
        if (!constant && (syndrome == '0 || syndrome == '1)) begin
          locked    <= 1'b1;
          inverted  <= syndrome[0];
        end
      end else begin
        if (mismatch_count > 6'(BAD_BITS)) begin
          bad_words <= bad_words + 2'd1;
          if (bad_words == 2'(BAD_WORDS - 1)) locked <= 1'b0;
        end else begin
          bad_words <= '0;
        end
      end
    end
  end

  // RUNS OF 32 EQUAL BITS
  // Neither sequence holds a run of 32 equal bits, so each whole 32 bits of a run counts as
  // one error, locked or not. A stuck input then counts without ever locking the checker.
  assign changes = check_word ^ {check_word[30:0], received[HISTORY-1]};

  always_comb begin
    leading  = 6'd32;
    trailing = 6'd32;
    for (int i = 31; i >= 0; i--)
      if (changes[i]) leading = 6'(i);
    for (int i = 0; i < 32; i++)
      if (changes[i]) trailing = 6'(32 - i);
  end

  // A word that continues the run completes exactly one more 32 bits of it.
  assign run_error = changes == '0 || 6'(run_length) + leading >= 6'd32 || trailing == 6'd32;
  assign run_next  = changes == '0 ? run_length : trailing[4:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) run_length <= '0;
    else        run_length <= run_next;
  end

  // ERROR COUNTER
  assign error_step = mismatch_count + 6'(run_error);
  assign error_sum  = {1'b0, errors} + 33'(error_step);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)            errors <= '0;
    else if (clear)        errors <= '0;
    else if (error_sum[32]) errors <= '1;
    else                   errors <= error_sum[31:0];
  end

endmodule
