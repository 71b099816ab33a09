#pragma once

#include <functional>
#include <vector>

#include "votes.hpp"
#include "wave.hpp"

namespace gopar::meas {

// Decisions of one slicer: the rising clock crossings in a window and the output read just before
// the next rising crossing, since the slicer holds its decision through precharge.
struct SlicerTrace {
    std::vector<double> times;
    std::vector<int> decisions;
};

SlicerTrace sample_slicer(const Wave& wave, const std::string& clock, const std::string& output, double vth,
                          double from, double to, double guard);

// One half-rate data slice: its +h1 and -h1 slicers on one clock.
struct DataSlice {
    SlicerTrace plus;
    SlicerTrace minus;
};

// Alexander votes of the stream that the data slices and edge slicers make, ordered by time. Each
// data decision takes the +h1 slicer after a 1 and the -h1 slicer after a 0, starting from the
// first sample on which both agree. The votes cover count data samples from the first at or after
// from, and exactly one edge sample must lie between two of them.
Votes stream_votes(const std::vector<DataSlice>& slices, const std::vector<SlicerTrace>& edges, double from,
                   std::size_t count);

// Delay after the clock crossings at which the signal best explains the slicers' decisions: the
// middle of the delays, in steps of step from low to high, that give the fewest mismatches between
// each decision and the sign of its probe's margin(t + delay).
struct Probe {
    const SlicerTrace* trace;
    std::function<double(double)> margin;
};

struct Aperture {
    double delay;
    long mismatches;         // fewest decisions that one delay leaves unexplained
    long samples;
    double worst_unexplained;  // largest |margin| at the chosen delay over the decisions it leaves unexplained
};

Aperture decision_aperture(const std::vector<Probe>& probes, double low, double high, double step);

struct ScurvePoint {
    double code;
    long early;
    long late;
    long transitions;
};

double scurve_value(const ScurvePoint& point);  // (late - early) / transitions, rising with the code

// Code at which the S-curve rises through zero, interpolated linearly. Where it rises through zero
// more than once, the median of those crossings is taken.
double zero_crossing(std::vector<ScurvePoint> points);

}  // namespace gopar::meas
