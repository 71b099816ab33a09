#include "slack.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <utility>

namespace gopar::meas {

namespace {

constexpr double none = -std::numeric_limits<double>::infinity();

// Latest time in a sorted list strictly before t, or none.
double latest_before(const std::vector<double>& times, double t)
{
    const auto after = std::lower_bound(times.begin(), times.end(), t);
    return after == times.begin() ? none : *(after - 1);
}

// Latest time in a sorted list at or before t, or none.
double latest_at_or_before(const std::vector<double>& times, double t)
{
    const auto after = std::upper_bound(times.begin(), times.end(), t);
    return after == times.begin() ? none : *(after - 1);
}

}  // namespace

std::vector<double> crossings(const Wave& wave, const std::string& name, double threshold)
{
    std::vector<double> both = wave.rising(name, threshold);
    const std::vector<double> down = wave.falling(name, threshold);
    both.insert(both.end(), down.begin(), down.end());
    std::sort(both.begin(), both.end());
    return both;
}

namespace {

// One move of the flop's data: its time, direction, cause and path.
struct DataMove {
    double at;
    bool rising;
    double cause;
    bool loop;
};

void check_inputs(const Wave& wave, double threshold, Setup setup, double t_from)
{
    if (!std::isfinite(threshold) || !std::isfinite(setup.rise) || !std::isfinite(setup.fall) || !std::isfinite(t_from))
        throw std::invalid_argument("slack needs a finite threshold, setup time and start time");
    if (t_from < wave.start() || t_from >= wave.end())
        throw std::invalid_argument("slack start time lies outside the wave");
}

// Worst slack per path over the counted edges, each move charged to the capture edge that follows
// its launch, the last move of a cycle alone.
SliceSlack worst_per_path(const Wave& wave, const DfeSlice& slice, const std::vector<DataMove>& moves, double threshold,
                          Setup input_setup, Setup select_setup, double t_from)
{
    const std::vector<double> edges = wave.rising(slice.capture, threshold);
    const std::vector<double> input_launches = wave.rising(slice.input_launch, threshold);
    const std::vector<double> select_launches = wave.rising(slice.select_launch, threshold);

    // Edge k counts when its whole cycle lies after t_from and a later edge
    // shows that the wave ran past it.
    auto counted = [&](std::size_t k) { return k >= 1 && k + 1 < edges.size() && edges[k - 1] >= t_from; };

    std::vector<const DataMove*> last(edges.size(), nullptr);
    for (const DataMove& move : moves) {
        if (move.at < t_from)
            continue;
        const double launch = latest_at_or_before(move.loop ? select_launches : input_launches, move.cause);
        if (launch == none)
            throw std::runtime_error((move.loop ? slice.select : slice.a + "/" + slice.b) + " moves at " + std::to_string(move.cause * 1e12) +
                                     " ps before any edge of " + (move.loop ? slice.select_launch : slice.input_launch));
        const std::size_t k = static_cast<std::size_t>(std::upper_bound(edges.begin(), edges.end(), launch) - edges.begin());
        if (k >= edges.size() || !counted(k) || (last[k] && move.at <= last[k]->at))
            continue;
        last[k] = &move;
    }

    SliceSlack result{{std::numeric_limits<double>::infinity(), 0}, {std::numeric_limits<double>::infinity(), 0}, 0};
    for (std::size_t k = 0; k < edges.size(); ++k) {
        if (!counted(k))
            continue;
        ++result.capture_edges;
        if (!last[k])
            continue;
        const DataMove& move = *last[k];
        const Setup& setup = move.loop ? select_setup : input_setup;
        PathSlack& path = move.loop ? result.loop : result.slicer;
        path.worst_s = std::min(path.worst_s, edges[k] - move.at - (move.rising ? setup.rise : setup.fall));
        ++path.captures;
    }
    if (result.capture_edges == 0)
        throw std::runtime_error("no whole cycle of " + slice.capture + " after the start time");
    return result;
}

}  // namespace

SliceSlack dfe_slack(const Wave& wave, const DfeSlice& slice, double threshold, Setup setup, double t_from)
{
    check_inputs(wave, threshold, setup, t_from);
    std::vector<std::pair<double, bool>> data;  // time, rising
    for (double t : wave.rising(slice.data, threshold))
        data.emplace_back(t, true);
    for (double t : wave.falling(slice.data, threshold))
        data.emplace_back(t, false);
    std::sort(data.begin(), data.end());
    const std::vector<double> a = crossings(wave, slice.a, threshold);
    const std::vector<double> b = crossings(wave, slice.b, threshold);
    const std::vector<double> select = crossings(wave, slice.select, threshold);

    // CAUSE OF EACH DATA CROSSING
    // The cause is the last move of the select or of the input that the select
    // picks at the crossing. A move of the other input cannot reach the output.
    std::vector<DataMove> moves;
    for (const auto& [x, rising] : data) {
        if (x < t_from)
            continue;
        const bool picks_a = wave.at(slice.select, x) > threshold;
        const double input_move = latest_before(picks_a ? a : b, x);
        const double select_move = latest_before(select, x);
        if (input_move == none && select_move == none)
            throw std::runtime_error(slice.data + " moves at " + std::to_string(x * 1e12) + " ps with no input or select move before it");
        const bool loop = select_move > input_move;
        moves.push_back({x, rising, loop ? select_move : input_move, loop});
    }
    return worst_per_path(wave, slice, moves, threshold, setup, setup, t_from);
}

SliceSlack folded_slack(const Wave& wave, const DfeSlice& slice, double threshold, Setup input_setup, Setup select_setup, double t_from)
{
    check_inputs(wave, threshold, input_setup, t_from);
    check_inputs(wave, threshold, select_setup, t_from);

    // DATA THE MASTER SEES
    // Each crossing of a, b or the select toggles its own level, and a move is taken wherever
    // the picked value changes. Its cause is the crossing itself.
    enum Net { net_a, net_b, net_select };
    std::vector<std::pair<double, Net>> events;
    for (const auto& [name, net] : {std::pair{slice.a, net_a}, {slice.b, net_b}, {slice.select, net_select}})
        for (double t : crossings(wave, name, threshold))
            events.emplace_back(t, net);
    std::sort(events.begin(), events.end());
    bool level[3] = {wave.at(slice.a, wave.start()) > threshold, wave.at(slice.b, wave.start()) > threshold,
                     wave.at(slice.select, wave.start()) > threshold};
    auto picked = [&] { return level[net_select] ? level[net_a] : level[net_b]; };
    std::vector<DataMove> moves;
    for (const auto& [t, net] : events) {
        const bool before = picked();
        level[net] = !level[net];
        const bool after = picked();
        if (after != before)
            moves.push_back({t, after, t, net == net_select});
    }
    return worst_per_path(wave, slice, moves, threshold, input_setup, select_setup, t_from);
}

CaptureWindow capture_window(const Wave& wave, const std::string& clock, const std::string& data, double threshold, double t_from)
{
    if (!std::isfinite(threshold) || !std::isfinite(t_from))
        throw std::invalid_argument("capture window needs a finite threshold and start time");
    if (t_from < wave.start() || t_from >= wave.end())
        throw std::invalid_argument("capture window start time lies outside the wave");

    const std::vector<double> edges = wave.rising(clock, threshold);
    const std::vector<double> moves = crossings(wave, data, threshold);
    CaptureWindow result{std::numeric_limits<double>::infinity(), std::numeric_limits<double>::infinity(), 0, 0, 0};
    for (std::size_t k = 1; k + 1 < edges.size(); ++k) {
        if (edges[k - 1] < t_from)
            continue;
        ++result.edges;

        const double before = latest_before(moves, edges[k]);
        if (before != none && before >= edges[k - 1]) {
            result.before_s = std::min(result.before_s, edges[k] - before);
            ++result.changes_before;
        }

        const auto after = std::lower_bound(moves.begin(), moves.end(), edges[k]);
        if (after != moves.end() && *after < edges[k + 1]) {
            result.after_s = std::min(result.after_s, *after - edges[k]);
            ++result.changes_after;
        }
    }
    if (result.edges == 0)
        throw std::runtime_error("no whole cycle of " + clock + " after the start time");
    if (result.changes_before == 0 || result.changes_after == 0)
        throw std::runtime_error(data + " never changes between edges of " + clock + ", so its capture is not covered");
    return result;
}

}  // namespace gopar::meas
