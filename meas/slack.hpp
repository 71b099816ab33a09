#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "wave.hpp"

namespace gopar::meas {

// One DFE slice as the waveform names it: the mux (y = select ? a : b)
// drives the flop data net, which is captured on the rising capture clock.
struct DfeSlice {
    std::string capture;
    std::string data;
    std::string a;
    std::string b;
    std::string input_launch;   // clock of the slicers that drive a and b
    std::string select;
    std::string select_launch;  // clock of the flop that drives the select
};

struct PathSlack {
    double worst_s;          // capture edge - last data crossing - setup, infinite when the path never binds
    std::size_t captures;    // capture edges whose last data crossing came through this path
};

struct SliceSlack {
    PathSlack slicer;
    PathSlack loop;
    std::size_t capture_edges;  // edges counted, changing or not
};

// Crossings of a column through the threshold either way, in time order.
std::vector<double> crossings(const Wave& wave, const std::string& name, double threshold);

// Setup times of the flop for a rising and a falling data net.
struct Setup {
    double rise;
    double fall;
};

// Setup slack of one slice over the capture edges whose whole cycle lies after
// t_from and that are followed by another edge in the wave.
SliceSlack dfe_slack(const Wave& wave, const DfeSlice& slice, double threshold, Setup setup, double t_from);

// The same for a flop with the mux folded into its master, which has no data net: the data
// moves where the value that the select picks changes, and the slicer path takes the setup of
// the a and b inputs, the loop path that of the select. slice.data only names the slice.
SliceSlack folded_slack(const Wave& wave, const DfeSlice& slice, double threshold, Setup input_setup, Setup select_setup, double t_from);

// Time that one data net leaves a flop on each side of its rising capture edges,
// over the same edges as dfe_slack. A crossing at the edge itself counts after it.
struct CaptureWindow {
    double before_s;            // smallest edge - last data crossing in the cycle before the edge
    double after_s;             // smallest first data crossing in the cycle after the edge - edge
    std::size_t edges;          // edges counted
    std::size_t changes_before; // edges with a data crossing in the cycle before them
    std::size_t changes_after;  // edges with a data crossing in the cycle after them
};

CaptureWindow capture_window(const Wave& wave, const std::string& clock, const std::string& data, double threshold, double t_from);

}  // namespace gopar::meas
