#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "offset.hpp"
#include "options.hpp"

using namespace gopar::meas;

namespace {

int run(int argc, char** argv)
{
    const Options options(argc, argv, {"runs", "draws", "step-sigma", "agreement"}, {"predict"});

    // PREDICTION
    // Each seed's offset from the nominal and the device runs alone, which place the seeds' search.
    if (options.flag("predict")) {
        if (options.has("agreement"))
            throw std::invalid_argument("--predict takes no --agreement");
        const OffsetRuns runs = read_offset_runs(options.text("runs"));
        const OffsetDraws draws = read_offset_draws(options.text("draws"));
        const std::vector<double> slopes = offset_slopes_mv(runs, draws, options.number("step-sigma"));
        for (const auto& [seed, draw] : draws.seeds)
            std::printf("predicted_mv_%d = %.4f\n", seed, predict_offset_mv(slopes, runs.nominal_mv, draw));
        return 0;
    }

    const double agreement = options.number("agreement");
    if (!(agreement > 0.0))
        throw std::invalid_argument("--agreement must be positive");
    const OffsetRuns runs = read_offset_runs(options.text("runs"));
    const OffsetDraws draws = read_offset_draws(options.text("draws"));
    const OffsetFit fit = fit_offset(runs, draws, options.number("step-sigma"));

    // A fit that misses the held-out seeds says nothing about the tails, so it fails.
    if (fit.residual_sigma_mv > agreement * fit.fit_sigma_mv) {
        std::fprintf(stderr, "meas_offset: residual sigma %.3f mV is above %.3g of the fit's sigma\n", fit.residual_sigma_mv, agreement);
        std::fprintf(stderr, "meas_offset: largest residual %.3f mV at seed %d\n", fit.residual_max_mv, fit.residual_max_seed);
        return 1;
    }

    // FIGURES
    std::printf("offset_nominal_mv = %.3f\n", runs.nominal_mv);
    std::printf("offset_fit_sigma_mv = %.3f\n", fit.fit_sigma_mv);
    std::printf("offset_direct_mean_mv = %.3f\n", fit.direct_mean_mv);
    std::printf("offset_direct_sigma_mv = %.3f\n", fit.direct_sigma_mv);
    std::printf("offset_direct_3sigma_mv = %.3f\n", std::fabs(fit.direct_mean_mv) + 3.0 * fit.direct_sigma_mv);
    std::printf("offset_residual_mean_mv = %.3f\n", fit.residual_mean_mv);
    std::printf("offset_residual_sigma_mv = %.3f\n", fit.residual_sigma_mv);
    std::printf("offset_residual_max_mv = %.3f\n", fit.residual_max_mv);
    std::printf("offset_residual_max_seed = %d\n", fit.residual_max_seed);
    std::printf("offset_mean_mv = %.3f\n", fit.mean_mv);
    std::printf("offset_sigma_mv = %.3f\n", fit.sigma_mv);
    std::printf("offset_3sigma_mv = %.3f\n", fit.three_sigma_mv);
    std::printf("fit_devices = %zu\n", draws.devices.size());
    std::printf("heldout_seeds = %d\n", fit.seeds);

    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    return guarded_main("meas_offset", run, argc, argv);
}
