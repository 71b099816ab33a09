#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <random>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "../channels/rlgc.hpp"
#include "blocks.hpp"
#include "link.hpp"

using namespace gopar::model;

namespace {

int passed = 0;
int failed = 0;

void check(bool ok, const std::string& name, const std::string& detail = "")
{
    (ok ? passed : failed)++;
    std::printf("%s %s%s%s\n", ok ? "pass" : "FAIL", name.c_str(), detail.empty() ? "" : ": ", detail.c_str());
}

std::string format(const char* pattern, double a, double b = 0, double c = 0)
{
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c);
    return text;
}

struct Run {
    int status;
    std::map<std::string, double> figures;
};

// Runs the model and keeps its 'name = value' lines. Stderr goes to a log in the scratch folder.
Run run_model(const std::string& model, const std::string& arguments, const std::string& log)
{
    const std::string command = model + " " + arguments + " 2> " + log;
    Run run{-1, {}};
    std::FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        return run;
    char line[512];
    while (std::fgets(line, sizeof line, pipe)) {
        std::istringstream words(line);
        std::string name, equals;
        double value = 0;
        if (words >> name >> equals >> value && equals == "=")
            run.figures[name] = value;
    }
    const int status = pclose(pipe);
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return run;
}

bool has(const Run& run, const std::string& name)
{
    return run.figures.count(name) != 0;
}

void copy_folder(const std::string& from, const std::string& to)
{
    const std::string command = "rm -rf '" + to + "' && mkdir -p '" + to + "' && cp '" + from + "'/*.txt '" + to + "'/";
    if (std::system(command.c_str()) != 0)
        throw std::runtime_error("cannot copy " + from);
}

void write_file(const std::string& path, const std::string& text)
{
    std::ofstream out(path);
    out << text;
    if (!out)
        throw std::runtime_error("cannot write " + path);
}

// CONVOLUTION KNOWN ANSWER
// A pure delay with a gain of one half and a flat CTLE must give back every sent bit at
// +-0.4 V in the middle of its UI after the delay, and name that bit as the one sampled.
void test_convolution()
{
    const double delay_ps = 1000;
    const double t0_ps = 100;
    auto h = [&](double f) { return 0.5 * std::polar(1.0, -2 * M_PI * f * delay_ps * 1e-12); };
    const PulseTable table = cut_pulse(channel_pulse(h, 64 * phases_per_ui + 1), energy_kept);
    std::vector<int> bits;
    const Stream stream(&table, prbs_symbols(7, 0x7f, 400, &bits), t0_ps - tx_edge_ps / 2);

    double worst = 0;
    int misnamed = 0;
    for (long n = 0; n < 300; ++n) {
        const double t = t0_ps + delay_ps + (static_cast<double>(n) + 0.5) * ui_ps;
        const double expected = bits[static_cast<std::size_t>(n)] ? 0.4 : -0.4;
        worst = std::max(worst, std::abs(stream.at(t) - expected));
        misnamed += stream.bit_at(t) != n;
    }
    check(worst < 0.004, "convolution of a pure delay returns the sent bits", format("worst error %.2e V", worst));
    check(misnamed == 0, "main cursor names the sampled bit", format("%.0f bits misnamed", misnamed));

    const double first = table.first_tap;
    check(first >= 15 && first <= 16 && table.taps <= 3, "pulse window sits at the delay",
          format("first tap %.0f, %.0f taps", first, table.taps));

    // Earlier half a UI the sample sits on the crossing, which a swapped cursor would hide
    int crossings = 0;
    int transitions = 0;
    for (long n = 1; n < 300; ++n) {
        if (bits[static_cast<std::size_t>(n)] == bits[static_cast<std::size_t>(n - 1)])
            continue;
        ++transitions;
        crossings += std::abs(stream.at(t0_ps + delay_ps + static_cast<double>(n) * ui_ps)) < 0.02;
    }
    check(transitions > 50 && crossings == transitions, "transitions cross zero at the bit boundary",
          format("%.0f of %.0f", crossings, transitions));
}

