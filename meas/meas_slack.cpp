#include <algorithm>
#include <cstdio>
#include <iostream>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include "options.hpp"
#include "slack.hpp"
#include "wave.hpp"

using namespace gopar::meas;

namespace {

int run(int argc, char** argv)
{
    const Options options(argc, argv,
                          {"wave", "vth", "setup-rise-ps", "setup-fall-ps", "select-setup-rise-ps", "select-setup-fall-ps", "from-ps", "capture", "data",
                           "a", "b", "input-launch", "select", "select-launch"},
                          {});

    const std::vector<std::string> capture = options.list("capture");
    const std::vector<std::string> data = options.list("data");
    const std::vector<std::string> a = options.list("a");
    const std::vector<std::string> b = options.list("b");
    const std::vector<std::string> input_launch = options.list("input-launch");
    const std::vector<std::string> select = options.list("select");
    const std::vector<std::string> select_launch = options.list("select-launch");
    for (const auto* list : {&data, &a, &b, &input_launch, &select, &select_launch})
        if (list->size() != capture.size())
            throw std::invalid_argument("--capture, --data, --a, --b, --input-launch, --select and --select-launch need one name per slice each");

    const double vth = options.number("vth");
    const Setup setup{options.number("setup-rise-ps") * 1e-12, options.number("setup-fall-ps") * 1e-12};
    const double from = options.number("from-ps") * 1e-12;

    // A flop with the mux folded into its master takes the select's own setup, and --data then
    // only names the slice.
    const bool folded = options.has("select-setup-rise-ps") || options.has("select-setup-fall-ps");
    const Setup select_setup = folded ? Setup{options.number("select-setup-rise-ps") * 1e-12, options.number("select-setup-fall-ps") * 1e-12} : setup;
    const Wave wave = read_wave(options.text("wave"));

    // SLICES
    double slicer_worst = std::numeric_limits<double>::infinity();
    double loop_worst = std::numeric_limits<double>::infinity();
    std::size_t slicer_captures = 0;
    std::size_t loop_captures = 0;
    std::size_t fewest_edges = std::numeric_limits<std::size_t>::max();
    std::string per_slice;
    for (std::size_t i = 0; i < capture.size(); ++i) {
        const DfeSlice slice{capture[i], data[i], a[i], b[i], input_launch[i], select[i], select_launch[i]};
        const SliceSlack slack = folded ? folded_slack(wave, slice, vth, setup, select_setup, from) : dfe_slack(wave, slice, vth, setup, from);
        if (slack.slicer.captures == 0)
            throw std::runtime_error(data[i] + " never settles through a slicer input, so the slicer path is not covered");
        if (slack.loop.captures == 0)
            throw std::runtime_error(data[i] + " never settles through the select, so the loop path is not covered");

        slicer_worst = std::min(slicer_worst, slack.slicer.worst_s);
        loop_worst = std::min(loop_worst, slack.loop.worst_s);
        slicer_captures += slack.slicer.captures;
        loop_captures += slack.loop.captures;
        fewest_edges = std::min(fewest_edges, slack.capture_edges);

        char line[256];
        std::snprintf(line, sizeof line, "%s_slack_slicer_path_ps = %.2f\n%s_slack_loop_path_ps = %.2f\n", data[i].c_str(),
                      slack.slicer.worst_s * 1e12, data[i].c_str(), slack.loop.worst_s * 1e12);
        per_slice += line;
    }

    std::printf("slack_slicer_path_ps = %.2f\n", slicer_worst * 1e12);
    std::printf("slack_loop_path_ps = %.2f\n", loop_worst * 1e12);
    std::printf("slicer_path_captures = %zu\n", slicer_captures);
    std::printf("loop_path_captures = %zu\n", loop_captures);
    std::printf("capture_edges = %zu\n", fewest_edges);
    std::fputs(per_slice.c_str(), stdout);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    return guarded_main("meas_slack", run, argc, argv);
}
