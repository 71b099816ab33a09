#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>
#include <vector>

#include "mismatch.hpp"
#include "options.hpp"
#include "pushout.hpp"

using namespace gopar::meas;

namespace {

int run(int argc, char** argv)
{
    const Options options(argc, argv, {"delays", "flop", "slope-points", "growth", "sigmas"}, {});
    const double growth = options.has("growth") ? options.number("growth") : 0.10;
    const double sigmas = options.has("sigmas") ? options.number("sigmas") : 3.0;
    if (!(sigmas > 0))
        throw std::invalid_argument("--sigmas must be positive");
    if (!options.has("delays") && !options.has("flop"))
        throw std::invalid_argument("give --delays, --flop or both");

    std::vector<Contribution> contributions;
    if (options.has("delays"))
        for (const std::string& path : options.list("delays"))
            for (const DelayShift& shift : read_delay_shifts(path))
                contributions.push_back(delay_contribution(shift));

    // The slope comes from two nominal cases near the push-out, "offset clock_to_q" each.
    if (options.has("flop")) {
        const std::vector<PushoutCase> near = read_pushout_cases(options.text("slope-points"));
        if (near.size() != 2 || !near[0].captured || !near[1].captured)
            throw std::invalid_argument("--slope-points needs exactly two captured cases");
        const double slope = pushout_slope(near[0].offset, near[0].clock_to_q, near[1].offset, near[1].clock_to_q);
        for (const FlopShift& shift : read_flop_shifts(options.text("flop")))
            contributions.push_back(flop_contribution(shift, growth, slope));
        std::printf("slope = %.4f\n", slope);
    } else if (options.has("slope-points")) {
        throw std::invalid_argument("--slope-points goes with --flop");
    }

    const double sigma = combined_sigma(contributions);
    const auto largest = std::max_element(contributions.begin(), contributions.end(), [](const Contribution& a, const Contribution& b) {
        return std::fabs(a.per_sigma) < std::fabs(b.per_sigma);
    });
    std::printf("sigma_ps = %.3f\nallowance_ps = %.3f\ndevices = %zu\nlargest_ps = %.3f\n", sigma, sigmas * sigma,
                contributions.size(), std::fabs(largest->per_sigma));
    std::fprintf(stderr, "largest contribution from %s\n", largest->device.c_str());
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    return guarded_main("meas_mismatch", run, argc, argv);
}
