// Bring-up sequencer that detects the signal, runs blind acquisition and watches the lock.
module sequencer
  import gopar_pkg::*;
#(
  parameter int RESET_CYCLES = 16,   // dwell in RESET, room for the mode to be written
  parameter int BLANK_CYCLES = 8,    // error samples ignored after the squelch codes are applied
  parameter int DETECT_LOG2  = 6,    // signal-detect window of 64 cycles
  parameter int DETECT_HITS  = 64,   // samples beyond the squelch level needed on each side
  parameter int LOCK_LOG2    = 8,    // lock and loss-of-signal window of 256 cycles
  parameter int LOCK_WINDOWS = 2     // good windows in a row that declare LOCKED
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,

  // SAMPLES AND LOOP STATUS
  input  logic [31:0] err_word,
  input  logic        vote_up,
  input  logic        vote_down,
  input  logic [5:0]  transitions,
  input  logic [5:0]  readings,
  input  logic [5:0]  hits,
  input  logic [5:0]  level_code,
  input  logic [5:0]  h1_magnitude,
  input  logic [5:0]  err_a_magnitude,
  input  logic [5:0]  err_b_magnitude,
  input  logic        freq_pinned,

  // LIMITS
  input  logic [15:0] sd_timeout,
  input  logic [15:0] acq_timeout,
  input  logic [15:0] backoff,
  input  logic [5:0]  eye_floor,
  input  logic [7:0]  vote_balance,

  output logic [2:0]  state,
  output logic        locked,
  output logic        run_loops,
  output logic        squelch_codes   // error DACs at +-squelch while listening
);

  typedef enum logic [2:0] {
    RESET         = 3'd0,
    SIGNAL_DETECT = 3'd1,
    ACQUIRE       = 3'd2,
    LOCKED        = 3'd3,
    FAIL_NOSIGNAL = 3'd4,
    FAIL_NOLOCK   = 3'd5
  } state_t;

  localparam logic [31:0] EVEN = 32'h5555_5555;   // error slicer A
  localparam logic [31:0] ODD  = 32'hAAAA_AAAA;   // error slicer B
  localparam int WINDOW = 1 << LOCK_LOG2;
  localparam logic [LOCK_LOG2+5:0] DENSITY_LOW  = (LOCK_LOG2 + 6)'(WINDOW * 4);    // 1/8 of bits
  localparam logic [LOCK_LOG2+5:0] DENSITY_HIGH = (LOCK_LOG2 + 6)'(WINDOW * 24);   // 3/4 of bits
  localparam logic [LOCK_LOG2+5:0] READINGS_LOW = (LOCK_LOG2 + 6)'(WINDOW * 2);

  state_t                state_reg;
  state_t                state_next;
  logic [15:0]           timer;
  logic [LOCK_LOG2-1:0]  window;
  logic                  window_end;
  logic                  detect_end;       // end of a signal-detect window
  logic [3:0]            blank;
  logic [1:0]            good_windows;

  logic [DETECT_LOG2+4:0] high_count;
  logic [DETECT_LOG2+4:0] low_count;
  logic [LOCK_LOG2:0]     up_count;
  logic [LOCK_LOG2:0]     down_count;
  logic [LOCK_LOG2+5:0]   transition_count;
  logic [LOCK_LOG2+5:0]   reading_count;
  logic [LOCK_LOG2+5:0]   hit_count;
  logic                   steady;
  logic                   pin_seen;

  logic        eye_open;
  logic        pinned;
  logic [5:0]  high_hits;
  logic [5:0]  low_hits;
  logic [LOCK_LOG2:0] imbalance;
  logic        detected;
  logic        window_good;
  logic        signal_lost;

  // LOCK CONDITIONS
  // The eye estimate is dLev - |h1|. An error code at full scale means that a level has left
  // the DAC's range, where the LMS drives h1 away, so it blocks LOCKED and also ends it.
  assign eye_open     = 7'(level_code) > 7'(h1_magnitude) + 7'(eye_floor);
  assign pinned       = freq_pinned || err_a_magnitude == 6'd63 || err_b_magnitude == 6'd63;

  assign high_hits = popcount(err_word & EVEN);
  assign low_hits  = popcount(~err_word & ODD);
  assign imbalance = up_count > down_count ? up_count - down_count : down_count - up_count;

  assign window_end  = &window;
  assign detect_end  = window[DETECT_LOG2-1:0] == '1;
  assign detected    = high_count >= (DETECT_LOG2 + 5)'(DETECT_HITS) &&
                       low_count >= (DETECT_LOG2 + 5)'(DETECT_HITS);
  assign window_good = steady && imbalance <= (LOCK_LOG2 + 1)'(vote_balance) &&
                       transition_count >= DENSITY_LOW && transition_count <= DENSITY_HIGH;
  assign signal_lost = reading_count < READINGS_LOW || {hit_count, 4'd0} < {4'd0, reading_count};

  // NEXT STATE
  always_comb begin
    state_next = state_reg;
    case (state_reg)
      RESET:
        if (timer >= 16'(RESET_CYCLES)) state_next = SIGNAL_DETECT;
      SIGNAL_DETECT:
        if (detect_end && detected) state_next = ACQUIRE;
        else if (timer >= sd_timeout)                  state_next = FAIL_NOSIGNAL;
      ACQUIRE:
        if (window_end && window_good && good_windows == 2'(LOCK_WINDOWS - 1))
          state_next = LOCKED;
        else if (timer >= acq_timeout)
          state_next = FAIL_NOLOCK;
      LOCKED:
        if (window_end && signal_lost)  state_next = SIGNAL_DETECT;
        else if (window_end && pin_seen) state_next = FAIL_NOLOCK;
      FAIL_NOSIGNAL, FAIL_NOLOCK:
        if (timer >= backoff) state_next = RESET;
      default:
        state_next = RESET;
    endcase
    if (restart) state_next = RESET;
  end

  // STATE AND TIMERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_reg    <= RESET;
      timer        <= '0;
      window       <= '0;
      blank        <= '0;
      good_windows <= '0;
    end else begin
      state_reg <= state_next;
      if (state_next != state_reg || restart) begin
        timer        <= '0;
        window       <= '0;
        blank        <= 4'(BLANK_CYCLES);
        good_windows <= '0;
      end else begin
        if (timer != '1) timer <= timer + 16'd1;
        if (blank != '0) blank <= blank - 4'd1;
        else             window <= window + 1'b1;
        if (state_reg == ACQUIRE && window_end)
          good_windows <= window_good ? good_windows + 2'd1 : 2'd0;
      end
    end
  end

  // WINDOW COUNTS
  // Each count restarts with its window, and the first cycles after a state change are
  // blanked while the DACs and the loop pipelines settle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      high_count       <= '0;
      low_count        <= '0;
      up_count         <= '0;
      down_count       <= '0;
      transition_count <= '0;
      reading_count    <= '0;
      hit_count        <= '0;
      steady           <= 1'b1;
      pin_seen         <= 1'b0;
    end else if (state_next != state_reg || restart || blank != '0 ||
                 (state_reg == SIGNAL_DETECT && detect_end) || window_end) begin
      high_count       <= '0;
      low_count        <= '0;
      up_count         <= '0;
      down_count       <= '0;
      transition_count <= '0;
      reading_count    <= '0;
      hit_count        <= '0;
      steady           <= 1'b1;
      pin_seen         <= 1'b0;
    end else begin
      high_count       <= high_count + (DETECT_LOG2 + 5)'(high_hits);
      low_count        <= low_count + (DETECT_LOG2 + 5)'(low_hits);
      up_count         <= up_count + (LOCK_LOG2 + 1)'(vote_up);
      down_count       <= down_count + (LOCK_LOG2 + 1)'(vote_down);
      transition_count <= transition_count + (LOCK_LOG2 + 6)'(transitions);
      reading_count    <= reading_count + (LOCK_LOG2 + 6)'(readings);
      hit_count        <= hit_count + (LOCK_LOG2 + 6)'(hits);
      steady           <= steady && eye_open && !pinned;
      pin_seen         <= pin_seen || pinned;
    end
  end

  // OUTPUTS
  assign state         = state_reg;
  assign locked        = state_reg == LOCKED;
  assign run_loops     = state_reg == ACQUIRE || state_reg == LOCKED;
  assign squelch_codes = state_reg == SIGNAL_DETECT;

endmodule
