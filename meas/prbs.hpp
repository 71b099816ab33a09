#pragma once

#include <cstddef>
#include <cstdint>

namespace gopar::meas {

// Fibonacci LFSR for PRBS7 (x^7 + x^6 + 1), PRBS15 (x^15 + x^14 + 1) and
// PRBS31 (x^31 + x^28 + 1). Each call returns the feedback bit, which is also
// shifted into bit 0, so the stream obeys s[n] = s[n - order] ^ s[n - tap].
class Prbs {
public:
    explicit Prbs(int order);                   // state all ones
    Prbs(int order, std::uint32_t seed);        // non-zero, at most order bits

    int next();

    int order() const { return order_; }
    std::uint32_t state() const { return state_; }
    std::uint64_t period() const { return (std::uint64_t{1} << order_) - 1; }

private:
    int order_;
    int tap_;
    std::uint32_t mask_;
    std::uint32_t state_;
};

}  // namespace gopar::meas
