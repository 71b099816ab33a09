#pragma once

#include <string>
#include <vector>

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

// One block group of the supply: the currents of its ammeters, each
// taken into the block, with the sign it enters the group's sum.
struct SupplyTerm {
    std::string current;
    int sign;
};

struct SupplyGroup {
    std::string name;
    std::vector<SupplyTerm> terms;
};

struct GroupEnergy {
    std::string name;
    double pj_per_bit;
};

// Reads "name=i(a)-i(b)+i(c)"; the name may hold lower-case letters, digits and '_'.
SupplyGroup parse_supply_group(const std::string& text);

// Energy of each group over [t0, t1]. A group that draws no power, or groups whose
// sum misses the supply's own power (signed, as supply_energy gives it) by more
// than 0.1 %, are errors, because an ammeter is then reversed or a block is missing.
std::vector<GroupEnergy> split_energy(const Wave& wave, const std::vector<SupplyGroup>& groups, double vdd, double t0, double t1, double bitrate,
                                      double supply_power_w);

}  // namespace gopar::meas
