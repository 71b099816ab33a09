#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <vector>

#include "bits.hpp"
#include "clock_delay.hpp"
#include "energy.hpp"
#include "eye.hpp"
#include "lock.hpp"
#include "mismatch.hpp"
#include "offset.hpp"
#include "pi_steps.hpp"
#include "prbs.hpp"
#include "pushout.hpp"
#include "samples.hpp"
#include "scurve.hpp"
#include "slack.hpp"
#include "votes.hpp"
#include "wave.hpp"

using namespace gopar::meas;

namespace {

int passed = 0;
int failed = 0;
std::string bin_dir;
std::string cases_dir;
std::string scratch_dir;

void check(const std::string& name, bool ok, const std::string& detail = "")
{
    if (ok) {
        ++passed;
        std::printf("PASS %s\n", name.c_str());
    } else {
        ++failed;
        std::printf("FAIL %s%s%s\n", name.c_str(), detail.empty() ? "" : ": ", detail.c_str());
    }
}

bool near(double value, double expected, double tolerance)
{
    return std::fabs(value - expected) <= tolerance;
}

std::string show(double value)
{
    std::ostringstream out;
    out.precision(9);
    out << value;
    return out.str();
}

void check_near(const std::string& name, double value, double expected, double tolerance)
{
    check(name, near(value, expected, tolerance), "got " + show(value) + ", expected " + show(expected));
}

void check_throws(const std::string& name, const std::function<void()>& body)
{
    try {
        body();
    } catch (const std::exception&) {
        check(name, true);
        return;
    }
    check(name, false, "no exception");
}

std::vector<int> prbs_bits(int order, std::size_t count, std::uint32_t seed = 0)
{
    Prbs generator = seed ? Prbs(order, seed) : Prbs(order);
    std::vector<int> bits(count);
    for (auto& b : bits)
        b = generator.next();
    return bits;
}

// PRBS

void test_prbs()
{
    for (int order : {7, 15}) {
        Prbs generator(order);
        const std::uint32_t start = generator.state();
        std::uint64_t period = 0;
        for (std::uint64_t n = 1; n <= 70000; ++n) {
            generator.next();
            if (generator.state() == start) {
                period = n;
                break;
            }
        }
        const std::uint64_t expected = order == 7 ? 127 : 32767;
        check("prbs" + std::to_string(order) + " period", period == expected, "got " + std::to_string(period));
    }

    // One period read circularly, starting just after a change of value.
    std::vector<int> bits = prbs_bits(7, 127);
    std::size_t start = 0;
    while (bits[start] == bits[(start + 126) % 127])
        ++start;
    std::map<std::pair<int, int>, int> runs;
    int ones = 0;
    for (std::size_t i = 0; i < 127;) {
        const int value = bits[(start + i) % 127];
        int length = 0;
        while (i < 127 && bits[(start + i) % 127] == value) {
            ++length;
            ++i;
        }
        ++runs[{value, length}];
        ones += value * length;
    }
    check("prbs7 one run of 7 ones", runs[{1, 7}] == 1 && runs[{1, 8}] == 0);
    check("prbs7 one run of 6 zeros", runs[{0, 6}] == 1 && runs[{0, 7}] == 0);
    check("prbs7 no run of 7 zeros or 6 ones", runs[{0, 7}] == 0 && runs[{1, 6}] == 0);
    check("prbs7 64 ones per period", ones == 64, "got " + std::to_string(ones));

    struct Taps {
        int order;
        int tap;
    };
    for (Taps t : {Taps{7, 6}, Taps{15, 14}, Taps{31, 28}}) {
        const std::vector<int> s = prbs_bits(t.order, 2000, 0x5);
        bool holds = true;
        for (std::size_t n = static_cast<std::size_t>(t.order); n < s.size(); ++n)
            holds = holds && s[n] == (s[n - static_cast<std::size_t>(t.order)] ^ s[n - static_cast<std::size_t>(t.tap)]);
        check("prbs" + std::to_string(t.order) + " obeys x^" + std::to_string(t.order) + " + x^" + std::to_string(t.tap) + " + 1", holds);
    }

    const std::vector<int> head = prbs_bits(7, 8);
    check("prbs7 from all ones starts 0000001", head == std::vector<int>{0, 0, 0, 0, 0, 0, 1, 0});

    Prbs ones31(31);
    check("prbs31 default state all ones", ones31.state() == 0x7fffffffu);

    Prbs seeded(7);
    for (int n = 0; n < 37; ++n)
        seeded.next();
    check("prbs7 phase of a seed", prbs_phase(7, seeded.state()) == 37, "got " + std::to_string(prbs_phase(7, seeded.state())));
    const std::vector<int> from_seed = prbs_bits(7, 20, seeded.state());
    const std::vector<int> long_run = prbs_bits(7, 57);
    check("prbs7 seeded stream is a shift", std::equal(from_seed.begin(), from_seed.end(), long_run.begin() + 37));

    check_throws("prbs zero seed rejected", [] { Prbs(7, 0); });
    check_throws("prbs seed wider than order rejected", [] { Prbs(7, 0x80); });
    check_throws("prbs order 9 rejected", [] { Prbs(9); });
}

// WAVE

void test_wave()
{
    const Wave wave = read_wave(cases_dir + "/meas_wave_ok.txt");
    check("wave column names", wave.names() == std::vector<std::string>{"time", "v(a)", "v(b)", "i(vdd)"});
    check("wave rows", wave.time().size() == 5 && wave.column("v(b)").size() == 5);
    check_near("wave at interpolates", wave.at("v(a)", 25e-12), 0.175, 1e-12);
    check_near("wave at last point", wave.at("v(a)", 400e-12), 0.0, 1e-12);

    const std::vector<double> rise = wave.rising("v(a)", 0.2);
    const std::vector<double> fall = wave.falling("v(a)", 0.2);
    check("wave one rising and one falling crossing", rise.size() == 1 && fall.size() == 1);
    if (rise.size() == 1 && fall.size() == 1) {
        check_near("wave rising crossing time", rise[0], 0.2 / 0.7 * 100e-12, 1e-18);
        check_near("wave falling crossing time", fall[0], 200e-12 + 0.5 / 0.7 * 100e-12, 1e-18);
    }
    const std::vector<double> fall_b = wave.falling("v(b)", 0.35);
    check("wave falling of the opposite column", fall_b.size() == 1 && near(fall_b[0], 50e-12, 1e-18));

    check_throws("wave unknown column", [&] { wave.column("v(c)"); });
    check_throws("wave at before start", [&] { wave.at("v(a)", -1e-12); });
    check_throws("wave at after end", [&] { wave.at("v(a)", 401e-12); });
    check_throws("wave missing file", [] { read_wave(cases_dir + "/meas_wave_absent.txt"); });
    check_throws("wave short row", [] { read_wave(cases_dir + "/meas_wave_short_row.txt"); });
    check_throws("wave non-numeric value", [] { read_wave(cases_dir + "/meas_wave_garbled.txt"); });
    check_throws("wave repeated time", [] { read_wave(cases_dir + "/meas_wave_time_back.txt"); });
    check_throws("wave without a header", [] { read_wave(cases_dir + "/meas_wave_no_header.txt"); });
}

// BITS

Wave clocked_wave()
{
    // Clock rises through 0.35 V at 145 and 345 ps; a is 1 then 0, b is 0 then 1.
    std::vector<double> t, clock, a, b;
    for (int i = 0; i <= 40; ++i) {
        const double ps = 10.0 * i;
        t.push_back(ps * 1e-12);
        const double phase = std::fmod(ps, 200.0);
        clock.push_back(phase >= 150.0 ? 0.7 : (phase >= 140.0 ? 0.7 * (phase - 140.0) / 10.0 : 0.0));
        a.push_back(ps < 250.0 ? 0.7 : 0.0);
        b.push_back(ps < 250.0 ? 0.0 : 0.7);
    }
    return Wave({"time", "clk", "a", "b"}, {t, clock, a, b});
}

void test_bits()
{
    const Wave wave = clocked_wave();
    const std::vector<int> ab = sample_at_clock(wave, "clk", 0.35, {"a", "b"});
    const std::vector<int> ba = sample_at_clock(wave, "clk", 0.35, {"b", "a"});
    check("sample_at_clock in name order", ab == std::vector<int>{1, 0, 0, 1});
    check("sample_at_clock reversed names", ba == std::vector<int>{0, 1, 1, 0});
    const std::vector<int> later = sample_at_clock(wave, "clk", 0.35, {"a", "b"}, 110e-12);
    const std::vector<int> sooner = sample_at_clock(wave, "clk", 0.35, {"a", "b"}, -110e-12);
    check("sample_at_clock delay past a change, last sample dropped", later == std::vector<int>{0, 1});
    check("sample_at_clock negative delay", sooner == std::vector<int>{1, 0, 1, 0});
    check_throws("sample_at_clock delay past the end", [&] { sample_at_clock(wave, "clk", 0.35, {"a"}, 300e-12); });
    check_throws("sample_at_clock unknown column", [&] { sample_at_clock(wave, "clk", 0.35, {"a", "c"}); });
    check_throws("sample_at_clock clock never rises", [&] { sample_at_clock(wave, "clk", 0.9, {"a"}); });
    check_throws("sample_at_clock no names", [&] { sample_at_clock(wave, "clk", 0.35, {}); });

    // PRBS7 from rotation 37, with errors planted after and inside the skip
    const std::vector<int> reference = prbs_bits(7, 127);
    std::vector<int> stream(300);
    for (std::size_t i = 0; i < stream.size(); ++i)
        stream[i] = reference[(37 + i) % 127];
    const std::size_t skip = 20;
    for (std::size_t i : {5, 150, 151, 299})
        stream[i] ^= 1;
    const PrbsAlignment found = align_prbs(stream, 7, skip);
    check("align_prbs rotation", found.rotation == (37 + skip) % 127, "got " + std::to_string(found.rotation));
    check("align_prbs planted errors", found.errors == 3, "got " + std::to_string(found.errors));
    check("align_prbs bits compared", found.bits == 280, "got " + std::to_string(found.bits));

    std::vector<int> inverted = stream;
    for (auto& b : inverted)
        b ^= 1;
    const PrbsAlignment wrong = align_prbs(inverted, 7, skip);
    check("align_prbs true polarity only", wrong.errors > 80, "got " + std::to_string(wrong.errors));

    const std::vector<int> p15 = prbs_bits(15, 400, 0x1234);
    const PrbsAlignment found15 = align_prbs(p15, 15, 0);
    check("align_prbs prbs15 seeded", found15.errors == 0 && found15.rotation == prbs_phase(15, 0x1234));

    // Five bits occur at four rotations, and the lowest must be returned.
    const std::vector<int> short_stream(reference.begin() + 50, reference.begin() + 55);
    std::size_t lowest = 127;
    for (std::size_t r = 0; r < 127 && lowest == 127; ++r) {
        bool same = true;
        for (std::size_t j = 0; j < 5; ++j)
            same = same && reference[(r + j) % 127] == short_stream[j];
        if (same)
            lowest = r;
    }
    const PrbsAlignment tie = align_prbs(short_stream, 7, 0);
    check("align_prbs tie goes to the lowest rotation", tie.errors == 0 && tie.rotation == lowest && lowest < 50,
          "got " + std::to_string(tie.rotation) + ", lowest " + std::to_string(lowest));

    check_throws("align_prbs nothing after skip", [&] { align_prbs(stream, 7, 300); });
    check_throws("align_prbs value 2 in stream", [&] {
        std::vector<int> bad = stream;
        bad[40] = 2;
        align_prbs(bad, 7, 0);
    });
    check_throws("align_prbs order 31", [&] { align_prbs(stream, 31, 0); });
}

// EYE

struct EyeCase {
    std::vector<double> y;
    std::vector<int> bit;
};

EyeCase eye_case()
{
    // Sub-eye after a 1: ones down to 0.10 V, zeros up to 0.00 V.
    // Sub-eye after a 0: ones down to 0.05 V, zeros up to -0.10 V.
    return {{0.9, 0.05, 0.12, 0.00, -0.10, 0.08, 0.10, 0.15, -0.02, 0.09, -0.05, -0.12},
            {0, 1, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0}};
}

void test_eye()
{
    const EyeCase c = eye_case();

    // Thresholds off centre: +30 mV after a 1 leaves 30 mV to the highest 0.
    const EyeResult a = inner_eye(c.y, c.bit, 0.03, -0.03);
    check_near("eye pos sub-eye off-centre threshold", a.pos.opening_mv, 60.0, 1e-9);
    check_near("eye neg sub-eye", a.neg.opening_mv, 140.0, 1e-9);
    check_near("eye inner is the pos sub-eye", a.inner_mv, 60.0, 1e-9);
    check("eye counts", a.pos.ones == 3 && a.pos.zeros == 3 && a.neg.ones == 3 && a.neg.zeros == 2);

    // Mirror image: the smaller sub-eye is now the neg one.
    EyeCase m = c;
    for (auto& v : m.y)
        v = -v;
    for (auto& b : m.bit)
        b ^= 1;
    const EyeResult b = inner_eye(m.y, m.bit, 0.03, -0.03);
    check_near("eye mirrored pos sub-eye", b.pos.opening_mv, 140.0, 1e-9);
    check_near("eye mirrored neg sub-eye", b.neg.opening_mv, 60.0, 1e-9);
    check_near("eye inner is the neg sub-eye", b.inner_mv, 60.0, 1e-9);

    const EyeResult closed = inner_eye(c.y, c.bit, 0.11, -0.03);
    check_near("eye closed sub-eye is negative", closed.pos.opening_mv, -20.0, 1e-9);

    check_throws("eye sub-eye without a zero", [] { inner_eye({0.1, 0.1, 0.1, -0.1, 0.1}, {1, 1, 1, 0, 1}, 0.0, 0.0); });
    check_throws("eye length mismatch", [&] { inner_eye(c.y, {0, 1, 1}, 0.03, -0.03); });
    check_throws("eye bit value 2", [&] {
        std::vector<int> bad = c.bit;
        bad[3] = 2;
        inner_eye(c.y, bad, 0.03, -0.03);
    });
    check_throws("eye sample not finite", [&] {
        std::vector<double> bad = c.y;
        bad[4] = std::nan("");
        inner_eye(bad, c.bit, 0.03, -0.03);
    });

    // Samples trail the sent bits by 5, with 2 wrong decisions, levels 0.05 and 0.20 around 0.12
    const std::vector<int> sent = prbs_bits(7, 300, 0x11);
    std::vector<double> y(250);
    for (std::size_t k = 0; k < y.size(); ++k)
        y[k] = (k >= 5 && sent[k - 5]) ? 0.20 : 0.05;
    y[100] = sent[95] ? 0.05 : 0.20;
    y[200] = sent[195] ? 0.05 : 0.20;
    const SampleAlignment late = align_samples(y, sent, 0.12);
    check("align_samples positive lag", late.lag == 5 && late.errors == 2,
          "lag " + std::to_string(late.lag) + " errors " + std::to_string(late.errors));

    std::vector<double> early(200);
    for (std::size_t k = 0; k < early.size(); ++k)
        early[k] = sent[k + 20] ? 0.20 : 0.05;
    const SampleAlignment ahead = align_samples(early, sent, 0.12);
    check("align_samples negative lag", ahead.lag == -20 && ahead.errors == 0 && ahead.bits == 200,
          "lag " + std::to_string(ahead.lag) + " errors " + std::to_string(ahead.errors));

    check_throws("align_samples bit value 2", [&] {
        std::vector<int> bad = sent;
        bad[7] = 2;
        align_samples(y, bad, 0.12);
    });
    check_throws("align_samples too short", [] { align_samples({0.1}, {1}, 0.0); });
}

// VOTES

void test_votes()
{
    const std::vector<int> data{0, 1, 1, 0, 1, 0, 0, 1};
    const std::vector<int> edge{0, 0, 0, 0, 1, 1, 1};
    const Votes v = alexander_votes(data, edge);
    check("votes early count", v.early == 3, "got " + std::to_string(v.early));
    check("votes late count", v.late == 2, "got " + std::to_string(v.late));
    check("votes transitions", v.transitions == 5);

    std::vector<int> flipped = edge;
    for (std::size_t i : {0, 2, 3, 4, 6})
        flipped[i] ^= 1;
    const Votes w = alexander_votes(data, flipped);
    check("votes flipped edges swap the counts", w.early == 2 && w.late == 3,
          "early " + std::to_string(w.early) + " late " + std::to_string(w.late));

    std::vector<int> with_last = edge;
    with_last.push_back(0);
    const Votes x = alexander_votes(data, with_last);
    check("votes ignore a trailing edge", x.early == 3 && x.late == 2);

    check_near("vote imbalance 3 early 2 late", vote_imbalance(v), 0.2, 1e-12);
    check_near("vote imbalance 2 early 3 late", vote_imbalance(w), 0.2, 1e-12);
    check_near("vote imbalance one-sided", vote_imbalance({4, 0, 4}), 1.0, 1e-12);
    check_near("vote imbalance 69 early 16 late", vote_imbalance({69, 16, 85}), 53.0 / 85.0, 1e-12);
    check_throws("vote imbalance without votes", [] { vote_imbalance({0, 0, 0}); });

    check_throws("votes edge stream too short", [&] { alexander_votes(data, {0, 1}); });
    check_throws("votes value 2 in edge", [&] { alexander_votes(data, {0, 0, 2, 0, 1, 1, 1}); });
}

// SAMPLES AGAINST THE CTLE OUTPUT

// Instants every 62.5 ps from 1000 ps, even slice first, with the outputs of
// position n taken at instant n + lag. Words of eight positions are captured
// 150 ps after the instant of their last position at lag 6, so lags 6 and 8
// both satisfy a 700 ps latency bound. Planted: one data, two edge and one
// error disagreement, and one edge sample 3 mV from zero that disagrees.
struct SampleCase {
    std::vector<int> bits;
    SampleInstants instants;
    SampleStreams streams;
    SampleThresholds thresholds;
};

SampleCase sample_case(long lag, std::size_t words = 6)
{
    const std::size_t count = words * 8 + 10;
    SampleCase c;
    c.bits = prbs_bits(7, count, 0x3c);
    c.thresholds = {0.02, -0.02, 0.11, 0.09, 0.005, 700e-12};
    for (std::size_t j = 0; j < count; ++j) {
        const int b = c.bits[j];
        const double spread = 0.02 * static_cast<double>(j % 3);
        c.instants.time.push_back(1000e-12 + 62.5e-12 * static_cast<double>(j));
        c.instants.slice.push_back(static_cast<int>(j % 2));
        c.instants.y_data.push_back(b ? 0.10 + spread : -0.10 - spread);
        if (j + 1 == count)
            c.instants.y_edge.push_back(std::nan(""));
        else if (b == c.bits[j + 1])
            c.instants.y_edge.push_back(b ? 0.08 : -0.08);
        else
            c.instants.y_edge.push_back(j % 5 < 2 ? 0.05 : -0.05);
    }
    c.instants.y_edge[25] = 0.003;

    for (std::size_t n = 0; n < words * 8; ++n) {
        const std::size_t j = n + static_cast<std::size_t>(lag);
        const double threshold = j % 2 ? c.thresholds.err_odd : c.thresholds.err_even;
        c.streams.data.push_back(c.bits[j]);
        c.streams.edge.push_back(c.instants.y_edge[j] > 0.0 ? 1 : 0);
        c.streams.err.push_back(c.instants.y_data[j] > threshold ? 1 : 0);
        c.streams.capture.push_back(c.instants.time[n / 8 * 8 + 13] + 150e-12);
    }
    c.streams.data[30] ^= 1;
    c.streams.edge[12] ^= 1;
    c.streams.edge[40] ^= 1;
    c.streams.err[21] ^= 1;
    c.streams.edge[25 - lag] = c.instants.y_edge[25] > 0.0 ? 0 : 1;
    return c;
}

void test_samples()
{
    for (long lag : {6L, 8L}) {
        const std::string label = " at lag " + std::to_string(lag);
        const SampleCase c = sample_case(lag);
        const SampleComparison r = compare_samples(c.streams, c.instants, c.thresholds, 0);
        check("samples lag found" + label, r.lag == lag, "got " + std::to_string(r.lag));
        check("samples data disagreement" + label, r.data_disagree == 1 && r.data_checked == 47,
              "got " + std::to_string(r.data_disagree) + " of " + std::to_string(r.data_checked));
        check("samples edge disagreement" + label, r.edge_disagree == 2 && r.edge_checked == 46,
              "got " + std::to_string(r.edge_disagree) + " of " + std::to_string(r.edge_checked));
        check("samples error disagreement" + label, r.err_disagree == 1 && r.err_checked == 47,
              "got " + std::to_string(r.err_disagree) + " of " + std::to_string(r.err_checked));
    }

    const SampleCase c = sample_case(6);
    const SampleComparison skipped = compare_samples(c.streams, c.instants, c.thresholds, 16);
    check("samples skip leaves out the early planted edge", skipped.edge_disagree == 1 && skipped.err_disagree == 1 && skipped.edge_checked == 31,
          "got " + std::to_string(skipped.edge_disagree) + " of " + std::to_string(skipped.edge_checked));

    SampleThresholds swapped = c.thresholds;
    std::swap(swapped.err_even, swapped.err_odd);
    const SampleComparison swapped_err = compare_samples(c.streams, c.instants, swapped, 0);
    check("samples swapped error thresholds are caught", swapped_err.err_disagree > 8, "got " + std::to_string(swapped_err.err_disagree));

    SampleCase pairs = c;
    for (std::size_t n = 0; n + 1 < pairs.streams.edge.size(); n += 2)
        std::swap(pairs.streams.edge[n], pairs.streams.edge[n + 1]);
    const SampleComparison swapped_edges = compare_samples(pairs.streams, pairs.instants, pairs.thresholds, 0);
    check("samples swapped edge outputs are caught", swapped_edges.edge_disagree > 8, "got " + std::to_string(swapped_edges.edge_disagree));

    SampleCase odd_first = c;
    for (auto& slice : odd_first.instants.slice)
        slice ^= 1;
    // Every odd lag compares the data with its neighbours' instants, so it either matches badly or ties.
    std::string outcome = "throws";
    bool caught = true;
    try {
        const SampleComparison shifted = compare_samples(odd_first.streams, odd_first.instants, odd_first.thresholds, 0);
        caught = shifted.lag % 2 != 0 && shifted.data_disagree > 8;
        outcome = "lag " + std::to_string(shifted.lag) + ", " + std::to_string(shifted.data_disagree) + " data disagree";
    } catch (const std::exception&) {
    }
    check("samples keep each position on its own slice", caught, outcome);

    SampleCase periodic = c;
    for (std::size_t j = 0; j < periodic.instants.y_data.size(); ++j)
        periodic.instants.y_data[j] = j % 2 ? -0.1 : 0.1;
    for (std::size_t n = 0; n < periodic.streams.data.size(); ++n)
        periodic.streams.data[n] = n % 2 ? 0 : 1;
    check_throws("samples two equal lags", [&] { compare_samples(periodic.streams, periodic.instants, periodic.thresholds, 0); });

    SampleThresholds tight = c.thresholds;
    tight.max_latency = 100e-12;
    check_throws("samples no lag within the latency bound", [&] { compare_samples(c.streams, c.instants, tight, 0); });
    SampleCase bad = c;
    bad.streams.err[3] = 2;
    check_throws("samples value 2 in an error stream", [&] { compare_samples(bad.streams, bad.instants, bad.thresholds, 0); });
    bad = c;
    bad.streams.edge.pop_back();
    check_throws("samples short edge stream", [&] { compare_samples(bad.streams, bad.instants, bad.thresholds, 0); });
    bad = c;
    bad.instants.y_data[10] = std::nan("");
    check_throws("samples missing CTLE sample", [&] { compare_samples(bad.streams, bad.instants, bad.thresholds, 0); });
    bad = c;
    std::swap(bad.instants.time[4], bad.instants.time[5]);
    check_throws("samples instants out of order", [&] { compare_samples(bad.streams, bad.instants, bad.thresholds, 0); });
}

// ENERGY

void test_energy()
{
    const Wave wave = read_wave(cases_dir + "/meas_wave_ok.txt");

    // Current -1, -1, -3, -3, -1 mA at 100 ps steps, mean -2 mA over the whole wave
    const Energy whole = supply_energy(wave, "i(vdd)", 0.7, 0.0, 400e-12, 16e9);
    check_near("energy whole wave", whole.pj_per_bit, 0.0875, 1e-9);
    check_near("energy mean power is negative", whole.mean_power_w, -1.4e-3, 1e-12);

    const Energy part = supply_energy(wave, "i(vdd)", 0.7, 50e-12, 150e-12, 16e9);
    check_near("energy window inside samples", part.pj_per_bit, 0.0546875, 1e-9);

    const Energy column = supply_energy(wave, "i(vdd)", "v(b)", 0.0, 100e-12, 16e9);
    check_near("energy with voltage column", column.pj_per_bit, 0.021875, 1e-9);

    const Wave reversed({"time", "i(vdd)"}, {wave.time(), {1e-3, 1e-3, 3e-3, 3e-3, 1e-3}});
    const Energy absorbing = supply_energy(reversed, "i(vdd)", 0.7, 0.0, 400e-12, 16e9);
    check("energy magnitude with the other sign", near(absorbing.pj_per_bit, 0.0875, 1e-9) && absorbing.mean_power_w > 0.0);

    check_throws("energy window past the end", [&] { supply_energy(wave, "i(vdd)", 0.7, 0.0, 500e-12, 16e9); });
    check_throws("energy empty window", [&] { supply_energy(wave, "i(vdd)", 0.7, 100e-12, 100e-12, 16e9); });
    check_throws("energy zero bit rate", [&] { supply_energy(wave, "i(vdd)", 0.7, 0.0, 400e-12, 0.0); });
    check_throws("energy unknown current", [&] { supply_energy(wave, "i(vss)", 0.7, 0.0, 400e-12, 16e9); });

    // SPLIT BY BLOCK GROUP
    // The front ammeter carries the clock group too, with means of 1.5, 0.5 and 0.75 mA
    // into front, clock and back, and 2.25 mA out of the supply.
    const Wave split_wave = read_wave(cases_dir + "/meas_wave_split.txt");
    const double supply = supply_energy(split_wave, "i(vlane)", 0.7, 0.0, 400e-12, 16e9).mean_power_w;
    check_near("split supply power", supply, -1.575e-3, 1e-12);
    auto groups = [](const std::vector<std::string>& texts) {
        std::vector<SupplyGroup> parsed;
        for (const auto& t : texts)
            parsed.push_back(parse_supply_group(t));
        return parsed;
    };
    const std::vector<std::string> good{"front=i(v.front)-i(v.clock)", "clock=i(v.clock)", "back=i(v.back)"};
    const std::vector<GroupEnergy> split = split_energy(split_wave, groups(good), 0.7, 0.0, 400e-12, 16e9, supply);
    check("split keeps the group order", split.size() == 3 && split[0].name == "front" && split[1].name == "clock" && split[2].name == "back");
    check_near("split front less its clock", split[0].pj_per_bit, 0.04375, 1e-9);
    check_near("split clock", split[1].pj_per_bit, 0.021875, 1e-9);
    check_near("split back", split[2].pj_per_bit, 0.0328125, 1e-9);

    const SupplyGroup parsed = parse_supply_group("front=i(v.a)-i(v.b)+i(v.c)");
    check("split parses signs outside parentheses", parsed.terms.size() == 3 && parsed.terms[0].sign == 1 && parsed.terms[1].sign == -1 &&
                                                       parsed.terms[2].sign == 1 && parsed.terms[1].current == "i(v.b)");
    check("split keeps a sign inside parentheses", parse_supply_group("x=i(v.a-b)").terms.size() == 1);

    check_throws("split a block on no ammeter", [&] {
        split_energy(split_wave, groups({"front=i(v.front)-i(v.clock)", "clock=i(v.clock)"}), 0.7, 0.0, 400e-12, 16e9, supply);
    });
    check_throws("split a block counted twice", [&] {
        split_energy(split_wave, groups({"front=i(v.front)", "clock=i(v.clock)", "back=i(v.back)"}), 0.7, 0.0, 400e-12, 16e9, supply);
    });
    check_throws("split a reversed ammeter", [&] {
        split_energy(split_wave, groups({"front=i(v.clock)-i(v.front)", "clock=i(v.clock)", "back=i(v.back)"}), 0.7, 0.0, 400e-12, 16e9, supply);
    });
    check_throws("split against a supply of the other sign", [&] { split_energy(split_wave, groups(good), 0.7, 0.0, 400e-12, 16e9, -supply); });
    check_throws("split a group given twice", [&] {
        split_energy(split_wave, groups({"front=i(v.front)-i(v.clock)", "front=i(v.clock)", "back=i(v.back)"}), 0.7, 0.0, 400e-12, 16e9, supply);
    });
    check_throws("split unknown current", [&] { split_energy(split_wave, groups({"front=i(v.none)"}), 0.7, 0.0, 400e-12, 16e9, supply); });
    check_throws("split no groups", [&] { split_energy(split_wave, {}, 0.7, 0.0, 400e-12, 16e9, supply); });
    for (const char* garbled : {"front", "=i(v.a)", "Front=i(v.a)", "front=", "front=i(v.a", "front=i(v.a))", "front=i(v.a)-", "front=i(v.a)--i(v.b)"})
        check_throws(std::string("split garbled group ") + garbled, [&] { parse_supply_group(garbled); });
}

// SLACK

struct SliceEvents {
    int a, b, select, data;  // levels at time 0
    std::vector<double> a_moves, b_moves, select_moves, data_moves;
};

// Each move is a 4 ps ramp centred on its time, which is where it crosses 0.35 V.
std::vector<double> ramps(const std::vector<double>& ps, int initial, const std::vector<double>& moves)
{
    std::vector<double> value;
    for (double t : ps) {
        double level = initial;
        for (double move : moves) {
            if (t >= move + 2.0) {
                level = 1.0 - level;
                continue;
            }
            if (t > move - 2.0)
                level += (1.0 - 2.0 * level) * (t - move + 2.0) / 4.0;
            break;
        }
        value.push_back(0.7 * level);
    }
    return value;
}

std::vector<double> clock_moves(double first, double last)
{
    std::vector<double> moves;
    for (double t = first; t <= last; t += 100.0) {
        moves.push_back(t);
        moves.push_back(t + 50.0);
    }
    return moves;
}

// Setup 10 ps. Worst slicer path last (25, 17, -25), worst loop path in the middle (10, 7, 13).
// The -25 ps capture is late data that crosses after its own edge.
SliceEvents slack_first()
{
    return {0, 0, 1, 0, {130, 330, 535, 640}, {428}, {245, 445, 745}, {140, 255, 440, 458, 548, 690, 752}};
}

// Worst of both paths first (slicer 5 then 24, loop 3 then 15). At 440 ps the input that the
// select no longer picks moves after the select and must not take the crossing at 450 ps.
SliceEvents slack_second()
{
    return {0, 0, 1, 0, {130, 412}, {330, 440}, {240, 430}, {160, 262, 341, 450}};
}

// Input launch at 100 ps * n, select launch 25 ps later, capture 75 ps later, up to 1000 ps.
Wave slack_wave(const std::vector<SliceEvents>& slices)
{
    std::vector<double> ps;
    for (int i = 0; i <= 1000; ++i)
        ps.push_back(i);
    std::vector<std::string> names{"time", "cks", "ckl", "ckc"};
    std::vector<std::vector<double>> columns{{}, ramps(ps, 0, clock_moves(100, 900)), ramps(ps, 0, clock_moves(25, 925)), ramps(ps, 0, clock_moves(75, 975))};
    for (double t : ps)
        columns[0].push_back(t * 1e-12);
    for (std::size_t i = 0; i < slices.size(); ++i) {
        const SliceEvents& s = slices[i];
        for (const char* net : {"a", "b", "sel", "m"})
            names.push_back(net + std::to_string(i));
        columns.push_back(ramps(ps, s.a, s.a_moves));
        columns.push_back(ramps(ps, s.b, s.b_moves));
        columns.push_back(ramps(ps, s.select, s.select_moves));
        columns.push_back(ramps(ps, s.data, s.data_moves));
    }
    return Wave(names, columns);
}

DfeSlice slack_slice(int i)
{
    const std::string n = std::to_string(i);
    return {"ckc", "m" + n, "a" + n, "b" + n, "cks", "sel" + n, "ckl"};
}

void test_slack()
{
    const Wave wave = slack_wave({slack_first(), slack_second()});

    const std::vector<double> both = crossings(wave, "m0", 0.35);
    check("slack crossings either way in order", both.size() == 7 && near(both[0], 140e-12, 1e-18) && near(both[3], 458e-12, 1e-18));

    const SliceSlack first = dfe_slack(wave, slack_slice(0), 0.35, {10e-12, 10e-12}, 50e-12);
    check_near("slack slicer path worst last, late data negative", first.slicer.worst_s * 1e12, -25.0, 1e-6);
    check_near("slack loop path worst in the middle", first.loop.worst_s * 1e12, 7.0, 1e-6);
    check("slack captures per path", first.slicer.captures == 3 && first.loop.captures == 3,
          "slicer " + std::to_string(first.slicer.captures) + " loop " + std::to_string(first.loop.captures));
    check("slack edges counted", first.capture_edges == 8, "got " + std::to_string(first.capture_edges));

    const SliceSlack second = dfe_slack(wave, slack_slice(1), 0.35, {10e-12, 10e-12}, 50e-12);
    check_near("slack slicer path worst first", second.slicer.worst_s * 1e12, 5.0, 1e-6);
    check_near("slack loop path worst first, unpicked input ignored", second.loop.worst_s * 1e12, 3.0, 1e-6);
    check("slack second slice captures", second.slicer.captures == 2 && second.loop.captures == 2);

    // A falling data net gets 3 ps, so the rising 752 ps crossing becomes the worst of the loop path.
    const SliceSlack directions = dfe_slack(wave, slack_slice(0), 0.35, {10e-12, 3e-12}, 50e-12);
    check_near("slack falling data takes its own setup", directions.slicer.worst_s * 1e12, -18.0, 1e-6);
    check_near("slack rising data takes its own setup", directions.loop.worst_s * 1e12, 13.0, 1e-6);

    const SliceSlack no_setup = dfe_slack(wave, slack_slice(1), 0.35, {0.0, 0.0}, 50e-12);
    check_near("slack setup subtracts", no_setup.loop.worst_s * 1e12, 13.0, 1e-6);

    // Starting at 150 ps leaves out the 175 ps edge, whose cycle began at 75 ps.
    const SliceSlack later = dfe_slack(wave, slack_slice(1), 0.35, {10e-12, 10e-12}, 150e-12);
    check("slack start time drops the first edge", later.capture_edges == 7 && near(later.slicer.worst_s * 1e12, 24.0, 1e-6));

    check_throws("slack unknown column", [&] {
        DfeSlice bad = slack_slice(0);
        bad.select = "sel9";
        dfe_slack(wave, bad, 0.35, {10e-12, 10e-12}, 50e-12);
    });
    check_throws("slack data moving with no cause", [&] {
        std::vector<double> ps, t;
        for (int i = 0; i <= 400; ++i) {
            ps.push_back(i);
            t.push_back(i * 1e-12);
        }
        const std::vector<double> clock = ramps(ps, 0, clock_moves(75, 375));
        const Wave still({"time", "ck", "d", "flat"}, {t, clock, ramps(ps, 0, {240}), ramps(ps, 0, {})});
        dfe_slack(still, {"ck", "d", "flat", "flat", "ck", "flat", "ck"}, 0.35, {10e-12, 10e-12}, 50e-12);
    });
    check_throws("slack start outside the wave", [&] { dfe_slack(wave, slack_slice(0), 0.35, {10e-12, 10e-12}, 2e-9); });
    // Folded mux: a picked from 130 to 262 and from 458 ps, b between. The moves of a at 350 ps
    // and of nothing at 262 ps while both are equal do not count.
    const Wave folded_wave = slack_wave({{0, 0, 1, 0, {130, 350, 530, 650}, {340}, {262, 458}, {}}});
    const SliceSlack folded = folded_slack(folded_wave, slack_slice(0), 0.35, {10e-12, 4e-12}, {6e-12, 3e-12}, 50e-12);
    check_near("folded slack slicer path worst last, falling input setup", folded.slicer.worst_s * 1e12, 21.0, 1e-6);
    check_near("folded slack loop path worst first, falling select setup", folded.loop.worst_s * 1e12, 10.0, 1e-6);
    check("folded slack captures per path", folded.slicer.captures == 4 && folded.loop.captures == 2,
          "slicer " + std::to_string(folded.slicer.captures) + " loop " + std::to_string(folded.loop.captures));
    const SliceSlack swapped = folded_slack(folded_wave, slack_slice(0), 0.35, {4e-12, 10e-12}, {3e-12, 6e-12}, 50e-12);
    check_near("folded slack rising and falling setups apart", swapped.slicer.worst_s * 1e12, 15.0, 1e-6);
    check_near("folded slack select setups apart", swapped.loop.worst_s * 1e12, 7.0, 1e-6);
    check_throws("folded slack unknown select", [&] {
        DfeSlice bad = slack_slice(0);
        bad.select = "sel9";
        folded_slack(folded_wave, bad, 0.35, {10e-12, 4e-12}, {6e-12, 3e-12}, 50e-12);
    });

    check_throws("slack no whole cycle", [&] { dfe_slack(wave, slack_slice(0), 0.35, {10e-12, 10e-12}, 950e-12); });
}

// Capture edges every 100 ps from 75 ps. d1 has its worst on both sides in the middle, d2 its
// worst before the edge first and after it last, d3 the other way round.
Wave capture_wave()
{
    std::vector<double> ps, t;
    for (int i = 0; i <= 1000; ++i) {
        ps.push_back(i);
        t.push_back(i * 1e-12);
    }
    return Wave({"time", "ck", "d1", "d2", "d3", "flat"},
                {t, ramps(ps, 0, clock_moves(75, 975)), ramps(ps, 0, {140, 255, 440, 458, 548, 690, 752}), ramps(ps, 0, {170, 262, 341, 450, 880}),
                 ramps(ps, 0, {180, 330, 460, 550, 770}), ramps(ps, 0, {})});
}

void test_capture()
{
    const Wave wave = capture_wave();

    const CaptureWindow middle = capture_window(wave, "ck", "d1", 0.35, 50e-12);
    check_near("capture worst before the edge in the middle", middle.before_s * 1e12, 17.0, 1e-6);
    check_near("capture worst after the edge in the middle", middle.after_s * 1e12, 15.0, 1e-6);
    check("capture edges and changes counted", middle.edges == 8 && middle.changes_before == 5 && middle.changes_after == 4,
          std::to_string(middle.edges) + " " + std::to_string(middle.changes_before) + " " + std::to_string(middle.changes_after));

    const CaptureWindow early = capture_window(wave, "ck", "d2", 0.35, 50e-12);
    check_near("capture worst before the edge first", early.before_s * 1e12, 5.0, 1e-6);
    check_near("capture worst after the edge last", early.after_s * 1e12, 5.0, 1e-6);

    const CaptureWindow late = capture_window(wave, "ck", "d3", 0.35, 50e-12);
    check_near("capture worst before the edge last", late.before_s * 1e12, 5.0, 1e-6);
    check_near("capture crossing after its edge counts after it", late.after_s * 1e12, 5.0, 1e-6);

    // From 150 ps the 175 ps edge drops out, and with it d2's 5 ps before it.
    const CaptureWindow later = capture_window(wave, "ck", "d2", 0.35, 150e-12);
    check_near("capture start time drops the first edge", later.before_s * 1e12, 13.0, 1e-6);
    check("capture start time edges", later.edges == 7, std::to_string(later.edges));

    check_throws("capture data that never changes", [&] { capture_window(wave, "ck", "flat", 0.35, 50e-12); });
    check_throws("capture unknown column", [&] { capture_window(wave, "ck", "d9", 0.35, 50e-12); });
    check_throws("capture start outside the wave", [&] { capture_window(wave, "ck", "d1", 0.35, 2e-9); });
    check_throws("capture no whole cycle", [&] { capture_window(wave, "ck", "d1", 0.35, 950e-12); });
}

void write_slack_wave(const std::string& path)
{
    const Wave wave = slack_wave({slack_first(), slack_second()});
    std::ofstream out(path);
    for (const auto& n : wave.names())
        out << n << ' ';
    out << '\n';
    out.precision(12);
    for (std::size_t i = 0; i < wave.time().size(); ++i) {
        for (const auto& n : wave.names())
            out << wave.column(n)[i] << ' ';
        out << '\n';
    }
}

// PI STEPS

// Code c of a circle of 128 codes, with steps of 125/128 ps except where planted.
std::vector<PiEdges> planted_table(int backward_code, int largest_code)
{
    std::vector<double> step(128, 125.0 / 128.0);
    step[static_cast<std::size_t>(backward_code)] = -0.3;
    step[static_cast<std::size_t>(largest_code)] = 2.5;
    step[20] -= -0.3 + 2.5 - 2.0 * 125.0 / 128.0;
    std::vector<PiEdges> table(128);
    double t = 3.0;
    for (std::size_t c = 0; c < 128; ++c) {
        const double ckd = std::fmod(t, 125.0);
        table[c] = {ckd, std::fmod(ckd + 62.0, 125.0), std::fmod(ckd + 30.0, 125.0), std::fmod(ckd + 92.0, 125.0)};
        t += step[c];
    }
    return table;
}

// Trapezoid of 2 ps edges centred on each rise and fall, sampled every 0.5 ps.
std::vector<double> pulses(const std::vector<double>& t, const std::vector<std::pair<double, double>>& high, double low_v, double high_v)
{
    std::vector<double> v(t.size(), low_v);
    for (std::size_t i = 0; i < t.size(); ++i)
        for (const auto& p : high) {
            const double up = std::clamp((t[i] - p.first + 1.0) / 2.0, 0.0, 1.0);
            const double down = std::clamp((p.second + 1.0 - t[i]) / 2.0, 0.0, 1.0);
            v[i] = std::max(v[i], low_v + (high_v - low_v) * std::min(up, down));
        }
    return v;
}

// Six periods of 125 ps, two code windows of two periods from 250 ps. Output o rises at
// base[o] + shift * window in every period and stays high for high_ps[o][window].
Wave pi_wave(const std::array<double, 4>& base, double shift, const std::array<std::array<double, 2>, 4>& high_ps)
{
    std::vector<double> ps;
    for (int i = 0; i <= 1500; ++i)
        ps.push_back(0.5 * i);
    std::vector<std::pair<double, double>> reference;
    for (int k = -1; k < 7; ++k)
        reference.emplace_back(125.0 * k - 25.0, 125.0 * k + 37.5);
    std::vector<std::vector<double>> columns;
    std::vector<double> seconds;
    for (double p : ps)
        seconds.push_back(p * 1e-12);
    columns.push_back(seconds);
    // reference ramps 25 ps wide, so it crosses 0.5 V at 12.5 ps
    std::vector<double> source(ps.size());
    for (std::size_t i = 0; i < ps.size(); ++i) {
        const double phase = std::fmod(ps[i], 125.0);
        source[i] = phase < 25.0 ? 0.3 + 0.4 * phase / 25.0 : (phase < 62.5 ? 0.7 : (phase < 87.5 ? 0.7 - 0.4 * (phase - 62.5) / 25.0 : 0.3));
    }
    columns.push_back(source);
    for (std::size_t o = 0; o < 4; ++o) {
        std::vector<std::pair<double, double>> high;
        for (int k = -1; k < 7; ++k) {
            const int window = std::clamp((k - 2) / 2, 0, 1);
            const double rise = 125.0 * k + base[o] + shift * window;
            high.emplace_back(rise, rise + high_ps[o][static_cast<std::size_t>(window)]);
        }
        columns.push_back(pulses(ps, high, 0.0, 0.7));
    }
    return Wave({"time", "src", "ckd", "ckdb", "cke", "ckeb"}, columns);
}

PiSweep pi_sweep_setup()
{
    return PiSweep{"src", 0.5, {"ckd", "ckdb", "cke", "ckeb"}, 0.35, 125e-12, 250e-12, 2, 2};
}

void test_pi_steps()
{
    for (auto order : {std::pair<int, int>{70, 127}, std::pair<int, int>{110, 5}}) {
        const std::string label = " (backward at " + std::to_string(order.first) + ")";
        const std::vector<PiEdges> table = planted_table(order.first, order.second);
        const PiSteps steps = pi_steps(column_of(table, 0), 125.0);
        check("pi one backward step" + label, steps.nonmonotonic == 1, "got " + std::to_string(steps.nonmonotonic));
        check_near("pi min step" + label, steps.min_ps, -0.3, 1e-9);
        check("pi min step code" + label, steps.min_code == order.first, "got " + std::to_string(steps.min_code));
        check_near("pi max step" + label, steps.max_ps, 2.5, 1e-9);
        check("pi max step code" + label, steps.max_code == order.second, "got " + std::to_string(steps.max_code));
        check_near("pi data to edge delay" + label, data_edge_delay_ps(table, 125.0), 30.0, 1e-9);
    }

    // every 4th code, across the wrap of the period between codes 124 and 0
    std::vector<PiEdges> measured(32);
    for (std::size_t m = 0; m < 32; ++m) {
        const double t = std::fmod(0.5 + 3.9 * static_cast<double>(m) + 125.0 - 0.1, 125.0);
        measured[m] = {t, t, t, t};
    }
    measured[31] = {124.5, 10.0, 10.0, 10.0};
    measured[0] = {0.5, 12.0, 8.0, 10.0};
    const std::vector<PiEdges> filled = fill_codes(measured, 128, 4, 125.0);
    check_near("pi fill keeps measured codes", filled[4][0], measured[1][0], 1e-12);
    check_near("pi fill across the wrap", filled[125][0], 124.75, 1e-12);
    check_near("pi fill on the wrap", filled[126][0], 0.0, 1e-12);
    check_near("pi fill last code", filled[127][0], 0.25, 1e-12);
    check_near("pi fill upward column", filled[126][1], 11.0, 1e-12);
    check_near("pi fill downward column", filled[127][2], 8.5, 1e-12);
    check_throws("pi fill step not dividing", [&] { fill_codes(measured, 128, 3, 125.0); });
    check_throws("pi fill wrong row count", [&] { fill_codes(measured, 128, 2, 125.0); });

    // edge columns from the data columns 32 codes later, across the end of the table
    std::vector<PiEdges> data_only(128);
    for (std::size_t c = 0; c < 128; ++c)
        data_only[c] = {static_cast<double>(c), 200.0 + static_cast<double>(c), 0.0, 0.0};
    const std::vector<PiEdges> shifted = edges_from_data_codes(data_only, 32);
    check_near("pi edge column from code + 32", shifted[10][2], 42.0, 1e-12);
    check_near("pi edge bar column from code + 32", shifted[10][3], 242.0, 1e-12);
    check_near("pi edge column wraps", shifted[100][2], 4.0, 1e-12);
    check_near("pi edge column keeps data", shifted[100][0], 100.0, 1e-12);
    check_throws("pi edge offset outside the table", [&] { edges_from_data_codes(data_only, 128); });
    check_throws("pi edge offset zero", [&] { edges_from_data_codes(data_only, 0); });

    // duty and edges on a synthetic sweep
    const std::array<double, 4> base{40.0, 102.5, 71.0, 8.0};
    const Wave first = pi_wave(base, 1.5, {{{60.0, 60.0}, {62.5, 66.25}, {62.5, 62.5}, {62.5, 62.5}}});
    const PiMeasured a = measure_pi_sweep(first, pi_sweep_setup());
    check("pi sweep two windows", a.edges.size() == 2);
    if (a.edges.size() == 2) {
        check_near("pi ckd edge window 0", a.edges[0][0], 40.0 - 12.5, 1e-9);
        check_near("pi ckd edge window 1", a.edges[1][0], 41.5 - 12.5, 1e-9);
        check_near("pi ckdb edge window 1", a.edges[1][1], 104.0 - 12.5, 1e-9);
        check_near("pi ckeb edge wraps", a.edges[0][3], 125.0 + 8.0 - 12.5, 1e-9);
    }
    check_near("pi duty lowest on ckd", a.duty_min_pct, 48.0, 1e-9);
    check_near("pi duty highest on ckdb", a.duty_max_pct, 53.0, 1e-9);

    const Wave second = pi_wave(base, 1.5, {{{62.5, 62.5}, {62.5, 62.5}, {67.5, 62.5}, {62.5, 57.5}}});
    const PiMeasured b = measure_pi_sweep(second, pi_sweep_setup());
    check_near("pi duty lowest on ckeb", b.duty_min_pct, 46.0, 1e-9);
    check_near("pi duty highest on cke", b.duty_max_pct, 54.0, 1e-9);

    PiSweep late = pi_sweep_setup();
    late.start_s = 400e-12;
    check_throws("pi sweep past the wave", [&] { measure_pi_sweep(first, late); });
    PiSweep unknown = pi_sweep_setup();
    unknown.outputs[2] = "cky";
    check_throws("pi sweep unknown output", [&] { measure_pi_sweep(first, unknown); });
    PiSweep one_path = pi_sweep_setup();
    one_path.outputs = {"ckdb", "ckd"};
    const PiMeasured c = measure_pi_sweep(first, one_path);
    check_near("pi one path first column", c.edges[1][0], 104.0 - 12.5, 1e-9);
    check_near("pi one path second column", c.edges[1][1], 41.5 - 12.5, 1e-9);
    check_near("pi one path leaves the edge columns", c.edges[1][2], 0.0, 0.0);
    PiSweep three = pi_sweep_setup();
    three.outputs = {"ckd", "ckdb", "cke"};
    check_throws("pi sweep of three outputs", [&] { measure_pi_sweep(first, three); });
    const Wave flat = pi_wave(base, 1.5, {{{60.0, 60.0}, {62.5, 66.25}, {62.5, 62.5}, {-10.0, -10.0}}});
    check_throws("pi sweep output without edges", [&] { measure_pi_sweep(flat, pi_sweep_setup()); });
    check_throws("pi table missing", [] { read_pi_table(cases_dir + "/pi_table_absent.txt"); });
    check_throws("pi table garbled", [] { read_pi_table(cases_dir + "/pi_table_garbled.txt"); });
    check_throws("pi table with a gap", [] { read_pi_table(cases_dir + "/pi_table_gap.txt"); });
}

// PI GLITCHES

// Square waves of 125 ps on a 0.5 ps grid to 1500 ps, one pulse per (rise, fall), with the code
// changes of pi_changes.txt at 400 and 900 ps moving the steady edge by +1 ps each.
std::vector<std::pair<double, double>> steady_pulses()
{
    std::vector<std::pair<double, double>> high;
    for (int k = -1; k < 12; ++k) {
        const double rise = 20.0 + 125.0 * k + (k >= 4 ? 1.0 : 0.0) + (k >= 8 ? 1.0 : 0.0);
        high.emplace_back(rise, rise + 62.5);
    }
    return high;
}

Wave glitch_wave(const std::vector<std::vector<std::pair<double, double>>>& outputs)
{
    std::vector<double> ps;
    std::vector<double> seconds;
    for (int i = 0; i <= 3000; ++i) {
        ps.push_back(0.5 * i);
        seconds.push_back(0.5e-12 * i);
    }
    std::vector<std::vector<double>> columns{seconds};
    std::vector<std::string> names{"time"};
    for (std::size_t o = 0; o < outputs.size(); ++o) {
        columns.push_back(pulses(ps, outputs[o], 0.0, 0.7));
        names.push_back("ck" + std::to_string(o));
    }
    return Wave(names, columns);
}

void test_pi_glitches()
{
    const std::vector<double> changes{400e-12, 900e-12};
    const PiGlitches steady = measure_pi_glitches(glitch_wave({steady_pulses()}), {"ck0"}, 0.35, 125e-12, changes);
    check_near("pi glitch none on steady steps", steady.max_glitch_ps, 0.0, 1e-6);
    check_near("pi glitch shortest steady half period", steady.min_half_period_ps, 62.5, 1e-6);
    check("pi glitch no slips on steady steps", steady.slips == 0, "got " + std::to_string(steady.slips));

    // an edge 3 ps beyond the new code after one change and 1.5 ps after the other, both orders
    for (int larger : {0, 1}) {
        std::vector<std::pair<double, double>> high = steady_pulses();
        const std::size_t big = larger == 0 ? 5 : 9;
        const std::size_t small = larger == 0 ? 9 : 5;
        high[big].first += 3.0;
        high[small].first += 1.5;
        const PiGlitches moved = measure_pi_glitches(glitch_wave({steady_pulses(), high}), {"ck0", "ck1"}, 0.35, 125e-12, changes);
        const std::string label = " (larger at change " + std::to_string(larger) + ")";
        check_near("pi glitch moved edge" + label, moved.max_glitch_ps, 3.0, 1e-6);
        check("pi glitch change" + label, moved.glitch_change == larger, "got " + std::to_string(moved.glitch_change));
        check("pi glitch output" + label, moved.glitch_output == "ck1", "got " + moved.glitch_output);
        check_near("pi glitch moved edge keeps its half period" + label, moved.min_half_period_ps, 59.5, 1e-6);
        check("pi glitch half period change" + label, moved.half_period_change == larger,
              "got " + std::to_string(moved.half_period_change));
    }

    // a change that lands just before an edge moves the edge after it first
    std::vector<std::pair<double, double>> second_edge = steady_pulses();
    second_edge[6].first -= 2.0;
    const PiGlitches later = measure_pi_glitches(glitch_wave({second_edge}), {"ck0"}, 0.35, 125e-12, changes);
    check_near("pi glitch on the second edge after a change", later.max_glitch_ps, 1.0, 1e-6);
    check("pi glitch on the second edge at the first change", later.glitch_change == 0);

    // a high time cut to 40 ps, and a missing pulse
    std::vector<std::pair<double, double>> runt = steady_pulses();
    runt[5].second = runt[5].first + 40.0;
    const PiGlitches cut = measure_pi_glitches(glitch_wave({runt}), {"ck0"}, 0.35, 125e-12, changes);
    check_near("pi glitch short high", cut.max_glitch_ps, 21.5, 1e-6);
    check_near("pi glitch shortest half period", cut.min_half_period_ps, 40.0, 1e-6);
    check("pi glitch short high at the first change", cut.half_period_change == 0);
    std::vector<std::pair<double, double>> missing = steady_pulses();
    missing.erase(missing.begin() + 9);
    const PiGlitches slipped = measure_pi_glitches(glitch_wave({missing}), {"ck0"}, 0.35, 125e-12, changes);
    check("pi glitch missing edge counted", slipped.slips == 1, "got " + std::to_string(slipped.slips));

    const Wave plain = glitch_wave({steady_pulses()});
    check_throws("pi glitch unknown output", [&] { measure_pi_glitches(plain, {"ck9"}, 0.35, 125e-12, changes); });
    check_throws("pi glitch change before the first edge", [&] { measure_pi_glitches(plain, {"ck0"}, 0.35, 125e-12, {10e-12}); });
    check_throws("pi glitch change too near the end", [&] { measure_pi_glitches(plain, {"ck0"}, 0.35, 125e-12, {1300e-12}); });
    check_throws("pi glitch no changes", [&] { measure_pi_glitches(plain, {"ck0"}, 0.35, 125e-12, {}); });
    check_throws("pi glitch no edges", [&] { measure_pi_glitches(plain, {"ck0"}, 0.9, 125e-12, changes); });
    const std::vector<double> read = read_change_times_ps(cases_dir + "/pi_changes.txt");
    check("pi changes read", read.size() == 2 && read[0] == 400.0 && read[1] == 900.0);
    check_throws("pi changes garbled", [] { read_change_times_ps(cases_dir + "/pi_changes_garbled.txt"); });
    check_throws("pi changes backwards", [] { read_change_times_ps(cases_dir + "/pi_changes_backward.txt"); });
    check_throws("pi changes missing", [] { read_change_times_ps(cases_dir + "/pi_changes_absent.txt"); });
}

void write_wave_file(const std::string& path, const Wave& wave)
{
    std::ofstream out(path);
    for (const auto& n : wave.names())
        out << n << ' ';
    out << '\n';
    out.precision(12);
    for (std::size_t i = 0; i < wave.time().size(); ++i) {
        for (const auto& n : wave.names())
            out << wave.column(n)[i] << ' ';
        out << '\n';
    }
}

void write_table_file(const std::string& path, const std::vector<PiEdges>& table)
{
    write_pi_table(path, table, "code t_ckd_ps t_ckdb_ps t_cke_ps t_ckeb_ps");
}

// TOOLS

struct ToolRun {
    int status;
    std::map<std::string, double> values;
    bool clean;  // every stdout line is name = number
};

ToolRun run_tool(const std::string& command)
{
    const std::string full = command + " 2>>" + scratch_dir + "/stderr.txt";
    ToolRun result{-1, {}, true};
    std::FILE* pipe = popen(full.c_str(), "r");
    if (!pipe)
        return result;
    char line[512];
    while (std::fgets(line, sizeof line, pipe)) {
        std::istringstream in(line);
        std::string name, equals;
        double value = 0.0;
        if (in >> name >> equals >> value && equals == "=")
            result.values[name] = value;
        else
            result.clean = false;
    }
    const int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return result;
}

double value_of(const ToolRun& run, const std::string& name)
{
    const auto found = run.values.find(name);
    return found == run.values.end() ? std::nan("") : found->second;
}

void check_fails(const std::string& name, const std::string& command)
{
    const ToolRun run = run_tool(command);
    check(name, run.status > 0 && run.values.empty(), "exit " + std::to_string(run.status));
}

std::vector<std::pair<double, double>> read_points(const std::string& path)
{
    std::vector<std::pair<double, double>> points;
    std::ifstream in(path);
    double t = 0.0, v = 0.0;
    while (in >> t >> v)
        points.emplace_back(t, v);
    return points;
}

double pwl_at(const std::vector<std::pair<double, double>>& points, double t)
{
    for (std::size_t i = 1; i < points.size(); ++i)
        if (t <= points[i].first)
            return points[i - 1].second + (t - points[i - 1].first) / (points[i].first - points[i - 1].first) * (points[i].second - points[i - 1].second);
    return points.back().second;
}

// The sample case of compare_samples as a lane waveform: words of eight
// positions change 250 ps before the clock rises to capture them, and y is
// linear between the data and edge instants.
void write_sample_lane(const std::string& path, const SampleCase& c)
{
    std::vector<std::pair<double, double>> points;
    for (std::size_t j = 0; j < c.instants.time.size(); ++j) {
        points.emplace_back(c.instants.time[j] * 1e12, c.instants.y_data[j]);
        if (!std::isnan(c.instants.y_edge[j]))
            points.emplace_back(c.instants.time[j] * 1e12 + 31.25, c.instants.y_edge[j]);
    }
    const std::size_t words = c.streams.data.size() / 8;
    const double last_capture = c.streams.capture.back() * 1e12;

    std::ofstream out(path);
    out << "time clk";
    for (const char* prefix : {"d", "e", "r"})
        for (int i = 0; i < 8; ++i)
            out << ' ' << prefix << i;
    out << " y\n";
    out.precision(12);
    for (int step = 0; 1.25 * step <= last_capture + 300.0; ++step) {
        const double ps = 1.25 * step;
        std::size_t word = 0;
        double clock = 0.0;
        for (std::size_t m = 0; m < words; ++m) {
            const double rise = c.streams.capture[8 * m] * 1e12;
            if (ps >= rise - 250.0)
                word = m;
            const double high = std::min(std::max((ps - rise + 2.5) / 5.0, 0.0), 1.0) - std::min(std::max((ps - rise - 247.5) / 5.0, 0.0), 1.0);
            clock = std::max(clock, 0.7 * high);
        }
        out << ps * 1e-12 << ' ' << clock;
        for (const auto* stream : {&c.streams.data, &c.streams.edge, &c.streams.err})
            for (std::size_t i = 0; i < 8; ++i)
                out << ' ' << 0.7 * (*stream)[8 * word + i];
        out << ' ' << pwl_at(points, ps) << '\n';
    }
}

void test_tx_pwl()
{
    const std::string tx = bin_dir + "/tx_pwl";
    const std::string base = " --prbs 7 --bits 40 --ui-ps 62.5 --edge-ps 15 --t0-ps 100 --high 0.9 --low 0.5";
    const ToolRun run = run_tool(tx + base + " --out " + scratch_dir + "/tx.pwl --bits-out " + scratch_dir + "/tx.bits");
    check("tx_pwl runs", run.status == 0 && run.clean);
    check_near("tx_pwl end time", value_of(run, "end_ps"), 100 + 40 * 62.5, 1e-9);

    const auto points = read_points(scratch_dir + "/tx.pwl");
    const std::vector<int> bits = prbs_bits(7, 40);
    bool levels = points.size() > 2;
    for (std::size_t n = 0; n < bits.size() && levels; ++n)
        levels = near(pwl_at(points, (100 + 62.5 * static_cast<double>(n) + 31.25) * 1e-12), bits[n] ? 0.9 : 0.5, 1e-9);
    check("tx_pwl level at every bit centre", levels);

    // First rising edge is bit 6, centred at 100 + 6 * 62.5 ps.
    check_near("tx_pwl first edge starts", pwl_at(points, 467.5e-12), 0.5, 1e-9);
    check_near("tx_pwl first edge midpoint", pwl_at(points, 475e-12), 0.7, 1e-9);
    check_near("tx_pwl first edge ends", pwl_at(points, 482.5e-12), 0.9, 1e-9);

    std::ifstream bits_file(scratch_dir + "/tx.bits");
    std::vector<int> written;
    int b = 0;
    while (bits_file >> b)
        written.push_back(b);
    check("tx_pwl bits file", written == bits);

    const ToolRun inverted = run_tool(tx + base + " --invert --out " + scratch_dir + "/txn.pwl");
    const auto points_n = read_points(scratch_dir + "/txn.pwl");
    check("tx_pwl inverted runs", inverted.status == 0 && points_n.size() > 2);
    if (points_n.size() > 2)
        check_near("tx_pwl inverted first edge ends low", pwl_at(points_n, 482.5e-12), 0.5, 1e-9);

    const ToolRun seeded = run_tool(tx + " --prbs 15 --seed 1234 --bits 50 --ui-ps 62.5 --edge-ps 15 --t0-ps 100 --high 0.9 --low 0.5 --out " +
                                    scratch_dir + "/tx15.pwl --bits-out " + scratch_dir + "/tx15.bits");
    std::ifstream seeded_file(scratch_dir + "/tx15.bits");
    std::vector<int> seeded_bits;
    while (seeded_file >> b)
        seeded_bits.push_back(b);
    check("tx_pwl seeded prbs15", seeded.status == 0 && seeded_bits == prbs_bits(15, 50, 0x1234));

    check_fails("tx_pwl unit in a number", tx + " --prbs 7 --bits 40 --ui-ps 62.5ps --edge-ps 15 --t0-ps 100 --high 0.9 --low 0.5 --out " + scratch_dir + "/x.pwl");
    check_fails("tx_pwl missing output", tx + base);
    check_fails("tx_pwl zero seed", tx + base + " --seed 0 --out " + scratch_dir + "/x.pwl");
    check_fails("tx_pwl edge longer than a bit", tx + " --prbs 7 --bits 40 --ui-ps 62.5 --edge-ps 70 --t0-ps 100 --high 0.9 --low 0.5 --out " + scratch_dir + "/x.pwl");
    check_fails("tx_pwl unknown option", tx + base + " --rate 16 --out " + scratch_dir + "/x.pwl");
}

struct LaneCase {
    std::size_t errors;
    std::size_t early;
    std::size_t late;
};

// Synthetic lane output on a 5 ps grid: a 2 GHz word clock rising at
// 247.5 ps + 500 ps * m, words d0..d3 and e0..e3 changing at 500 ps * m,
// a supply current, and a differential eye signal.
LaneCase write_lane(const std::string& path, const std::string& sent_path)
{
    const std::size_t words = 100;
    const std::size_t latency = 9;
    const std::uint32_t seed = 0x55;

    const std::vector<int> sent = prbs_bits(7, 127, seed);
    std::vector<int> data(words * 4);
    for (std::size_t i = 0; i < data.size(); ++i)
        data[i] = sent[(i + 127 - latency) % 127];
    for (std::size_t i : {5, 150, 151, 300})
        data[i] ^= 1;

    // Edges early on every third transition, late on the others
    LaneCase answer{3, 0, 0};
    std::vector<int> edge(data.size());
    std::size_t transition = 0;
    for (std::size_t i = 0; i < data.size(); ++i) {
        if (i + 1 == data.size() || data[i] == data[i + 1]) {
            edge[i] = static_cast<int>(i % 2);
            continue;
        }
        const bool early = transition++ % 3 == 0;
        edge[i] = early ? data[i] : data[i + 1];
        if (i >= 20)
            ++(early ? answer.early : answer.late);
    }

    // Eye samples at 1000 ps + 125 ps * m + {30, 95} ps, trailing the sent file by 40 bits
    const std::vector<int> eye_sent = prbs_bits(7, 300, 0x2b);
    std::vector<double> instants, levels;
    for (std::size_t k = 0; k < 200; ++k) {
        instants.push_back(1000.0 + 125.0 * static_cast<double>(k / 2) + (k % 2 ? 95.0 : 30.0));
        const int previous = eye_sent[k + 39];
        const int current = eye_sent[k + 40];
        const double spread = 0.01 * static_cast<double>(k % 3);
        if (previous)
            levels.push_back(current ? 0.10 + spread : -0.02 - spread);
        else
            levels.push_back(current ? 0.04 + spread : -0.12 - spread);
    }

    std::ofstream out(path);
    out << "time clk d0 d1 d2 d3 e0 e1 e2 e3 i(vdd) y yp yn\n";
    out.precision(12);
    std::size_t next_instant = 0;
    for (int step = 0; step <= 10000; ++step) {
        const double ps = 5.0 * step;
        const double phase = std::fmod(ps, 500.0);
        const double clock = phase >= 250.0 ? 0.7 : (phase >= 245.0 ? 0.7 * (phase - 245.0) / 5.0 : 0.0);
        const std::size_t word = std::min(static_cast<std::size_t>(ps / 500.0), words - 1);
        const double current = ps < 20000.0 ? -1e-3 : (ps > 20000.0 ? -3e-3 : -2e-3);

        while (next_instant + 1 < instants.size() && instants[next_instant + 1] <= ps)
            ++next_instant;
        double y = levels[next_instant];
        if (ps > instants[next_instant] && next_instant + 1 < instants.size()) {
            const double fraction = (ps - instants[next_instant]) / (instants[next_instant + 1] - instants[next_instant]);
            y += fraction * (levels[next_instant + 1] - levels[next_instant]);
        }

        out << ps * 1e-12 << ' ' << clock;
        for (std::size_t j = 0; j < 4; ++j)
            out << ' ' << 0.7 * data[word * 4 + j];
        for (std::size_t j = 0; j < 4; ++j)
            out << ' ' << 0.7 * edge[word * 4 + j];
        out << ' ' << current << ' ' << y << ' ' << 0.5 + y / 2 << ' ' << 0.5 - y / 2 << '\n';
    }

    std::ofstream sent_out(sent_path);
    for (int bit : eye_sent)
        sent_out << bit << '\n';
    return answer;
}

void test_meas_lane()
{
    const std::string lane = bin_dir + "/meas_lane";
    const std::string wave = scratch_dir + "/lane.txt";
    const std::string sent = scratch_dir + "/lane_sent.txt";
    const LaneCase answer = write_lane(wave, sent);

    const std::string errors_options = " --wave " + wave + " --clock clk --data d0,d1,d2,d3 --vth 0.35 --prbs 7 --seed 55 --skip 20";
    const ToolRun errors = run_tool(lane + errors_options);
    check("meas_lane errors run", errors.status == 0 && errors.clean);
    check_near("meas_lane errors", value_of(errors, "errors"), 3, 0);
    check_near("meas_lane bits", value_of(errors, "bits"), 380, 0);
    check_near("meas_lane latency", value_of(errors, "latency"), 9, 0);

    // Sampling 300 ps after the clock reads the next word, and the last word falls off the end.
    const ToolRun delayed = run_tool(lane + errors_options + " --delay-ps 300");
    check_near("meas_lane delayed latency", value_of(delayed, "latency"), 5, 0);
    check_near("meas_lane delayed bits", value_of(delayed, "bits"), 376, 0);

    const ToolRun votes = run_tool(lane + errors_options + " --edge e0,e1,e2,e3");
    check("meas_lane votes run", votes.status == 0 && votes.clean);
    check("meas_lane early and late differ", answer.early != answer.late);
    check_near("meas_lane early", value_of(votes, "early"), static_cast<double>(answer.early), 0);
    check_near("meas_lane late", value_of(votes, "late"), static_cast<double>(answer.late), 0);
    const double imbalance = std::fabs(static_cast<double>(answer.early) - static_cast<double>(answer.late)) / static_cast<double>(answer.early + answer.late);
    check_near("meas_lane vote imbalance", value_of(votes, "vote_imbalance"), imbalance, 1e-4);
    check_near("meas_lane errors with votes", value_of(votes, "errors"), 3, 0);

    const ToolRun energy = run_tool(lane + " --wave " + wave + " --supply-current 'i(vdd)' --vdd 0.7 --from-ps 10000 --to-ps 30000 --bitrate 16e9");
    check("meas_lane energy run", energy.status == 0 && energy.clean);
    check_near("meas_lane energy", value_of(energy, "energy_pj_bit"), 0.0875, 1e-6);

    const std::string split_options = " --wave " + cases_dir + "/meas_wave_split.txt --supply-current 'i(vlane)' --vdd 0.7 --from-ps 0 --to-ps 400 --bitrate 16e9";
    const ToolRun split = run_tool(lane + split_options + " --supply-split 'front=i(v.front)-i(v.clock),clock=i(v.clock),back=i(v.back)'");
    check("meas_lane split run", split.status == 0 && split.clean);
    check_near("meas_lane split total", value_of(split, "energy_pj_bit"), 0.0984375, 1e-7);
    check_near("meas_lane split front", value_of(split, "energy_front_pj_bit"), 0.04375, 1e-7);
    check_near("meas_lane split clock", value_of(split, "energy_clock_pj_bit"), 0.021875, 1e-7);
    check_near("meas_lane split back", value_of(split, "energy_back_pj_bit"), 0.0328125, 1e-7);
    check_fails("meas_lane split missing a block", lane + split_options + " --supply-split 'front=i(v.front),back=i(v.clock)'");
    check_fails("meas_lane split garbled group", lane + split_options + " --supply-split 'front:i(v.front),back=i(v.back)'");
    check_fails("meas_lane split on a garbled wave", lane + " --wave " + cases_dir + "/meas_wave_garbled.txt --supply-current 'i(vdd)' --vdd 0.7 --from-ps 0 --to-ps 100 --bitrate 16e9 --supply-split 'x=i(vdd)'");

    const std::string eye_options = " --sent " + sent + " --t-even-ps 30 --t-odd-ps 95 --period-ps 125 --from-ps 1000 --to-ps 13500 --thr-pos-mv 30 --thr-neg-mv -30";
    const ToolRun eye = run_tool(lane + " --wave " + wave + " --y y" + eye_options);
    check("meas_lane eye run", eye.status == 0 && eye.clean);
    check_near("meas_lane eye lag", value_of(eye, "eye_lag"), -40, 0);
    check_near("meas_lane eye pos", value_of(eye, "eye_pos_mv"), 100, 0.01);
    check_near("meas_lane eye neg", value_of(eye, "eye_neg_mv"), 140, 0.01);
    check_near("meas_lane eye inner", value_of(eye, "eye_inner_mv"), 100, 0.01);
    check_near("meas_lane eye samples", value_of(eye, "eye_samples"), 200, 0);

    const ToolRun pair = run_tool(lane + " --wave " + wave + " --yp yp --yn yn" + eye_options);
    check_near("meas_lane eye from yp and yn", value_of(pair, "eye_inner_mv"), 100, 0.01);

    // Raising thr-neg by 50 mV leaves 20 mV above the lowest 1 after a 0.
    const ToolRun shifted = run_tool(lane + " --wave " + wave + " --y y" + " --sent " + sent +
                                     " --t-even-ps 30 --t-odd-ps 95 --period-ps 125 --from-ps 1000 --to-ps 13500 --thr-pos-mv 30 --thr-neg-mv 20");
    check_near("meas_lane eye neg limits the inner eye", value_of(shifted, "eye_inner_mv"), 40, 0.01);

    check_fails("meas_lane missing wave", lane + " --wave " + scratch_dir + "/absent.txt --clock clk --data d0 --vth 0.35 --prbs 7");
    check_fails("meas_lane garbled wave", lane + " --wave " + cases_dir + "/meas_wave_garbled.txt --supply-current 'i(vdd)' --vdd 0.7 --from-ps 0 --to-ps 100 --bitrate 16e9");
    check_fails("meas_lane unknown data column", lane + " --wave " + wave + " --clock clk --data d0,d1,d2,d4 --vth 0.35 --prbs 7");
    check_fails("meas_lane data without prbs or edge", lane + " --wave " + wave + " --clock clk --data d0,d1,d2,d3 --vth 0.35");
    check_fails("meas_lane garbled sent bits", lane + " --wave " + wave + " --y y --sent " + cases_dir + "/meas_bits_garbled.txt" +
                                                   " --t-even-ps 30 --t-odd-ps 95 --period-ps 125 --from-ps 1000 --thr-pos-mv 30 --thr-neg-mv -30");
    check_fails("meas_lane eye without thresholds", lane + " --wave " + wave + " --y y --sent " + sent + " --t-even-ps 30 --t-odd-ps 95 --period-ps 125 --from-ps 1000");
    check_fails("meas_lane energy window past the end", lane + " --wave " + wave + " --supply-current 'i(vdd)' --vdd 0.7 --from-ps 10000 --to-ps 90000 --bitrate 16e9");
    check_fails("meas_lane prbs31", lane + " --wave " + wave + " --clock clk --data d0,d1,d2,d3 --vth 0.35 --prbs 31");
    check_fails("meas_lane nothing to measure", lane + " --wave " + wave);
    // SAMPLES
    const std::string sample_wave = scratch_dir + "/sample_lane.txt";
    write_sample_lane(sample_wave, sample_case(6));
    auto columns = [](const char* prefix, const std::vector<int>& order) {
        std::string list;
        for (int i : order)
            list += (list.empty() ? "" : ",") + std::string(prefix) + std::to_string(i);
        return list;
    };
    const std::vector<int> in_order{0, 1, 2, 3, 4, 5, 6, 7};
    const std::vector<int> pairs_swapped{1, 0, 3, 2, 5, 4, 7, 6};
    const std::string timing = " --y y --t-even-ps 25 --t-odd-ps 87.5 --period-ps 125 --from-ps 975 --thr-pos-mv 20 --thr-neg-mv -20";
    const std::string limits = " --guard-mv 5 --max-latency-ps 700";
    const std::string edges = " --t-edge-even-ps 56.25 --t-edge-odd-ps 118.75";
    const std::string errs = " --thr-err-even-mv 110 --thr-err-odd-mv 90";
    auto sample_command = [&](const std::vector<int>& edge_order, const std::string& edge_times, const std::string& err_thresholds) {
        return lane + " --wave " + sample_wave + " --clock clk --vth 0.35 --data " + columns("d", in_order) + " --edge " + columns("e", edge_order) +
               " --err " + columns("r", in_order) + timing + edge_times + err_thresholds + limits;
    };
    const ToolRun sampled = run_tool(sample_command(in_order, edges, errs));
    check("meas_lane samples run", sampled.status == 0 && sampled.clean);
    check_near("meas_lane sample disagreements", value_of(sampled, "sample_disagree"), 3, 0);
    check_near("meas_lane samples checked", value_of(sampled, "sample_checked"), 93, 0);
    check_near("meas_lane sample edge disagreements", value_of(sampled, "sample_edge_disagree"), 2, 0);
    check_near("meas_lane sample error disagreements", value_of(sampled, "sample_err_disagree"), 1, 0);
    check_near("meas_lane sample data disagreements", value_of(sampled, "sample_data_disagree"), 1, 0);

    const ToolRun swapped_edges = run_tool(sample_command(pairs_swapped, edges, errs));
    check("meas_lane samples catch swapped edge outputs", swapped_edges.status == 0 && value_of(swapped_edges, "sample_edge_disagree") > 8,
          "got " + show(value_of(swapped_edges, "sample_edge_disagree")));
    const ToolRun swapped_errs = run_tool(sample_command(in_order, edges, " --thr-err-even-mv 90 --thr-err-odd-mv 110"));
    check("meas_lane samples catch swapped error thresholds", swapped_errs.status == 0 && value_of(swapped_errs, "sample_err_disagree") > 8,
          "got " + show(value_of(swapped_errs, "sample_err_disagree")));
    check_fails("meas_lane samples with swapped edge instants", sample_command(in_order, " --t-edge-even-ps 118.75 --t-edge-odd-ps 56.25", errs));
    check_fails("meas_lane samples unknown error column",
                lane + " --wave " + sample_wave + " --clock clk --vth 0.35 --data " + columns("d", in_order) + " --edge " + columns("e", in_order) +
                    " --err r0,r1,r2,r3,r4,r5,r6,r8" + timing + edges + errs + limits);
    check_fails("meas_lane samples short error list",
                lane + " --wave " + sample_wave + " --clock clk --vth 0.35 --data " + columns("d", in_order) + " --edge " + columns("e", in_order) +
                    " --err r0,r1,r2,r3,r4,r5,r6" + timing + edges + errs + limits);
    check_fails("meas_lane samples guard band without a value", sample_command(in_order, edges, errs) + " --guard-mv");
    check_fails("meas_lane samples on a garbled wave", lane + " --wave " + cases_dir + "/meas_wave_garbled.txt --clock clk --vth 0.35 --data " +
                                                           columns("d", in_order) + " --edge " + columns("e", in_order) + " --err " +
                                                           columns("r", in_order) + timing + edges + errs + limits);
}

void test_meas_slack()
{
    const std::string slack = bin_dir + "/meas_slack";
    const std::string wave = scratch_dir + "/slack.txt";
    write_slack_wave(wave);
    const std::string slices = " --capture ckc,ckc --data m0,m1 --a a0,a1 --b b0,b1 --input-launch cks,cks --select sel0,sel1 --select-launch ckl,ckl";

    const ToolRun run = run_tool(slack + " --wave " + wave + " --vth 0.35 --setup-rise-ps 10 --setup-fall-ps 10 --from-ps 50" + slices);
    check("meas_slack runs", run.status == 0 && run.clean);
    check_near("meas_slack slicer path from the first slice", value_of(run, "slack_slicer_path_ps"), -25.0, 0.005);
    check_near("meas_slack loop path from the second slice", value_of(run, "slack_loop_path_ps"), 3.0, 0.005);
    check_near("meas_slack slicer captures", value_of(run, "slicer_path_captures"), 5, 0);
    check_near("meas_slack loop captures", value_of(run, "loop_path_captures"), 5, 0);
    check_near("meas_slack capture edges", value_of(run, "capture_edges"), 8, 0);
    check_near("meas_slack per slice", value_of(run, "m1_slack_slicer_path_ps"), 5.0, 0.005);

    check_fails("meas_slack missing wave", slack + " --wave " + scratch_dir + "/absent.txt --vth 0.35 --setup-rise-ps 10 --setup-fall-ps 10 --from-ps 50" + slices);
    check_fails("meas_slack garbled wave", slack + " --wave " + cases_dir + "/meas_wave_garbled.txt --vth 0.35 --setup-rise-ps 10 --setup-fall-ps 10 --from-ps 50" + slices);
    check_fails("meas_slack missing setup", slack + " --wave " + wave + " --vth 0.35 --setup-rise-ps 10 --from-ps 50" + slices);
    check_fails("meas_slack unit in a number", slack + " --wave " + wave + " --vth 0.35 --setup-rise-ps 10ps --setup-fall-ps 10 --from-ps 50" + slices);
    check_fails("meas_slack lists of unequal length",
                slack + " --wave " + wave + " --vth 0.35 --setup-rise-ps 10 --setup-fall-ps 10 --from-ps 50 --capture ckc,ckc --data m0,m1 --a a0 --b b0,b1 --input-launch cks,cks --select sel0,sel1 --select-launch ckl,ckl");
    check_fails("meas_slack path never binds", slack + " --wave " + wave + " --vth 0.35 --setup-rise-ps 10 --setup-fall-ps 10 --from-ps 500" + slices);
}


void test_meas_capture()
{
    const std::string tool = bin_dir + "/meas_capture";
    const std::string wave = scratch_dir + "/capture.txt";
    write_wave_file(wave, capture_wave());
    const std::string lists = " --label one,two,three --capture ck,ck,ck --data d1,d2,d3";

    const ToolRun run = run_tool(tool + " --wave " + wave + " --vth 0.35 --from-ps 50" + lists + " --setup-ps 10,2,3");
    check("meas_capture runs", run.status == 0 && run.clean);
    check_near("meas_capture setup slack takes its own setup", value_of(run, "one_setup_slack_ps"), 7.0, 0.005);
    check_near("meas_capture window before", value_of(run, "two_before_ps"), 5.0, 0.005);
    check_near("meas_capture window after", value_of(run, "three_after_ps"), 5.0, 0.005);
    check_near("meas_capture edges", value_of(run, "one_edges"), 8, 0);
    check_near("meas_capture worst setup slack over the captures", value_of(run, "worst_setup_slack_ps"), 2.0, 0.005);

    check_fails("meas_capture missing wave", tool + " --wave " + scratch_dir + "/absent.txt --vth 0.35 --from-ps 50" + lists + " --setup-ps 10,2,3");
    check_fails("meas_capture garbled wave", tool + " --wave " + cases_dir + "/meas_wave_garbled.txt --vth 0.35 --from-ps 50" + lists + " --setup-ps 10,2,3");
    check_fails("meas_capture short setup list", tool + " --wave " + wave + " --vth 0.35 --from-ps 50" + lists + " --setup-ps 10,2");
    check_fails("meas_capture unit in a setup", tool + " --wave " + wave + " --vth 0.35 --from-ps 50" + lists + " --setup-ps 10ps,2,3");
    // Hold slack from the window after each edge (15, 5 and 5 ps), unequal holds in both orders
    const ToolRun hold = run_tool(tool + " --wave " + wave + " --vth 0.35 --from-ps 50" + lists + " --setup-ps 10,2,3 --hold-ps 10,2,3");
    check("meas_capture with holds runs", hold.status == 0 && hold.clean);
    check_near("meas_capture hold slack takes its own hold", value_of(hold, "one_hold_slack_ps"), 5.0, 0.005);
    check_near("meas_capture worst hold slack last", value_of(hold, "worst_hold_slack_ps"), 2.0, 0.005);
    const ToolRun reversed = run_tool(tool + " --wave " + wave + " --vth 0.35 --from-ps 50" + lists + " --setup-ps 10,2,3 --hold-ps 3,2,10");
    check_near("meas_capture worst hold slack in the other order", value_of(reversed, "worst_hold_slack_ps"), -5.0, 0.005);
    check_near("meas_capture hold slack of the first", value_of(reversed, "one_hold_slack_ps"), 12.0, 0.005);
    check("meas_capture prints no hold without holds", std::isnan(value_of(run, "worst_hold_slack_ps")));
    check_fails("meas_capture short hold list", tool + " --wave " + wave + " --vth 0.35 --from-ps 50" + lists + " --setup-ps 10,2,3 --hold-ps 1,2");
    check_fails("meas_capture garbled hold", tool + " --wave " + wave + " --vth 0.35 --from-ps 50" + lists + " --setup-ps 10,2,3 --hold-ps 1,x,3");
    check_fails("meas_capture data that never changes", tool + " --wave " + wave + " --vth 0.35 --from-ps 50 --label f --capture ck --data flat --setup-ps 1");
}

void test_meas_pi()
{
    const std::string tool = bin_dir + "/meas_pi";
    const std::string wave = scratch_dir + "/pi_wave.txt";
    const std::string out = scratch_dir + "/pi_out.txt";
    write_wave_file(wave, pi_wave({40.0, 102.5, 71.0, 8.0}, 1.5, {{{60.0, 60.0}, {62.5, 66.25}, {62.5, 62.5}, {62.5, 62.5}}}));
    const std::string timing = " --reference src --reference-vth 0.5 --vth 0.35 --period-ps 125 --start-ps 250 --hold-periods 2 --codes 2";
    const std::string sweep = " --outputs ckd,ckdb,cke,ckeb" + timing;

    const ToolRun run = run_tool(tool + " --wave " + wave + sweep + " --code-step 1 --table-out " + out);
    check("meas_pi sweep runs", run.status == 0 && run.clean);
    check_near("meas_pi duty deviation", value_of(run, "duty_pct"), 3.0, 1e-3);
    check_near("meas_pi duty low", value_of(run, "duty_min_pct"), 48.0, 1e-3);
    check_near("meas_pi step to the later code", value_of(run, "max_step_ps"), 1.5, 1e-3);
    check_near("meas_pi step back at the wrap", value_of(run, "min_step_ps"), -1.5, 1e-3);
    check_near("meas_pi data to edge delay", value_of(run, "data_edge_delay_ps"), 31.0, 1e-3);
    std::vector<PiEdges> written;
    try {
        written = read_pi_table(out);
    } catch (const std::exception&) {
    }
    check("meas_pi table rows", written.size() == 2);
    if (written.size() == 2)
        check_near("meas_pi table ckdb of code 1", written[1][1], 91.5, 1e-3);

    const std::string data_sweep = " --outputs ckd,ckdb" + timing + " --code-step 1 --table-out " + out;
    const ToolRun one_path = run_tool(tool + " --wave " + wave + data_sweep + " --edge-code-offset 1");
    check("meas_pi one path runs", one_path.status == 0 && one_path.clean);
    check_near("meas_pi one path data to edge delay", value_of(one_path, "data_edge_delay_ps"), 62.5, 1e-3);
    std::vector<PiEdges> from_data;
    try {
        from_data = read_pi_table(out);
    } catch (const std::exception&) {
    }
    check("meas_pi one path table rows", from_data.size() == 2);
    if (from_data.size() == 2) {
        check_near("meas_pi one path cke of code 0", from_data[0][2], 29.0, 1e-3);
        check_near("meas_pi one path ckeb of code 1", from_data[1][3], 90.0, 1e-3);
    }
    check_fails("meas_pi one path without offset", tool + " --wave " + wave + data_sweep);
    check_fails("meas_pi one path offset outside", tool + " --wave " + wave + data_sweep + " --edge-code-offset 2");
    check_fails("meas_pi offset on two paths", tool + " --wave " + wave + sweep + " --code-step 1 --table-out " + out + " --edge-code-offset 1");

    const std::string planted = scratch_dir + "/pi_planted.txt";
    write_table_file(planted, planted_table(70, 127));
    const ToolRun table = run_tool(tool + " --table " + planted + " --period-ps 125");
    check("meas_pi table runs", table.status == 0 && table.clean);
    check_near("meas_pi table backward steps", value_of(table, "nonmonotonic_steps"), 1, 0);
    check_near("meas_pi table largest step at the wrap", value_of(table, "max_step_code"), 127, 0);
    check_near("meas_pi table largest step", value_of(table, "max_step_ps"), 2.5, 1e-3);

    check_fails("meas_pi missing wave", tool + " --wave " + scratch_dir + "/absent.txt" + sweep + " --code-step 1 --table-out " + out);
    check_fails("meas_pi garbled wave", tool + " --wave " + cases_dir + "/meas_wave_garbled.txt" + sweep + " --code-step 1 --table-out " + out);
    check_fails("meas_pi step not dividing", tool + " --wave " + wave + sweep + " --code-step 3 --table-out " + out);
    check_fails("meas_pi missing table-out", tool + " --wave " + wave + sweep + " --code-step 1");
    check_fails("meas_pi unknown column", tool + " --wave " + wave + " --outputs ckd,ckdb,cky,ckeb" + timing + " --code-step 1 --table-out " + out);
    check_fails("meas_pi garbled table", tool + " --table " + cases_dir + "/pi_table_garbled.txt --period-ps 125");
    check_fails("meas_pi table with wave options", tool + " --table " + planted + " --period-ps 125 --vth 0.35");

    const std::string glitch_wave_path = scratch_dir + "/pi_glitch_wave.txt";
    std::vector<std::pair<double, double>> late_edge = steady_pulses();
    late_edge[9].first += 2.0;
    write_wave_file(glitch_wave_path, glitch_wave({steady_pulses(), late_edge}));
    const std::string boundary = tool + " --wave " + glitch_wave_path + " --outputs ck0,ck1 --vth 0.35 --period-ps 125";
    const std::string glitch_options = " --changes " + cases_dir + "/pi_changes.txt --divider-half-ps 50";
    const ToolRun glitch = run_tool(boundary + glitch_options);
    check("meas_pi glitch runs", glitch.status == 0 && glitch.clean);
    check_near("meas_pi glitch", value_of(glitch, "max_glitch_ps"), 2.0, 1e-3);
    check_near("meas_pi glitch change", value_of(glitch, "glitch_change"), 1, 0);
    check_near("meas_pi glitch output", value_of(glitch, "glitch_output"), 1, 0);
    check_near("meas_pi glitch shortest half period", value_of(glitch, "min_half_period_ps"), 60.5, 1e-3);
    check_near("meas_pi glitch half period kept for the divider", value_of(glitch, "half_period_below_divider"), 0, 0);
    const ToolRun strict = run_tool(boundary + " --changes " + cases_dir + "/pi_changes.txt --divider-half-ps 61");
    check_near("meas_pi glitch half period below the divider", value_of(strict, "half_period_below_divider"), 1, 0);
    check_fails("meas_pi glitch garbled changes", boundary + " --changes " + cases_dir + "/pi_changes_garbled.txt --divider-half-ps 50");
    check_fails("meas_pi glitch without divider", boundary + " --changes " + cases_dir + "/pi_changes.txt");
    check_fails("meas_pi glitch with sweep options", boundary + glitch_options + " --codes 2");
    check_fails("meas_pi glitch garbled wave", tool + " --wave " + cases_dir + "/meas_wave_garbled.txt --outputs ck0 --vth 0.35 --period-ps 125" + glitch_options);
}

// OFFSET FIT

// Offsets of 1 + 2 z_a - 3 z_b mV, run at +-3 sigma, with a residual added to each held-out seed.
OffsetRuns known_runs(double sign, const std::vector<double>& residual)
{
    OffsetRuns runs;
    runs.nominal_mv = sign * 1.0;
    runs.plus_mv = {{"dvt_a", sign * 7.0}, {"dvt_b", sign * -8.0}};
    runs.minus_mv = {{"dvt_a", sign * -5.0}, {"dvt_b", sign * 10.0}};
    const std::vector<double> exact{3.0, -2.0, 2.0};
    for (int k = 0; k < 3; ++k)
        runs.seed_mv[k + 1] = sign * exact[k] + residual[k];
    return runs;
}

OffsetDraws known_draws()
{
    OffsetDraws draws;
    draws.devices = {"dvt_a", "dvt_b"};
    draws.seeds = {{1, {1.0, 0.0}}, {2, {0.0, 1.0}}, {3, {-1.0, -1.0}}};
    return draws;
}

void write_text(const std::string& path, const std::string& text)
{
    std::ofstream out(path);
    out << text;
}

void test_offset()
{
    const OffsetFit fit = fit_offset(known_runs(1.0, {0.5, 0.1, 0.0}), known_draws(), 3.0);
    check_near("offset slope of a", fit.slope_mv[0], 2.0, 1e-12);
    check_near("offset slope of b", fit.slope_mv[1], -3.0, 1e-12);
    check_near("offset fit sigma", fit.fit_sigma_mv, std::sqrt(13.0), 1e-12);
    check_near("offset residual mean", fit.residual_mean_mv, 0.2, 1e-12);
    check_near("offset residual sigma", fit.residual_sigma_mv, std::sqrt(0.07), 1e-12);
    check_near("offset mean", fit.mean_mv, 1.2, 1e-12);
    check_near("offset sigma", fit.sigma_mv, std::sqrt(13.07), 1e-12);
    check_near("offset 3 sigma", fit.three_sigma_mv, 1.2 + 3.0 * std::sqrt(13.07), 1e-12);
    check_near("offset direct mean", fit.direct_mean_mv, 1.2, 1e-12);
    check("offset largest residual", near(fit.residual_max_mv, 0.5, 1e-12) && fit.residual_max_seed == 1);
    check_near("offset prediction", predict_offset_mv(fit.slope_mv, 1.0, {-1.0, -1.0}), 2.0, 1e-12);

    const OffsetFit flipped = fit_offset(known_runs(1.0, {0.0, 0.1, 0.5}), known_draws(), 3.0);
    check("offset largest residual last", near(flipped.residual_max_mv, 0.5, 1e-12) && flipped.residual_max_seed == 3);
    const OffsetFit negative = fit_offset(known_runs(1.0, {-0.5, 0.1, 0.0}), known_draws(), 3.0);
    check("offset largest residual negative", near(negative.residual_max_mv, -0.5, 1e-12) && negative.residual_max_seed == 1);

    const OffsetFit mirrored = fit_offset(known_runs(-1.0, {-0.5, -0.1, 0.0}), known_draws(), 3.0);
    check_near("offset negative mean", mirrored.mean_mv, -1.2, 1e-12);
    check_near("offset 3 sigma of a negative mean", mirrored.three_sigma_mv, 1.2 + 3.0 * std::sqrt(13.07), 1e-12);

    check_throws("offset zero step", [] { fit_offset(known_runs(1.0, {0.0, 0.0, 0.0}), known_draws(), 0.0); });
    OffsetRuns one_seed = known_runs(1.0, {0.0, 0.0, 0.0});
    one_seed.seed_mv.erase(2);
    one_seed.seed_mv.erase(3);
    check_throws("offset one held-out seed", [&] { fit_offset(one_seed, known_draws(), 3.0); });
    OffsetRuns stray = known_runs(1.0, {0.0, 0.0, 0.0});
    stray.seed_mv.erase(3);
    stray.seed_mv[4] = 1.0;
    check_throws("offset seed without a draw", [&] { fit_offset(stray, known_draws(), 3.0); });
    OffsetRuns extra = known_runs(1.0, {0.0, 0.0, 0.0});
    extra.plus_mv["dvt_c"] = 1.0;
    extra.minus_mv["dvt_c"] = -1.0;
    check_throws("offset device without a draw", [&] { fit_offset(extra, known_draws(), 3.0); });

    check_throws("offset garbled runs", [] { read_offset_runs(cases_dir + "/offset_runs_garbled.txt"); });
    check_throws("offset runs missing a minus",
                 [] { fit_offset(read_offset_runs(cases_dir + "/offset_runs_no_minus.txt"), read_offset_draws(cases_dir + "/offset_draws_ok.txt"), 3.0); });
    check_throws("offset short draw row", [] { read_offset_draws(cases_dir + "/offset_draws_short_row.txt"); });
    check_throws("offset missing runs", [] { read_offset_runs(scratch_dir + "/absent.txt"); });
}

void test_meas_offset()
{
    const std::string tool = bin_dir + "/meas_offset";
    const std::string runs = scratch_dir + "/offset_runs.txt";
    const std::string swapped = scratch_dir + "/offset_runs_swapped.txt";
    const std::string draws = scratch_dir + "/offset_draws.txt";
    write_text(runs, "nominal - 1\nplus dvt_a 7\nminus dvt_a -5\nplus dvt_b -8\nminus dvt_b 10\nseed 1 3.5\nseed 2 -1.9\nseed 3 2\n");
    write_text(swapped, "nominal - 1\nminus dvt_a 7\nplus dvt_a -5\nminus dvt_b -8\nplus dvt_b 10\nseed 1 3.5\nseed 2 -1.9\nseed 3 2\n");
    write_text(draws, "seed dvt_a dvt_b\n1 1 0\n2 0 1\n3 -1 -1\n");
    const std::string options = " --step-sigma 3 --agreement 0.1";

    const ToolRun run = run_tool(tool + " --runs " + runs + " --draws " + draws + options);
    check("meas_offset runs", run.status == 0 && run.clean);
    check_near("meas_offset 3 sigma", value_of(run, "offset_3sigma_mv"), 1.2 + 3.0 * std::sqrt(13.07), 2e-3);
    check_near("meas_offset held-out seeds", value_of(run, "heldout_seeds"), 3, 0);
    check_near("meas_offset devices", value_of(run, "fit_devices"), 2, 0);
    check_fails("meas_offset plus and minus swapped", tool + " --runs " + swapped + " --draws " + draws + options);
    check_fails("meas_offset residual above the agreement", tool + " --runs " + runs + " --draws " + draws + " --step-sigma 3 --agreement 0.05");
    check_fails("meas_offset step taken as 1 sigma", tool + " --runs " + runs + " --draws " + draws + " --step-sigma 1 --agreement 0.1");
    check_fails("meas_offset garbled runs", tool + " --runs " + cases_dir + "/offset_runs_garbled.txt --draws " + cases_dir + "/offset_draws_ok.txt" + options);
    check_fails("meas_offset missing draws", tool + " --runs " + runs + " --draws " + scratch_dir + "/absent.txt" + options);
    check_fails("meas_offset missing agreement", tool + " --runs " + runs + " --draws " + draws + " --step-sigma 3");

    // PREDICTION
    const std::string devices = scratch_dir + "/offset_device_runs.txt";
    write_text(devices, "nominal - 1\nplus dvt_a 7\nminus dvt_a -5\nplus dvt_b -8\nminus dvt_b 10\n");
    const ToolRun predicted = run_tool(tool + " --predict --runs " + devices + " --draws " + draws + " --step-sigma 3");
    check("meas_offset predicts", predicted.status == 0 && predicted.clean && predicted.values.size() == 3);
    check_near("meas_offset prediction of seed 1", value_of(predicted, "predicted_mv_1"), 3.0, 1e-9);
    check_near("meas_offset prediction of seed 2", value_of(predicted, "predicted_mv_2"), -2.0, 1e-9);
    check_near("meas_offset prediction of seed 3", value_of(predicted, "predicted_mv_3"), 2.0, 1e-9);
    const ToolRun reversed = run_tool(tool + " --predict --runs " + swapped + " --draws " + draws + " --step-sigma 3");
    check_near("meas_offset prediction follows the sign of each slope", value_of(reversed, "predicted_mv_1"), -1.0, 1e-9);
    check_fails("meas_offset prediction without a minus run",
                tool + " --predict --runs " + cases_dir + "/offset_runs_no_minus.txt --draws " + cases_dir + "/offset_draws_ok.txt --step-sigma 3");
    check_fails("meas_offset prediction with garbled draws",
                tool + " --predict --runs " + devices + " --draws " + cases_dir + "/offset_draws_short_row.txt --step-sigma 3");
    check_fails("meas_offset prediction with an agreement", tool + " --predict --runs " + devices + " --draws " + draws + " --step-sigma 3 --agreement 0.1");
}

}  // namespace