// COMPRESSION AT THE CTLE INPUT
// With a level far above the pad swing the compressed path must give back the linear victim
// pulse, and at 0.4 V a lossless pair's +-0.4 V levels fall to 0.4 * tanh(1).
void test_compression(const std::string& cases, const std::string& channels)
{
    check(std::abs(compress(0.3, 0.5) - 0.268525) < 1e-5 && std::abs(compress(-0.3, 0.5) + 0.268525) < 1e-5,
          "compression known answer", format("%.6f", compress(0.3, 0.5)));

    const auto description = gopar::channel::load(channels + "/long.rlgc");
    const CtleTable ctle = load_ctle(cases + "/model_blocks/ctle_b3.txt");
    const gopar::channel::Ends ends;
    const int samples = 200 * phases_per_ui + 1;
    auto pad_h = [&](double f) { return gopar::channel::victim(description, f, ends); };
    const PulseTable linear_table = cut_pulse(channel_pulse([&](double f) { return pad_h(f) * ctle.at(f); }, samples), 1.0);
    const PulseTable pad_table = cut_pulse(channel_pulse(pad_h, samples), 1.0);
    const auto symbols = prbs_symbols(7, 0x7f, 2000);
    const Stream linear(&linear_table, symbols, 92.5);
    const Stream pad(&pad_table, symbols, 92.5);
    const auto step = ctle_step_response([&](double f) { return ctle.at(f); }, 16 * phases_per_ui);
    const CompressedStream unsaturated(pad, step, 1e3, 127);
    double worst = 0;
    double peak = 0;
    for (double t = 2000; t < 100000; t += 7.3) {
        worst = std::max(worst, std::abs(unsaturated.at(t) - linear.at(t)));
        peak = std::max(peak, std::abs(linear.at(t)));
    }
    check(worst < 0.0005 && peak > 0.1, "compressed path with a high level is the linear pulse",
          format("worst %.2f mV of %.1f mV", 1e3 * worst, 1e3 * peak));

    // Read at each instant, a stream that is not taken as periodic gives the tabulated values,
    // reads that jump back included
    const CompressedStream tabulated(pad, step, 0.4, 127);
    const CompressedStream direct(pad, step, 0.4, 0);
    double apart = 0;
    for (double t : {-50.0, 40000.0, 3000.0, 80000.0, 250.0}) {
        for (double dt = 0; dt < 6000; dt += 11.7)
            apart = std::max(apart, std::abs(tabulated.at(t + dt) - direct.at(t + dt)));
    }
    check(apart < 1e-9, "compressed path read directly equals its table", format("%.3g V apart", apart));

    // The fit must find each level, with an offset that it takes out
    for (double level : {0.45, 0.9}) {
        std::vector<double> x, y;
        for (int step = -80; step <= 80; ++step) {
            x.push_back(step * 0.005);
            y.push_back(0.6 * compress(x.back(), level) + 0.001);
        }
        const Saturation fit = fit_saturation(x, y);
        check(std::abs(fit.level_v / level - 1) < 0.005 && std::abs(fit.gain / 0.6 - 1) < 0.005 &&
                  std::abs(fit.offset_v - 0.001) < 1e-4,
              format("dc transfer fit finds a level of %.2f V", level),
              format("level %.4f V, gain %.4f, offset %.2f mV", fit.level_v, fit.gain, 1e3 * fit.offset_v));
    }
}

