#pragma once

#include <cstddef>
#include <vector>

namespace gopar::meas {

// Data instants in time order, with the CTLE output there and at the edge
// instant that follows each one.
struct SampleInstants {
    std::vector<double> time;    // s
    std::vector<int> slice;      // 0 even, 1 odd
    std::vector<double> y_data;  // V
    std::vector<double> y_edge;  // V, NaN where the edge instant lies past the wave
};

// Output streams in position order. Position n holds data_n, the edge
// between data_n and data_n+1, and the error sample at data_n's instant.
struct SampleStreams {
    std::vector<int> data;
    std::vector<int> edge;
    std::vector<int> err;
    std::vector<double> capture;  // time of the clock edge that captured each position (s)
};

struct SampleThresholds {
    double dfe_pos;      // data threshold after a 1 (V)
    double dfe_neg;      // data threshold after a 0 (V)
    double err_even;     // error slicer A (V)
    double err_odd;      // error slicer B (V)
    double guard;        // samples closer than this to their threshold are not compared (V)
    double max_latency;  // longest time from an instant to the capture of its position (s)
};

struct SampleComparison {
    long lag;  // position n was sampled at instant n + lag
    std::size_t data_disagree;
    std::size_t data_checked;
    std::size_t edge_disagree;
    std::size_t edge_checked;
    std::size_t err_disagree;
    std::size_t err_checked;
};

// Finds the lag at which the data outputs best match the CTLE output against
// the DFE thresholds, among the lags that put every position on an instant of
// its own slice, no later than its capture and no more than max_latency
// before it. Then compares every edge output with the CTLE output at its
// instant against zero and every error output against its slice's
// threshold. Positions before skip are left out. A tie between two lags is
// an error.
SampleComparison compare_samples(const SampleStreams& streams, const SampleInstants& instants, const SampleThresholds& thresholds,
                                 std::size_t skip);

}  // namespace gopar::meas
