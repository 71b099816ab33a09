#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "pi_steps.hpp"
#include "wave.hpp"

namespace gopar::meas {

// Delay from each rising edge of a data clock to the first rising edge of its
// edge clock at or after it, for the data clock edges from from_s to to_s.
struct ClockDelays {
    std::vector<double> at_s;     // data clock edges
    std::vector<double> delay_s;
    double mean_s;
    std::size_t worst;            // edge farthest from the nominal delay
};

// Fails when successive edges of either clock lie more than a quarter period
// off one period apart, when the edge clock rises again between the edges it
// pairs, when it has no edge within a period, and on fewer than two pairs.
ClockDelays clock_delays(const Wave& wave, const std::string& data_clock, const std::string& edge_clock, double vth, double period_s,
                         double nominal_s, double from_s, double to_s);

// The pair whose mean, and the pair whose single edge, lies farthest from the
// nominal delay. The first pair wins a tie.
struct ClockOffset {
    double mean_offset_s;
    std::size_t mean_pair;
    double edge_offset_s;
    std::size_t edge_pair;
};

ClockOffset clock_offset(const std::vector<ClockDelays>& pairs, double nominal_s);

// The delay that the PI table puts between a clock at the data code and the
// same clock at the edge code, which the model takes as the edge path's.
double table_delay_ps(const std::vector<PiEdges>& table, int code_data, int code_edge, std::size_t column, double period_ps);

}  // namespace gopar::meas
