#pragma once

#include <istream>
#include <string>
#include <vector>

namespace gopar::meas {

// One acquisition run of the model bench, as the bench writes it:
// CHANNEL PPM SEED STATUS LOCK_US LOCKED_HELD RUN_US MARGIN_UI MARGIN_EARLY_UI MARGIN_LATE_UI
// with '-' for the three margins when the run printed none.
struct LockRun {
    std::string channel;
    long ppm = 0;
    long seed = 0;
    int status = 0;         // model exit status: 0 held LOCKED, 1 ran without holding it
    double lock_us = 0;
    bool held = false;
    double run_us = 0;
    bool has_margin = false;
    double margin_ui = 0;
    double margin_early_ui = 0;
    double margin_late_ui = 0;
};

LockRun parse_lock_run(const std::string& line);
std::vector<LockRun> read_lock_runs(std::istream& in);

// A run that never held LOCKED scores its whole length.
double lock_score_us(const LockRun& run);

struct Margin {
    double margin_ui = 0;
    double early_ui = 0;
    double late_ui = 0;
};

// A run that never held LOCKED, printed no margin or closed its eye scores 0 UI on every side.
Margin margin_score(const LockRun& run);

struct ChannelLock {
    double worst_us = 0;
    long held_runs = 0;
    long runs = 0;
    long worst_seed = 0;
    long worst_ppm = 0;
};

struct LockFigures {
    ChannelLock lock_short;
    ChannelLock lock_long;
    Margin margin_long;     // the long run with the smallest margin, both sides from that run
    double margin_18db_ui = 0;
};

// Every short and long run of seeds 1 to seeds at each offset in ppms must be there exactly once,
// with exactly one stretch run. Anything else, and a run that could not run, is an error.
LockFigures score_lock_runs(const std::vector<LockRun>& runs, long seeds, const std::vector<long>& ppms);

}  // namespace gopar::meas
