#include "eye.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

namespace gopar::meas {

namespace {

void check_bits(const std::vector<int>& bits, const char* what)
{
    for (int b : bits)
        if (b != 0 && b != 1)
            throw std::invalid_argument(std::string(what) + " holds a value other than 0 or 1");
}

void check_samples(const std::vector<double>& y)
{
    for (double v : y)
        if (!std::isfinite(v))
            throw std::invalid_argument("eye sample is not finite");
}

SubEye open_sub_eye(const std::vector<double>& y, const std::vector<int>& bit, int previous, double threshold, const char* label)
{
    SubEye eye{0.0, std::numeric_limits<double>::infinity(), -std::numeric_limits<double>::infinity(), threshold, 0, 0};
    for (std::size_t k = 1; k < y.size(); ++k) {
        if (bit[k - 1] != previous)
            continue;
        if (bit[k] == 1) {
            eye.lowest_one = std::min(eye.lowest_one, y[k]);
            ++eye.ones;
        } else {
            eye.highest_zero = std::max(eye.highest_zero, y[k]);
            ++eye.zeros;
        }
    }
    if (eye.ones == 0 || eye.zeros == 0)
        throw std::runtime_error(std::string("sub-eye ") + label + " has no " + (eye.ones == 0 ? "1" : "0"));
    eye.opening_mv = 2e3 * std::min(eye.lowest_one - threshold, threshold - eye.highest_zero);
    return eye;
}

}  // namespace

EyeResult inner_eye(const std::vector<double>& y, const std::vector<int>& bit, double thr_pos, double thr_neg)
{
    if (y.size() != bit.size())
        throw std::invalid_argument("eye needs one bit per sample");
    if (!std::isfinite(thr_pos) || !std::isfinite(thr_neg))
        throw std::invalid_argument("eye threshold is not finite");
    check_samples(y);
    check_bits(bit, "eye bit list");

    EyeResult result{open_sub_eye(y, bit, 1, thr_pos, "d(k-1)=1"), open_sub_eye(y, bit, 0, thr_neg, "d(k-1)=0"), 0.0};
    result.inner_mv = std::min(result.pos.opening_mv, result.neg.opening_mv);
    return result;
}

SampleAlignment align_samples(const std::vector<double>& y, const std::vector<int>& sent, double thr, long max_lag)
{
    check_samples(y);
    check_bits(sent, "sent bit list");
    const long shorter = static_cast<long>(std::min(y.size(), sent.size()));
    const long min_overlap = std::max(shorter / 2, 1L);
    if (shorter < 2)
        throw std::invalid_argument("too few samples or bits to align");

    // Compare error fractions, because the overlap shrinks with the lag, and
    // keep the larger overlap on a tie.
    SampleAlignment best{0, 0, 0};
    bool found = false;
    const long samples = static_cast<long>(y.size());
    const long bits = static_cast<long>(sent.size());
    const long lowest = max_lag > 0 ? -max_lag : -(bits - min_overlap);
    const long highest = max_lag > 0 ? max_lag : samples - min_overlap;
    for (long lag = lowest; lag <= highest; ++lag) {
        const long first = std::max(0L, lag);
        const long last = std::min(samples, bits + lag);
        if (last - first < min_overlap)
            continue;
        std::size_t errors = 0;
        for (long k = first; k < last; ++k)
            errors += static_cast<std::size_t>((y[static_cast<std::size_t>(k)] > thr ? 1 : 0) != sent[static_cast<std::size_t>(k - lag)]);
        const std::size_t compared = static_cast<std::size_t>(last - first);
        const double rate = static_cast<double>(errors) / static_cast<double>(compared);
        const double best_rate = found ? static_cast<double>(best.errors) / static_cast<double>(best.bits) : 2.0;
        if (rate < best_rate || (rate == best_rate && compared > best.bits)) {
            best = {lag, errors, compared};
            found = true;
        }
    }
    if (!found)
        throw std::invalid_argument("no lag leaves enough overlap to align");
    return best;
}

}  // namespace gopar::meas
