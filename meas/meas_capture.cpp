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
    const Options options(argc, argv, {"wave", "vth", "from-ps", "label", "capture", "data", "setup-ps", "hold-ps"}, {});

    const std::vector<std::string> label = options.list("label");
    const std::vector<std::string> capture = options.list("capture");
    const std::vector<std::string> data = options.list("data");
    if (capture.size() != label.size() || data.size() != label.size())
        throw std::invalid_argument("--label, --capture and --data need one entry per capture each");

    auto times_of = [&](const std::string& name) {
        const std::vector<std::string> texts = options.list(name);
        if (texts.size() != label.size())
            throw std::invalid_argument("--" + name + " needs one entry per capture");
        std::vector<double> times;
        for (const std::string& text : texts) {
            std::size_t used = 0;
            const double value = std::stod(text, &used);
            if (used != text.size())
                throw std::invalid_argument("--" + name + " entry '" + text + "' is not a number");
            times.push_back(value * 1e-12);
        }
        return times;
    };
    const std::vector<double> setup = times_of("setup-ps");
    const std::vector<double> hold = options.has("hold-ps") ? times_of("hold-ps") : std::vector<double>{};

    const double vth = options.number("vth");
    const double from = options.number("from-ps") * 1e-12;
    const Wave wave = read_wave(options.text("wave"));

    // CAPTURES
    double worst = std::numeric_limits<double>::infinity();
    double worst_hold = std::numeric_limits<double>::infinity();
    std::string worst_label;
    std::string worst_hold_label;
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
        if (!hold.empty()) {
            const double hold_slack = window.after_s - hold[i];
            std::printf("%s_hold_slack_ps = %.2f\n", label[i].c_str(), hold_slack * 1e12);
            if (hold_slack < worst_hold) {
                worst_hold = hold_slack;
                worst_hold_label = label[i];
            }
        }
    }
    std::printf("worst_setup_slack_ps = %.2f\n", worst * 1e12);
    std::fprintf(stderr, "worst setup slack at %s\n", worst_label.c_str());
    if (!hold.empty()) {
        std::printf("worst_hold_slack_ps = %.2f\n", worst_hold * 1e12);
        std::fprintf(stderr, "worst hold slack at %s\n", worst_hold_label.c_str());
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    return guarded_main("meas_capture", run, argc, argv);
}