// SAMPLING INSTANTS
void test_clock(const std::string& cases)
{
    const Blocks blocks = load_blocks(cases + "/model_blocks");
    SampleClock clock(blocks, 50, 0);
    const double code_ps = clock_period_ps / 128;
    Instants previous = clock.next(126, 30);
    bool ok = true;
    std::string detail;
    const int codes[] = {127, 0, 1, 0, 127};
    const int moves[] = {1, 1, 1, -1, -1};
    for (int i = 0; i < 5; ++i) {
        const Instants now = clock.next(codes[i], (codes[i] + 32) % 128);
        const double step = now.even_ps - previous.even_ps;
        if (std::abs(step - clock_period_ps - moves[i] * code_ps) > 0.01)
            ok = false;
        detail += format("%.3f ", step);
        previous = now;
    }
    check(ok, "PI wrap moves the data instant by one code", detail);

    // Code 10 reads the edge columns from row 10 as well, and code 24 wraps ckdb past the period
    const ClockInstants ten = clock_instants(blocks, 10, 42);
    check(std::abs(ten.ckd_ps - 50.7656) < 0.001 && std::abs(ten.ckdb_ps - 115.7656) < 0.001 &&
              std::abs(ten.cke_ps - 82.0156) < 0.001 && std::abs(ten.ckeb_ps - 22.0156) < 0.001,
          "clock instants are the PI table plus each output's aperture",
          format("%.4f %.4f %.4f", ten.ckd_ps, ten.ckdb_ps, ten.cke_ps) + format(" %.4f", ten.ckeb_ps));
    const ClockInstants wrapped = clock_instants(blocks, 24, 56);
    check(std::abs(wrapped.ckd_ps - 64.4375) < 0.001 && std::abs(wrapped.ckdb_ps - 4.4375) < 0.001,
          "clock instants wrap into one period", format("%.4f %.4f", wrapped.ckd_ps, wrapped.ckdb_ps));

    // The sampled instants sit on the clock instants after tck
    SampleClock fresh(blocks, 50, 0);
    fresh.next(24, 56);
    const Instants sampled = fresh.next(24, 56);
    const double phases[] = {sampled.even_ps, sampled.odd_ps, sampled.even_edge_ps, sampled.odd_edge_ps};
    const ClockInstants expected = clock_instants(blocks, 24, 56);
    const double wanted[] = {expected.ckd_ps, expected.ckdb_ps, expected.cke_ps, expected.ckeb_ps};
    double worst = 0;
    for (int i = 0; i < 4; ++i) {
        const double phase = std::fmod(phases[i] - 50, clock_period_ps);
        worst = std::max(worst, std::abs(phase - wanted[i]));
    }
    check(worst < 0.001, "samples fall on the clock instants", format("worst %.4f ps", worst));

    const Instants at = clock.next(10, 42);
    check(std::abs(at.even_edge_ps - at.even_ps - 31.25) < 0.01 && std::abs(at.odd_ps - at.even_ps - 65.0) < 0.01 &&
              std::abs(at.odd_edge_ps - at.even_ps - 96.25) < 0.01,
          "edge and odd instants follow the PI table",
          format("%.2f %.2f %.2f", at.even_edge_ps - at.even_ps, at.odd_ps - at.even_ps, at.odd_edge_ps - at.even_ps));
}

// CTLE TABLE
void test_ctle(const std::string& cases)
{
    const CtleTable table = load_ctle(cases + "/model_blocks/ctle_b3.txt");
    const double boost = 20 * std::log10(std::abs(table.at(8e9)) / std::abs(table.at(1e7)));
    check(std::abs(boost - 7.0) < 0.05, "CTLE boost read at 8 GHz", format("%.3f dB", boost));
    const double beyond = std::abs(table.at(400e9)) / std::abs(table.at(100e9));
    check(beyond < 0.5, "CTLE rolls off past the last point", format("%.3f", beyond));
}