// S-CURVE

// Clock with 10 ps edges crossing 0.35 V upwards at first + k * 125 ps
double clock_level(double t, double first)
{
    const double phase = std::fmod(t - first + 5.0 + 1250.0, 125.0);
    if (phase < 10.0)
        return 0.07 * phase;
    if (phase < 62.5)
        return 0.7;
    if (phase < 72.5)
        return 0.7 - 0.07 * (phase - 62.5);
    return 0.0;
}

// Half-rate slicer stream with known answers. Bit n spans 200 + n UI to 200 + (n + 1) UI and
// carries 0.2 V times its sign plus a 0.12 V post-cursor, so only the slicer that the previous bit
// picks decides right. A rising transition crosses zero 3 ps after its boundary and a falling
// one 3 ps before, and the edge slicers decide on the signal at the boundaries, the aperture after
// their clocks. Rising transitions therefore vote early and falling ones late.
struct SlicerStream {
    Wave wave;
    std::vector<int> bits;
};

SlicerStream slicer_stream(double edge_aperture_ps)
{
    const double ui = 62.5;
    const double start = 200.0;
    const int count = 140;
    const std::vector<int> bits = prbs_bits(7, count);
    auto level = [&](int n) {
        const double now = n < 0 ? -1.0 : (bits[static_cast<std::size_t>(n)] ? 1.0 : -1.0);
        const double before = n < 1 ? -1.0 : (bits[static_cast<std::size_t>(n - 1)] ? 1.0 : -1.0);
        return 0.2 * now + 0.12 * before;
    };
    auto signal = [&](double t) {
        const int n = static_cast<int>(std::lround((t - start) / ui));  // nearest boundary
        const double boundary = start + n * ui;
        const double a = level(n - 1);
        const double b = level(n);
        if ((a > 0) == (b > 0)) {
            if (t > boundary + 8.0)
                return b;
            if (t < boundary - 8.0)
                return a;
            return a + (b - a) * (t - boundary + 8.0) / 16.0;
        }
        const double cross = boundary + (b > 0 ? 3.0 : -3.0);
        if (t < cross - 8.0)
            return a;
        if (t < cross)
            return a * (cross - t) / 8.0;
        if (t < cross + 8.0)
            return b * (t - cross) / 8.0;
        return b;
    };

    const double data_aperture = 12.0;
    const double ckd = start + ui / 2 - data_aperture;  // even bits
    const double ckdb = ckd + ui;
    const double cke = start + ui - edge_aperture_ps;     // after even bits
    const double ckeb = cke + ui;
    const double clocks[4] = {ckd, ckdb, cke, ckeb};
    // Each output settles 20 ps after its clock and holds for the period.
    auto held = [&](double t, double first, double aperture, double threshold) {
        double crossing = first + 125.0 * std::floor((t - first - 20.0) / 125.0);
        if (crossing < first)
            return 0.0;
        return signal(crossing + aperture) > threshold ? 0.7 : 0.0;
    };

    std::vector<std::vector<double>> columns(14);
    for (int i = 0; i <= 9000; ++i) {
        const double t = i;
        const double y = signal(t);
        const double values[14] = {t * 1e-12,
                                   y / 2,
                                   -y / 2,
                                   clock_level(t, clocks[0]),
                                   clock_level(t, clocks[1]),
                                   clock_level(t, clocks[2]),
                                   clock_level(t, clocks[3]),
                                   held(t, ckd, data_aperture, 0.12),
                                   held(t, ckd, data_aperture, -0.12),
                                   held(t, ckdb, data_aperture, 0.12),
                                   held(t, ckdb, data_aperture, -0.12),
                                   held(t, cke, edge_aperture_ps, 0.0),
                                   held(t, ckeb, edge_aperture_ps, 0.0),
                                   0.0};
        for (int c = 0; c < 14; ++c)
            columns[static_cast<std::size_t>(c)].push_back(values[c]);
    }
    columns.pop_back();
    return {Wave({"time", "yp", "yn", "ckd", "ckdb", "cke", "ckeb", "pe", "me", "po", "mo", "ee", "eo"}, columns), bits};
}

