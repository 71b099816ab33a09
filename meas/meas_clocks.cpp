#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>
#include <vector>

#include "clock_delay.hpp"
#include "options.hpp"
#include "pi_steps.hpp"
#include "wave.hpp"

using namespace gopar::meas;

namespace {

int run(int argc, char** argv)
{
    const Options options(argc, argv,
                          {"wave", "ckd", "ckdb", "cke", "ckeb", "vth", "period-ps", "ui-ps", "from-ps", "to-ps", "pi-table", "code-data", "code-edge"}, {});

    const double period_ps = options.number("period-ps");
    const double nominal_ps = options.number("ui-ps") / 2.0;
    const double vth = options.number("vth");
    const long code_data = options.integer("code-data");
    const long code_edge = options.integer("code-edge");
    const std::vector<PiEdges> table = read_pi_table(options.text("pi-table"));
    const Wave wave = read_wave(options.text("wave"));
    const double from_s = options.number("from-ps") * 1e-12;
    const double to_s = std::min(options.number("to-ps") * 1e-12, wave.end());

    // LANE CLOCKS
    const char* labels[2] = {"ckd_cke", "ckdb_ckeb"};
    const std::vector<ClockDelays> pairs{
        clock_delays(wave, options.text("ckd"), options.text("cke"), vth, period_ps * 1e-12, nominal_ps * 1e-12, from_s, to_s),
        clock_delays(wave, options.text("ckdb"), options.text("ckeb"), vth, period_ps * 1e-12, nominal_ps * 1e-12, from_s, to_s)};
    const ClockOffset offset = clock_offset(pairs, nominal_ps * 1e-12);

    // MODEL AT THE SAME CODES
    double model_ps[2];
    double model_offset_ps = 0.0;
    double gap_ps = 0.0;
    for (std::size_t p = 0; p < 2; ++p) {
        model_ps[p] = table_delay_ps(table, static_cast<int>(code_data), static_cast<int>(code_edge), p, period_ps);
        model_offset_ps = std::max(model_offset_ps, std::fabs(model_ps[p] - nominal_ps));
        gap_ps = std::max(gap_ps, std::fabs(pairs[p].mean_s * 1e12 - model_ps[p]));
    }

    for (std::size_t p = 0; p < 2; ++p) {
        const ClockDelays& pair = pairs[p];
        std::printf("clock_delay_%s_ps = %.3f\n", labels[p], pair.mean_s * 1e12);
        std::printf("clock_worst_%s_ps = %.3f\n", labels[p], pair.delay_s[pair.worst] * 1e12);
        std::printf("clock_worst_%s_at_ps = %.1f\n", labels[p], pair.at_s[pair.worst] * 1e12);
        std::printf("clock_edges_%s = %zu\n", labels[p], pair.delay_s.size());
        std::printf("model_delay_%s_ps = %.3f\n", labels[p], model_ps[p]);
    }
    std::printf("clock_offset_ps = %.3f\n", offset.mean_offset_s * 1e12);
    std::printf("clock_offset_edge_ps = %.3f\n", offset.edge_offset_s * 1e12);
    std::printf("model_clock_offset_ps = %.3f\n", model_offset_ps);
    std::printf("clock_model_gap_ps = %.3f\n", gap_ps);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    return guarded_main("meas_clocks", run, argc, argv);
}
