#include <cstdio>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "lock.hpp"
#include "options.hpp"

using namespace gopar::meas;

namespace {

int run(int argc, char** argv)
{
    const Options options(argc, argv, {"runs", "seeds", "ppm"}, {});
    std::ifstream in(options.text("runs"));
    if (!in)
        throw std::runtime_error("cannot open " + options.text("runs"));
    std::vector<long> ppms;
    for (const auto& item : options.list("ppm")) {
        std::size_t used = 0;
        ppms.push_back(std::stol(item, &used));
        if (used != item.size())
            throw std::invalid_argument("--ppm holds a non-integer: '" + item + "'");
    }
    const LockFigures figures = score_lock_runs(read_lock_runs(in), options.integer("seeds"), ppms);

    std::printf("lock_short_us = %.4f\n", figures.lock_short.worst_us);
    std::printf("lock_long_us = %.4f\n", figures.lock_long.worst_us);
    std::printf("lock_short_held_runs = %ld\n", figures.lock_short.held_runs);
    std::printf("lock_long_held_runs = %ld\n", figures.lock_long.held_runs);
    std::printf("lock_short_runs = %ld\n", figures.lock_short.runs);
    std::printf("lock_long_runs = %ld\n", figures.lock_long.runs);
    std::printf("margin_long_ui = %.4f\n", figures.margin_long.margin_ui);
    std::printf("margin_long_early_ui = %.4f\n", figures.margin_long.early_ui);
    std::printf("margin_long_late_ui = %.4f\n", figures.margin_long.late_ui);
    std::printf("margin_18db_ui = %.4f\n", figures.margin_18db_ui);
    std::fprintf(stderr, "worst short run: seed %ld at %+ld ppm, worst long run: seed %ld at %+ld ppm\n",
                 figures.lock_short.worst_seed, figures.lock_short.worst_ppm, figures.lock_long.worst_seed,
                 figures.lock_long.worst_ppm);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    return guarded_main("meas_lock", run, argc, argv);
}
