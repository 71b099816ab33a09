#pragma once

#include <array>
#include <string>
#include <vector>

#include "wave.hpp"

namespace gopar::meas {

// Rising edges of ckd, ckdb, cke and ckeb for one code, in ps after the
// reference edge, modulo the clock period.
using PiEdges = std::array<double, 4>;

// One transient that holds every measured code for hold_periods, with the
// first code window at start_s. Edges are taken in the last period of each
// window, so the code has had at least hold_periods - 1 periods to settle.
struct PiSweep {
    std::string reference;
    double reference_vth;
    std::vector<std::string> outputs;  // ckd ckdb cke ckeb, or ckd ckdb of one path
    double vth;
    double period_s;
    double start_s;
    int hold_periods;
    int windows;
};

struct PiMeasured {
    std::vector<PiEdges> edges;  // one row per window, columns past the outputs left at 0
    double duty_min_pct;         // high time over the period, every output and window
    double duty_max_pct;
};

struct PiSteps {
    int nonmonotonic;  // steps, wrap included, whose edge does not move later
    double max_ps;
    double min_ps;
    int max_code;  // code at which the step starts
    int min_code;
};

// Code changes that land while the clocks run. Each output is judged from its last rising edge
// before a change (the old code) to its rising edge 2.5 to 3.5 periods later (the new code),
// which must be steady by then, with exactly two rising edges in between. A change that lands
// just before an edge first moves the edge after it, so both edges count as moving.
struct PiGlitches {
    double max_glitch_ps;       // edge movement beyond the two steady edges, or a half period shortened by more than the step
    int glitch_change;          // index of the change with the largest glitch
    std::string glitch_output;
    double min_half_period_ps;  // shortest high or low time around any change
    int half_period_change;
    std::string half_period_output;
    int slips;                  // output and change pairs without exactly two rising edges in between
};

PiMeasured measure_pi_sweep(const Wave& wave, const PiSweep& sweep);

PiGlitches measure_pi_glitches(const Wave& wave, const std::vector<std::string>& outputs, double vth, double period_s,
                               const std::vector<double>& changes_s);

std::vector<double> read_change_times_ps(const std::string& path);

// Every code from the rows measured at codes 0, step, 2 step, ..., by linear
// interpolation around the circle of one period.
std::vector<PiEdges> fill_codes(const std::vector<PiEdges>& measured, int codes, int step, double period_ps);

// Edge columns of code c from the data columns of code c + offset, for a table
// that was measured on one path.
std::vector<PiEdges> edges_from_data_codes(const std::vector<PiEdges>& table, int offset);

PiSteps pi_steps(const std::vector<double>& times_ps, double period_ps);

// Mean of cke - ckd over the table, each taken in [0, period).
double data_edge_delay_ps(const std::vector<PiEdges>& table, double period_ps);

std::vector<double> column_of(const std::vector<PiEdges>& table, std::size_t column);

std::vector<PiEdges> read_pi_table(const std::string& path);
void write_pi_table(const std::string& path, const std::vector<PiEdges>& table, const std::string& comment);

}  // namespace gopar::meas
