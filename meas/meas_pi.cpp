#include <algorithm>
#include <cstdio>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "options.hpp"
#include "pi_steps.hpp"
#include "wave.hpp"

using namespace gopar::meas;

namespace {

std::string steps_text(const std::vector<PiEdges>& table, double period_ps)
{
    const PiSteps steps = pi_steps(column_of(table, 0), period_ps);
    const double delay = data_edge_delay_ps(table, period_ps);
    char text[512];
    std::snprintf(text, sizeof text,
                  "nonmonotonic_steps = %d\nmax_step_ps = %.3f\nmax_step_code = %d\nmin_step_ps = %.3f\nmin_step_code = %d\ndata_edge_delay_ps = %.3f\n",
                  steps.nonmonotonic, steps.max_ps, steps.max_code, steps.min_ps, steps.min_code, delay);
    return text;
}

int run(int argc, char** argv)
{
    const Options options(argc, argv,
                          {"wave", "reference", "reference-vth", "outputs", "vth", "period-ps", "start-ps", "hold-periods", "codes",
                           "code-step", "table-out", "table", "edge-code-offset", "changes", "divider-half-ps"},
                          {});
    const double period_ps = options.number("period-ps");
    if (!(period_ps > 0.0))
        throw std::invalid_argument("--period-ps must be positive");

    // TABLE ALONE
    if (options.has("table")) {
        for (const char* name : {"wave", "reference", "reference-vth", "outputs", "vth", "start-ps", "hold-periods", "codes", "code-step", "table-out",
                                 "edge-code-offset"})
            if (options.has(name))
                throw std::invalid_argument(std::string("--") + name + " belongs to a wave run, not to --table");
        std::fputs(steps_text(read_pi_table(options.text("table")), period_ps).c_str(), stdout);
        return 0;
    }

    // CODE CHANGES WHILE RUNNING
    if (options.has("changes")) {
        for (const char* name : {"reference", "reference-vth", "start-ps", "hold-periods", "codes", "code-step", "table-out", "edge-code-offset"})
            if (options.has(name))
                throw std::invalid_argument(std::string("--") + name + " belongs to a sweep, not to --changes");
        const double divider_half_ps = options.number("divider-half-ps");
        if (!(divider_half_ps > 0.0))
            throw std::invalid_argument("--divider-half-ps must be positive");
        std::vector<double> changes = read_change_times_ps(options.text("changes"));
        for (double& t : changes)
            t *= 1e-12;
        const std::vector<std::string> outputs = options.list("outputs");
        const PiGlitches glitches = measure_pi_glitches(read_wave(options.text("wave")), outputs, options.number("vth"), period_ps * 1e-12, changes);
        const auto position = std::find(outputs.begin(), outputs.end(), glitches.glitch_output) - outputs.begin();
        std::printf("max_glitch_ps = %.3f\nglitch_change = %d\nglitch_output = %ld\n", glitches.max_glitch_ps, glitches.glitch_change,
                    static_cast<long>(position));
        std::printf("min_half_period_ps = %.3f\nhalf_period_change = %d\n", glitches.min_half_period_ps, glitches.half_period_change);
        std::printf("half_period_below_divider = %d\nedge_slips = %d\ncode_changes = %zu\n",
                    glitches.min_half_period_ps < divider_half_ps ? 1 : 0, glitches.slips, changes.size());
        return 0;
    }

    // SWEEP WAVE
    const std::vector<std::string> outputs = options.list("outputs");
    const long codes = options.integer("codes");
    const long step = options.integer("code-step");
    if (codes < 2 || step < 1 || codes % step != 0)
        throw std::invalid_argument("--code-step must divide --codes");

    // One path gives ckd and ckdb, and the edge clocks are read at the data code plus the offset.
    long edge_offset = 0;
    if (outputs.size() == 2) {
        edge_offset = options.integer("edge-code-offset");
        if (edge_offset < 1 || edge_offset >= codes || edge_offset % step != 0)
            throw std::invalid_argument("--edge-code-offset must be a multiple of --code-step inside the codes");
    } else if (outputs.size() != 4) {
        throw std::invalid_argument("--outputs needs ckd and ckdb, or ckd, ckdb, cke and ckeb");
    } else if (options.has("edge-code-offset")) {
        throw std::invalid_argument("--edge-code-offset belongs to a sweep of ckd and ckdb alone");
    }
    const long hold = options.integer("hold-periods");
    if (hold < 1)
        throw std::invalid_argument("--hold-periods must be at least 1");

    PiSweep sweep;
    sweep.reference = options.text("reference");
    sweep.reference_vth = options.number("reference-vth");
    sweep.outputs = outputs;
    sweep.vth = options.number("vth");
    sweep.period_s = period_ps * 1e-12;
    sweep.start_s = options.number("start-ps") * 1e-12;
    sweep.hold_periods = static_cast<int>(hold);
    sweep.windows = static_cast<int>(codes / step);
    const std::string table_path = options.text("table-out");

    const PiMeasured measured = measure_pi_sweep(read_wave(options.text("wave")), sweep);
    std::vector<PiEdges> table = fill_codes(measured.edges, static_cast<int>(codes), static_cast<int>(step), period_ps);
    if (edge_offset > 0)
        table = edges_from_data_codes(table, static_cast<int>(edge_offset));
    std::string comment = "code t_ckd_ps t_ckdb_ps t_cke_ps t_ckeb_ps (rising vdd/2 at the clock loads after the ck0 source, modulo " +
                          options.text("period-ps") + " ps)";
    if (step > 1)
        comment += ", measured at every " + std::to_string(step) + "th code and linearly interpolated around the period in between";
    if (edge_offset > 0)
        comment += ", edge clocks taken from the data path at code + " + std::to_string(edge_offset);
    const std::string steps = steps_text(table, period_ps);
    write_pi_table(table_path, table, comment);

    std::fputs(steps.c_str(), stdout);
    std::printf("duty_pct = %.3f\n", std::max(measured.duty_max_pct - 50.0, 50.0 - measured.duty_min_pct));
    std::printf("duty_min_pct = %.3f\n", measured.duty_min_pct);
    std::printf("duty_max_pct = %.3f\n", measured.duty_max_pct);
    std::printf("codes_measured = %d\n", sweep.windows);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    return guarded_main("meas_pi", run, argc, argv);
}