void test_scurve()
{
    const SlicerStream stream = slicer_stream(8.0);
    const Wave& wave = stream.wave;
    const double from = 1000e-12;
    const double to = wave.end();
    auto trace = [&](const char* clock, const char* output) {
        return sample_slicer(wave, clock, output, 0.35, 300e-12, to, 10e-12);
    };
    const std::vector<DataSlice> slices{{trace("ckd", "pe"), trace("ckd", "me")}, {trace("ckdb", "po"), trace("ckdb", "mo")}};
    const std::vector<SlicerTrace> edges{trace("cke", "ee"), trace("ckeb", "eo")};

    // first counted sample is bit 13 (ckd at 219.25 + 6 * 125 ps is before 1000 ps, bit 14 after)
    std::size_t rising = 0, falling = 0;
    const std::size_t count = 100;
    const std::size_t first_bit = 13;
    for (std::size_t n = first_bit; n + 1 < first_bit + count; ++n)
        if (stream.bits[n] != stream.bits[n + 1])
            ++(stream.bits[n + 1] ? rising : falling);
    const Votes votes = stream_votes(slices, edges, from, count);
    check("scurve votes count the transitions", votes.transitions == rising + falling,
          std::to_string(votes.transitions) + " of " + std::to_string(rising + falling));
    check("scurve rising transitions vote early and falling late", votes.early == rising && votes.late == falling,
          std::to_string(votes.early) + " early, " + std::to_string(votes.late) + " late, expected " +
              std::to_string(rising) + " and " + std::to_string(falling));
    check("scurve test stream has unequal early and late", rising != falling);

    const std::vector<DataSlice> swapped_slices{slices[1], slices[0]};
    const std::vector<SlicerTrace> swapped_edges{edges[1], edges[0]};
    const Votes again = stream_votes(swapped_slices, swapped_edges, from, count);
    check("scurve votes do not depend on the order of the slicers", again.early == votes.early && again.late == votes.late);

    // A slice whose +h1 and -h1 slicers are swapped decides wrong after every bit
    const std::vector<DataSlice> crossed{{slices[0].minus, slices[0].plus}, {slices[1].minus, slices[1].plus}};
    const Votes wrong = stream_votes(crossed, edges, from, count);
    check("scurve votes follow the DFE choice of slicer", wrong.early != votes.early || wrong.late != votes.late);

    check_throws("scurve one edge slicer leaves gaps", [&] { stream_votes(slices, {edges[0]}, from, count); });
    check_throws("scurve two edge samples in one gap", [&] { stream_votes(slices, {edges[0], edges[1], edges[0]}, from, count); });
    check_throws("scurve window past the wave", [&] { stream_votes(slices, edges, from, 200); });
    check_throws("scurve unknown clock", [&] { trace("ck9", "ee"); });

    // APERTURE
    auto y = [&](double t) { return wave.at("yp", t) - wave.at("yn", t); };
    const Aperture aperture = decision_aperture({{&edges[0], y}, {&edges[1], y}}, -20e-12, 60e-12, 0.25e-12);
    check_near("scurve edge aperture found", aperture.delay * 1e12, 8.0, 0.3);
    check("scurve edge aperture explains every decision", aperture.mismatches == 0);
    const SlicerStream later = slicer_stream(14.0);
    const SlicerTrace late_edge = sample_slicer(later.wave, "cke", "ee", 0.35, 300e-12, later.wave.end(), 10e-12);
    auto y_later = [&](double t) { return later.wave.at("yp", t) - later.wave.at("yn", t); };
    const Aperture late_aperture = decision_aperture({{&late_edge, y_later}}, -20e-12, 60e-12, 0.25e-12);
    check_near("scurve later edge aperture found", late_aperture.delay * 1e12, 14.0, 0.3);
    check_throws("scurve aperture on the search edge", [&] { decision_aperture({{&edges[0], y}}, 8.5e-12, 60e-12, 0.25e-12); });

    // Unexplained decisions near the aperture: one rising crossing per 125 ps period, x ps after the
    // clock for x = 0 to 16, at 3 mV/ps, decided as by an aperture of 8.5 ps except that the trials at
    // 8 and 9 ps swap their decisions, as undecided trials may. The fit lies between the two
    // one-mismatch plateaus, and both swapped trials stand 1.875 mV and 1.125 mV from zero there.
    SlicerTrace trials;
    for (int x = 0; x <= 16; ++x) {
        trials.times.push_back(x * 125e-12);
        trials.decisions.push_back(x == 8 ? 0 : x == 9 ? 1 : (x <= 8 ? 1 : 0));
    }
    auto ramp = [](double t) {
        const double period = std::floor(t / 125e-12 + 1e-9);
        return 3e9 * (t - period * 125e-12 - period * 1e-12);
    };
    const Aperture swapped = decision_aperture({{&trials, ramp}}, -20e-12, 60e-12, 0.25e-12);
    check_near("scurve aperture between undecided trials", swapped.delay * 1e12, 8.625, 1e-6);
    check_near("scurve worst unexplained decision near the aperture", swapped.worst_unexplained * 1e3, 1.875, 1e-3);
    check("scurve swapped trials leave one decision unexplained", swapped.mismatches == 1);
    SlicerTrace far = trials;
    far.decisions[2] = 0;  // the trial 2 ps after the clock read as if 6.6 ps past the fitted instant
    const Aperture astray = decision_aperture({{&far, ramp}}, -20e-12, 60e-12, 0.25e-12);
    check_near("scurve worst unexplained decision far from the aperture", astray.worst_unexplained * 1e3, 19.875, 1e-3);
    check("scurve explained decisions leave no margin", aperture.worst_unexplained == 0.0);

    // ZERO CROSSING
    const std::vector<ScurvePoint> points{{-4, 30, 10, 40}, {0, 25, 15, 40}, {4, 5, 35, 40}, {8, 0, 40, 40}};
    check_near("scurve value", scurve_value(points[2]), 0.75, 1e-12);
    check_near("scurve zero crossing", zero_crossing(points), 1.0, 1e-9);
    const std::vector<ScurvePoint> reversed(points.rbegin(), points.rend());
    check_near("scurve zero crossing of unsorted points", zero_crossing(reversed), 1.0, 1e-9);
    const std::vector<ScurvePoint> wiggle{{-6, 30, 10, 40}, {-4, 10, 30, 40}, {-2, 30, 10, 40}, {0, 10, 30, 40}, {2, 30, 10, 40}, {4, 0, 40, 40}};
    check_near("scurve median of three crossings", zero_crossing(wiggle), -1.0, 1e-9);
    check_throws("scurve no crossing", [] { zero_crossing({{0, 30, 10, 40}, {4, 20, 10, 30}}); });
    check_throws("scurve falling only", [] { zero_crossing({{0, 10, 30, 40}, {4, 30, 10, 40}}); });
    check_throws("scurve votes that do not add up", [] { scurve_value({0, 10, 10, 30}); });
    check_throws("scurve code given twice", [] { zero_crossing({{0, 30, 10, 40}, {0, 10, 30, 40}}); });
}

