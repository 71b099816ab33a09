#pragma once

#include <cstddef>
#include <vector>

namespace gopar::meas {

struct Votes {
    std::size_t early;        // edge equals the bit before the transition
    std::size_t late;         // edge equals the bit after it
    std::size_t transitions;
};

// Alexander phase detector over a data stream and its edge stream, where
// edge[i] lies between data[i] and data[i + 1]. The edge stream may be one
// shorter than the data, and a last edge with no following bit is ignored.
Votes alexander_votes(const std::vector<int>& data, const std::vector<int>& edge);

// |early - late| / (early + late), 0 when balanced and 1 when one-sided. No
// vote at all is an error.
double vote_imbalance(const Votes& votes);

}  // namespace gopar::meas