// GARBLED TABLES
void test_garbled(const std::string& model, const std::string& cases, const std::string& channels,
                  const std::string& scratch)
{
    const std::string base = " --channel " + channels + "/long.rlgc --rfac 1 --cfac 1 --t0-ps 100 --tck-ps 50 --bits 1000";
    const std::string codes = " eval --codes 8,0,0,0";

    struct Garble {
        const char* name;
        const char* file;
        const char* text;
    };
    const Garble garbles[] = {
        {"non-numeric DAC line", "dac.txt", nullptr},
        {"PI table short of a row", "pi.txt", nullptr},
        {"slicer table without offset", "slicers.txt", "aperture_ckd_ps 6\naperture_ckdb_ps 7\n"},
        {"slicer table with one aperture", "slicers.txt", "aperture_ps 6\noffset_mv 0\n"},
        {"noise table with a unit", "noise.txt", "noise_mv_rms 1.2mV\n"},
        {"CTLE row with two columns", "ctle_b2.txt", "# f re im\n1e7 0.5\n"},
        {"CTLE dc transfer that folds back", "ctle_dc_b1.txt", nullptr},
        {"CTLE dc transfer with a unit", "ctle_dc_b3.txt", nullptr},
        {"CTLE dc transfer short of the swing", "ctle_dc_b0.txt", nullptr},
    };
    int index = 0;
    for (const auto& garble : garbles) {
        const std::string dir = scratch + "/garbled" + std::to_string(index++);
        copy_folder(cases + "/model_blocks", dir);
        if (std::string(garble.file) == "dac.txt") {
            std::string text = "# code volts\n";
            for (int code = -63; code <= 63; ++code)
                text += std::to_string(code) + (code == 5 ? " 0.02O\n" : " " + std::to_string(code * 0.004) + "\n");
            write_file(dir + "/dac.txt", text);
        } else if (std::string(garble.file) == "pi.txt") {
            std::string text;
            for (int code = 0; code < 127; ++code)
                text += std::to_string(code) + " 1 2 3 4\n";
            write_file(dir + "/pi.txt", text);
        } else if (std::string(garble.file).rfind("ctle_dc_", 0) == 0) {
            // A sound transfer but for the one fault named
            const std::string fault = garble.name;
            std::string text = "# v(padp-padn) v(outp-outn)\n";
            for (int step = -80; step <= 80; ++step) {
                const double x = step * 0.005 * (fault.find("short") != std::string::npos ? 0.5 : 1.0);
                double y = 0.5 * compress(x, 0.4);
                if (fault.find("folds") != std::string::npos && step > 60)
                    y = 0.5 * compress(0.3, 0.4) - 0.01 * (step - 60) * 0.005;
                text += format("%.4f ", x) + format("%.9e", y) +
                        (fault.find("unit") != std::string::npos && step == 7 ? "V\n" : "\n");
            }
            write_file(dir + "/" + garble.file, text);
        } else {
            write_file(dir + "/" + garble.file, garble.text);
        }
        const Run run = run_model(model, codes + base + " --blocks " + dir, dir + ".log");
        check(run.status != 0 && run.figures.empty(), std::string("fails on a ") + garble.name,
              format("exit %.0f", run.status));
    }

    const Run unknown = run_model(model, codes + base + " --blocks " + cases + "/model_blocks --slow 1",
                                  scratch + "/unknown.log");
    check(unknown.status != 0 && unknown.figures.empty(), "fails on an unknown option", format("exit %.0f", unknown.status));
    const Run pattern = run_model(model, codes + base + " --blocks " + cases + "/model_blocks --pattern prbs15",
                                  scratch + "/pattern.log");
    check(pattern.status != 0 && pattern.figures.empty(), "fails on an unknown pattern", format("exit %.0f", pattern.status));

    const std::string noisy = scratch + "/noisy";
    copy_folder(cases + "/model_blocks", noisy);
    write_file(noisy + "/noise.txt", "noise_mv_rms 2.5\n");
    const std::string acquire = " --channel " + channels + "/short.rlgc --rfac 1 --cfac 1 --t0-ps 100 --tck-ps 50 --bits 20000";
    const Run with_table = run_model(model, acquire + " --blocks " + noisy, scratch + "/noisy.log");
    const Run without = run_model(model, acquire + " --blocks " + cases + "/model_blocks", scratch + "/quiet.log");
    check(has(with_table, "noise_mv_rms") && with_table.figures.at("noise_mv_rms") == 2.5 && has(without, "noise_mv_rms") &&
              without.figures.at("noise_mv_rms") == default_noise_mv_rms,
          "noise from its table, else the stated default");
}