void test_meas_scurve()
{
    const std::string tool = bin_dir + "/meas_scurve";
    const ToolRun run = run_tool(tool + " --points " + cases_dir + "/scurve_points.txt");
    check_near("meas_scurve crossing from a file", value_of(run, "crossing_code"), 1.0, 1e-3);
    check("meas_scurve prints only figures", run.status == 0 && run.clean);
    check_fails("meas_scurve garbled points fail", tool + " --points " + cases_dir + "/scurve_points_garbled.txt");
    check_fails("meas_scurve missing points fail", tool + " --points " + cases_dir + "/scurve_points_absent.txt");

    const std::string path = scratch_dir + "/scurve_wave.txt";
    write_wave_file(path, slicer_stream(8.0).wave);
    const std::string common = tool + " --wave " + path +
                               " --vth 0.35 --settle-ps 300 --from-ps 1000 --samples 100 --tck-ps 0 --guard-ps 10"
                               " --signal yp,yn --data-clocks ckd,ckdb --plus pe,po --minus me,mo --clocks cke,ckeb";
    const ToolRun votes = run_tool(common + " --slicers ee,eo");
    check("meas_scurve runs on a known stream", votes.status == 0 && votes.clean);
    check_near("meas_scurve edge aperture", value_of(votes, "aperture_cke_ps"), 8.0, 0.3);
    check_near("meas_scurve edge instant", value_of(votes, "instant_ckeb_ps"), std::fmod(200.0 + 62.5 * 2, 125.0), 0.4);
    check_near("meas_scurve data clock phase", value_of(votes, "clock_ckdb_ps"), std::fmod(200.0 + 62.5 * 1.5 - 12.0, 125.0), 0.1);
    check("meas_scurve early and late add up", value_of(votes, "early") + value_of(votes, "late") == value_of(votes, "transitions"));
    check_fails("meas_scurve missing edge column fails", common + " --slicers ee,ex");
    check_fails("meas_scurve one edge name fails", common + " --slicers ee");
    check_fails("meas_scurve votes without a window fail",
                tool + " --wave " + path + " --vth 0.35 --settle-ps 300 --tck-ps 0 --guard-ps 10 --signal yp,yn"
                       " --data-clocks ckd,ckdb --plus pe,po --minus me,mo --clocks cke,ckeb --slicers ee,eo");
    const ToolRun alone = run_tool(tool + " --wave " + path + " --vth 0.35 --settle-ps 300 --tck-ps 0 --guard-ps 10"
                                          " --signal yp,yn --clocks cke,ckeb --slicers ee,eo");
    check("meas_scurve apertures alone", alone.status == 0 && alone.clean && near(value_of(alone, "aperture_ckeb_ps"), 8.0, 0.3) &&
                                             std::isnan(value_of(alone, "early")));
}

