#pragma once

#include <string>

#include "wave.hpp"

namespace gopar::meas {

struct Energy {
    double mean_power_w;  // signed mean of v * i, negative when the source delivers power
    double pj_per_bit;    // magnitude of the mean power over the bit rate
};

// Trapezoidal mean of vdd * i over [t0, t1] for a supply source current as
// ngspice gives it (negative out of the + terminal).
Energy supply_energy(const Wave& wave, const std::string& current, double vdd, double t0, double t1, double bitrate);

// Same with the supply voltage taken from a column.
Energy supply_energy(const Wave& wave, const std::string& current, const std::string& voltage, double t0, double t1, double bitrate);

}  // namespace gopar::meas
