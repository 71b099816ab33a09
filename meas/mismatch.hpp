#pragma once

#include <string>
#include <vector>

namespace gopar::meas {

// A path delay measured nominal and with one device's threshold shifted by shift (V), whose
// mismatch sigma is sigma (V).
struct DelayShift {
    std::string device;
    double sigma;
    double shift;
    double nominal;
    double shifted;
};

// A flop's clock-to-q with one device shifted, at a data offset near its push-out and at a safe one.
// The push-out limit moves with the safe clock-to-q, so the setup or hold moves by
// (near change - (1 + growth) x safe change) / slope, where slope is the growth of clock-to-q per
// unit of offset lost near the push-out.
struct FlopShift {
    std::string device;
    double sigma;
    double shift;
    double near_nominal;
    double near_shifted;
    double safe_nominal;
    double safe_shifted;
};

struct Contribution {
    std::string device;
    double per_sigma;  // change of the path's timing for one sigma of this device
};

Contribution delay_contribution(const DelayShift& shift);
Contribution flop_contribution(const FlopShift& shift, double growth, double slope);

// Root sum of squares of the contributions.
double combined_sigma(const std::vector<Contribution>& contributions);

// Slope from two nominal cases "offset clock_to_q": clock-to-q gained per unit of offset lost.
double pushout_slope(double offset_a, double clock_to_q_a, double offset_b, double clock_to_q_b);

std::vector<DelayShift> read_delay_shifts(const std::string& path);
std::vector<FlopShift> read_flop_shifts(const std::string& path);

}  // namespace gopar::meas