// LOCK RUNS
LockRun held_run(const std::string& channel, long ppm, long seed, double lock_us, double margin_ui, double early_ui,
                 double late_ui)
{
    LockRun run;
    run.channel = channel;
    run.ppm = ppm;
    run.seed = seed;
    run.lock_us = lock_us;
    run.held = true;
    run.run_us = 45.5;
    run.has_margin = true;
    run.margin_ui = margin_ui;
    run.margin_early_ui = early_ui;
    run.margin_late_ui = late_ui;
    return run;
}

// Seeds 1 to 8 at +-200 ppm on both channels and one stretch run, each changed as given
std::vector<LockRun> lock_runs(const std::function<void(LockRun&)>& change = nullptr)
{
    std::vector<LockRun> runs;
    for (const char* channel : {"short", "long"})
        for (long ppm : {200L, -200L})
            for (long seed = 1; seed <= 8; ++seed) {
                runs.push_back(held_run(channel, ppm, seed, 12.0, 0.3, 0.2, 0.15));
                if (change)
                    change(runs.back());
            }
    runs.push_back(held_run("stretch", 200, 1, 20.0, 0.12, 0.07, 0.06));
    return runs;
}

const std::vector<long> lock_ppms{200, -200};

void test_lock()
{
    const auto one = parse_lock_run("long -200 3 0 12.25 1 45.5 0.3 0.16 0.15");
    check("lock run parses", one.channel == "long" && one.ppm == -200 && one.seed == 3 && one.held &&
                                 near(one.lock_us, 12.25, 1e-12) && near(one.margin_early_ui, 0.16, 1e-12));
    const auto bare = parse_lock_run("short 200 1 0 9 1 45.5 - - -");
    check("lock run without a margin parses", !bare.has_margin && margin_score(bare).margin_ui == 0);

    // One run among 32 that never held LOCKED scores its whole length
    const auto figures = score_lock_runs(lock_runs([](LockRun& run) {
        if (run.channel == "long" && run.seed == 5 && run.ppm == -200) {
            run.status = 1;
            run.held = false;
            run.lock_us = 45.5;
        }
    }), 8, lock_ppms);
    check_near("a failed run scores its run length", figures.lock_long.worst_us, 45.5, 1e-12);
    check("a failed run is counted", figures.lock_long.held_runs == 15 && figures.lock_long.runs == 16 &&
                                         figures.lock_long.worst_seed == 5 && figures.lock_long.worst_ppm == -200);
    check("a failed run leaves the other channel", figures.lock_short.worst_us == 12.0 && figures.lock_short.held_runs == 16);
    check_near("a failed run scores no margin", figures.margin_long.margin_ui, 0, 0);
    check_near("the stretch run gives its margin", figures.margin_18db_ui, 0.12, 1e-12);

    // Unequal lock times and margins in both orders
    for (long slow_seed : {1L, 8L}) {
        const auto worst = score_lock_runs(lock_runs([&](LockRun& run) {
            if (run.seed == slow_seed && run.ppm == 200) {
                run.lock_us = run.channel == "short" ? 31.0 : 27.5;
                run.margin_ui = 0.21;
                run.margin_early_ui = 0.105;
                run.margin_late_ui = 0.3;
            }
        }), 8, lock_ppms);
        const std::string order = slow_seed == 1 ? " (worst first)" : " (worst last)";
        check_near("worst short lock" + order, worst.lock_short.worst_us, 31.0, 1e-12);
        check_near("worst long lock" + order, worst.lock_long.worst_us, 27.5, 1e-12);
        check("worst margin with its own sides" + order,
              near(worst.margin_long.margin_ui, 0.21, 1e-12) && near(worst.margin_long.early_ui, 0.105, 1e-12) &&
                  near(worst.margin_long.late_ui, 0.3, 1e-12));
    }

    // A closed eye and a missing margin score 0 UI
    const auto closed = score_lock_runs(lock_runs([](LockRun& run) {
        if (run.channel == "long" && run.seed == 2 && run.ppm == 200) {
            run.margin_ui = -0.1;
            run.margin_early_ui = -0.05;
            run.margin_late_ui = 0.02;
        }
    }), 8, lock_ppms);
    check("a closed eye scores 0 UI", closed.margin_long.margin_ui == 0 && closed.margin_long.early_ui == 0 &&
                                          closed.margin_long.late_ui == 0);
    const auto missing_margin = score_lock_runs(lock_runs([](LockRun& run) {
        if (run.channel == "long" && run.seed == 6)
            run.has_margin = false;
    }), 8, lock_ppms);
    check("a run with no margin scores 0 UI", missing_margin.margin_long.margin_ui == 0);

    // Garbled and missing runs
    for (const char* line : {"long 200 3 0 12.5us 1 45.5 0.3 0.16 0.15", "long 200 3 0 12.5 1 45.5 0.3 0.16",
                             "long 200 3 2 12.5 1 45.5 0.3 0.16 0.15", "long 200 3 1 12.5 1 45.5 0.3 0.16 0.15",
                             "long 200 3 0 50 1 45.5 0.3 0.16 0.15", "long 200 3 0 12.5 2 45.5 0.3 0.16 0.15",
                             "long 200 3 0 12.5 1 45.5 0.3 - 0.15", "long 2e2 3 0 12.5 1 45.5 0.3 0.16 0.15"})
        check_throws(std::string("garbled lock run fails: ") + line, [&] { parse_lock_run(line); });
    auto short_of_one = lock_runs();
    short_of_one.erase(short_of_one.begin() + 20);
    check_throws("a missing lock run fails", [&] { score_lock_runs(short_of_one, 8, lock_ppms); });
    auto twice = lock_runs();
    twice.push_back(twice.front());
    check_throws("a lock run given twice fails", [&] { score_lock_runs(twice, 8, lock_ppms); });
    auto no_stretch = lock_runs();
    no_stretch.pop_back();
    check_throws("no stretch run fails", [&] { score_lock_runs(no_stretch, 8, lock_ppms); });
    auto unknown = lock_runs();
    unknown[3].channel = "medium";
    check_throws("an unknown channel fails", [&] { score_lock_runs(unknown, 8, lock_ppms); });
}

