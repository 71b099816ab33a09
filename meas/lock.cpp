#include "lock.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <map>
#include <sstream>
#include <stdexcept>
#include <tuple>

namespace gopar::meas {

namespace {

constexpr std::size_t field_count = 10;

double parse_number(const std::string& word, const char* what)
{
    char* stop = nullptr;
    errno = 0;
    const double value = std::strtod(word.c_str(), &stop);
    if (word.empty() || *stop != '\0' || errno == ERANGE || !std::isfinite(value))
        throw std::invalid_argument(std::string(what) + " is not a number: '" + word + "'");
    return value;
}

long parse_integer(const std::string& word, const char* what)
{
    char* stop = nullptr;
    errno = 0;
    const long value = std::strtol(word.c_str(), &stop, 10);
    if (word.empty() || *stop != '\0' || errno == ERANGE)
        throw std::invalid_argument(std::string(what) + " is not an integer: '" + word + "'");
    return value;
}

}  // namespace

// PARSING
LockRun parse_lock_run(const std::string& line)
{
    std::istringstream in(line);
    std::vector<std::string> fields;
    for (std::string word; in >> word;)
        fields.push_back(word);
    if (fields.size() != field_count)
        throw std::invalid_argument("lock run needs " + std::to_string(field_count) + " fields, got " +
                                    std::to_string(fields.size()) + ": '" + line + "'");

    LockRun run;
    run.channel = fields[0];
    run.ppm = parse_integer(fields[1], "ppm");
    run.seed = parse_integer(fields[2], "seed");
    const long status = parse_integer(fields[3], "exit status");
    run.lock_us = parse_number(fields[4], "lock_us");
    const long held = parse_integer(fields[5], "locked_held");
    run.run_us = parse_number(fields[6], "run length");
    if (status != 0 && status != 1)
        throw std::runtime_error("run " + run.channel + " seed " + fields[2] + " ppm " + fields[1] +
                                 " could not run (exit status " + fields[3] + ")");
    if (held != 0 && held != 1)
        throw std::invalid_argument("locked_held must be 0 or 1: '" + fields[5] + "'");
    if ((status == 0) != (held == 1))
        throw std::invalid_argument("exit status " + fields[3] + " disagrees with locked_held " + fields[5]);
    if (!(run.run_us > 0) || run.lock_us < 0 || run.lock_us > run.run_us)
        throw std::invalid_argument("lock_us must lie in 0 to the run length: '" + line + "'");
    if (run.seed < 1)
        throw std::invalid_argument("seed must be positive: '" + fields[2] + "'");
    run.status = static_cast<int>(status);
    run.held = held == 1;

    const bool none = fields[7] == "-" && fields[8] == "-" && fields[9] == "-";
    if (!none) {
        run.margin_ui = parse_number(fields[7], "margin_ui");
        run.margin_early_ui = parse_number(fields[8], "margin_early_ui");
        run.margin_late_ui = parse_number(fields[9], "margin_late_ui");
        run.has_margin = true;
    }
    return run;
}

std::vector<LockRun> read_lock_runs(std::istream& in)
{
    std::vector<LockRun> runs;
    std::string line;
    while (std::getline(in, line)) {
        const auto first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '#')
            continue;
        runs.push_back(parse_lock_run(line));
    }
    if (in.bad())
        throw std::runtime_error("cannot read the lock runs");
    return runs;
}

// SCORES
double lock_score_us(const LockRun& run)
{
    return run.held ? run.lock_us : run.run_us;
}

Margin margin_score(const LockRun& run)
{
    if (!run.held || !run.has_margin || !(run.margin_ui > 0))
        return {};
    return {run.margin_ui, std::max(run.margin_early_ui, 0.0), std::max(run.margin_late_ui, 0.0)};
}

LockFigures score_lock_runs(const std::vector<LockRun>& runs, long seeds, const std::vector<long>& ppms)
{
    if (seeds < 1 || ppms.empty())
        throw std::invalid_argument("the lock runs need at least one seed and one offset");

    std::map<std::tuple<std::string, long, long>, const LockRun*> found;
    const LockRun* stretch = nullptr;
    for (const auto& run : runs) {
        if (run.channel == "stretch") {
            if (stretch)
                throw std::invalid_argument("more than one stretch run");
            stretch = &run;
            continue;
        }
        if (run.channel != "short" && run.channel != "long")
            throw std::invalid_argument("unknown channel '" + run.channel + "'");
        if (run.seed > seeds || std::find(ppms.begin(), ppms.end(), run.ppm) == ppms.end())
            throw std::invalid_argument("unexpected run: " + run.channel + " seed " + std::to_string(run.seed) + " ppm " +
                                        std::to_string(run.ppm));
        if (!found.emplace(std::make_tuple(run.channel, run.ppm, run.seed), &run).second)
            throw std::invalid_argument("run given twice: " + run.channel + " seed " + std::to_string(run.seed) +
                                        " ppm " + std::to_string(run.ppm));
    }
    if (!stretch)
        throw std::invalid_argument("no stretch run");

    LockFigures figures;
    bool first_long = true;
    for (const char* channel : {"short", "long"}) {
        ChannelLock& lock = std::string(channel) == "short" ? figures.lock_short : figures.lock_long;
        for (long ppm : ppms)
            for (long seed = 1; seed <= seeds; ++seed) {
                const auto entry = found.find(std::make_tuple(std::string(channel), ppm, seed));
                if (entry == found.end())
                    throw std::invalid_argument(std::string("missing run: ") + channel + " seed " +
                                                std::to_string(seed) + " ppm " + std::to_string(ppm));
                const LockRun& run = *entry->second;
                const double score = lock_score_us(run);
                if (lock.runs == 0 || score > lock.worst_us) {
                    lock.worst_us = score;
                    lock.worst_seed = seed;
                    lock.worst_ppm = ppm;
                }
                ++lock.runs;
                lock.held_runs += run.held;

                if (std::string(channel) == "long") {
                    const Margin margin = margin_score(run);
                    if (first_long || margin.margin_ui < figures.margin_long.margin_ui)
                        figures.margin_long = margin;
                    first_long = false;
                }
            }
    }
    figures.margin_18db_ui = margin_score(*stretch).margin_ui;
    return figures;
}

}  // namespace gopar::meas
