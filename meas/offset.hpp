#pragma once

#include <map>
#include <string>
#include <vector>

namespace gopar::meas {

// Input-referred offsets found by the slicer search (mV): the nominal cell,
// each device shifted alone by +step and -step sigma, and whole draws by seed.
struct OffsetRuns {
    double nominal_mv = 0.0;
    std::map<std::string, double> plus_mv;
    std::map<std::string, double> minus_mv;
    std::map<int, double> seed_mv;
};

// Each seed's draw of every device, as shift over that device's sigma.
struct OffsetDraws {
    std::vector<std::string> devices;
    std::map<int, std::vector<double>> seeds;
};

// Offset taken as linear in each device's draw z: nominal + sum(slope * z),
// with each slope (mV per sigma) from the central difference of its +-step
// runs. The held-out seeds give the residual of that fit, whose mean also
// takes up the nominal's search error and any even-order term.
struct OffsetFit {
    std::vector<double> slope_mv;
    double fit_sigma_mv = 0.0;
    double residual_mean_mv = 0.0;
    double residual_sigma_mv = 0.0;
    double residual_max_mv = 0.0;  // largest magnitude, with its sign
    int residual_max_seed = 0;
    double direct_mean_mv = 0.0;
    double direct_sigma_mv = 0.0;
    double mean_mv = 0.0;
    double sigma_mv = 0.0;
    double three_sigma_mv = 0.0;  // |mean| + 3 sigma
    int seeds = 0;
};

OffsetRuns read_offset_runs(const std::string& path);
OffsetDraws read_offset_draws(const std::string& path);

// Each device's slope (mV per sigma) in the order of draws.devices; seeds are not needed.
std::vector<double> offset_slopes_mv(const OffsetRuns& runs, const OffsetDraws& draws, double step_sigma);
double predict_offset_mv(const std::vector<double>& slope_mv, double nominal_mv, const std::vector<double>& draw);
OffsetFit fit_offset(const OffsetRuns& runs, const OffsetDraws& draws, double step_sigma);

}  // namespace gopar::meas
