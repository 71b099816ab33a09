#pragma once

#include <string>
#include <vector>

namespace gopar::meas {

// One simulated case of a flop near its edge. The offset grows towards the safe side (data earlier
// than the edge for setup, later for hold), and a case where the flop missed the new value has no
// clock-to-q.
struct PushoutCase {
    double offset;
    bool captured;
    double clock_to_q;
};

struct Pushout {
    double settled;  // clock-to-q at the safest offset
    double offset;   // where clock-to-q first grows past (1 + growth) x settled
};

// Walks from the safe side to the first case past the limit or missing, and interpolates the offset
// linearly between it and the case before. A missed capture counts as an infinite clock-to-q, so
// the push-out then lands on the last case that met the limit.
Pushout clock_to_q_pushout(std::vector<PushoutCase> cases, double growth);

// One line "offset clock_to_q" or "offset none", numbers whole.
PushoutCase parse_pushout_case(const std::string& line);

// Cases of a file, skipping blank lines and lines that begin with #.
std::vector<PushoutCase> read_pushout_cases(const std::string& path);

}  // namespace gopar::meas
