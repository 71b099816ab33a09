#include "energy.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <stdexcept>

namespace gopar::meas {

namespace {

Energy integrate(const Wave& wave, const std::function<double(double)>& power, double t0, double t1, double bitrate)
{
    if (!(bitrate > 0.0) || !std::isfinite(bitrate))
        throw std::invalid_argument("bit rate must be positive");
    if (!(t1 > t0))
        throw std::invalid_argument("energy window must end after it starts");
    if (t0 < wave.start() || t1 > wave.end())
        throw std::out_of_range("energy window lies outside the wave");

    const std::vector<double>& time = wave.time();
    double area = 0.0;
    double t_previous = t0;
    double p_previous = power(t0);
    const auto first = std::upper_bound(time.begin(), time.end(), t0);
    for (auto it = first; it != time.end() && *it < t1; ++it) {
        const double p = power(*it);
        area += 0.5 * (p + p_previous) * (*it - t_previous);
        t_previous = *it;
        p_previous = p;
    }
    area += 0.5 * (power(t1) + p_previous) * (t1 - t_previous);

    const double mean = area / (t1 - t0);
    return {mean, std::fabs(mean) / bitrate * 1e12};
}

}  // namespace

Energy supply_energy(const Wave& wave, const std::string& current, double vdd, double t0, double t1, double bitrate)
{
    if (!(vdd > 0.0) || !std::isfinite(vdd))
        throw std::invalid_argument("supply voltage must be positive");
    wave.column(current);
    return integrate(wave, [&](double t) { return vdd * wave.at(current, t); }, t0, t1, bitrate);
}

Energy supply_energy(const Wave& wave, const std::string& current, const std::string& voltage, double t0, double t1, double bitrate)
{
    wave.column(current);
    wave.column(voltage);
    return integrate(wave, [&](double t) { return wave.at(voltage, t) * wave.at(current, t); }, t0, t1, bitrate);
}

}  // namespace gopar::meas