// EVAL ON A KNOWN EYE
// The lossless pair halves 0.8 V and the flat CTLE halves it again, so the levels are +-200 mV.
// Thresholds of +-40 mV (code 10) leave 320 mV. The pad capacitance costs a few millivolts.
void test_eval(const std::string& model, const std::string& cases, const std::string& scratch)
{
    const std::string base = "eval --channel " + cases + "/model_lossless.rlgc --blocks " + cases +
                             "/model_blocks_flat --rfac 1 --cfac 1 --t0-ps 100 --tck-ps 50 --bits 600";
    const Run open = run_model(model, base + " --codes 24,10,0,0", scratch + "/eval_open.log");
    const bool ok = open.status == 0 && has(open, "eye_inner_mv") && has(open, "eye_pos_mv") && has(open, "eye_neg_mv");
    check(ok && std::abs(open.figures.at("eye_inner_mv") - 320) < 25 && std::abs(open.figures.at("eye_pos_mv") - 320) < 25 &&
              std::abs(open.figures.at("eye_neg_mv") - 320) < 25,
          "eval gives the known eye with h1 at 10",
          ok ? format("%.1f %.1f %.1f mV", open.figures.at("eye_inner_mv"), open.figures.at("eye_pos_mv"),
                      open.figures.at("eye_neg_mv"))
             : "no figures");

    const Run flat = run_model(model, base + " --codes 24,0,0,0", scratch + "/eval_h1_0.log");
    check(flat.status == 0 && has(flat, "eye_inner_mv") && std::abs(flat.figures.at("eye_inner_mv") - 400) < 25,
          "eval gives the known eye with h1 at 0", has(flat, "eye_inner_mv") ? format("%.1f mV", flat.figures.at("eye_inner_mv")) : "");

    const char* instant_names[] = {"instant_ckd_ps", "instant_ckdb_ps", "instant_cke_ps", "instant_ckeb_ps"};
    const double instants[] = {64.4375, 4.4375, 95.6875, 35.6875};
    bool printed = open.status == 0;
    std::string detail;
    for (int i = 0; i < 4 && printed; ++i) {
        printed = has(open, instant_names[i]) && std::abs(open.figures.at(instant_names[i]) - instants[i]) < 0.001;
        detail += has(open, instant_names[i]) ? format("%.4f ", open.figures.at(instant_names[i])) : "missing ";
    }
    check(printed, "eval prints the four clock instants", detail);

    // A tanh level of 0.4 V at the CTLE input takes the pad level p to 0.4 * tanh(p / 0.4)
    const std::string saturated = scratch + "/saturated";
    copy_folder(cases + "/model_blocks_flat", saturated);
    for (int boost = 0; boost < 4; ++boost) {
        std::string text;
        for (int step = -80; step <= 80; ++step)
            text += format("%.4f ", step * 0.005) + format("%.9e\n", 0.5 * compress(step * 0.005, 0.4));
        write_file(saturated + "/ctle_dc_b" + std::to_string(boost) + ".txt", text);
    }
    const std::string saturated_base = "eval --channel " + cases + "/model_lossless.rlgc --blocks " + saturated +
                                       " --rfac 1 --cfac 1 --t0-ps 100 --tck-ps 50 --bits 600";
    const Run compressed = run_model(model, saturated_base + " --codes 24,0,0,0", scratch + "/eval_saturated.log");
    if (has(flat, "eye_inner_mv") && has(compressed, "eye_inner_mv")) {
        const double pad_v = flat.figures.at("eye_inner_mv") * 1e-3;  // half the eye over a gain of 0.5
        const double expected_mv = 1e3 * 2 * 0.5 * compress(pad_v, 0.4);
        check(compressed.status == 0 && std::abs(compressed.figures.at("eye_inner_mv") - expected_mv) < 3,
              "eval compresses the pad levels at the CTLE input",
              format("%.1f mV, expected %.1f mV", compressed.figures.at("eye_inner_mv"), expected_mv));
    } else {
        check(false, "eval compresses the pad levels at the CTLE input", "no figures");
    }

    const Run crossing = run_model(model, base + " --codes 56,10,0,0", scratch + "/eval_crossing.log");
    check(crossing.status == 0 && has(crossing, "eye_inner_mv") && crossing.figures.at("eye_inner_mv") < 0,
          "eval half a UI away sits on the crossing",
          has(crossing, "eye_inner_mv") ? format("%.1f mV", crossing.figures.at("eye_inner_mv")) : "");
}

