#pragma once

#include <cstddef>
#include <cstdint>
#include <string>
#include <vector>

#include "wave.hpp"

namespace gopar::meas {

// Throws unless every value is 0 or 1, naming the list.
void require_bits(const std::vector<int>& bits, const std::string& what);

// Logic value (> vth) of each named column at every rising crossing of the
// clock plus delay (s), in the order of the names within each clock. A
// crossing whose sample time falls past the end of the wave is dropped.
std::vector<int> sample_at_clock(const Wave& wave, const std::string& clock, double vth, const std::vector<std::string>& names,
                                 double delay = 0.0);

struct PrbsAlignment {
    std::uint64_t rotation;  // stream[skip + j] is compared with bit rotation + j of the all-ones PRBS
    std::size_t errors;
    std::size_t bits;        // compared
};

// Best rotation of PRBS7 or PRBS15 against the stream after skip bits, in
// true polarity only. Ties go to the lowest rotation.
PrbsAlignment align_prbs(const std::vector<int>& stream, int order, std::size_t skip);

// Bit index of a state in the PRBS started from all ones.
std::uint64_t prbs_phase(int order, std::uint32_t state);

}  // namespace gopar::meas