void test_meas_lock()
{
    const std::string tool = bin_dir + "/meas_lock --seeds 8 --ppm 200,-200 --runs " + cases_dir;
    const ToolRun run = run_tool(tool + "/lock_runs.txt");
    check("meas_lock prints only figures", run.status == 0 && run.clean);
    check_near("meas_lock short lock", value_of(run, "lock_short_us"), 11.0, 1e-9);
    check_near("meas_lock long lock", value_of(run, "lock_long_us"), 14.0, 1e-9);
    check("meas_lock counts the held runs", value_of(run, "lock_short_held_runs") == 16 &&
                                                value_of(run, "lock_long_held_runs") == 16);
    check("meas_lock long margin and its sides", near(value_of(run, "margin_long_ui"), 0.32, 1e-9) &&
                                                      near(value_of(run, "margin_long_early_ui"), 0.175, 1e-9) &&
                                                      near(value_of(run, "margin_long_late_ui"), 0.16, 1e-9));
    check_near("meas_lock stretch margin", value_of(run, "margin_18db_ui"), 0.12, 1e-9);

    const ToolRun failed_run = run_tool(tool + "/lock_runs_one_failed.txt");
    check("meas_lock scores a failed run", failed_run.status == 0 && near(value_of(failed_run, "lock_long_us"), 45.5, 1e-9) &&
                                               value_of(failed_run, "lock_long_held_runs") == 15 &&
                                               value_of(failed_run, "margin_long_ui") == 0);
    check_fails("meas_lock missing run fails", tool + "/lock_runs_missing.txt");
    check_fails("meas_lock garbled run fails", tool + "/lock_runs_garbled.txt");
    check_fails("meas_lock absent file fails", tool + "/lock_runs_absent.txt");
    check_fails("meas_lock garbled offsets fail",
                bin_dir + "/meas_lock --seeds 8 --ppm 200,x --runs " + cases_dir + "/lock_runs.txt");
}