// S-CURVE ON A KNOWN EYE
// Over the lossless pair the crossings sit exactly between the data instants of code 24, so the
// edge slicers vote early below code 24 and late above it.
void test_scurve(const std::string& model, const std::string& cases, const std::string& scratch)
{
    const std::string base = "scurve --channel " + cases + "/model_lossless.rlgc --blocks " + cases +
                             "/model_blocks_flat --rfac 1 --cfac 1 --t0-ps 100 --tck-ps 50 --bits 600 --from-ps 2000"
                             " --samples 200 --codes 24,10,0,0";
    const std::string log = scratch + "/scurve.log";
    const std::string command = model + " " + base + " --sweep -8,8,4 2> " + log;
    std::FILE* pipe = popen(command.c_str(), "r");
    std::map<int, std::vector<long>> points;
    char line[512];
    while (pipe && std::fgets(line, sizeof line, pipe)) {
        std::istringstream words(line);
        std::string name;
        int code = 0;
        long early = 0, late = 0, transitions = 0;
        double start = 0;
        if (words >> name >> code >> early >> late >> transitions >> start && name == "scurve")
            points[code] = {early, late, transitions};
    }
    const int status = pipe ? pclose(pipe) : -1;
    const bool ok = status == 0 && points.size() == 5 && points.count(16) && points.count(32) && points.count(24);
    check(ok && points[16][0] == points[16][2] && points[16][2] > 60 && points[20][0] == points[20][2],
          "scurve votes early before the crossing", ok ? format("%.0f of %.0f", points[16][0], points[16][2]) : "no points");
    check(ok && points[32][1] == points[32][2] && points[28][1] == points[28][2], "scurve votes late after the crossing",
          ok ? format("%.0f of %.0f", points[32][1], points[32][2]) : "no points");

    const Run clocked = run_model(model, base + " --sweep -8,8,4 --ppm 100", scratch + "/scurve_ppm.log");
    check(clocked.status != 0 && clocked.figures.empty(), "scurve refuses a frequency offset");
    const Run backwards = run_model(model, base + " --sweep 8,-8,4", scratch + "/scurve_back.log");
    check(backwards.status != 0 && backwards.figures.empty(), "scurve refuses a sweep that runs backwards");
}

// BLIND ACQUISITION
void test_acquire(const std::string& model, const std::string& cases, const std::string& channels,
                  const std::string& scratch)
{
    const std::string base = "--channel " + channels + "/long.rlgc --blocks " + cases +
                             "/model_blocks --rfac 1 --cfac 1 --ppm 0 --t0-ps 100 --tck-ps 50 --bits 400000";
    Run runs[2];
    for (int seed = 1; seed <= 2; ++seed)
        runs[seed - 1] = run_model(model, base + " --seed " + std::to_string(seed),
                                   scratch + "/acquire" + std::to_string(seed) + ".log");
    bool ok = true;
    for (const auto& run : runs)
        ok = ok && run.status == 0 && has(run, "code_data") && has(run, "eye_inner_mv") && has(run, "lock_us") &&
             has(run, "code_start") && run.figures.at("eye_inner_mv") > 0 && run.figures.at("lock_us") >= 0;
    check(ok, "long channel locks from two seeds with an open eye",
          ok ? format("eyes %.1f and %.1f mV", runs[0].figures.at("eye_inner_mv"), runs[1].figures.at("eye_inner_mv")) : "");

    // Codes one UI apart sample the same phase with the even and odd slices swapped
    if (ok) {
        const double a = runs[0].figures.at("code_data");
        const double b = runs[1].figures.at("code_data");
        const double apart = std::fmod(std::abs(a - b), 64.0);
        check(std::min(apart, 64 - apart) <= 4 && runs[0].figures.at("code_start") != runs[1].figures.at("code_start"),
              "both seeds reach the same phase", format("codes %.0f and %.0f", a, b));
    }

    const Run offsets = run_model(model, base + " --seed 3 --err-offsets 15,-15", scratch + "/offsets.log");
    const bool locked = offsets.status == 0 && has(offsets, "lock_us") && offsets.figures.at("lock_us") >= 0 &&
                        offsets.figures.at("lock_us") <= 40;
    check(locked, "locks with error-slicer offsets of +15 and -15 mV",
          has(offsets, "lock_us") ? format("lock %.2f us, h1 %.0f", offsets.figures.at("lock_us"), offsets.figures.at("code_h1")) : "");
}


