#include "prbs.hpp"

#include <stdexcept>
#include <string>

namespace gopar::meas {

namespace {

int tap_for(int order)
{
    switch (order) {
    case 7: return 6;
    case 15: return 14;
    case 31: return 28;
    default: throw std::invalid_argument("PRBS order " + std::to_string(order) + " not supported (7, 15, 31)");
    }
}

}  // namespace

Prbs::Prbs(int order)
    : order_(order), tap_(tap_for(order)), mask_(static_cast<std::uint32_t>((std::uint64_t{1} << order) - 1)), state_(mask_)
{
}

Prbs::Prbs(int order, std::uint32_t seed) : Prbs(order)
{
    if (seed == 0 || (seed & ~mask_) != 0)
        throw std::invalid_argument("PRBS" + std::to_string(order) + " seed must be non-zero and fit in " + std::to_string(order) + " bits");
    state_ = seed;
}

int Prbs::next()
{
    const std::uint32_t bit = ((state_ >> (order_ - 1)) ^ (state_ >> (tap_ - 1))) & 1u;
    state_ = ((state_ << 1) | bit) & mask_;
    return static_cast<int>(bit);
}

}  // namespace gopar::meas
