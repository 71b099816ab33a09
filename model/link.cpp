#include "link.hpp"

#include <algorithm>
#include <cmath>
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

Stream::Stream(const PulseTable* table, std::vector<double> symbols, double start_ps)
    : table_(table), symbols_(std::move(symbols)), start_ps_(start_ps)
{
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
    const long newest = tap - table_->first_tap;  // bit on the window's first tap
    const int taps = table_->taps;
    if (newest >= static_cast<long>(symbols_.size()))
        throw std::out_of_range("sampled past the last bit sent");

    double sum = 0;
    if (newest - taps + 1 >= 0) {
        const double* symbol = symbols_.data() + newest;
        for (int k = 0; k < taps; ++k)
            sum += symbol[-k] * (now[k] + fraction * (next[k] - now[k]));
    } else {
        for (int k = 0; k < taps; ++k) {
            const long n = newest - k;
            const double symbol = n >= 0 ? symbols_[static_cast<std::size_t>(n)] : -tx_swing_v;
            sum += symbol * (now[k] + fraction * (next[k] - now[k]));
        }
    }
    return sum;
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
