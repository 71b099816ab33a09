#include "rlgc.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>

using namespace gopar::channel;

namespace {

constexpr double pi = 3.14159265358979323846;
const Complex j(0, 1);

constexpr int sections_per_cell = 3;   // skin and dielectric branches sit once per cell
constexpr int branches = 6;            // per fit, series and shunt
constexpr double fit_low_hz = 100e6;
constexpr double fit_high_hz = 40e9;
constexpr double check_high_hz = 16e9;

// LEAST SQUARES
// Columns are scaled to unit norm first, because the unknowns span many decades.
std::vector<double> least_squares(std::vector<std::vector<double>> rows, const std::vector<double>& rhs) {
    std::size_t m = rows[0].size();
    std::vector<double> scale(m, 0.0);
    for (const auto& row : rows)
        for (std::size_t a = 0; a < m; ++a) scale[a] += row[a] * row[a];
    for (auto& s : scale) s = s > 0 ? 1.0 / std::sqrt(s) : 1.0;
    for (auto& row : rows)
        for (std::size_t a = 0; a < m; ++a) row[a] *= scale[a];

    std::vector<std::vector<double>> normal(m, std::vector<double>(m + 1, 0.0));
    for (std::size_t r = 0; r < rows.size(); ++r)
        for (std::size_t a = 0; a < m; ++a) {
            for (std::size_t b = 0; b < m; ++b) normal[a][b] += rows[r][a] * rows[r][b];
            normal[a][m] += rows[r][a] * rhs[r];
        }
    for (std::size_t col = 0; col < m; ++col) {
        std::size_t pivot = col;
        for (std::size_t r = col + 1; r < m; ++r)
            if (std::abs(normal[r][col]) > std::abs(normal[pivot][col])) pivot = r;
        std::swap(normal[col], normal[pivot]);
        for (std::size_t r = 0; r < m; ++r) {
            if (r == col) continue;
            double factor = normal[r][col] / normal[col][col];
            for (std::size_t c = col; c <= m; ++c) normal[r][c] -= factor * normal[col][c];
        }
    }
    std::vector<double> x(m);
    for (std::size_t a = 0; a < m; ++a) x[a] = normal[a][m] / normal[a][a] * scale[a];
    return x;
}

std::vector<double> log_spaced(double low, double high, int count) {
    std::vector<double> values;
    for (int i = 0; i < count; ++i) values.push_back(low * std::pow(high / low, i / double(count - 1)));
    return values;
}

// LINE FIT
// A long segment keeps only part of its delay in the ladder and a lossless T line carries the
// rest. The ladder is fitted to the line that is left once that delay is taken out, at the
// segment's own impedance, so its loss and dispersion stay those of the whole segment.
struct Branch { double value; double corner_hz; };

struct LineFit {
    double r0 = 0, l0 = 0, c0 = 0;       // per m
    std::vector<Branch> series_branches;  // R per m of parallel R-L pairs
    std::vector<Branch> shunt_branches;   // C per m of series R-C branches
    Complex series(double f) const {
        Complex z = r0 + j * 2.0 * pi * f * l0;
        for (const Branch& b : series_branches) z += b.value * (j * f / b.corner_hz) / (1.0 + j * f / b.corner_hz);
        return z;
    }
    Complex shunt(double f) const {
        Complex y = j * 2.0 * pi * f * c0;
        for (const Branch& b : shunt_branches) y += j * 2.0 * pi * f * b.value / (1.0 + j * f / b.corner_hz);
        return y;
    }
};

struct Plan {
    Segment segment;
    double compression = 1;
    double t_delay = 0;  // s
    LineFit fit;
    int cells = 0;
    double section_length() const { return segment.length / (cells * sections_per_cell); }
};

double t_delay_per_m(const Segment& s, double compression) {
    return (1.0 - compression) * std::sqrt(s.l * dielectric(s).c_inf);
}

// Per-unit-length z and y of the segment with the T line's delay taken out
std::pair<Complex, Complex> remainder(const Segment& s, double compression, double f) {
    Complex z = series_impedance(s, f), y = shunt_admittance(s, f);
    Complex gamma = std::sqrt(z * y);
    if (gamma.real() < 0) gamma = -gamma;
    Complex zc = z / gamma;
    Complex left = gamma - j * 2.0 * pi * f * t_delay_per_m(s, compression);
    return {left * zc, left / zc};
}

std::vector<double> fit_frequencies() {
    return log_spaced(fit_low_hz, fit_high_hz, 121);
}

bool fit_line(const Segment& s, double compression, LineFit& fit) {
    auto series_corners = log_spaced(30e6, 150e9, branches), shunt_corners = log_spaced(50e6, 200e9, branches);
    std::vector<std::vector<double>> z_rows, y_rows;
    std::vector<double> z_rhs, y_rhs;
    for (double f : fit_frequencies()) {
        double w = 2.0 * pi * f;
        auto target = remainder(s, compression, f);
        double z_weight = 1.0 / std::max(std::abs(series_impedance(s, f) - j * w * s.l), 1e-3 * w * s.l);
        double y_weight = 1.0 / std::max(std::abs(shunt_admittance(s, f) - j * w * dielectric(s).c_inf), 1e-3 * w * s.c);

        Complex z = target.first - s.r_dc;
        std::vector<Complex> z_basis{j * w};
        for (double corner : series_corners) z_basis.push_back((j * f / corner) / (1.0 + j * f / corner));
        std::vector<Complex> y_basis{j * w};
        for (double corner : shunt_corners) y_basis.push_back(j * w / (1.0 + j * f / corner));

        for (int part = 0; part < 2; ++part) {
            auto pick = [part](Complex value) { return part == 0 ? value.real() : value.imag(); };
            std::vector<double> z_row, y_row;
            for (Complex b : z_basis) z_row.push_back(pick(b) * z_weight);
            for (Complex b : y_basis) y_row.push_back(pick(b) * y_weight);
            z_rows.push_back(z_row);
            z_rhs.push_back(pick(z) * z_weight);
            y_rows.push_back(y_row);
            y_rhs.push_back(pick(target.second) * y_weight);
        }
    }
    auto zx = least_squares(z_rows, z_rhs), yx = least_squares(y_rows, y_rhs);

    fit = LineFit{};
    fit.r0 = s.r_dc;
    fit.l0 = zx[0];
    fit.c0 = yx[0];
    for (std::size_t i = 0; i < series_corners.size(); ++i) fit.series_branches.push_back({zx[i + 1], series_corners[i]});
    for (std::size_t i = 0; i < shunt_corners.size(); ++i) fit.shunt_branches.push_back({yx[i + 1], shunt_corners[i]});

    bool passive = fit.l0 > 0 && fit.c0 - 2.0 * s.c_mutual > 0.02 * compression * s.c;
    for (const Branch& b : fit.series_branches) passive = passive && b.value > 0;
    for (const Branch& b : fit.shunt_branches) passive = passive && b.value > 0;
    return passive;
}

Abcd lossless(double z0, double td, double f) {
    double phase = 2.0 * pi * f * td;
    return {std::cos(phase), j * z0 * std::sin(phase), j * std::sin(phase) / z0, std::cos(phase)};
}

double t_impedance(const Segment& s) { return std::sqrt(s.l / dielectric(s).c_inf); }

// Worst dB and delay error of the fitted line plus T line against the segment itself
std::pair<double, double> fit_error(const Segment& s, const LineFit& fit, double t_delay) {
    double z0 = impedance(s), worst_db = 0, worst_delay = 0;
    for (double f : log_spaced(fit_low_hz, check_high_hz, 61)) {
        Abcd full = line(series_impedance(s, f), shunt_admittance(s, f), s.length);
        Abcd part = line(fit.series(f), fit.shunt(f), s.length) * lossless(t_impedance(s), t_delay, f);
        Complex ratio = transfer(series(z0) * part, z0) / transfer(series(z0) * full, z0);
        worst_db = std::max(worst_db, std::abs(20.0 * std::log10(std::abs(ratio))));
        if (f >= 2e9) worst_delay = std::max(worst_delay, std::abs(std::arg(ratio)) / (2.0 * pi * f));
    }
    return {worst_db, worst_delay};
}

Plan plan_segment(const Segment& s) {
    Plan plan;
    plan.segment = s;
    if (!fit_line(s, 1.0, plan.fit)) throw std::runtime_error("segment '" + s.name + "' has no passive ladder fit");

    // Compression would raise a coupled segment's backward coupling by the same factor
    if (s.c_mutual > 0 || s.l_mutual != 0) return plan;
    for (double compression : {0.5, 0.35, 0.25, 0.2, 0.15, 0.1, 0.07, 0.05}) {
        LineFit fit;
        bool ok = fit_line(s, compression, fit);
        double t_delay = t_delay_per_m(s, compression) * s.length;
        auto error = fit_error(s, fit, t_delay);
        if (!ok) break;
        if (error.first > 0.25 || error.second > 1e-12) break;
        plan.compression = compression;
        plan.fit = fit;
        plan.t_delay = t_delay;
    }
    return plan;
}

// LUMPED MODEL
// One cell of the ladder in one coupled mode. The mutual L and C sit on the main inductors and the
// section capacitors only, exactly as the netlist places them.
Abcd lumped_cell(const Plan& plan, double f, double weight) {
    const LineFit& fit = plan.fit;
    double dz = plan.section_length(), cell = dz * sections_per_cell, w = 2.0 * pi * f;
    Complex z_l = j * w * (fit.l0 + weight * plan.segment.l_mutual) * dz;
    Complex z_loss = (fit.series(f) - j * w * fit.l0) * cell;
    Complex y_c = j * w * (fit.c0 - weight * plan.segment.c_mutual) * dz;
    Complex y_loss = (fit.shunt(f) - j * w * fit.c0) * cell;
    int loss_section = (sections_per_cell - 1) / 2;

    Abcd chain = shunt(0.5 * y_c);
    for (int i = 0; i < sections_per_cell; ++i) {
        chain = chain * series(z_l + (i == loss_section ? z_loss : 0.0));
        Complex y = i == sections_per_cell - 1 ? 0.5 * y_c : y_c;
        if (i == loss_section) y += y_loss;
        chain = chain * shunt(y);
    }
    return chain;
}

Abcd power(Abcd base, int count) {
    Abcd result;
    for (; count > 0; count >>= 1) {
        if (count & 1) result = result * base;
        base = base * base;
    }
    return result;
}

bool is_coupled(const Segment& s) { return s.c_mutual > 0 || s.l_mutual != 0; }

std::size_t coupled_count(const std::vector<Plan>& plans) {
    std::size_t count = 0;
    while (count < plans.size() && is_coupled(plans[count].segment)) ++count;
    return count;
}

// The aggressors stop after their coupled segments. A matched pad with the 8 GHz loss of the rest
// of the line stands in for it, so the receiver behind it reflects nothing that matters.
struct Pad {
    double loss_db = 0;
    double series_r = 0, shunt_r = 0;  // per side, T pad
};

Pad aggressor_pad(const Description& description, std::size_t coupled) {
    Description rest = description;
    rest.segments.erase(rest.segments.begin(), rest.segments.begin() + coupled);
    Pad pad;
    if (rest.segments.empty()) return pad;
    pad.loss_db = insertion_loss_db(rest, 8e9);
    double ratio = std::pow(10.0, -pad.loss_db / 20.0);
    pad.series_r = 50.0 * (1.0 - ratio) / (1.0 + ratio);
    pad.shunt_r = 100.0 * ratio / (1.0 - ratio * ratio);
    return pad;
}

Complex overflow_guard(Complex value) {
    return std::isfinite(value.real()) && std::isfinite(value.imag()) ? value : 0.0;
}

// Victim pad voltage of the ladder with a unit source on one line, solved like the library
Complex lumped_response(const Description& description, const std::vector<Plan>& plans, double f, const Ends& ends,
                        int driven) {
    Complex w = j * 2.0 * pi * f;
    std::size_t coupled = coupled_count(plans);

    std::array<Abcd, line_count> modes;
    for (int m = 0; m < line_count; ++m)
        for (std::size_t p = 0; p < coupled; ++p)
            modes[m] = modes[m] * power(lumped_cell(plans[p], f, mode_weight[m]), plans[p].cells);

    Abcd rest;
    for (std::size_t p = coupled; p < plans.size(); ++p) {
        rest = rest * power(lumped_cell(plans[p], f, 0.0), plans[p].cells);
        if (plans[p].t_delay > 0) rest = rest * lossless(t_impedance(plans[p].segment), plans[p].t_delay, f);
    }
    Complex z_pad = ends.r_rx / (1.0 + w * ends.r_rx * ends.c_rx);
    Complex z_end = 1.0 / (w * description.ac_coupling) + z_pad;
    Complex victim_load = (rest.a * z_end + rest.b) / (rest.c * z_end + rest.d);
    Complex victim_gain = z_pad / z_end / (rest.a + rest.b / z_end);

    Pad pad = aggressor_pad(description, coupled);
    Complex aggressor_load = 1.0 / (w * description.ac_coupling) +
                             aggressor_r_rx / (1.0 + w * aggressor_r_rx * aggressor_c_rx);
    if (pad.loss_db > 0.01)
        aggressor_load = pad.series_r + 1.0 / (1.0 / pad.shunt_r + 1.0 / (pad.series_r + aggressor_load));

    LineEnds line_ends;
    for (int i = 0; i < line_count; ++i) {
        bool victim = i == victim_line;
        line_ends.z_source[i] = victim ? ends.r_tx / (1.0 + w * ends.r_tx * ends.c_tx) : Complex(aggressor_r_tx);
        line_ends.v_source[i] = i != driven ? 0.0 : victim ? 1.0 / (1.0 + w * ends.r_tx * ends.c_tx) : 1.0;
        line_ends.z_load[i] = victim ? victim_load : aggressor_load;
    }
    return overflow_guard(solve_coupled(modes, line_ends)[victim_line] * victim_gain);
}

struct Check { double worst_db; double peak_error; double time_error; };

std::pair<double, double> peak(const std::vector<double>& wave, double dt) {
    std::size_t k = std::max_element(wave.begin(), wave.end()) - wave.begin();
    if (k == 0 || k + 1 >= wave.size()) return {wave[k], k * dt};
    double left = wave[k - 1], mid = wave[k], right = wave[k + 1];
    double offset = 0.5 * (left - right) / (left - 2.0 * mid + right);
    return {mid - 0.25 * (left - right) * offset, (k + offset) * dt};
}

Check check_ladder(const Description& description, const std::vector<Plan>& plans) {
    Check check{0, 0, 0};
    Ends matched{50, 0, 50, 0};
    for (double f : log_spaced(fit_low_hz, check_high_hz, 81)) {
        double exact = std::abs(victim(description, f, matched));
        double ladder = std::abs(lumped_response(description, plans, f, matched, victim_line));
        check.worst_db = std::max(check.worst_db, std::abs(20.0 * std::log10(ladder / exact)));
    }

    // Both responses are cut at 100 GHz, where the pulse and the channel have nothing left
    double dt = 0.5e-12;
    int n = 16000;
    auto exact = pulse_response([&](double f) { return f > 100e9 ? 0.0 : victim(description, f, Ends{}); },
                                62.5e-12, 15e-12, dt, n);
    auto ladder = pulse_response(
        [&](double f) { return f > 100e9 ? 0.0 : lumped_response(description, plans, f, Ends{}, victim_line); }, 62.5e-12,
        15e-12, dt, n);
    auto p_exact = peak(exact, dt), p_ladder = peak(ladder, dt);
    check.peak_error = p_ladder.first / p_exact.first - 1.0;
    check.time_error = p_ladder.second - p_exact.second;
    return check;
}

// NETLIST
struct Side { const char* name; int pair; };
const Side sides[] = {{"vp", 0}, {"vn", 0}, {"a1p", 1}, {"a1n", 1}, {"a2p", 2}, {"a2n", 2}};

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

void write_cell(std::ostream& out, const std::string& subckt, const Plan& plan, std::size_t side_count) {
    const Segment& s = plan.segment;
    const LineFit& fit = plan.fit;
    double dz = plan.section_length(), cell = dz * sections_per_cell;
    int loss_section = (sections_per_cell - 1) / 2;
    bool coupled = s.c_mutual > 0 || s.l_mutual != 0;

    out << "\n.subckt " << subckt;
    for (std::size_t i = 0; i < side_count; ++i) out << ' ' << sides[i].name << "_in";
    for (std::size_t i = 0; i < side_count; ++i) out << ' ' << sides[i].name << "_out";
    out << '\n';

    auto node = [&](const std::string& side, int i) {
        if (i == 0) return side + "_in";
        if (i == sections_per_cell) return side + "_out";
        return side + "_" + std::to_string(i);
    };

    for (std::size_t index = 0; index < side_count; ++index) {
        const Side& side = sides[index];
        std::string name = side.name;
        int neighbours = side.pair == 0 ? 2 : 1;
        out << "* " << name << '\n';
        for (int i = 0; i < sections_per_cell; ++i) {
            std::string from = node(name, i), to = node(name, i + 1), l_from = from;
            if (i == loss_section) {
                std::string next = name + "_r0";
                out << "R" << name << "_dc " << from << ' ' << next << ' ' << number(fit.r0 * cell) << '\n';
                for (std::size_t b = 0; b < fit.series_branches.size(); ++b) {
                    const Branch& branch = fit.series_branches[b];
                    std::string after = name + "_r" + std::to_string(b + 1);
                    double r = branch.value * cell;
                    out << "R" << name << "_s" << b << ' ' << next << ' ' << after << ' ' << number(r) << '\n';
                    out << "L" << name << "_s" << b << ' ' << next << ' ' << after << ' '
                        << number(r / (2.0 * pi * branch.corner_hz)) << '\n';
                    next = after;
                }
                l_from = next;
            }
            out << "L" << name << "_" << i << ' ' << l_from << ' ' << to << ' ' << number(fit.l0 * dz) << '\n';
        }
        for (int i = 0; i <= sections_per_cell; ++i) {
            double share = (i == 0 || i == sections_per_cell) ? 0.5 : 1.0;
            out << "C" << name << "_" << i << ' ' << node(name, i) << " 0 "
                << number(share * (fit.c0 - neighbours * s.c_mutual) * dz) << '\n';
        }
        std::string loss_node = node(name, loss_section + 1);
        for (std::size_t b = 0; b < fit.shunt_branches.size(); ++b) {
            const Branch& branch = fit.shunt_branches[b];
            double c = branch.value * cell;
            std::string mid = name + "_d" + std::to_string(b);
            out << "R" << name << "_d" << b << ' ' << loss_node << ' ' << mid << ' '
                << number(1.0 / (2.0 * pi * branch.corner_hz * c)) << '\n';
            out << "C" << name << "_d" << b << ' ' << mid << " 0 " << number(c) << '\n';
        }
    }

    if (coupled) {
        out << "* coupling\n";
        double k = s.l_mutual / fit.l0;
        for (const char* aggressor : {"a1", "a2"})
            for (const char* polarity : {"p", "n"}) {
                std::string v = std::string("v") + polarity, a = std::string(aggressor) + polarity;
                for (int i = 0; i <= sections_per_cell; ++i) {
                    double share = (i == 0 || i == sections_per_cell) ? 0.5 : 1.0;
                    out << "C" << a << "_m" << i << ' ' << node(v, i) << ' ' << node(a, i) << ' '
                        << number(share * s.c_mutual * dz) << '\n';
                }
                if (k != 0)
                    for (int i = 0; i < sections_per_cell; ++i)
                        out << "K" << a << "_" << i << " L" << v << "_" << i << " L" << a << "_" << i << ' '
                            << number(k) << '\n';
            }
    }
    out << ".ends\n";
}

void write_netlist(std::ostream& out, const Description& description, const std::vector<Plan>& plans,
                   const std::string& source, const Check& check) {
    std::string top = "channel_" + description.name;
    out << "* Generated from " << source << " by channel_ladder (make -C channels ladders), do not edit\n";
    out << "* Ladder against the exact line, 100 MHz to 16 GHz: worst " << number(check.worst_db)
        << " dB, pulse peak " << number(100.0 * check.peak_error) << " %, peak time "
        << number(check.time_error * 1e12) << " ps\n";
    for (const Plan& plan : plans)
        out << "* " << plan.segment.name << ": " << plan.cells * sections_per_cell << " sections, "
            << number(plan.compression * 100) << " % of the delay in the ladder, T line "
            << number(plan.t_delay * 1e12) << " ps\n";

    std::size_t coupled = coupled_count(plans);
    for (std::size_t i = 0; i < plans.size(); ++i)
        write_cell(out, top + "_" + plans[i].segment.name, plans[i], i < coupled ? 6 : 2);
    Pad pad = aggressor_pad(description, coupled);

    std::string ac = number(description.ac_coupling);
    out << "\n.subckt " << top << " inp inn outp outn ag1p ag1n ag2p ag2n\n";
    std::vector<std::string> ends = {"inp", "inn", "ag1p", "ag1n", "ag2p", "ag2n"};
    auto aggressor_ends = [&]() {
        out << "* aggressor ends, " << number(pad.loss_db) << " dB pad and receiver\n";
        for (std::size_t i = 2; i < 6; ++i) {
            std::string name = sides[i].name, receiver = name + "_pad", end = ends[i];
            if (pad.loss_db > 0.01) {
                std::string mid = name + "_mid", far = name + "_far";
                out << "R" << name << "_pad1 " << end << ' ' << mid << ' ' << number(pad.series_r) << '\n';
                out << "R" << name << "_pad2 " << mid << " 0 " << number(pad.shunt_r) << '\n';
                out << "R" << name << "_pad3 " << mid << ' ' << far << ' ' << number(pad.series_r) << '\n';
                end = far;
            }
            out << "C" << name << "_ac " << end << ' ' << receiver << ' ' << ac << '\n';
            out << "R" << name << "_rx " << receiver << " 0 " << number(aggressor_r_rx) << '\n';
            out << "C" << name << "_pad " << receiver << " 0 " << number(aggressor_c_rx) << '\n';
        }
        ends.resize(2);
    };
    for (std::size_t p = 0; p < plans.size(); ++p) {
        const Plan& plan = plans[p];
        std::string base = plan.segment.name;
        std::size_t side_count = p < coupled ? 6 : 2;
        if (p == coupled) aggressor_ends();
        for (int c = 0; c < plan.cells; ++c) {
            std::vector<std::string> next;
            for (std::size_t i = 0; i < side_count; ++i)
                next.push_back(std::string(sides[i].name) + "_" + base + "_" + std::to_string(c + 1));
            out << "X" << base << "_" << c;
            for (const auto& n : ends) out << ' ' << n;
            for (const auto& n : next) out << ' ' << n;
            out << ' ' << top << "_" << base << '\n';
            ends = next;
        }
        if (plan.t_delay > 0) {
            std::vector<std::string> next;
            for (std::size_t i = 0; i < side_count; ++i) {
                next.push_back(std::string(sides[i].name) + "_" + base + "_t");
                out << "T" << sides[i].name << "_" << base << ' ' << ends[i] << " 0 " << next[i] << " 0 z0="
                    << number(t_impedance(plan.segment)) << " td=" << number(plan.t_delay) << " rel=10\n";
            }
            ends = next;
        }
    }

    if (coupled == plans.size()) aggressor_ends();
    out << "* coupling capacitors\n";
    out << "Cvp_ac " << ends[0] << " outp " << ac << '\n';
    out << "Cvn_ac " << ends[1] << " outn " << ac << '\n';
    out << ".ends " << top << '\n';
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::cerr << "usage: channel_ladder DESCRIPTION.rlgc OUTPUT.sp\n";
        return 2;
    }
    try {
        Description description = load(argv[1]);
        std::vector<Plan> plans;
        bool uncoupled_seen = false;
        for (const Segment& s : description.segments) {
            bool coupled = s.c_mutual > 0 || s.l_mutual != 0;
            if (coupled && uncoupled_seen)
                throw std::runtime_error("coupled segment '" + s.name + "' follows an uncoupled one");
            uncoupled_seen = uncoupled_seen || !coupled;
            plans.push_back(plan_segment(s));
        }

        // Longest sections that keep the ladder within 0.3 dB and the pulse within 1 % and 1 ps.
        // A section's excess delay grows with its length squared, so a short ladder can take
        // longer sections for the same error (scaled from a 100 ps ladder).
        Check check{};
        bool found = false;
        for (double section_delay : {6e-12, 5e-12, 4.5e-12, 4e-12, 3.5e-12, 3e-12, 2.5e-12, 2e-12}) {
            for (Plan& plan : plans) {
                double ladder_delay = delay(plan.segment) - plan.t_delay;
                double own = std::min(6e-12, section_delay * std::sqrt(100e-12 / ladder_delay));
                plan.cells = std::max(1, int(std::ceil(ladder_delay / (own * sections_per_cell))));
            }
            check = check_ladder(description, plans);
            if (check.worst_db <= 0.3 && std::abs(check.peak_error) <= 0.01 && std::abs(check.time_error) <= 1e-12) {
                found = true;
                break;
            }
        }
        std::printf("%s\n", description.name.c_str());
        for (const Plan& plan : plans)
            std::printf("  %-14s %4d sections  ladder %5.1f ps  T line %7.1f ps\n", plan.segment.name.c_str(),
                        plan.cells * sections_per_cell, (delay(plan.segment) - plan.t_delay) * 1e12,
                        plan.t_delay * 1e12);
        std::printf("  worst %.3f dB to 16 GHz, pulse peak %+.2f %%, peak time %+.2f ps\n", check.worst_db,
                    100 * check.peak_error, check.time_error * 1e12);
        if (!found) throw std::runtime_error("no section length meets the ladder check");

        std::string source = argv[1];
        source = source.substr(source.find_last_of('/') + 1);
        std::ostringstream text;
        write_netlist(text, description, plans, source, check);
        std::ofstream out(argv[2]);
        out << text.str();
        if (!out) throw std::runtime_error(std::string(argv[2]) + ": cannot write");
    } catch (const std::exception& error) {
        std::cerr << "channel_ladder: " << error.what() << '\n';
        return 1;
    }
    return 0;
}
