#pragma once

#include <cstddef>
#include <vector>

namespace gopar::meas {

struct SubEye {
    double opening_mv;    // 2 * min(lowest one - thr, thr - highest zero), negative when closed
    double lowest_one;    // V
    double highest_zero;  // V
    double threshold;     // V
    std::size_t ones;
    std::size_t zeros;
};

struct EyeResult {
    SubEye pos;           // previous bit 1, threshold thr_pos
    SubEye neg;           // previous bit 0, threshold thr_neg
    double inner_mv;      // smaller of the two openings
};

// y[k] is the differential sample for bit[k] (V). Sample 0 has no previous
// bit and is not used.
EyeResult inner_eye(const std::vector<double>& y, const std::vector<int>& bit, double thr_pos, double thr_neg);

struct SampleAlignment {
    long lag;             // y[k] belongs to sent[k - lag]
    std::size_t errors;
    std::size_t bits;     // compared
};

// Lag in [-max_lag, max_lag] at which sign(y - thr) best matches the sent
// bits. Lags that overlap fewer than half of the shorter sequence are not
// tried. A max_lag of zero tries every lag with enough overlap.
SampleAlignment align_samples(const std::vector<double>& y, const std::vector<int>& sent, double thr, long max_lag = 0);

}  // namespace gopar::meas