// STIMULUS REFUSALS
void test_stimulus_refusals(const std::string& model, const std::string& cases, const std::string& channels,
                            const std::string& scratch)
{
    const std::string base = "--channel " + channels + "/short.rlgc --blocks " + cases +
                             "/model_blocks --rfac 1 --cfac 1 --t0-ps 100 --tck-ps 50 --bits 20000";
    const char* apb_files[][2] = {{"no_data", "0.5 write 0x34\n"},
                                  {"not_hex", "0.5 read 0x3g\n"},
                                  {"past_run", "2 read 0x40\n"},
                                  {"back", "0.6 read 0x40\n0.5 read 0x40\n"},
                                  {"unknown", "0.5 poke 0x40 0x1\n"}};
    for (const auto& file : apb_files)
        write_file(scratch + "/" + file[0] + ".apb", file[1]);
    const std::string apb = " --apb " + scratch + "/";
    const struct {
        const char* name;
        std::string arguments;
    } refusals[] = {
        {"an APB line without data", apb + "no_data.apb"},
        {"an APB address that is not hexadecimal", apb + "not_hex.apb"},
        {"an APB time past the run", apb + "past_run.apb"},
        {"APB times that go back", apb + "back.apb"},
        {"an unknown APB access", apb + "unknown.apb"},
        {"a garbled transmitter start", " --tx-start-us 1us"},
        {"a transmitter start past the run", " --tx-start-us 2"},
        {"a negative stuck time", " --stuck-us -0.1"},
        {"flipped bits without their start", " --flip-bits 3"},
        {"a start without flipped bits", " --flip-from-us 0.2"},
        {"no flipped bits", " --flip-bits 0 --flip-from-us 0.2"},
        {"flipped bits past the run", " --flip-bits 20 --flip-from-us 0.2"},
        {"flipped bits before the transmitter starts", " --flip-bits 2 --flip-from-us 0.1 --tx-start-us 0.5"},
        {"a silent transmitter that also starts", " --tx-off --tx-start-us 0.5"},
        {"a transmitter stuck before it starts", " --tx-start-us 0.5 --stuck-us 0.2"},
        {"a stimulus in eval", " --eval --codes 8,0,0,0 --stuck-us 0.5"},
        {"a silent transmitter in eval", " --eval --codes 8,0,0,0 --tx-off"},
    };
    int index = 0;
    for (const auto& refusal : refusals) {
        const Run run = run_model(model, base + refusal.arguments, scratch + "/refusal" + std::to_string(index++) + ".log");
        check(run.status == 2 && run.figures.empty(), std::string("refuses ") + refusal.name, format("exit %.0f", run.status));
    }
}


