#include "scurve.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

namespace gopar::meas {

// SLICER SAMPLES
SlicerTrace sample_slicer(const Wave& wave, const std::string& clock, const std::string& output, double vth,
                          double from, double to, double guard)
{
    if (!(to > from) || !(guard > 0))
        throw std::invalid_argument("slicer window must be positive, and the guard too");
    const std::vector<double> edges = wave.rising(clock, vth);
    SlicerTrace trace;
    for (std::size_t i = 0; i + 1 < edges.size(); ++i) {
        if (edges[i] < from || edges[i] >= to)
            continue;
        const double read = edges[i + 1] - guard;
        if (!(read > edges[i]))
            throw std::runtime_error(clock + " rises twice within the guard");
        trace.times.push_back(edges[i]);
        trace.decisions.push_back(wave.at(output, read) > vth ? 1 : 0);
    }
    if (trace.times.size() < 2)
        throw std::runtime_error("fewer than two " + clock + " edges in the window");
    return trace;
}

// VOTES
Votes stream_votes(const std::vector<DataSlice>& slices, const std::vector<SlicerTrace>& edges, double from,
                   std::size_t count)
{
    if (count < 2)
        throw std::invalid_argument("votes need at least two data samples");
    struct Data {
        double time;
        int plus, minus;
    };
    std::vector<Data> data;
    for (const auto& slice : slices) {
        if (slice.plus.times != slice.minus.times || slice.plus.decisions.size() != slice.plus.times.size() ||
            slice.minus.decisions.size() != slice.minus.times.size())
            throw std::invalid_argument("the +h1 and -h1 slicers of a slice must share their clock edges");
        for (std::size_t i = 0; i < slice.plus.times.size(); ++i)
            data.push_back({slice.plus.times[i], slice.plus.decisions[i], slice.minus.decisions[i]});
    }
    std::sort(data.begin(), data.end(), [](const Data& a, const Data& b) { return a.time < b.time; });

    std::vector<std::pair<double, int>> edge_samples;
    for (const auto& trace : edges) {
        if (trace.decisions.size() != trace.times.size())
            throw std::invalid_argument("edge trace with unequal times and decisions");
        for (std::size_t i = 0; i < trace.times.size(); ++i)
            edge_samples.emplace_back(trace.times[i], trace.decisions[i]);
    }
    std::sort(edge_samples.begin(), edge_samples.end());

    // DFE decisions
    std::size_t first = 0;
    while (first < data.size() && data[first].plus != data[first].minus)
        ++first;
    std::vector<double> times;
    std::vector<int> bits;
    int previous = -1;
    for (std::size_t i = first; i < data.size() && times.size() < count; ++i) {
        const int bit = previous < 0 ? data[i].plus : (previous ? data[i].plus : data[i].minus);
        previous = bit;
        if (data[i].time < from)
            continue;
        times.push_back(data[i].time);
        bits.push_back(bit);
    }
    if (times.empty() || first >= data.size() || data[first].time >= from)
        throw std::runtime_error("no settled data decision before the vote window");
    if (bits.size() < count)
        throw std::runtime_error("the wave ends " + std::to_string(count - bits.size()) + " data samples early");

    // one edge sample in every gap
    std::vector<int> between;
    std::size_t next = 0;
    for (std::size_t i = 0; i + 1 < times.size(); ++i) {
        while (next < edge_samples.size() && edge_samples[next].first <= times[i])
            ++next;
        std::size_t count = 0;
        int value = 0;
        while (next < edge_samples.size() && edge_samples[next].first < times[i + 1]) {
            value = edge_samples[next].second;
            ++count;
            ++next;
        }
        if (count != 1) {
            std::ostringstream message;
            message << count << " edge samples between the data samples at " << times[i] * 1e12 << " and "
                    << times[i + 1] * 1e12 << " ps";
            throw std::runtime_error(message.str());
        }
        between.push_back(value);
    }
    return alexander_votes(bits, between);
}

// APERTURE
Aperture decision_aperture(const std::vector<Probe>& probes, double low, double high, double step)
{
    if (!(high > low) || !(step > 0))
        throw std::invalid_argument("aperture search needs low < high and a positive step");
    long samples = 0;
    for (const auto& probe : probes) {
        if (!probe.trace || probe.trace->times.empty() || probe.trace->times.size() != probe.trace->decisions.size())
            throw std::invalid_argument("aperture search needs decisions");
        samples += static_cast<long>(probe.trace->times.size());
    }
    if (samples == 0)
        throw std::invalid_argument("aperture search needs decisions");

    const long steps = std::lround((high - low) / step);
    long best = -1;
    long first = 0;
    long last = 0;
    for (long k = 0; k <= steps; ++k) {
        const double delay = low + static_cast<double>(k) * step;
        long mismatches = 0;
        for (const auto& probe : probes)
            for (std::size_t i = 0; i < probe.trace->times.size(); ++i)
                mismatches += (probe.margin(probe.trace->times[i] + delay) > 0 ? 1 : 0) != probe.trace->decisions[i];
        if (best < 0 || mismatches < best) {
            best = mismatches;
            first = last = k;
        } else if (mismatches == best) {
            last = k;
        }
    }
    if (first == 0 || last == steps)
        throw std::runtime_error("best aperture lies on the edge of the search range");
    const double delay = low + 0.5 * static_cast<double>(first + last) * step;
    // A decision near the aperture may go either way, so the unexplained ones are judged by how
    // far the signal stood from zero at the chosen instant.
    double worst = 0.0;
    for (const auto& probe : probes)
        for (std::size_t i = 0; i < probe.trace->times.size(); ++i) {
            const double margin = probe.margin(probe.trace->times[i] + delay);
            if ((margin > 0 ? 1 : 0) != probe.trace->decisions[i])
                worst = std::max(worst, std::fabs(margin));
        }
    return {delay, best, samples, worst};
}

// S-CURVE
double scurve_value(const ScurvePoint& point)
{
    if (point.transitions <= 0 || point.early < 0 || point.late < 0 || point.early + point.late != point.transitions)
        throw std::invalid_argument("S-curve point needs early + late = transitions > 0");
    return static_cast<double>(point.late - point.early) / static_cast<double>(point.transitions);
}

double zero_crossing(std::vector<ScurvePoint> points)
{
    if (points.size() < 2)
        throw std::invalid_argument("zero crossing needs two points");
    std::sort(points.begin(), points.end(), [](const ScurvePoint& a, const ScurvePoint& b) { return a.code < b.code; });
    std::vector<double> crossings;
    for (std::size_t i = 0; i + 1 < points.size(); ++i) {
        if (points[i].code == points[i + 1].code)
            throw std::invalid_argument("S-curve code given twice");
        const double a = scurve_value(points[i]);
        const double b = scurve_value(points[i + 1]);
        if (a <= 0 && b > 0)
            crossings.push_back(points[i].code + (points[i + 1].code - points[i].code) * (-a) / (b - a));
    }
    if (crossings.empty())
        throw std::runtime_error("the S-curve does not rise through zero within the codes given");
    std::sort(crossings.begin(), crossings.end());
    const std::size_t middle = crossings.size() / 2;
    return crossings.size() % 2 ? crossings[middle] : 0.5 * (crossings[middle - 1] + crossings[middle]);
}

}  // namespace gopar::meas
