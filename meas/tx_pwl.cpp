#include <cstdio>
#include <fstream>
#include <iostream>
#include <stdexcept>
#include <vector>

#include "options.hpp"
#include "prbs.hpp"

using namespace gopar::meas;

namespace {

int run(int argc, char** argv)
{
    const Options options(argc, argv, {"prbs", "seed", "bits", "ui-ps", "edge-ps", "t0-ps", "high", "low", "out", "bits-out"}, {"invert"});

    const long order = options.integer("prbs");
    if (order != 7 && order != 15 && order != 31)
        throw std::invalid_argument("--prbs must be 7, 15 or 31");
    const unsigned long seed = options.has("seed") ? options.hex("seed") : 0;
    if (options.has("seed") && (seed == 0 || seed > 0xffffffffUL))
        throw std::invalid_argument("--seed must be non-zero");
    Prbs generator = options.has("seed") ? Prbs(static_cast<int>(order), static_cast<std::uint32_t>(seed)) : Prbs(static_cast<int>(order));

    const long bits = options.integer("bits");
    const double ui = options.number("ui-ps");
    const double edge = options.number("edge-ps");
    const double t0 = options.number("t0-ps");
    const double high = options.number("high");
    const double low = options.number("low");
    if (bits < 1 || bits > 100000000)
        throw std::invalid_argument("--bits must lie in 1 to 1e8");
    if (!(ui > 0.0) || !(edge > 0.0) || !(edge < ui))
        throw std::invalid_argument("need 0 < --edge-ps < --ui-ps");
    if (t0 < edge / 2)
        throw std::invalid_argument("--t0-ps must leave half an edge before it");
    if (!(high > low))
        throw std::invalid_argument("--high must exceed --low");
    const bool invert = options.flag("invert");
    const double one = invert ? low : high;
    const double zero = invert ? high : low;

    // BITS
    std::vector<int> sent(static_cast<std::size_t>(bits));
    for (auto& b : sent)
        b = generator.next();

    // POINTS
    std::vector<std::pair<double, double>> points;
    double level = zero;  // idles at logic 0 before the first bit
    if (t0 - edge / 2 > 0.0)
        points.emplace_back(0.0, level);
    for (long n = 0; n < bits; ++n) {
        const double next = sent[static_cast<std::size_t>(n)] ? one : zero;
        if (next == level)
            continue;
        const double centre = t0 + static_cast<double>(n) * ui;
        points.emplace_back(centre - edge / 2, level);
        points.emplace_back(centre + edge / 2, next);
        level = next;
    }
    const double end = t0 + static_cast<double>(bits) * ui;
    if (points.empty() || points.back().first < end)
        points.emplace_back(end, level);

    // OUTPUT
    const std::string out_path = options.text("out");
    std::FILE* out = std::fopen(out_path.c_str(), "w");
    if (!out)
        throw std::runtime_error("cannot write " + out_path);
    for (const auto& p : points)
        std::fprintf(out, "%.12e %.9g\n", p.first * 1e-12, p.second);
    if (std::fclose(out) != 0)
        throw std::runtime_error("cannot write " + out_path);

    if (options.has("bits-out")) {
        std::ofstream bits_out(options.text("bits-out"));
        for (int b : sent)
            bits_out << b << '\n';
        if (!bits_out)
            throw std::runtime_error("cannot write " + options.text("bits-out"));
    }

    std::printf("bits = %ld\n", bits);
    std::printf("points = %zu\n", points.size());
    std::printf("end_ps = %.6g\n", end);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    return guarded_main("tx_pwl", run, argc, argv);
}