// CLOCK DELAYS

// ckd rises at 20 ps and ckdb at 82.5 ps in every 125 ps period, cke and ckeb at their delays
// after them, each high for 50 ps, from 0 to 1500 ps.
std::array<std::vector<double>, 4> clock_rises(double cke_delay_ps, double ckeb_delay_ps)
{
    std::array<std::vector<double>, 4> rises;
    for (int k = -1; k < 12; ++k) {
        const double ckd = 20.0 + 125.0 * k;
        rises[0].push_back(ckd);
        rises[1].push_back(ckd + 62.5);
        rises[2].push_back(ckd + cke_delay_ps);
        rises[3].push_back(ckd + 62.5 + ckeb_delay_ps);
    }
    return rises;
}

Wave clock_wave(const std::array<std::vector<double>, 4>& rises)
{
    std::vector<std::vector<std::pair<double, double>>> outputs;
    for (const auto& output : rises) {
        outputs.emplace_back();
        for (double rise : output)
            outputs.back().emplace_back(rise, rise + 50.0);
    }
    const Wave numbered = glitch_wave(outputs);
    std::vector<std::vector<double>> columns;
    for (const auto& name : numbered.names())
        columns.push_back(numbered.column(name));
    return Wave({"time", "ckd", "ckdb", "cke", "ckeb"}, columns);
}

// 128 codes of 125 / 128 ps from 5 ps, with ckdb 0.4 ps later below code 50
std::vector<PiEdges> clock_table()
{
    std::vector<PiEdges> table(128);
    for (int code = 0; code < 128; ++code) {
        const double ckd = 5.0 + code * 125.0 / 128.0;
        const double ckdb = std::fmod(ckd + 62.5 + (code < 50 ? 0.4 : 0.0), 125.0);
        table[static_cast<std::size_t>(code)] = {ckd, ckdb, 0.0, 0.0};
    }
    return table;
}

void test_clock_delay()
{
    const double nominal = 31.25e-12;
    auto delays = [&](const std::array<std::vector<double>, 4>& rises, int pair) {
        const Wave wave = clock_wave(rises);
        return pair == 0 ? clock_delays(wave, "ckd", "cke", 0.35, 125e-12, nominal, 100e-12, 1450e-12)
                         : clock_delays(wave, "ckdb", "ckeb", 0.35, 125e-12, nominal, 100e-12, 1450e-12);
    };

    const auto steady = clock_rises(31.0, 32.0);
    const ClockDelays even = delays(steady, 0);
    const ClockDelays odd = delays(steady, 1);
    check_near("clock delay ckd to cke", even.mean_s * 1e12, 31.0, 1e-3);
    check_near("clock delay ckdb to ckeb", odd.mean_s * 1e12, 32.0, 1e-3);
    check("clock delay edges in the window", even.delay_s.size() == 11 && odd.delay_s.size() == 10,
          std::to_string(even.delay_s.size()) + " and " + std::to_string(odd.delay_s.size()));
    check_near("clock delay first edge in the window", even.at_s.front() * 1e12, 145.0, 1e-3);

    // one edge 0.9 ps late and one 0.5 ps early, in both orders: the early one is farther off
    for (const auto& [late, early] : {std::pair<int, int>{4, 9}, std::pair<int, int>{9, 4}}) {
        auto moved = steady;
        moved[2][static_cast<std::size_t>(late)] += 0.9;
        moved[2][static_cast<std::size_t>(early)] -= 0.5;
        const ClockDelays found = delays(moved, 0);
        const std::string label = " (early edge " + std::string(early < late ? "first" : "last") + ")";
        check_near("clock delay worst edge" + label, found.delay_s[found.worst] * 1e12, 30.5, 1e-3);
        check_near("clock delay worst edge time" + label, found.at_s[found.worst] * 1e12, 20.0 + 125.0 * (early - 1), 1e-3);
    }

    // the pair off on average and the pair with the edge farthest off differ, in both orders
    auto one_off = clock_rises(31.0, 32.0);
    one_off[2][5] -= 1.0;
    const ClockDelays spiked = delays(one_off, 0);
    const ClockDelays shifted = delays(one_off, 1);
    const ClockOffset forward = clock_offset({spiked, shifted}, nominal);
    const ClockOffset backward = clock_offset({shifted, spiked}, nominal);
    check("clock offset mean pair in both orders", forward.mean_pair == 1 && backward.mean_pair == 0);
    check("clock offset edge pair in both orders", forward.edge_pair == 0 && backward.edge_pair == 1);
    check_near("clock offset of the means", forward.mean_offset_s * 1e12, 0.75, 1e-3);
    check_near("clock offset of one edge", backward.edge_offset_s * 1e12, 1.25, 1e-3);

    // the model's delay wraps through code 0 and keeps each column to itself
    const std::vector<PiEdges> table = clock_table();
    check_near("clock table delay ckd across the wrap", table_delay_ps(table, 100, 4, 0, 125.0), 31.25, 1e-9);
    check_near("clock table delay ckdb across the wrap", table_delay_ps(table, 100, 4, 1, 125.0), 31.65, 1e-9);
    check_near("clock table delay from the later code", table_delay_ps(table, 4, 100, 0, 125.0), 93.75, 1e-9);

    check_throws("clock delay missing edge clock edge", [&] {
        auto missing = steady;
        missing[2].erase(missing[2].begin() + 6);
        delays(missing, 0);
    });
    check_throws("clock delay extra edge clock edge", [&] {
        auto extra = steady;
        extra[2].push_back(20.0 + 125.0 * 5 + 100.0);
        std::sort(extra[2].begin(), extra[2].end());
        delays(extra, 0);
    });
    check_throws("clock delay missing data clock edge", [&] {
        auto missing = steady;
        missing[1].erase(missing[1].begin() + 6);
        delays(missing, 1);
    });
    check_throws("clock delay unknown column", [&] {
        clock_delays(clock_wave(steady), "ckd", "ckx", 0.35, 125e-12, nominal, 100e-12, 1450e-12);
    });
    check_throws("clock delay window without pairs", [&] {
        clock_delays(clock_wave(steady), "ckd", "cke", 0.35, 125e-12, nominal, 1400e-12, 1450e-12);
    });
    check_throws("clock delay window before the wave", [&] {
        clock_delays(clock_wave(steady), "ckd", "cke", 0.35, 125e-12, nominal, -100e-12, 1450e-12);
    });
    check_throws("clock offset of no pairs", [&] { clock_offset({}, nominal); });
    check_throws("clock table code outside", [&] { table_delay_ps(table, 100, 128, 0, 125.0); });
    check_throws("clock table edge column", [&] { table_delay_ps(table, 100, 4, 2, 125.0); });
}

