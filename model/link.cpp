#include "link.hpp"

#include <algorithm>
#include <cmath>
#include <climits>
#include <cstring>
#include <stdexcept>

#include "../channels/rlgc.hpp"
#include "../meas/prbs.hpp"

namespace gopar::model {

namespace {

long floor_div(long value, long divisor)
{
    long quotient = value / divisor;
    if ((value % divisor != 0) && ((value < 0) != (divisor < 0)))
        --quotient;
    return quotient;
}

constexpr long window_steps = 1L << 18;  // CTLE input window, beyond its memory

double wrap(double t_ps)
{
    return t_ps - clock_period_ps * std::floor(t_ps / clock_period_ps);
}

}  // namespace

// PULSE WINDOW
PulseTable cut_pulse(const std::vector<double>& pulse, double keep)
{
    const int total_taps = static_cast<int>(pulse.size() - 1) / phases_per_ui;
    if (total_taps < 2)
        throw std::invalid_argument("pulse shorter than two UI");

    std::vector<double> tap_energy(static_cast<std::size_t>(total_taps), 0.0);
    double energy = 0;
    std::size_t peak = 0;
    for (std::size_t i = 0; i < static_cast<std::size_t>(total_taps * phases_per_ui); ++i) {
        tap_energy[i / phases_per_ui] += pulse[i] * pulse[i];
        energy += pulse[i] * pulse[i];
        if (std::abs(pulse[i]) > std::abs(pulse[peak]))
            peak = i;
    }
    PulseTable table;
    if (!(energy > 0))
        return table;  // an uncoupled aggressor adds nothing

    // Trim from whichever end holds less, until the next trim would drop below the kept energy
    int first = 0;
    int last = total_taps - 1;
    double dropped = 0;
    while (first < last) {
        const bool front = tap_energy[static_cast<std::size_t>(first)] <= tap_energy[static_cast<std::size_t>(last)];
        const double next = tap_energy[static_cast<std::size_t>(front ? first : last)];
        if (dropped + next > (1 - keep) * energy)
            break;
        dropped += next;
        if (front)
            ++first;
        else
            --last;
    }

    table.first_tap = first;
    table.taps = last - first + 1;
    table.peak_ui = static_cast<double>(peak) / phases_per_ui;
    table.peak_v = pulse[peak];
    table.rows.resize(static_cast<std::size_t>((phases_per_ui + 1) * table.taps));
    for (int phase = 0; phase <= phases_per_ui; ++phase)
        for (int k = 0; k < table.taps; ++k)
            table.rows[static_cast<std::size_t>(phase * table.taps + k)] =
                pulse[static_cast<std::size_t>((first + k) * phases_per_ui + phase)];
    table.middles.resize(static_cast<std::size_t>(phases_per_ui * table.taps));
    for (int phase = 0; phase < phases_per_ui; ++phase) {
        const double* now = table.row(phase);
        const double* next = table.row(phase + 1);
        for (int k = 0; k < table.taps; ++k)
            table.middles[static_cast<std::size_t>(k * phases_per_ui + phase)] = now[k] + 0.5 * (next[k] - now[k]);
    }
    return table;
}

double PulseTable::value(double offset_ui) const
{
    const double position = offset_ui * phases_per_ui;
    const long index = static_cast<long>(std::floor(position));
    const long tap = floor_div(index, phases_per_ui);
    if (tap < first_tap || tap >= first_tap + taps)
        return 0;
    const int phase = static_cast<int>(index - tap * phases_per_ui);
    const int k = static_cast<int>(tap - first_tap);
    const double fraction = position - static_cast<double>(index);
    return row(phase)[k] + fraction * (row(phase + 1)[k] - row(phase)[k]);
}

std::vector<double> channel_pulse(const std::function<std::complex<double>(double)>& h, int samples)
{
    const double dt_s = ui_ps * 1e-12 / phases_per_ui;
    return gopar::channel::pulse_response(h, ui_ps * 1e-12, tx_edge_ps * 1e-12, dt_s, samples);
}

// TRANSMITTERS
std::vector<double> prbs_symbols(int order, unsigned state, long count, std::vector<int>* bits)
{
    gopar::meas::Prbs generator(order, state);
    std::vector<double> symbols(static_cast<std::size_t>(count));
    if (bits)
        bits->resize(static_cast<std::size_t>(count));
    for (long n = 0; n < count; ++n) {
        const int bit = generator.next();
        symbols[static_cast<std::size_t>(n)] = bit ? tx_swing_v : -tx_swing_v;
        if (bits)
            (*bits)[static_cast<std::size_t>(n)] = bit;
    }
    return symbols;
}

void apply_events(const VictimEvents& events, std::vector<double>& symbols, std::vector<int>& bits)
{
    const long count = static_cast<long>(symbols.size());
    if (static_cast<long>(bits.size()) != count)
        throw std::invalid_argument("victim events need one bit per symbol");
    for (long n : events.flipped) {
        if (n < events.silent_until || (events.stuck_from >= 0 && n >= events.stuck_from) || n >= count)
            throw std::invalid_argument("a flipped bit must fall where the victim sends its pattern");
        const auto i = static_cast<std::size_t>(n);
        bits[i] = 1 - bits[i];
        symbols[i] = -symbols[i];
    }
    for (long n = 0; n < std::min(events.silent_until, count); ++n) {
        symbols[static_cast<std::size_t>(n)] = 0;
        bits[static_cast<std::size_t>(n)] = -1;
    }
    for (long n = std::max(events.stuck_from, 0L); events.stuck_from >= 0 && n < count; ++n) {
        symbols[static_cast<std::size_t>(n)] = tx_swing_v;
        bits[static_cast<std::size_t>(n)] = -1;
    }
}

Stream::Stream(const PulseTable* table, std::vector<double> symbols, double start_ps, double idle_v)
    : table_(table), symbols_(std::move(symbols)), start_ps_(start_ps), idle_v_(idle_v)
{
}

// Symbols on the window's taps, bit `newest` on the first, each times its tap's weight. A
// weight may be a vector of lanes, each of which adds as the scalar sum would.
template <typename Weight>
auto Stream::tap_sum(long newest, Weight weight) const
{
    const int taps = table_->taps;
    if (newest >= static_cast<long>(symbols_.size()))
        throw std::out_of_range("sampled past the last bit sent");

    decltype(weight(0)) sum{};
    if (newest - taps + 1 >= 0) {
        const double* symbol = symbols_.data() + newest;
        for (int k = 0; k < taps; ++k)
            sum += symbol[-k] * weight(k);
    } else {
        for (int k = 0; k < taps; ++k)
            sum += symbol(newest - k) * weight(k);
    }
    return sum;
}

double Stream::at(double t_ps) const
{
    const double position = (t_ps - start_ps_) / ui_ps * phases_per_ui;
    const double below = std::floor(position);
    const double fraction = position - below;
    const long index = static_cast<long>(below);
    const long tap = floor_div(index, phases_per_ui);
    const int phase = static_cast<int>(index - tap * phases_per_ui);

    const double* now = table_->row(phase);
    const double* next = table_->row(phase + 1);
    return tap_sum(tap - table_->first_tap, [&](int k) { return now[k] + fraction * (next[k] - now[k]); });
}

// A step is 125/128 ps, so the middle of a step falls exactly halfway between two rows, and
// the middles give what at() gives there without the interpolation. Every phase of a UI reads
// the same symbols, so a UI is summed tap by tap over all its phases at once, each phase adding
// its taps in the order that tap_sum would.
void Stream::ui_steps(long newest, double* out) const
{
    if (newest >= static_cast<long>(symbols_.size()))
        throw std::out_of_range("sampled past the last bit sent");
    constexpr int block = 8;  // sums held in registers, two phases each
    static_assert(phases_per_ui % (2 * block) == 0, "a UI must split into whole blocks of phases");
    for (int first = 0; first < phases_per_ui; first += 2 * block) {
        Lanes sum[block] = {};
        for (int k = 0; k < table_->taps; ++k) {
            const double weight = symbol(newest - k);
            const double* middle = table_->middle_of_tap(k) + first;
#pragma GCC unroll 8
            for (int j = 0; j < block; ++j) {
                Lanes lanes;
                std::memcpy(&lanes, middle + 2 * j, sizeof lanes);
                sum[j] += weight * lanes;
            }
        }
        std::memcpy(out + first, sum, sizeof sum);
    }
}

void Stream::at_steps(long first_step, std::size_t count, double* out) const
{
    long tap = floor_div(first_step, phases_per_ui);
    int phase = static_cast<int>(first_step - tap * phases_per_ui);
    double part[phases_per_ui];
    for (std::size_t i = 0; i < count;) {
        const std::size_t run = std::min(count - i, static_cast<std::size_t>(phases_per_ui - phase));
        const long newest = tap - table_->first_tap;
        if (run == phases_per_ui) {
            ui_steps(newest, out + i);
        } else {
            ui_steps(newest, part);
            std::copy(part + phase, part + phase + static_cast<long>(run), out + i);
        }
        i += run;
        phase = 0;
        ++tap;
    }
}

long Stream::bit_at(double t_ps) const
{
    return static_cast<long>(std::floor((t_ps - start_ps_) / ui_ps - table_->peak_ui + 0.5));
}

double Stream::cursor(double t_ps, int k) const
{
    const long n = bit_at(t_ps) - k;
    return table_->value((t_ps - start_ps_) / ui_ps - static_cast<double>(n));
}

// COMPRESSED VICTIM
std::vector<double> ctle_step_response(const std::function<std::complex<double>(double)>& ctle, int samples)
{
    const double dt_s = ui_ps * 1e-12 / phases_per_ui;
    const double lead_s = ctle_lead_steps * dt_s;
    return gopar::channel::pulse_response(
        [&](double f) { return ctle(f) * std::polar(1.0, -2 * M_PI * f * lead_s); }, dt_s, 0, dt_s, samples);
}

CompressedStream::CompressedStream(const Stream& pad, const std::vector<double>& ctle_step, double level_v,
                                   long period_bits)
    : pad_(&pad), ctle_step_(ctle_step), level_v_(level_v), start_ps_(pad.start_ps()),
      last_bit_(static_cast<long>(pad.symbols().size()) - 1), first_tap_(pad.table().first_tap), periodic_from_(0),
      period_steps_(0)
{
    if (!(level_v > 0))
        throw std::invalid_argument("saturation level must be positive");
    if (ctle_step.empty() || period_bits < 0)
        throw std::invalid_argument("compressed stream needs a CTLE response and a period");
    const auto& symbols = pad.symbols();
    for (std::size_t n = static_cast<std::size_t>(period_bits); period_bits > 0 && n < symbols.size(); ++n)
        if (symbols[n] != symbols[n - static_cast<std::size_t>(period_bits)])
            throw std::invalid_argument("symbols do not repeat with the given period");

    if (pad.table().taps <= most_kept_taps)
        kept_.assign((std::size_t{1} << pad.table().taps) * phases_per_ui, std::nan(""));

    double sum = 0;
    for (double r : ctle_step)
        sum += r;
    idle_v_ = sum * held(-static_cast<long>(ctle_step.size()));
    if (period_bits == 0)
        return;

    // From here on every pad sample under the CTLE response comes from bits that repeat
    const long memory = static_cast<long>(ctle_step.size());
    const long settled_ui = pad.table().first_tap + pad.table().taps + (memory + phases_per_ui - 1) / phases_per_ui + 1;
    periodic_from_ = settled_ui * phases_per_ui;
    period_steps_ = period_bits * phases_per_ui;
    const long count = periodic_from_ + period_steps_ + 2;
    grid_.resize(static_cast<std::size_t>(count));
    for (long j = 0; j < count; ++j) {
        Lanes y;
        convolve<1>(&j, &y);
        grid_[static_cast<std::size_t>(j)] = y[0];
    }
    window_.clear();
    window_.shrink_to_fit();
}

// Each input step holds the compressed pad value at its middle
double CompressedStream::held(long step) const
{
    double value = 0;
    held_steps(step, 1, &value);
    return value;
}

// A step's value depends only on its phase and the symbols on the pad pulse's taps, so with few
// taps the values of each bit pattern are kept once worked out. A silent or stuck transmitter and
// the idle line before the first bit are worked out each time.
void CompressedStream::held_steps(long first_step, std::size_t count, double* out) const
{
    if (kept_.empty()) {
        pad_->at_steps(first_step, count, out);
        for (std::size_t j = 0; j < count; ++j)
            out[j] = compress(out[j], level_v_);
        return;
    }

    const PulseTable& table = pad_->table();
    const std::vector<double>& symbols = pad_->symbols();
    long tap = floor_div(first_step, phases_per_ui);
    int phase = static_cast<int>(first_step - tap * phases_per_ui);
    for (std::size_t i = 0; i < count;) {
        const std::size_t run = std::min(count - i, static_cast<std::size_t>(phases_per_ui - phase));
        const long newest = tap - table.first_tap;
        std::size_t pattern = 0;
        bool known = newest - table.taps + 1 >= 0 && newest < static_cast<long>(symbols.size());
        for (int k = 0; known && k < table.taps; ++k) {
            const double symbol = symbols[static_cast<std::size_t>(newest - k)];
            known = symbol == tx_swing_v || symbol == -tx_swing_v;
            pattern |= static_cast<std::size_t>(symbol > 0) << k;
        }
        double* kept = known ? kept_.data() + pattern * phases_per_ui + phase : nullptr;
        known = known && std::none_of(kept, kept + run, [](double value) { return std::isnan(value); });

        if (known) {
            std::copy(kept, kept + run, out + i);
        } else {
            pad_->at_steps(first_step + static_cast<long>(i), run, out + i);
            for (std::size_t j = i; j < i + run; ++j)
                out[j] = compress(out[j], level_v_);
            if (kept)
                std::copy(out + i, out + i + run, kept);
        }
        i += run;
        phase = 0;
        ++tap;
    }
}

// The window is refilled from a little before the step when a read falls outside it, so reads
// that move forward refill it once every window_steps. It is kept in reverse, newest step first,
// which puts the taps of the CTLE response and the steps that they weigh in the same order.
void CompressedStream::fill_window(long oldest, long newest) const
{
    if (!window_.empty() && newest <= window_last_ && oldest > window_last_ - static_cast<long>(window_.size()))
        return;
    const long memory = static_cast<long>(ctle_step_.size());
    const long last_step = (last_bit_ + 1 + first_tap_) * phases_per_ui - 1;
    if (newest > last_step)
        throw std::out_of_range("sampled past the last bit sent");
    window_.resize(static_cast<std::size_t>(std::min(window_steps + memory, last_step + 1 - oldest)));
    window_last_ = oldest + static_cast<long>(window_.size()) - 1;
    held_steps(oldest, window_.size(), window_.data());
    std::reverse(window_.begin(), window_.end());
}

namespace {

using Quad = double __attribute__((vector_size(32)));

template <typename Vector>
void load(Vector& vector, const double* at)
{
    std::memcpy(&vector, at, sizeof vector);
}

// Tap m of the response adds to partial sum m % 4 of each output, four sums an output, as in a
// scalar loop with four accumulators, so the vector width leaves every sum unchanged. Output
// lane 0 is step `newest[r]` and lane 1 the step after it, whose taps start one place earlier.
template <typename Vector, int reads>
[[gnu::always_inline]] inline void convolve_steps(const double* response, long memory, const double* const* newest,
                                                  Lanes* outputs)
{
    constexpr int width = sizeof(Vector) / sizeof(double);
    constexpr int parts = 4 / width;
    Vector sum[reads][2][parts] = {};
    long m = 0;
    for (; m + 3 < memory; m += 4) {
        Vector weight[parts];
        for (int q = 0; q < parts; ++q)
            load(weight[q], response + m + q * width);
#pragma GCC unroll 3
        for (int r = 0; r < reads; ++r)
            for (int lane = 0; lane < 2; ++lane)
                for (int q = 0; q < parts; ++q) {
                    Vector step;
                    load(step, newest[r] - lane + m + q * width);
                    sum[r][lane][q] += weight[q] * step;
                }
    }
    for (int r = 0; r < reads; ++r) {
        double lanes[2];
        for (int lane = 0; lane < 2; ++lane) {
            double part[4];
            std::memcpy(part, sum[r][lane], sizeof part);
            for (long tail = m; tail < memory; ++tail)
                part[0] += response[tail] * newest[r][tail - lane];
            lanes[lane] = (part[0] + part[1]) + (part[2] + part[3]);
        }
        outputs[r] = Lanes{lanes[0], lanes[1]};
    }
}

#pragma GCC push_options
#pragma GCC target("avx")
template <int reads>
void convolve_wide(const double* response, long memory, const double* const* newest, Lanes* outputs)
{
    convolve_steps<Quad, reads>(response, memory, newest, outputs);
}
#pragma GCC pop_options

// Four lanes where the processor has them, with the same products and sums as two
// This runs as a static constructor, so the feature table is filled first rather than left to
// the order of constructors.
const bool wide_lanes = [] {
    __builtin_cpu_init();
    return __builtin_cpu_supports("avx") != 0;
}();

}  // namespace

template <int reads>
void CompressedStream::convolve(const long* steps, Lanes* outputs) const
{
    const long memory = static_cast<long>(ctle_step_.size());
    const auto [low, high] = std::minmax_element(steps, steps + reads);
    fill_window(*low + ctle_lead_steps - memory + 1, *high + ctle_lead_steps + 1);

    const double* newest[reads];
    for (int r = 0; r < reads; ++r)
        newest[r] = window_.data() + (window_last_ - steps[r] - ctle_lead_steps);
    if (wide_lanes)
        convolve_wide<reads>(ctle_step_.data(), memory, newest, outputs);
    else
        convolve_steps<Lanes, reads>(ctle_step_.data(), memory, newest, outputs);
}

CompressedStream::Read CompressedStream::locate(double t_ps) const
{
    double position = (t_ps - start_ps_) / ui_ps * phases_per_ui;
    if (position < 0)
        return {0, 0, idle_v_, false};
    if (std::floor(position / phases_per_ui) - first_tap_ > static_cast<double>(last_bit_))
        throw std::out_of_range("sampled past the last bit sent");
    if (period_steps_ > 0 && position >= static_cast<double>(periodic_from_ + period_steps_))
        position -= static_cast<double>(period_steps_) *
                    std::floor((position - static_cast<double>(periodic_from_)) / static_cast<double>(period_steps_));
    const double below = std::floor(position);
    const double fraction = position - below;
    const auto step = static_cast<long>(below);
    if (period_steps_ == 0)
        return {step, fraction, 0, true};
    const auto index = static_cast<std::size_t>(step);
    return {step, fraction, grid_[index] + fraction * (grid_[index + 1] - grid_[index]), false};
}

double CompressedStream::at(double t_ps) const
{
    const Read read = locate(t_ps);
    if (!read.convolved)
        return read.value;
    Lanes y;
    convolve<1>(&read.step, &y);
    return y[0] + read.fraction * (y[1] - y[0]);
}

std::pair<double, double> CompressedStream::at_both(double first_ps, double second_ps) const
{
    const Read reads[2] = {locate(first_ps), locate(second_ps)};
    if (!reads[0].convolved || !reads[1].convolved || std::abs(reads[0].step - reads[1].step) > window_steps / 2)
        return {at(first_ps), at(second_ps)};
    const long steps[2] = {reads[0].step, reads[1].step};
    Lanes y[2];
    convolve<2>(steps, y);
    return {y[0][0] + reads[0].fraction * (y[0][1] - y[0][0]), y[1][0] + reads[1].fraction * (y[1][1] - y[1][0])};
}

// Reads that lie close together, such as a table on the phase grid, share their steps, so each
// step is convolved once. A step gives the same value from either lane of a convolution.
std::vector<double> CompressedStream::at_each(const std::vector<double>& times_ps) const
{
    std::vector<Read> reads;
    long low = LONG_MAX;
    long high = LONG_MIN;
    for (double t_ps : times_ps) {
        reads.push_back(locate(t_ps));
        if (reads.back().convolved) {
            low = std::min(low, reads.back().step);
            high = std::max(high, reads.back().step + 1);
        }
    }

    std::vector<double> grid;
    if (low < high) {
        grid.resize(static_cast<std::size_t>(high - low + 1));
        long step = low;
        for (; step + 3 <= high; step += 4) {
            const long pair[2] = {step, step + 2};
            Lanes y[2];
            convolve<2>(pair, y);
            std::memcpy(&grid[static_cast<std::size_t>(step - low)], y, sizeof y);
        }
        for (; step <= high; step += 2) {
            const long first = std::min(step, high - 1);  // no read past the last step needed
            Lanes y;
            convolve<1>(&first, &y);
            std::memcpy(&grid[static_cast<std::size_t>(first - low)], &y, sizeof y);
        }
    }

    std::vector<double> values;
    for (const Read& read : reads) {
        if (!read.convolved) {
            values.push_back(read.value);
            continue;
        }
        const double* y = &grid[static_cast<std::size_t>(read.step - low)];
        values.push_back(y[0] + read.fraction * (y[1] - y[0]));
    }
    return values;
}

// SAMPLING INSTANTS
ClockInstants clock_instants(const Blocks& blocks, int code_data, int code_edge)
{
    if (code_data < 0 || code_data > 127 || code_edge < 0 || code_edge > 127)
        throw std::out_of_range("PI code outside 0 to 127");
    const PiRow& data = blocks.pi[static_cast<std::size_t>(code_data)];
    // A table row pairs the data PI at its code with the edge PI 32 codes later, as the lane runs them.
    const PiRow& edge = blocks.pi[static_cast<std::size_t>((code_edge + 96) % 128)];
    return {wrap(data.ckd_ps + blocks.aperture_ckd_ps), wrap(data.ckdb_ps + blocks.aperture_ckdb_ps),
            wrap(edge.cke_ps + blocks.aperture_ckd_ps), wrap(edge.ckeb_ps + blocks.aperture_ckdb_ps)};
}

SampleClock::SampleClock(const Blocks& blocks, double tck_ps, double ppm)
    : blocks_(blocks), tck_ps_(tck_ps), period_ps_(clock_period_ps * (1 + ppm * 1e-6)), last_ps_(-clock_period_ps)
{
}

// The next data instant is the first PI edge more than half a period after the last one, so
// a code that wraps from 127 to 0 (or back) moves the edge by one code and never drops or
// repeats a sample.
Instants SampleClock::next(int code_data, int code_edge)
{
    const ClockInstants at = clock_instants(blocks_, code_data, code_edge);

    double cycle = std::ceil((last_ps_ + period_ps_ / 2 - tck_ps_ - at.ckd_ps) / period_ps_);
    double even = tck_ps_ + cycle * period_ps_ + at.ckd_ps;
    if (even <= last_ps_ + period_ps_ / 2)
        even += period_ps_;
    last_ps_ = even;

    return {even, even + wrap(at.cke_ps - at.ckd_ps), even + wrap(at.ckdb_ps - at.ckd_ps),
            even + wrap(at.ckeb_ps - at.ckd_ps)};
}

}  // namespace gopar::model
