#pragma once

#include <complex>
#include <functional>
#include <utility>
#include <vector>

#include "blocks.hpp"

namespace gopar::model {

constexpr double ui_ps = 62.5;
constexpr double clock_period_ps = 125.0;
constexpr int phases_per_ui = 64;
constexpr double tx_edge_ps = 15.0;
constexpr double tx_swing_v = 0.8;     // open-circuit differential, each way
constexpr double energy_kept = 0.999;

using Lanes = double __attribute__((vector_size(16)));  // two doubles, added lane by lane

// Pulse response cut to the taps that hold the kept energy, stored by phase so that one
// phase reads its taps in a row. Row phases_per_ui is the next tap's phase 0.
struct PulseTable {
    int first_tap = 0;
    int taps = 0;
    double peak_ui = 0;               // peak position after the pulse starts
    double peak_v = 0;
    std::vector<double> rows;         // (phases_per_ui + 1) x taps
    std::vector<double> middles;      // taps x phases_per_ui, halfway between a row and the next

    const double* row(int phase) const { return rows.data() + static_cast<std::size_t>(phase) * taps; }
    const double* middle_of_tap(int k) const { return middles.data() + static_cast<std::size_t>(k) * phases_per_ui; }
    double value(double offset_ui) const;  // zero outside the window
};

PulseTable cut_pulse(const std::vector<double>& pulse, double keep);

// One transmitter: bit n drives a pulse that starts at start_ps + n UI. Before the first bit
// the line sits at idle_v, logic 0 unless the transmitter starts silent.
class Stream {
public:
    Stream(const PulseTable* table, std::vector<double> symbols, double start_ps, double idle_v = -tx_swing_v);

    double at(double t_ps) const;
    void at_steps(long first_step, std::size_t count, double* out) const;  // middles of phase steps
    long bit_at(double t_ps) const;   // bit whose main cursor is nearest t_ps
    double cursor(double t_ps, int k) const;  // pulse of bit bit_at(t_ps) - k at t_ps
    double start_ps() const { return start_ps_; }
    const PulseTable& table() const { return *table_; }
    const std::vector<double>& symbols() const { return symbols_; }

private:
    template <typename Weight>
    auto tap_sum(long newest, Weight weight) const;
    double symbol(long n) const { return n >= 0 ? symbols_[static_cast<std::size_t>(n)] : idle_v_; }
    void ui_steps(long newest, double* out) const;

    const PulseTable* table_;
    std::vector<double> symbols_;
    double start_ps_;
    double idle_v_;
};

// A stream at the pads, compressed at the CTLE input and then passed through the CTLE's response
// to a pulse one phase step wide. Symbols that repeat with period_bits are tabulated on the phase
// grid over the start and one period. With period_bits 0 (a long PRBS31, or a pattern that a
// stimulus changes) each instant is convolved when it is read, from a window of compressed pad
// samples that moves forward with the reads.
class CompressedStream {
public:
    CompressedStream(const Stream& pad, const std::vector<double>& ctle_step, double level_v, long period_bits);

    double at(double t_ps) const;
    std::pair<double, double> at_both(double first_ps, double second_ps) const;  // as at() twice
    std::vector<double> at_each(const std::vector<double>& times_ps) const;       // as at() on each

private:
    // Grid step and fraction of an instant, or its value where no convolution is needed
    struct Read {
        long step;
        double fraction;
        double value;
        bool convolved;
    };

    Read locate(double t_ps) const;
    double held(long step) const;      // compressed pad value over grid step `step`
    void held_steps(long first_step, std::size_t count, double* out) const;
    template <int reads>
    void convolve(const long* steps, Lanes* outputs) const;  // CTLE output at each step and the next
    void fill_window(long oldest, long newest) const;

    const Stream* pad_;
    std::vector<double> ctle_step_;
    double level_v_;
    double start_ps_;
    long last_bit_;
    long first_tap_;
    long periodic_from_;  // grid steps
    long period_steps_;
    double idle_v_;
    std::vector<double> grid_;
    mutable long window_last_ = 0;    // grid step of window_[0], the window running back in time
    mutable std::vector<double> window_;
    mutable std::vector<double> kept_;  // by bit pattern, then phase, NaN until worked out
};

constexpr int most_kept_taps = 12;  // 2^12 patterns of 64 steps, 2 MB

// The CTLE's response starts a little before its input, since the table's phase is not exactly
// causal, so the response is returned delayed by this many phase steps to keep that part.
constexpr int ctle_lead_steps = phases_per_ui;

std::vector<double> ctle_step_response(const std::function<std::complex<double>(double)>& ctle, int samples);

std::vector<double> prbs_symbols(int order, unsigned state, long count, std::vector<int>* bits = nullptr);

// Victim transmitter events by bit index. A silent bit sends 0 V, a stuck bit a constant 1 and a
// flipped bit the inverse of its pattern bit.
struct VictimEvents {
    long silent_until = 0;
    long stuck_from = -1;     // none when negative
    std::vector<long> flipped;

    bool any() const { return silent_until > 0 || stuck_from >= 0 || !flipped.empty(); }
};

// Applies the events to the symbols and the sent bits. A bit that does not carry the pattern
// (silent or stuck) is marked -1 in bits.
void apply_events(const VictimEvents& events, std::vector<double>& symbols, std::vector<int>& bits);

std::vector<double> channel_pulse(const std::function<std::complex<double>(double)>& h, int samples);

// Receiver sampling instants of one 8 GHz cycle in absolute time.
struct Instants {
    double even_ps, even_edge_ps, odd_ps, odd_edge_ps;
};

// Instants at which the four slicer clocks sample, in ps after a rising mid crossing of the bench
// clock ck0, reduced to 0 to 125 ps. The lane bench reads the same figures from eval.
struct ClockInstants {
    double ckd_ps, ckdb_ps, cke_ps, ckeb_ps;
};

ClockInstants clock_instants(const Blocks& blocks, int code_data, int code_edge);

class SampleClock {
public:
    SampleClock(const Blocks& blocks, double tck_ps, double ppm);

    Instants next(int code_data, int code_edge);

private:
    const Blocks& blocks_;
    double tck_ps_;
    double period_ps_;
    double last_ps_;
};

}  // namespace gopar::model