// STIMULI WITH KNOWN ANSWERS
// Flipped bits after lock, with the checker's count cleared through the registers first, must
// count exactly once each. A silent victim must never get past signal detect.
void test_stimuli(const std::string& model, const std::string& cases, const std::string& channels,
                  const std::string& scratch)
{
    const std::string base = "--channel " + channels + "/short.rlgc --blocks " + cases +
                             "/model_blocks --rfac 1 --cfac 1 --ppm 200 --seed 1 --t0-ps 100 --tck-ps 50 --bits 160000";
    const std::string apb = scratch + "/clear.apb";
    write_file(apb, "# clear the PRBS7 count, then read it and the status\n4.0 write 0x34 0x8\n4.1 read 0x34\n"
                    "9.0 read 0x50\n9.0 write 0x40 0x1\n");
    const std::string log = scratch + "/flip.log";
    std::FILE* pipe = popen((model + " " + base + " --flip-bits 7 --flip-from-us 5 --apb " + apb + " 2> " + log).c_str(), "r");
    std::map<std::string, double> figures;
    std::vector<std::string> apb_lines;
    char line[512];
    while (pipe && std::fgets(line, sizeof line, pipe)) {
        std::istringstream words(line);
        std::string name, equals;
        double value = 0;
        if (std::string(line).rfind("apb_", 0) == 0)
            apb_lines.push_back(std::string(line, std::strlen(line) - 1));
        else if (words >> name >> equals >> value && equals == "=")
            figures[name] = value;
    }
    const int status = pipe ? pclose(pipe) : -1;
    const bool ran = WIFEXITED(status) && figures.count("prbs_errors") && figures.count("bits_flipped") &&
                     figures.count("state") && figures.count("locked_held");
    check(ran && figures["state"] == 3 && figures["bits_flipped"] == 7 && figures["prbs_errors"] == 7,
          "seven flipped bits after lock count seven checker errors",
          ran ? format("state %.0f, %.0f errors", figures["state"], figures["prbs_errors"]) : "no figures");

    // The last error lands 4.6 us before the end, so LOCKED with a still count is not held for 5 us
    check(ran && WEXITSTATUS(status) == 1 && figures["locked_held"] == 0, "errors late in the run leave LOCKED not held",
          ran ? format("exit %.0f", WEXITSTATUS(status)) : "no figures");
    const std::vector<std::string> expected{"apb_write 4.0 0x34 0x00000008 0", "apb_read 4.1 0x34 0x00000000 0",
                                            "apb_read 9.0 0x50 0x00000007 0", "apb_write 9.0 0x40 0x00000001 1"};
    check(apb_lines == expected, "register accesses answer in order",
          apb_lines.empty() ? "none" : apb_lines.front() + " ... " + apb_lines.back());

    const std::string states = scratch + "/tx_off.states";
    const Run silent = run_model(model, base + " --tx-off --states " + states, scratch + "/tx_off.log");
    std::ifstream in(states);
    std::set<int> visited;
    std::string row;
    int rows = 0;
    while (std::getline(in, row)) {
        std::istringstream words(row);
        double time_us = 0;
        int state = -1;
        if (row.empty() || row[0] == '#')
            continue;
        if (words >> time_us >> state)
            visited.insert(state);
        ++rows;
    }
    const bool listened = visited.count(1) && visited.count(4);
    visited.erase(0);
    visited.erase(1);
    visited.erase(4);
    check(silent.status == 1 && has(silent, "locked_held") && silent.figures.at("locked_held") == 0 && listened &&
              visited.empty() && silent.figures.at("lock_us") == silent.figures.at("run_us"),
          "a silent victim stays in reset, signal detect and no signal", format("%.0f state changes", rows));
}

}  // namespace

int main(int argc, char** argv)
{
    std::map<std::string, std::string> options;
    for (int i = 1; i + 1 < argc; i += 2)
        options[argv[i]] = argv[i + 1];
    for (const char* name : {"--model", "--cases", "--channels", "--scratch"})
        if (!options.count(name)) {
            std::cerr << "model_test: missing " << name << '\n';
            return 2;
        }
    const std::string model = options["--model"];
    const std::string cases = options["--cases"];
    const std::string channels = options["--channels"];
    const std::string scratch = options["--scratch"];

    try {
        test_convolution();
        test_compression(cases, channels);
        test_clock(cases);
        test_ctle(cases);
        test_garbled(model, cases, channels, scratch);
        test_eval(model, cases, scratch);
        test_scurve(model, cases, scratch);
        test_acquire(model, cases, channels, scratch);
        test_stimulus_refusals(model, cases, channels, scratch);
        test_stimuli(model, cases, channels, scratch);
    } catch (const std::exception& error) {
        check(false, "tests ran to the end", error.what());
    }
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
