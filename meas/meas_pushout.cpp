#include <cstdio>

#include "options.hpp"
#include "pushout.hpp"

using namespace gopar::meas;

namespace {

int run(int argc, char** argv)
{
    const Options options(argc, argv, {"points", "growth"}, {});
    const double growth = options.has("growth") ? options.number("growth") : 0.10;
    const Pushout pushout = clock_to_q_pushout(read_pushout_cases(options.text("points")), growth);
    std::printf("settled_ps = %.3f\npushout_ps = %.3f\n", pushout.settled, pushout.offset);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    return guarded_main("meas_pushout", run, argc, argv);
}
