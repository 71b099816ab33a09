#include "bits.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "prbs.hpp"

namespace gopar::meas {

void require_bits(const std::vector<int>& bits, const std::string& what)
{
    for (int b : bits)
        if (b != 0 && b != 1)
            throw std::invalid_argument(what + " holds a value other than 0 or 1");
}

std::vector<int> sample_at_clock(const Wave& wave, const std::string& clock, double vth, const std::vector<std::string>& names,
                                 double delay)
{
    if (names.empty())
        throw std::invalid_argument("no data columns to sample");
    if (!std::isfinite(delay))
        throw std::invalid_argument("sampling delay is not finite");
    std::vector<const std::vector<double>*> data;
    for (const auto& name : names)
        data.push_back(&wave.column(name));

    const std::vector<double> edges = wave.rising(clock, vth);
    if (edges.empty())
        throw std::runtime_error("clock " + clock + " never rises through " + std::to_string(vth) + " V");

    std::vector<int> stream;
    stream.reserve(edges.size() * names.size());
    for (double edge : edges) {
        const double t = edge + delay;
        if (t > wave.end())
            break;
        for (const auto& name : names)
            stream.push_back(wave.at(name, t) > vth ? 1 : 0);
    }
    if (stream.empty())
        throw std::runtime_error("no clock edge leaves a sample inside the wave");
    return stream;
}

PrbsAlignment align_prbs(const std::vector<int>& stream, int order, std::size_t skip)
{
    if (order != 7 && order != 15)
        throw std::invalid_argument("align_prbs searches PRBS7 and PRBS15 only");
    if (stream.size() <= skip)
        throw std::invalid_argument("no bits left after skipping " + std::to_string(skip));
    require_bits(stream, "stream");

    Prbs generator(order);
    const std::size_t period = static_cast<std::size_t>(generator.period());
    std::vector<int> reference(period);
    for (auto& bit : reference)
        bit = generator.next();

    const std::size_t compared = stream.size() - skip;
    auto count_errors = [&](std::size_t rotation, std::size_t length, std::size_t limit) {
        std::size_t errors = 0;
        std::size_t index = rotation;
        for (std::size_t j = 0; j < length && errors <= limit; ++j) {
            errors += static_cast<std::size_t>(stream[skip + j] != reference[index]);
            if (++index == period)
                index = 0;
        }
        return errors;
    };

    // Seed the search with the best rotation over a short prefix, then give
    // up on every other rotation once it is worse, because a wrong rotation
    // disagrees on about half the bits.
    const std::size_t prefix = std::min<std::size_t>(compared, 256);
    std::size_t seed_rotation = 0;
    std::size_t seed_errors = prefix + 1;
    for (std::size_t rotation = 0; rotation < period; ++rotation) {
        const std::size_t errors = count_errors(rotation, prefix, seed_errors);
        if (errors < seed_errors) {
            seed_errors = errors;
            seed_rotation = rotation;
        }
    }
    PrbsAlignment best{seed_rotation, count_errors(seed_rotation, compared, compared), compared};

    for (std::size_t rotation = 0; rotation < period; ++rotation) {
        const std::size_t errors = count_errors(rotation, compared, best.errors);
        if (errors < best.errors || (errors == best.errors && rotation < best.rotation))
            best = {rotation, errors, compared};
    }
    return best;
}

std::uint64_t prbs_phase(int order, std::uint32_t state)
{
    Prbs generator(order);
    Prbs target(order, state);
    const std::uint64_t period = generator.period();
    for (std::uint64_t phase = 0; phase < period; ++phase) {
        if (generator.state() == target.state())
            return phase;
        generator.next();
    }
    throw std::logic_error("PRBS state not found in one period");
}

}  // namespace gopar::meas
