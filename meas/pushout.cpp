#include "pushout.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

#include "options.hpp"

namespace gopar::meas {

Pushout clock_to_q_pushout(std::vector<PushoutCase> cases, double growth)
{
    if (!std::isfinite(growth) || growth <= 0)
        throw std::invalid_argument("push-out growth must be positive");
    if (cases.size() < 3)
        throw std::invalid_argument("push-out needs at least three cases, got " + std::to_string(cases.size()));
    std::sort(cases.begin(), cases.end(), [](const PushoutCase& a, const PushoutCase& b) { return a.offset > b.offset; });
    for (std::size_t i = 1; i < cases.size(); ++i)
        if (cases[i].offset == cases[i - 1].offset)
            throw std::invalid_argument("offset " + std::to_string(cases[i].offset) + " given twice");

    const PushoutCase& safest = cases.front();
    if (!safest.captured || !(safest.clock_to_q > 0))
        throw std::runtime_error("the safest case at offset " + std::to_string(safest.offset) + " has no positive clock-to-q");
    const double limit = (1 + growth) * safest.clock_to_q;

    for (std::size_t i = 1; i < cases.size(); ++i) {
        const PushoutCase& now = cases[i];
        if (now.captured && now.clock_to_q <= limit)
            continue;
        const PushoutCase& before = cases[i - 1];
        if (!now.captured)
            return {safest.clock_to_q, before.offset};
        const double share = (limit - before.clock_to_q) / (now.clock_to_q - before.clock_to_q);
        return {safest.clock_to_q, before.offset + share * (now.offset - before.offset)};
    }
    throw std::runtime_error("clock-to-q never grows past the limit down to offset " + std::to_string(cases.back().offset));
}

PushoutCase parse_pushout_case(const std::string& line)
{
    std::istringstream words(line);
    std::string offset, clock_to_q, rest;
    if (!(words >> offset >> clock_to_q) || (words >> rest))
        throw std::invalid_argument("expected 'offset clock_to_q' or 'offset none', got '" + line + "'");
    if (clock_to_q == "none")
        return {whole_number(offset), false, 0};
    return {whole_number(offset), true, whole_number(clock_to_q)};
}

std::vector<PushoutCase> read_pushout_cases(const std::string& path)
{
    std::vector<PushoutCase> cases;
    for (const auto& [number, line] : data_lines(path)) {
        try {
            cases.push_back(parse_pushout_case(line));
        } catch (const std::exception& error) {
            throw std::runtime_error(path + ":" + std::to_string(number) + ": " + error.what());
        }
    }
    return cases;
}

}  // namespace gopar::meas