void test_meas_clocks()
{
    const std::string tool = bin_dir + "/meas_clocks";
    const std::string wave = scratch_dir + "/clocks_wave.txt";
    const std::string table = scratch_dir + "/clocks_table.txt";
    auto rises = clock_rises(31.0, 32.0);
    rises[2][6] -= 1.0;
    write_wave_file(wave, clock_wave(rises));
    write_table_file(table, clock_table());
    const std::string common = " --vth 0.35 --period-ps 125 --ui-ps 62.5 --from-ps 100 --to-ps 1450 --code-data 100 --code-edge 4";
    const std::string clocks = " --ckd ckd --ckdb ckdb --cke cke --ckeb ckeb";
    const std::string base = tool + " --wave " + wave + " --pi-table " + table + common;

    const ToolRun run = run_tool(base + clocks);
    check("meas_clocks runs", run.status == 0 && run.clean);
    check_near("meas_clocks ckd to cke", value_of(run, "clock_delay_ckd_cke_ps"), (11 * 31.0 - 1.0) / 11, 1e-3);
    check_near("meas_clocks ckdb to ckeb", value_of(run, "clock_delay_ckdb_ckeb_ps"), 32.0, 1e-3);
    check_near("meas_clocks worst ckd edge", value_of(run, "clock_worst_ckd_cke_ps"), 30.0, 1e-3);
    check_near("meas_clocks worst ckd edge time", value_of(run, "clock_worst_ckd_cke_at_ps"), 645.0, 0.1);
    check_near("meas_clocks edges", value_of(run, "clock_edges_ckd_cke") + value_of(run, "clock_edges_ckdb_ckeb"), 21, 0);
    check_near("meas_clocks offset of the means", value_of(run, "clock_offset_ps"), 0.75, 1e-3);
    check_near("meas_clocks offset of one edge", value_of(run, "clock_offset_edge_ps"), 1.25, 1e-3);
    check_near("meas_clocks model ckd", value_of(run, "model_delay_ckd_cke_ps"), 31.25, 1e-3);
    check_near("meas_clocks model ckdb", value_of(run, "model_delay_ckdb_ckeb_ps"), 31.65, 1e-3);
    check_near("meas_clocks model offset", value_of(run, "model_clock_offset_ps"), 0.4, 1e-3);
    check_near("meas_clocks lane against model", value_of(run, "clock_model_gap_ps"), 0.35, 1e-3);

    const ToolRun swapped = run_tool(base + " --ckd ckdb --ckdb ckd --cke ckeb --ckeb cke");
    check("meas_clocks swapped pairs run", swapped.status == 0 && swapped.clean);
    check_near("meas_clocks swapped pairs offset of the means", value_of(swapped, "clock_offset_ps"), 0.75, 1e-3);
    check_near("meas_clocks swapped pairs offset of one edge", value_of(swapped, "clock_offset_edge_ps"), 1.25, 1e-3);
    check_near("meas_clocks swapped pairs first delay", value_of(swapped, "clock_delay_ckd_cke_ps"), 32.0, 1e-3);

    check_fails("meas_clocks missing wave", tool + " --wave " + scratch_dir + "/absent.txt --pi-table " + table + common + clocks);
    check_fails("meas_clocks garbled wave", tool + " --wave " + cases_dir + "/meas_wave_garbled.txt --pi-table " + table + common + clocks);
    check_fails("meas_clocks missing table", tool + " --wave " + wave + " --pi-table " + scratch_dir + "/absent.txt" + common + clocks);
    check_fails("meas_clocks garbled table", tool + " --wave " + wave + " --pi-table " + cases_dir + "/pi_table_garbled.txt" + common + clocks);
    check_fails("meas_clocks without a table", tool + " --wave " + wave + common + clocks);
    check_fails("meas_clocks unknown column", base + " --ckd ckd --ckdb ckdb --cke cke --ckeb ckx");
    check_fails("meas_clocks code outside the table", tool + " --wave " + wave + " --pi-table " + table +
                " --vth 0.35 --period-ps 125 --ui-ps 62.5 --from-ps 100 --to-ps 1450 --code-data 100 --code-edge 132" + clocks);
    check_fails("meas_clocks unit on a number", tool + " --wave " + wave + " --pi-table " + table +
                " --vth 0.35V --period-ps 125 --ui-ps 62.5 --from-ps 100 --to-ps 1450 --code-data 100 --code-edge 4" + clocks);
    check_fails("meas_clocks window past the wave", tool + " --wave " + wave + " --pi-table " + table +
                " --vth 0.35 --period-ps 125 --ui-ps 62.5 --from-ps 1600 --to-ps 1800 --code-data 100 --code-edge 4" + clocks);

    auto dropped = clock_rises(31.0, 32.0);
    dropped[3].erase(dropped[3].begin() + 5);
    const std::string dropped_wave = scratch_dir + "/clocks_dropped.txt";
    write_wave_file(dropped_wave, clock_wave(dropped));
    check_fails("meas_clocks missing ckeb edge", tool + " --wave " + dropped_wave + " --pi-table " + table + common + clocks);
}

// PUSH-OUT

void test_pushout()
{
    // Setup sweep: 10 % over 20 ps is 22 ps, met at 15 ps (21.5) and passed at 10 ps (23)
    const std::vector<PushoutCase> setup{{40, true, 20.0}, {30, true, 20.2}, {20, true, 20.8}, {15, true, 21.5},
                                         {10, true, 23.0}, {5, true, 30.0}, {0, false, 0}};
    const Pushout found = clock_to_q_pushout(setup, 0.10);
    check_near("pushout settled at the safest offset", found.settled, 20.0, 1e-12);
    check_near("pushout interpolated offset", found.offset, 15.0 - 5.0 / 3.0, 1e-9);
    check_near("pushout at 20 % growth", clock_to_q_pushout(setup, 0.20).offset, 10.0 - 5.0 / 7.0, 1e-9);

    std::vector<PushoutCase> reversed(setup.rbegin(), setup.rend());
    check_near("pushout reversed order", clock_to_q_pushout(reversed, 0.10).offset, 15.0 - 5.0 / 3.0, 1e-9);

    // Hold sweep on unequal steps through zero, safe side at the largest offset
    const std::vector<PushoutCase> hold{{-12, false, 0}, {-4, true, 40.0}, {-1, true, 31.0}, {0, true, 27.0},
                                        {3, true, 25.5}, {25, true, 25.0}};
    check_near("pushout hold on unequal steps", clock_to_q_pushout(hold, 0.10).offset, -1.0 + 3.5 / 4.0, 1e-9);
    std::vector<PushoutCase> hold_reversed(hold.rbegin(), hold.rend());
    check_near("pushout hold reversed", clock_to_q_pushout(hold_reversed, 0.10).offset, -1.0 + 3.5 / 4.0, 1e-9);

    // A missed capture stops the walk at the last case that met the limit
    const std::vector<PushoutCase> missed{{40, true, 20.0}, {30, true, 20.2}, {12, false, 0}, {10, true, 21.0}};
    check_near("pushout at a missed capture", clock_to_q_pushout(missed, 0.10).offset, 30.0, 1e-12);

    const PushoutCase parsed = parse_pushout_case(" -2.5\t31.25 ");
    check("pushout parses a case", parsed.captured && parsed.offset == -2.5 && parsed.clock_to_q == 31.25);
    check("pushout parses a missed case", !parse_pushout_case("7 none").captured);
    for (const char* line : {"7", "7 20 1", "7ps 20", "7 20ps", "7 nan", "x 20", "7 None", ""})
        check_throws(std::string("pushout garbled case fails: '") + line + "'", [&] { parse_pushout_case(line); });

    check_throws("pushout with two cases fails", [] { clock_to_q_pushout({{40, true, 20}, {10, false, 0}}, 0.1); });
    check_throws("pushout that never crosses fails", [] { clock_to_q_pushout({{40, true, 20}, {30, true, 20.5}, {20, true, 21}}, 0.1); });
    check_throws("pushout with a missed safest case fails", [] { clock_to_q_pushout({{40, false, 0}, {30, true, 20.5}, {20, true, 29}}, 0.1); });
    check_throws("pushout with an offset twice fails", [] { clock_to_q_pushout({{40, true, 20}, {30, true, 20.5}, {30, true, 29}}, 0.1); });
    check_throws("pushout with no growth fails", [&] { clock_to_q_pushout(setup, 0.0); });
}

void test_meas_pushout()
{
    const std::string tool = bin_dir + "/meas_pushout --points " + cases_dir + "/pushout_";
    for (const char* name : {"setup", "shuffled"}) {
        const ToolRun run = run_tool(tool + name + ".txt");
        check(std::string("meas_pushout prints only figures: ") + name, run.status == 0 && run.clean && run.values.size() == 2);
        check_near(std::string("meas_pushout settled: ") + name, value_of(run, "settled_ps"), 20.0, 1e-9);
        check_near(std::string("meas_pushout offset: ") + name, value_of(run, "pushout_ps"), 13.333, 1e-3);
    }
    check_near("meas_pushout growth option", value_of(run_tool(tool + "setup.txt --growth 0.2"), "pushout_ps"), 9.286, 1e-3);
    check_near("meas_pushout missed capture", value_of(run_tool(tool + "missed.txt"), "pushout_ps"), 15.0, 1e-9);
    for (const char* name : {"garbled", "extra_column", "short", "flat", "safest_missed", "twice", "absent"})
        check_fails(std::string("meas_pushout fails: ") + name, tool + name + ".txt");
    check_fails("meas_pushout garbled growth fails", tool + "setup.txt --growth 10%");
    check_fails("meas_pushout without points fails", bin_dir + "/meas_pushout --growth 0.1");
}

// MISMATCH

void test_mismatch()
{
    // 3 ps for a 3 sigma shift is 1 ps a sigma, and -1.2 ps for 3 sigma is -0.4
    const Contribution a = delay_contribution({"a", 0.006, 0.018, 30.0, 33.0});
    const Contribution b = delay_contribution({"b", 0.004, 0.012, 30.0, 28.8});
    check_near("mismatch delay per sigma", a.per_sigma, 1.0, 1e-12);
    check_near("mismatch delay per sigma, negative", b.per_sigma, -0.4, 1e-12);
    check_near("mismatch combined sigma", combined_sigma({a, b}), std::sqrt(1.16), 1e-12);
    check_near("mismatch combined sigma, other order", combined_sigma({b, a}), std::sqrt(1.16), 1e-12);
    check_near("mismatch shift of the other sign", delay_contribution({"c", 0.006, -0.018, 30.0, 27.0}).per_sigma, 1.0, 1e-12);

    // A shift that moves clock-to-q as much near the push-out as 1.1 x its safe change leaves the
    // push-out where it was, and 0.5 ps near it on a slope of 0.5 moves it by 1 ps (1/3 a sigma).
    check_near("mismatch flop that slows only its slave", flop_contribution({"s", 0.006, 0.018, 20.0, 21.1, 15.0, 16.0}, 0.1, 0.5).per_sigma, 0.0, 1e-12);
    check_near("mismatch flop push-out moved", flop_contribution({"m", 0.006, 0.018, 20.0, 20.5, 15.0, 15.0}, 0.1, 0.5).per_sigma, 1.0 / 3.0, 1e-12);
    check_near("mismatch slope", pushout_slope(10, 20.0, 8, 21.0), 0.5, 1e-12);
    check_near("mismatch slope, other order", pushout_slope(8, 21.0, 10, 20.0), 0.5, 1e-12);

    check_throws("mismatch without sigma fails", [] { delay_contribution({"z", 0.0, 0.018, 30.0, 33.0}); });
    check_throws("mismatch without shift fails", [] { delay_contribution({"z", 0.006, 0.0, 30.0, 33.0}); });
    check_throws("mismatch with a falling slope fails", [] { pushout_slope(10, 20.0, 8, 19.0); });
    check_throws("mismatch slope at one offset fails", [] { pushout_slope(10, 20.0, 10, 21.0); });
    check_throws("mismatch with no device fails", [] { combined_sigma({}); });
    check_throws("mismatch flop on a flat slope fails", [] { flop_contribution({"m", 0.006, 0.018, 20.0, 20.5, 15.0, 15.0}, 0.1, 0.0); });
}

void test_meas_mismatch()
{
    const std::string tool = bin_dir + "/meas_mismatch";
    const std::string cases = cases_dir + "/mismatch_";
    for (const char* name : {"delays", "delays_reversed"}) {
        const ToolRun run = run_tool(tool + " --delays " + cases + name + ".txt");
        check(std::string("meas_mismatch prints only figures: ") + name, run.status == 0 && run.clean);
        check_near(std::string("meas_mismatch sigma: ") + name, value_of(run, "sigma_ps"), std::sqrt(1.16), 1e-3);
        check_near(std::string("meas_mismatch 3 sigma: ") + name, value_of(run, "allowance_ps"), 3 * std::sqrt(1.16), 1e-3);
        check_near(std::string("meas_mismatch largest: ") + name, value_of(run, "largest_ps"), 1.0, 1e-3);
    }
    const ToolRun both = run_tool(tool + " --delays " + cases + "delays.txt --flop " + cases + "flop.txt --slope-points " + cases + "slope.txt");
    check_near("meas_mismatch delays and flop", value_of(both, "sigma_ps"), std::sqrt(1.16 + 1.0 / 9.0), 1e-3);
    check("meas_mismatch counts every device", value_of(both, "devices") == 4);
    check_near("meas_mismatch 2 sigma", value_of(run_tool(tool + " --delays " + cases + "delays.txt --sigmas 2"), "allowance_ps"), 2 * std::sqrt(1.16), 1e-3);

    for (const char* name : {"garbled", "short_row", "empty", "absent"})
        check_fails(std::string("meas_mismatch fails: ") + name, tool + " --delays " + cases + name + ".txt");
    check_fails("meas_mismatch falling slope fails", tool + " --flop " + cases + "flop.txt --slope-points " + cases + "slope_falling.txt");
    check_fails("meas_mismatch flop without slope fails", tool + " --flop " + cases + "flop.txt");
    check_fails("meas_mismatch slope from three cases fails", tool + " --flop " + cases + "flop.txt --slope-points " + cases_dir + "/pushout_flat.txt");
    check_fails("meas_mismatch with nothing fails", tool + " --sigmas 3");
}

int main(int argc, char** argv)
{
    for (int i = 1; i + 1 < argc; i += 2) {
        const std::string name = argv[i];
        if (name == "--bin")
            bin_dir = argv[i + 1];
        else if (name == "--cases")
            cases_dir = argv[i + 1];
        else if (name == "--scratch")
            scratch_dir = argv[i + 1];
    }
    if (bin_dir.empty() || cases_dir.empty() || scratch_dir.empty()) {
        std::fprintf(stderr, "usage: meas_test --bin DIR --cases DIR --scratch DIR\n");
        return 2;
    }

    const std::vector<std::pair<const char*, void (*)()>> groups{
        {"prbs", test_prbs}, {"wave", test_wave},       {"bits", test_bits},         {"eye", test_eye},
        {"votes", test_votes}, {"samples", test_samples}, {"energy", test_energy}, {"slack", test_slack}, {"capture", test_capture}, {"tx_pwl", test_tx_pwl},
        {"meas_lane", test_meas_lane}, {"meas_slack", test_meas_slack}, {"meas_capture", test_meas_capture}, {"pi_steps", test_pi_steps}, {"pi_glitches", test_pi_glitches}, {"meas_pi", test_meas_pi},
        {"offset", test_offset}, {"meas_offset", test_meas_offset},
        {"scurve", test_scurve}, {"meas_scurve", test_meas_scurve}, {"lock", test_lock}, {"meas_lock", test_meas_lock},
        {"clock_delay", test_clock_delay}, {"meas_clocks", test_meas_clocks},
        {"pushout", test_pushout}, {"meas_pushout", test_meas_pushout},
        {"mismatch", test_mismatch}, {"meas_mismatch", test_meas_mismatch}};
    for (const auto& group : groups) {
        try {
            group.second();
        } catch (const std::exception& error) {
            check(std::string(group.first) + " group ran to its end", false, error.what());
        }
    }

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
