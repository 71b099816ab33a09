#include <algorithm>
#include <cstdio>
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
    const Options options(argc, argv, {"wave", "vth", "from-ps", "label", "capture", "data", "setup-ps"}, {});

    const std::vector<std::string> label = options.list("label");
    const std::vector<std::string> capture = options.list("capture");
    const std::vector<std::string> data = options.list("data");
    const std::vector<std::string> setup_text = options.list("setup-ps");
    if (capture.size() != label.size() || data.size() != label.size() || setup_text.size() != label.size())
        throw std::invalid_argument("--label, --capture, --data and --setup-ps need one entry per capture each");

    std::vector<double> setup;
    for (const std::string& text : setup_text) {
        std::size_t used = 0;
        const double value = std::stod(text, &used);
        if (used != text.size())
            throw std::invalid_argument("--setup-ps entry '" + text + "' is not a number");
        setup.push_back(value * 1e-12);
    }

    const double vth = options.number("vth");
    const double from = options.number("from-ps") * 1e-12;
    const Wave wave = read_wave(options.text("wave"));

    // CAPTURES
    double worst = std::numeric_limits<double>::infinity();
    std::string worst_label;
    for (std::size_t i = 0; i < label.size(); ++i) {
        const CaptureWindow window = capture_window(wave, capture[i], data[i], vth, from);
        const double slack = window.before_s - setup[i];
        std::printf("%s_setup_slack_ps = %.2f\n%s_before_ps = %.2f\n%s_after_ps = %.2f\n%s_edges = %zu\n", label[i].c_str(),
                    slack * 1e12, label[i].c_str(), window.before_s * 1e12, label[i].c_str(), window.after_s * 1e12, label[i].c_str(),
                    window.edges);
        if (slack < worst) {
            worst = slack;
            worst_label = label[i];
        }
    }
    std::printf("worst_setup_slack_ps = %.2f\n", worst * 1e12);
    std::fprintf(stderr, "worst setup slack at %s\n", worst_label.c_str());
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    return guarded_main("meas_capture", run, argc, argv);
}
