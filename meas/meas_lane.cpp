#include <algorithm>
#include <cstdarg>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "bits.hpp"
#include "energy.hpp"
#include "eye.hpp"
#include "options.hpp"
#include "prbs.hpp"
#include "samples.hpp"
#include "votes.hpp"
#include "wave.hpp"

using namespace gopar::meas;

namespace {

bool any_of(const Options& options, const std::vector<std::string>& names)
{
    return std::any_of(names.begin(), names.end(), [&](const std::string& n) { return options.has(n); });
}

void require(const Options& options, const std::vector<std::string>& names, const char* group)
{
    for (const auto& n : names)
        if (!options.has(n))
            throw std::invalid_argument(std::string(group) + " needs --" + n);
}

// Lines are held back until every group has succeeded, so a failing run
// prints no figure at all.
std::string report;

void emit(const char* format, ...) __attribute__((format(printf, 1, 2)));

void emit(const char* format, ...)
{
    char line[256];
    va_list args;
    va_start(args, format);
    std::vsnprintf(line, sizeof line, format, args);
    va_end(args);
    report += line;
}

std::vector<int> read_bits(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot open bit file " + path);
    std::vector<int> bits;
    std::string token;
    while (in >> token) {
        if (token != "0" && token != "1")
            throw std::runtime_error(path + ": bit " + std::to_string(bits.size() + 1) + " is not 0 or 1: " + token);
        bits.push_back(token == "1" ? 1 : 0);
    }
    if (bits.empty())
        throw std::runtime_error(path + ": no bits");
    return bits;
}

int run(int argc, char** argv)
{
    const Options options(argc, argv,
                          {"wave", "clock", "delay-ps", "data", "vth", "prbs", "seed", "skip", "edge", "supply-current", "supply-split", "vdd", "from-ps", "to-ps",
                           "bitrate", "y", "yp", "yn", "sent", "t-even-ps", "t-odd-ps", "period-ps", "thr-pos-mv", "thr-neg-mv", "err",
                           "t-edge-even-ps", "t-edge-odd-ps", "thr-err-even-mv", "thr-err-odd-mv", "guard-mv", "max-latency-ps"},
                          {});

    // GROUPS
    const std::vector<std::string> ctle_options{"y", "yp", "yn", "t-even-ps", "t-odd-ps", "period-ps", "thr-pos-mv", "thr-neg-mv"};
    const bool errors_group = any_of(options, {"prbs", "seed"});
    const bool votes_group = options.has("edge");
    const bool energy_group = any_of(options, {"supply-current", "supply-split", "vdd", "bitrate"});
    const bool samples_group =
        any_of(options, {"err", "t-edge-even-ps", "t-edge-odd-ps", "thr-err-even-mv", "thr-err-odd-mv", "guard-mv", "max-latency-ps"});
    const bool eye_group = options.has("sent") || (!samples_group && any_of(options, ctle_options));
    if (errors_group)
        require(options, {"clock", "data", "vth", "prbs"}, "errors");
    if (votes_group)
        require(options, {"clock", "data", "vth"}, "votes");
    if (energy_group)
        require(options, {"supply-current", "vdd", "from-ps", "to-ps", "bitrate"}, "energy");
    if (eye_group)
        require(options, {"sent", "t-even-ps", "t-odd-ps", "period-ps", "from-ps", "thr-pos-mv", "thr-neg-mv"}, "eye");
    if (samples_group)
        require(options, {"clock", "data", "edge", "err", "vth", "t-even-ps", "t-odd-ps", "t-edge-even-ps", "t-edge-odd-ps", "period-ps", "from-ps",
                          "thr-pos-mv", "thr-neg-mv", "thr-err-even-mv", "thr-err-odd-mv", "guard-mv", "max-latency-ps"},
                "samples");
    if ((eye_group || samples_group) && (options.has("y") == (options.has("yp") || options.has("yn")) || options.has("yp") != options.has("yn")))
        throw std::invalid_argument("the CTLE output needs either --y or both --yp and --yn");
    if (!errors_group && !votes_group && any_of(options, {"clock", "delay-ps", "data", "vth", "skip"}))
        throw std::invalid_argument("--clock, --delay-ps, --data, --vth and --skip need --prbs or --edge");
    if (!energy_group && !eye_group && !samples_group && any_of(options, {"from-ps", "to-ps"}))
        throw std::invalid_argument("--from-ps and --to-ps need the energy, eye or sample options");
    if (!errors_group && !votes_group && !energy_group && !eye_group && !samples_group)
        throw std::invalid_argument("nothing to measure");

    const Wave wave = read_wave(options.text("wave"));

    // ERRORS AND VOTES
    const double vth = options.has("vth") ? options.number("vth") : 0.0;
    const long skip = options.has("skip") ? options.integer("skip") : 0;
    if (skip < 0)
        throw std::invalid_argument("--skip must not be negative");
    const double delay = options.has("delay-ps") ? options.number("delay-ps") * 1e-12 : 0.0;
    std::vector<int> data;
    if (errors_group || votes_group) {
        const std::vector<std::string> data_names = options.list("data");
        data = sample_at_clock(wave, options.text("clock"), vth, data_names, delay);
        if (data.size() <= static_cast<std::size_t>(skip))
            throw std::runtime_error("only " + std::to_string(data.size()) + " bits captured, none left after --skip");

        if (errors_group) {
            const int order = static_cast<int>(options.integer("prbs"));
            const std::uint32_t seed = options.has("seed") ? static_cast<std::uint32_t>(options.hex("seed")) : 0;
            const std::uint64_t seed_phase = options.has("seed") ? prbs_phase(order, seed) : 0;
            const PrbsAlignment alignment = align_prbs(data, order, static_cast<std::size_t>(skip));
            const std::uint64_t period = Prbs(order).period();
            const std::uint64_t latency = (static_cast<std::uint64_t>(skip) % period + seed_phase + period - alignment.rotation) % period;
            emit("errors = %zu\n", alignment.errors);
            emit("bits = %zu\n", alignment.bits);
            emit("latency = %llu\n", static_cast<unsigned long long>(latency));
        }

        if (votes_group) {
            const std::vector<std::string> edge_names = options.list("edge");
            if (edge_names.size() != data_names.size())
                throw std::invalid_argument("--edge needs as many columns as --data");
            const std::vector<int> edge = sample_at_clock(wave, options.text("clock"), vth, edge_names, delay);
            const std::vector<int> data_tail(data.begin() + skip, data.end());
            const std::vector<int> edge_tail(edge.begin() + skip, edge.end());
            const Votes votes = alexander_votes(data_tail, edge_tail);
            emit("early = %zu\n", votes.early);
            emit("late = %zu\n", votes.late);
            emit("transitions = %zu\n", votes.transitions);
            emit("vote_imbalance = %.4f\n", vote_imbalance(votes));
        }
    }

    // ENERGY
    if (energy_group) {
        const double t0 = options.number("from-ps") * 1e-12;
        const double t1 = options.number("to-ps") * 1e-12;
        const double vdd = options.number("vdd");
        const double bitrate = options.number("bitrate");
        double power = 0.0;
        for (const auto& name : options.list("supply-current"))
            power += supply_energy(wave, name, vdd, t0, t1, bitrate).mean_power_w;
        if (power > 0.0)
            std::cerr << "meas_lane: supply absorbs power on average (" << power << " W), check the current sign\n";
        emit("power_w = %.6g\n", std::fabs(power));
        emit("energy_pj_bit = %.6g\n", std::fabs(power) / bitrate * 1e12);
        if (options.has("supply-split")) {
            std::vector<SupplyGroup> groups;
            for (const auto& item : options.list("supply-split"))
                groups.push_back(parse_supply_group(item));
            for (const auto& group : split_energy(wave, groups, vdd, t0, t1, bitrate, power))
                emit("energy_%s_pj_bit = %.6g\n", group.name.c_str(), group.pj_per_bit);
        }
    }

    if (!eye_group && !samples_group) {
        std::fputs(report.c_str(), stdout);
        return 0;
    }

    // DATA INSTANTS
    const double t_even = options.number("t-even-ps");
    const double t_odd = options.number("t-odd-ps");
    const double period = options.number("period-ps");
    const double from = options.number("from-ps");
    if (!(period > 0.0))
        throw std::invalid_argument("--period-ps must be positive");
    if (t_even < 0.0 || t_even >= period || t_odd < 0.0 || t_odd >= period || t_even == t_odd)
        throw std::invalid_argument("--t-even-ps and --t-odd-ps must differ and lie in [0, period)");
    const double end = options.has("to-ps") ? std::min(options.number("to-ps") * 1e-12, wave.end()) : wave.end();
    if (from * 1e-12 < wave.start())
        throw std::invalid_argument("--from-ps lies before the wave starts");
    auto ctle = [&](double t) {
        return options.has("y") ? wave.at(options.text("y"), t) : wave.at(options.text("yp"), t) - wave.at(options.text("yn"), t);
    };

    // Walk whole periods so that every sample pair comes in time order.
    std::vector<double> instants;
    std::vector<int> slices;
    const long periods = static_cast<long>(std::floor((end - from * 1e-12) / (period * 1e-12))) + 1;
    const bool even_first = t_even < t_odd;
    for (long m = 0; m < periods; ++m) {
        for (int slice : {even_first ? 0 : 1, even_first ? 1 : 0}) {
            const double t = (from + static_cast<double>(m) * period + (slice == 0 ? t_even : t_odd)) * 1e-12;
            if (t <= end) {
                instants.push_back(t);
                slices.push_back(slice);
            }
        }
    }
    std::vector<double> y;
    y.reserve(instants.size());
    for (double t : instants)
        y.push_back(ctle(t));
    const double thr_pos = options.number("thr-pos-mv") * 1e-3;
    const double thr_neg = options.number("thr-neg-mv") * 1e-3;

    // EYE
    if (eye_group) {
        const std::vector<int> sent = read_bits(options.text("sent"));
        const SampleAlignment alignment = align_samples(y, sent, 0.5 * (thr_pos + thr_neg));

        std::vector<double> y_aligned;
        std::vector<int> bit;
        for (std::size_t k = 0; k < y.size(); ++k) {
            const long index = static_cast<long>(k) - alignment.lag;
            if (index < 0 || index >= static_cast<long>(sent.size()))
                continue;
            y_aligned.push_back(y[k]);
            bit.push_back(sent[static_cast<std::size_t>(index)]);
        }
        const EyeResult eye = inner_eye(y_aligned, bit, thr_pos, thr_neg);
        emit("eye_inner_mv = %.4g\n", eye.inner_mv);
        emit("eye_pos_mv = %.4g\n", eye.pos.opening_mv);
        emit("eye_neg_mv = %.4g\n", eye.neg.opening_mv);
        emit("eye_lag = %ld\n", alignment.lag);
        emit("eye_samples = %zu\n", y_aligned.size());
        emit("eye_align_errors = %zu\n", alignment.errors);
    }

    // SAMPLES AGAINST THE CTLE OUTPUT
    if (samples_group) {
        const double t_edge[2] = {options.number("t-edge-even-ps"), options.number("t-edge-odd-ps")};
        const double t_data[2] = {t_even, t_odd};
        const std::vector<std::string> names[3] = {options.list("data"), options.list("edge"), options.list("err")};
        if (names[1].size() != names[0].size() || names[2].size() != names[0].size() || names[0].size() % 2 != 0)
            throw std::invalid_argument("--data, --edge and --err need the same even number of columns");

        // An edge instant must fall between its data instant and the next one.
        double gap[2];
        for (int slice : {0, 1}) {
            if (t_edge[slice] < 0.0 || t_edge[slice] >= period)
                throw std::invalid_argument("--t-edge-even-ps and --t-edge-odd-ps must lie in [0, period)");
            gap[slice] = std::fmod(t_edge[slice] - t_data[slice] + period, period);
            const double next = std::fmod(t_data[1 - slice] - t_data[slice] + period, period);
            if (!(gap[slice] > 0.0 && gap[slice] < next))
                throw std::invalid_argument(std::string("the ") + (slice == 0 ? "even" : "odd") +
                                            " edge instant does not lie between its data instant and the next one");
        }
        SampleInstants sampled{instants, slices, y, {}};
        for (std::size_t j = 0; j < instants.size(); ++j) {
            const double t = instants[j] + gap[slices[j]] * 1e-12;
            sampled.y_edge.push_back(t <= end ? ctle(t) : std::nan(""));
        }

        SampleStreams streams;
        streams.data = data;
        streams.edge = sample_at_clock(wave, options.text("clock"), vth, names[1], delay);
        streams.err = sample_at_clock(wave, options.text("clock"), vth, names[2], delay);
        for (double edge : wave.rising(options.text("clock"), vth)) {
            if (edge + delay > wave.end())
                break;
            streams.capture.insert(streams.capture.end(), names[0].size(), edge + delay);
        }

        const SampleThresholds thresholds{thr_pos,
                                          thr_neg,
                                          options.number("thr-err-even-mv") * 1e-3,
                                          options.number("thr-err-odd-mv") * 1e-3,
                                          options.number("guard-mv") * 1e-3,
                                          options.number("max-latency-ps") * 1e-12};
        const SampleComparison result = compare_samples(streams, sampled, thresholds, static_cast<std::size_t>(skip));
        emit("sample_disagree = %zu\n", result.edge_disagree + result.err_disagree);
        emit("sample_checked = %zu\n", result.edge_checked + result.err_checked);
        emit("sample_edge_disagree = %zu\n", result.edge_disagree);
        emit("sample_err_disagree = %zu\n", result.err_disagree);
        emit("sample_data_disagree = %zu\n", result.data_disagree);
        emit("sample_data_checked = %zu\n", result.data_checked);
    }
    std::fputs(report.c_str(), stdout);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    return guarded_main("meas_lane", run, argc, argv);
}
