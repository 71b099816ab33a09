#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "options.hpp"
#include "scurve.hpp"
#include "wave.hpp"

using namespace gopar::meas;

namespace {

constexpr double period_ps = 125.0;
constexpr double search_low_ps = -20.0;
constexpr double search_high_ps = 60.0;
constexpr double search_step_ps = 0.25;

std::string bare(const std::string& name)
{
    if (name.size() > 3 && name.compare(0, 2, "v(") == 0 && name.back() == ')')
        return name.substr(2, name.size() - 3);
    return name;
}

std::vector<std::string> pair_of(const Options& options, const std::string& name)
{
    const auto items = options.list(name);
    if (items.size() != 2)
        throw std::invalid_argument("--" + name + " needs two names");
    return items;
}

// Mean phase of the clock's rising crossings after the bench clock's, circular over one period
double clock_phase_ps(const SlicerTrace& trace, double tck_ps)
{
    double x = 0;
    double y = 0;
    for (double t : trace.times) {
        const double angle = 2 * M_PI * (t * 1e12 - tck_ps) / period_ps;
        x += std::cos(angle);
        y += std::sin(angle);
    }
    const double phase = std::atan2(y, x) / (2 * M_PI) * period_ps;
    return phase < 0 ? phase + period_ps : phase;
}

std::vector<ScurvePoint> read_points(const std::string& path)
{
    std::vector<ScurvePoint> points;
    for (const auto& [number, line] : data_lines(path)) {
        ScurvePoint point{};
        std::istringstream row(line);
        std::string rest;
        if (!(row >> point.code >> point.early >> point.late >> point.transitions) || (row >> rest))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected 'code early late transitions'");
        points.push_back(point);
    }
    return points;
}

int run(int argc, char** argv)
{
    const Options options(argc, argv,
                          {"wave", "vth", "settle-ps", "from-ps", "samples", "tck-ps", "guard-ps", "signal", "data-clocks",
                           "plus", "minus", "clocks", "slicers", "points"},
                          {});

    // ZERO CROSSING OF A SWEEP
    if (options.has("points")) {
        if (options.has("wave"))
            throw std::invalid_argument("--points and --wave are separate runs");
        std::printf("crossing_code = %.3f\n", zero_crossing(read_points(options.text("points"))));
        return 0;
    }

    // VOTES AT ONE STATIC PHASE
    const Wave wave = read_wave(options.text("wave"));
    const double vth = options.number("vth");
    const double settle = options.number("settle-ps") * 1e-12;
    const double to = wave.end();
    const double tck_ps = options.number("tck-ps");
    const double guard = options.number("guard-ps") * 1e-12;
    const auto signal = pair_of(options, "signal");
    const auto edge_clocks = pair_of(options, "clocks");
    const auto edges = pair_of(options, "slicers");
    std::vector<SlicerTrace> edge_traces;
    for (int i = 0; i < 2; ++i)
        edge_traces.push_back(sample_slicer(wave, edge_clocks[i], edges[i], vth, settle, to, guard));

    // Without data slices only the apertures are measured.
    const std::vector<std::string> vote_options{"data-clocks", "plus", "minus", "from-ps", "samples"};
    std::size_t given = 0;
    for (const auto& name : vote_options)
        given += options.has(name);
    if (given != 0 && given != vote_options.size())
        throw std::invalid_argument("votes need --data-clocks, --plus, --minus, --from-ps and --samples together");
    std::string report;
    char line[300];
    if (given) {
        const auto data_clocks = pair_of(options, "data-clocks");
        const auto plus = pair_of(options, "plus");
        const auto minus = pair_of(options, "minus");
        const double from = options.number("from-ps") * 1e-12;
        const long samples = options.integer("samples");
        if (!(from > settle) || samples < 2)
            throw std::invalid_argument("--from-ps must follow --settle-ps, and --samples must be at least 2");
        std::vector<DataSlice> slices;
        for (int i = 0; i < 2; ++i)
            slices.push_back({sample_slicer(wave, data_clocks[i], plus[i], vth, settle, to, guard),
                              sample_slicer(wave, data_clocks[i], minus[i], vth, settle, to, guard)});
        const Votes votes = stream_votes(slices, edge_traces, from, static_cast<std::size_t>(samples));
        std::snprintf(line, sizeof line, "early = %zu\nlate = %zu\ntransitions = %zu\n", votes.early, votes.late,
                      votes.transitions);
        report += line;
        for (int i = 0; i < 2; ++i) {
            std::snprintf(line, sizeof line, "clock_%s_ps = %.3f\n", bare(data_clocks[i]).c_str(),
                          clock_phase_ps(slices[i].plus, tck_ps));
            report += line;
        }
    }

    // Only the slicers against zero sit on the crossings, so only their decisions pin down an aperture.
    auto y = [&](double t) { return wave.at(signal[0], t) - wave.at(signal[1], t); };
    for (int i = 0; i < 2; ++i) {
        const Aperture edge = decision_aperture({{&edge_traces[i], y}}, search_low_ps * 1e-12, search_high_ps * 1e-12,
                                                search_step_ps * 1e-12);
        const double clock = clock_phase_ps(edge_traces[i], tck_ps);
        const double aperture = edge.delay * 1e12;
        const std::string name = bare(edge_clocks[i]);
        std::snprintf(line, sizeof line,
                      "clock_%s_ps = %.3f\naperture_%s_ps = %.3f\nmismatches_%s = %ld\nunexplained_max_mv_%s = %.3f\n"
                      "instant_%s_ps = %.3f\n",
                      name.c_str(), clock, name.c_str(), aperture, name.c_str(), edge.mismatches, name.c_str(),
                      1000.0 * edge.worst_unexplained, name.c_str(), std::fmod(clock + aperture + period_ps, period_ps));
        report += line;
    }
    std::printf("%s", report.c_str());
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    return guarded_main("meas_scurve", run, argc, argv);
}
