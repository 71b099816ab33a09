#include "samples.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

#include "bits.hpp"

namespace gopar::meas {

namespace {

// 1 or 0 for a sample clear of its threshold, -1 inside the guard band
int decide(double y, double threshold, double guard)
{
    if (std::fabs(y - threshold) < guard)
        return -1;
    return y > threshold ? 1 : 0;
}

struct Overlap {
    long first;
    long last;
};

}  // namespace

SampleComparison compare_samples(const SampleStreams& streams, const SampleInstants& instants, const SampleThresholds& thresholds,
                                 std::size_t skip)
{
    // INPUT CHECKS
    const std::size_t positions = streams.data.size();
    if (positions == 0 || streams.edge.size() != positions || streams.err.size() != positions || streams.capture.size() != positions)
        throw std::invalid_argument("data, edge, error and capture streams must be non-empty and equally long");
    require_bits(streams.data, "data stream");
    require_bits(streams.edge, "edge stream");
    require_bits(streams.err, "error stream");
    const std::size_t count = instants.time.size();
    if (count == 0 || instants.slice.size() != count || instants.y_data.size() != count || instants.y_edge.size() != count)
        throw std::invalid_argument("instant lists must be non-empty and equally long");
    for (std::size_t j = 0; j < count; ++j) {
        if (instants.slice[j] != 0 && instants.slice[j] != 1)
            throw std::invalid_argument("instant slice is neither 0 nor 1");
        if (!std::isfinite(instants.time[j]) || !std::isfinite(instants.y_data[j]) || std::isinf(instants.y_edge[j]))
            throw std::invalid_argument("instant time or sample is not finite");
        if (j > 0 && !(instants.time[j] > instants.time[j - 1]))
            throw std::invalid_argument("instants are not in time order");
    }
    for (double t : streams.capture)
        if (!std::isfinite(t))
            throw std::invalid_argument("capture time is not finite");
    for (double v : {thresholds.dfe_pos, thresholds.dfe_neg, thresholds.err_even, thresholds.err_odd})
        if (!std::isfinite(v))
            throw std::invalid_argument("threshold is not finite");
    if (!(thresholds.guard >= 0.0) || !(thresholds.max_latency > 0.0))
        throw std::invalid_argument("guard must not be negative and the latency bound must be positive");

    // LAG SEARCH
    const long n_positions = static_cast<long>(positions);
    const long n_instants = static_cast<long>(count);
    const long start = std::max(1L, static_cast<long>(skip));
    auto overlap = [&](long lag) {
        return Overlap{std::max(start, -lag), std::min(n_positions, n_instants - lag)};
    };
    auto fits = [&](long lag) {
        const Overlap range = overlap(lag);
        if (range.first >= range.last)
            return false;
        for (long n = range.first; n < range.last; ++n) {
            const std::size_t j = static_cast<std::size_t>(n + lag);
            const double latency = streams.capture[static_cast<std::size_t>(n)] - instants.time[j];
            if (instants.slice[j] != n % 2 || latency < 0.0 || latency > thresholds.max_latency)
                return false;
        }
        return true;
    };
    auto data_errors = [&](long lag, std::size_t& checked) {
        const Overlap range = overlap(lag);
        std::size_t errors = 0;
        checked = 0;
        for (long n = range.first; n < range.last; ++n) {
            const std::size_t j = static_cast<std::size_t>(n + lag);
            const int previous = streams.data[static_cast<std::size_t>(n - 1)];
            const int bit = decide(instants.y_data[j], previous ? thresholds.dfe_pos : thresholds.dfe_neg, thresholds.guard);
            if (bit < 0)
                continue;
            ++checked;
            errors += static_cast<std::size_t>(bit != streams.data[static_cast<std::size_t>(n)]);
        }
        return errors;
    };

    // Error fractions are compared by cross-multiplying, so that equal fractions tie exactly.
    SampleComparison best{0, 0, 0, 0, 0, 0, 0};
    bool found = false;
    bool tied = false;
    for (long lag = 1 - n_positions; lag < n_instants; ++lag) {
        if (!fits(lag))
            continue;
        std::size_t checked = 0;
        const std::size_t errors = data_errors(lag, checked);
        if (checked == 0)
            continue;
        const unsigned long long mine = static_cast<unsigned long long>(errors) * best.data_checked;
        const unsigned long long theirs = static_cast<unsigned long long>(best.data_disagree) * checked;
        if (!found || mine < theirs) {
            best.lag = lag;
            best.data_disagree = errors;
            best.data_checked = checked;
            found = true;
            tied = false;
        } else if (mine == theirs) {
            tied = true;
        }
    }
    if (!found)
        throw std::runtime_error("no lag puts the outputs on instants of their own slice within the latency bound");
    if (tied)
        throw std::runtime_error("two lags match the data outputs equally well");

    // EDGE AND ERROR OUTPUTS
    const Overlap range = overlap(best.lag);
    for (long n = range.first; n < range.last; ++n) {
        const std::size_t j = static_cast<std::size_t>(n + best.lag);
        const std::size_t position = static_cast<std::size_t>(n);
        if (!std::isnan(instants.y_edge[j])) {
            const int edge = decide(instants.y_edge[j], 0.0, thresholds.guard);
            if (edge >= 0) {
                ++best.edge_checked;
                best.edge_disagree += static_cast<std::size_t>(edge != streams.edge[position]);
            }
        }
        const int err = decide(instants.y_data[j], instants.slice[j] == 0 ? thresholds.err_even : thresholds.err_odd, thresholds.guard);
        if (err >= 0) {
            ++best.err_checked;
            best.err_disagree += static_cast<std::size_t>(err != streams.err[position]);
        }
    }
    return best;
}

}  // namespace gopar::meas
