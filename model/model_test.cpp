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
#include "margin.hpp"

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

    // The short channel's pad has few taps, so its compressed values are kept by bit pattern. A
    // read on the grid must still be the CTLE response summed over the pad's values at the step
    // middles, and two reads at once, near or far apart, must be the reads one at a time.
    const auto short_description = gopar::channel::load(channels + "/short.rlgc");
    auto short_h = [&](double f) { return gopar::channel::victim(short_description, f, ends); };
    const PulseTable short_table = cut_pulse(channel_pulse(short_h, samples), energy_kept);
    const Stream short_pad(&short_table, prbs_symbols(31, 0x2aaaaaaa, 4000), 92.5);
    const CompressedStream kept(short_pad, step, 0.4, 0);
    const double step_ps = ui_ps / phases_per_ui;
    double summed_apart = 0;
    for (long grid : {5000L, 5001L, 90000L, 12345L}) {
        double sum = 0;
        for (std::size_t m = 0; m < step.size(); ++m) {
            const double middle = static_cast<double>(grid + ctle_lead_steps - static_cast<long>(m)) + 0.5;
            sum += step[m] * compress(short_pad.at(92.5 + middle * step_ps), 0.4);
        }
        summed_apart = std::max(summed_apart, std::abs(kept.at(92.5 + static_cast<double>(grid) * step_ps) - sum));
    }
    check(short_table.taps <= most_kept_taps && summed_apart < 1e-12, "kept pad values give the summed response",
          format("%.0f taps, %.3g V apart", short_table.taps, summed_apart));
    int unequal = 0;
    for (auto [first, second] : {std::pair{3000.0, 3031.25}, std::pair{70000.3, 69990.0}, std::pair{3000.0, 200000.0},
                                 std::pair{-10.0, 500.0}}) {
        const auto [a, b] = kept.at_both(first, second);
        unequal += a != kept.at(first) || b != kept.at(second);
    }
    check(unequal == 0, "two reads at once equal the reads one at a time", format("%.0f pairs differ", unequal));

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
        {"missing lower-gain CTLE table", "ctle_low_b3.txt", nullptr},
        {"lower-gain CTLE dc transfer that folds back", "ctle_dc_low_b3.txt", nullptr},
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
        } else if (std::string(garble.file).rfind("ctle_low_", 0) == 0) {
            std::remove((dir + "/" + garble.file).c_str());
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
    // The noise figure alone is checked, so the costly short-channel bathtub is left out
    const std::string acquire =
        " --channel " + channels + "/short.rlgc --rfac 1 --cfac 1 --t0-ps 100 --tck-ps 50 --bits 20000 --no-margin";
    const Run with_table = run_model(model, acquire + " --blocks " + noisy, scratch + "/noisy.log");
    const Run without = run_model(model, acquire + " --blocks " + cases + "/model_blocks", scratch + "/quiet.log");
    check(has(with_table, "noise_mv_rms") && with_table.figures.at("noise_mv_rms") == 2.5 && has(without, "noise_mv_rms") &&
              without.figures.at("noise_mv_rms") == default_noise_mv_rms,
          "noise from its table, else the stated default");
}

// EVAL ON A KNOWN EYE
// The lossless pair halves 0.8 V and the flat CTLE halves it again, so the levels are +-200 mV.
// Thresholds of +-40 mV (code 10) leave 320 mV. The pad capacitance costs a few millivolts. The
// lossless pair would run short mode, which takes the lower gain, so long mode is given.
void test_eval(const std::string& model, const std::string& cases, const std::string& scratch)
{
    const std::string base = "eval --channel " + cases + "/model_lossless.rlgc --blocks " + cases +
                             "/model_blocks_flat --rfac 1 --cfac 1 --t0-ps 100 --tck-ps 50 --bits 600 --mode long";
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
                                       " --rfac 1 --cfac 1 --t0-ps 100 --tck-ps 50 --bits 600 --mode long";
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

// LOWER GAIN
// The flat stand-in's lower gain of 0.25 halves the eye of its normal 0.5. Short mode resets to
// the lower gain and long mode to the normal one, and an override while running moves the link.
void test_gain(const std::string& model, const std::string& cases, const std::string& channels,
               const std::string& scratch)
{
    const std::string eval = "eval --channel " + cases + "/model_lossless.rlgc --blocks " + cases +
                             "/model_blocks_flat --rfac 1 --cfac 1 --t0-ps 100 --tck-ps 50 --bits 600 --codes 24,0,0,0";
    const Run low = run_model(model, eval + " --mode short", scratch + "/gain_short.log");
    const Run normal = run_model(model, eval + " --mode long", scratch + "/gain_long.log");
    const bool ran = low.status == 0 && normal.status == 0 && has(low, "eye_inner_mv") && has(normal, "eye_inner_mv") &&
                     has(low, "gain_low") && has(normal, "gain_low");
    check(ran && low.figures.at("gain_low") == 1 && normal.figures.at("gain_low") == 0 &&
              std::abs(low.figures.at("eye_inner_mv") - 200) < 15 && std::abs(normal.figures.at("eye_inner_mv") - 400) < 25,
          "short mode evaluates at the lower gain and long mode at the normal one",
          ran ? format("%.1f against %.1f mV", low.figures.at("eye_inner_mv"), normal.figures.at("eye_inner_mv"))
              : "no figures");

    const std::string apb = scratch + "/gain.apb";
    write_file(apb, "# boost 2 at the normal gain by override\n1.0 write 0x30 0x80000002\n");
    const std::string acquire = "--channel " + channels + "/short.rlgc --blocks " + cases +
                                "/model_blocks --rfac 1 --cfac 1 --t0-ps 100 --tck-ps 50 --bits 40000";
    const Run held = run_model(model, acquire, scratch + "/gain_held.log");
    const std::string log = scratch + "/gain_changed.log";
    const Run changed = run_model(model, acquire + " --apb " + apb, log);
    std::ifstream in(log);
    std::string line;
    bool rebuilt = false;
    while (std::getline(in, line))
        rebuilt = rebuilt || line.rfind("CTLE boost 2, normal gain from 1.0", 0) == 0;
    const bool figures = has(held, "gain_low") && has(held, "boost") && has(changed, "gain_low") && has(changed, "boost");
    check(figures && held.figures.at("gain_low") == 1 && held.figures.at("boost") == 3 &&
              changed.figures.at("gain_low") == 0 && changed.figures.at("boost") == 2 && rebuilt,
          "acquisition follows a gain change while running",
          figures ? format("gain_low %.0f, then %.0f after the override", held.figures.at("gain_low"),
                           changed.figures.at("gain_low"))
                  : "no figures");

    // The lower gain is tabulated at boost 3 alone, so an override to boost 2 at the lower gain stops the run
    const std::string untabulated = scratch + "/gain_untabulated.apb";
    write_file(untabulated, "1.0 write 0x30 0x80000006\n");
    const Run refused = run_model(model, acquire + " --apb " + untabulated, scratch + "/gain_untabulated.log");
    check(refused.status == 2 && refused.figures.empty(), "stops on the lower gain at an untabulated boost",
          format("exit %.0f", refused.status));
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
        {"a margin left out in eval", " --eval --codes 8,0,0,0 --no-margin"},
        {"a bathtub without its margin", " --no-margin --bathtub " + scratch + "/no_margin.txt"},
    };
    int index = 0;
    for (const auto& refusal : refusals) {
        const Run run = run_model(model, base + refusal.arguments, scratch + "/refusal" + std::to_string(index++) + ".log");
        check(run.status == 2 && run.figures.empty(), std::string("refuses ") + refusal.name, format("exit %.0f", run.status));
    }
}


// STIMULI WITH KNOWN ANSWERS
// Flipped bits after lock, with the checker's count cleared through the registers first, must
// count exactly once each. A silent victim must never get past signal detect. No check here reads
// the margin, whose bathtub over the short channel's crosstalk cost 90 CPU s, so it is left out.
void test_stimuli(const std::string& model, const std::string& cases, const std::string& channels,
                  const std::string& scratch)
{
    const std::string base = "--channel " + channels + "/short.rlgc --blocks " + cases +
                             "/model_blocks --rfac 1 --cfac 1 --ppm 200 --seed 1 --t0-ps 100 --tck-ps 50 --bits 160000 --no-margin";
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

// TIMING MARGIN
// A victim that holds each bit's level across its whole UI, or ramps linearly from one bit's
// centre to the next, has error rates with a closed form.
SlicerView square_view(double one_v, double zero_v, double noise_v_rms, bool ramp)
{
    SlicerView view;
    prbs_symbols(7, 0x7f, 127, &view.bits);
    const std::vector<int> bits = view.bits;
    auto level = [bits, one_v, zero_v](long k) {
        const long n = static_cast<long>(bits.size());
        return bits[static_cast<std::size_t>(((k % n) + n) % n)] ? one_v : zero_v;
    };
    view.victim_v = [level, ramp](std::size_t k, double offset_ui) {
        const long index = static_cast<long>(k);
        if (!ramp)
            return level(index + static_cast<long>(std::floor(offset_ui + 0.5)));
        const long below = index + static_cast<long>(std::floor(offset_ui));
        const double fraction = offset_ui - std::floor(offset_ui);
        return (1 - fraction) * level(below) + fraction * level(below + 1);
    };
    view.crosstalk_v = [](double) { return std::vector<double>{}; };
    view.noise_v_rms = noise_v_rms;
    return view;
}

double q_of(double z)
{
    return 0.5 * std::erfc(z / std::sqrt(2.0));
}

Dither still_dither()
{
    Dither dither;
    dither.fraction = {1.0};
    return dither;
}

bool throws(const std::function<void()>& body)
{
    try {
        body();
    } catch (const std::invalid_argument&) {
        return true;
    }
    return false;
}

// Levels of +-0.2 V against +-h1 and a threshold shift s, with noise alone: a bit after an equal
// bit sees a distance of 0.2 - h1 -+ s, and a bit after a different one 0.2 + h1 -+ s.
void test_margin_noise()
{
    const double level = 0.2;
    const double h1 = 0.04;
    const double sigma = 0.04;
    SlicerView view = square_view(level, -level, sigma, false);
    view.h1_v = h1;
    const JitterKernel kernel = jitter_kernel(still_dither(), 0);

    for (double shift : {0.0, 0.015}) {
        double expected = 0;
        const std::size_t n = view.bits.size();
        for (std::size_t k = 0; k < n; ++k) {
            const int bit = view.bits[k];
            const int previous = view.bits[(k + n - 1) % n];
            const double threshold = (previous ? h1 : -h1) + shift;
            expected += q_of((bit ? level - threshold : level + threshold) / sigma);
        }
        expected /= static_cast<double>(n);
        const Bathtub tub = bathtub(view, shift, kernel);
        const Margin margin = bathtub_margin(tub, 1e-3);
        check(std::abs(margin.ber_centre / expected - 1) < 0.01,
              format("noise alone gives the closed-form rate with a shift of %.0f mV", 1e3 * shift),
              format("%.4e against %.4e", margin.ber_centre, expected));
    }

    // Crosstalk of +-30 mV splits every distance into two
    view.crosstalk_v = [](double) { return std::vector<double>{0.03}; };
    const double with_crosstalk = bathtub_margin(bathtub(view, 0, kernel), 1e-3).ber_centre;
    double expected = 0;
    const std::size_t n = view.bits.size();
    for (double x : {0.03, -0.03})
        for (std::size_t k = 0; k < n; ++k) {
            const double threshold = view.bits[(k + n - 1) % n] ? h1 : -h1;
            const double distance = view.bits[k] ? level + x - threshold : level - x + threshold;
            expected += q_of(distance / sigma) / static_cast<double>(2 * n);
        }
    check(std::abs(with_crosstalk / expected - 1) < 0.01, "crosstalk cursors add as equiprobable terms",
          format("%.4e against %.4e", with_crosstalk, expected));
}

// With no noise the rate past a UI wall is the share of bits that differ from their neighbour,
// smeared by the dither (3/4 at -2 codes, 1/4 at +6 codes) and 0.01 UI rms of random jitter.
void test_margin_jitter()
{
    const SlicerView view = square_view(0.2, -0.2, 1e-4, false);
    Dither dither;
    dither.first_step = -2 * margin_steps_per_ui / 64;
    dither.fraction.assign(8 * margin_steps_per_ui / 64 + 1, 0.0);
    dither.fraction.front() = 0.75;
    dither.fraction.back() = 0.25;
    const double rj = 0.01;
    const Margin margin = bathtub_margin(bathtub(view, 0, jitter_kernel(dither, rj)), margin_target_ber);

    double transitions = 0;
    for (std::size_t k = 0; k < view.bits.size(); ++k)
        transitions += view.bits[k] != view.bits[(k + 1) % view.bits.size()];
    const double share = transitions / static_cast<double>(view.bits.size());
    auto rate = [&](double offset) {
        double sum = 0;
        for (auto [weight, d] : {std::pair{0.75, -2.0 / 64}, std::pair{0.25, 6.0 / 64}})
            sum += weight * share * (q_of((0.5 - offset - d) / rj) + q_of((0.5 + offset + d) / rj));
        return sum;
    };
    auto wall = [&](double direction) {
        double inside = 0;
        double outside = 0.5 * direction;
        for (int i = 0; i < 60; ++i) {
            const double middle = (inside + outside) / 2;
            (rate(middle) < margin_target_ber ? inside : outside) = middle;
        }
        return std::abs(inside);
    };
    const double late = wall(1);
    const double early = wall(-1);
    check(std::abs(margin.late_ui - late) < 0.0025 && std::abs(margin.early_ui - early) < 0.0025,
          "dither and random jitter give the closed-form sides",
          format("early %.4f late %.4f UI, expected ", margin.early_ui, margin.late_ui) + format("%.4f %.4f", early, late));
    check(std::abs(margin.margin_ui - 2 * std::min(early, late)) < 0.005, "margin is twice the smaller side",
          format("%.4f UI", margin.margin_ui));
}

// Levels of +0.2 and -0.1 V ramping between bit centres cross a threshold t at (0.2 - t) / 0.3
// and (t + 0.1) / 0.3 UI from the centre, so +15 mV leaves 0.383 UI a side and -15 mV 0.283 UI.
void test_margin_shifts()
{
    const SlicerView view = square_view(0.2, -0.1, 1e-5, true);
    const JitterKernel kernel = jitter_kernel(still_dither(), 0);
    const Margin plus = bathtub_margin(bathtub(view, 0.015, kernel), margin_target_ber);
    const Margin minus = bathtub_margin(bathtub(view, -0.015, kernel), margin_target_ber);
    const double plus_side = (0.1 + 0.015) / 0.3;
    const double minus_side = (0.1 - 0.015) / 0.3;
    check(std::abs(plus.early_ui - plus_side) < 0.003 && std::abs(plus.late_ui - plus_side) < 0.003 &&
              std::abs(minus.early_ui - minus_side) < 0.003 && std::abs(minus.late_ui - minus_side) < 0.003,
          "threshold shifts move the ramp crossings",
          format("+15 mV %.4f, -15 mV %.4f, expected %.4f", plus.late_ui, minus.late_ui, plus_side) +
              format(" and %.4f", minus_side));
    check(worst_margin({plus, minus}) == 1 && worst_margin({minus, plus}) == 0,
          "the worst shift is picked in both orders");

    Margin lopsided = plus;
    lopsided.early_ui = 0.1;
    lopsided.late_ui = 0.45;
    lopsided.margin_ui = 0.2;
    Margin even = plus;
    even.early_ui = 0.1;
    even.late_ui = 0.2;
    even.margin_ui = 0.2;
    check(worst_margin({lopsided, even}) == 1 && worst_margin({even, lopsided}) == 0,
          "a tie goes to the smaller sum of sides in both orders");
}

void test_margin_closed()
{
    SlicerView view = square_view(0.01, -0.01, 0.02, false);
    const Margin margin = bathtub_margin(bathtub(view, 0, jitter_kernel(still_dither(), 0.01)), margin_target_ber);
    check(margin.margin_ui == 0 && margin.early_ui == 0 && margin.late_ui == 0 && margin.ber_centre > 0.1,
          "a closed eye scores a margin of zero", format("%.3f UI at a rate of %.3f", margin.margin_ui, margin.ber_centre));
}

void test_margin_garbled()
{
    const SlicerView view = square_view(0.2, -0.2, 0.01, false);
    const JitterKernel kernel = jitter_kernel(still_dither(), 0.01);
    check(throws([] { dither_histogram({}); }), "an empty dither histogram fails");
    check(throws([] { dither_histogram({12.0, std::nan(""), 13.0}); }), "a dither phase that is not a number fails");
    check(throws([] { dither_histogram({12.0, 70.0}); }), "a dither phase beyond one UI fails");

    Dither negative = still_dither();
    negative.fraction = {0.6, -0.2, 0.6};
    check(throws([&] { jitter_kernel(negative, 0.01); }), "a negative dither fraction fails");
    Dither short_sum = still_dither();
    short_sum.fraction = {0.5, 0.4};
    check(throws([&] { jitter_kernel(short_sum, 0.01); }), "a dither histogram that does not sum to one fails");
    check(throws([] { jitter_kernel(Dither{}, 0.01); }), "a dither histogram with no bins fails");

    SlicerView bad_bit = view;
    bad_bit.bits[3] = 2;
    check(throws([&] { bathtub(bad_bit, 0, kernel); }), "a pattern bit of 2 fails");
    SlicerView silent = view;
    silent.noise_v_rms = 0;
    check(throws([&] { bathtub(silent, 0, kernel); }), "zero noise fails");
    SlicerView broken = view;
    broken.victim_v = [](std::size_t k, double) { return k == 5 ? std::nan("") : 0.2; };
    check(throws([&] { bathtub(broken, 0, kernel); }), "a victim sample that is not a number fails");

    const Bathtub good = bathtub(view, 0, kernel);
    Bathtub nan_rate = good;
    nan_rate.ber[10] = std::nan("");
    Bathtub backwards = good;
    std::swap(backwards.offset_ui[3], backwards.offset_ui[4]);
    Bathtub off_centre = good;
    for (double& offset : off_centre.offset_ui)
        offset += 0.001;
    Bathtub cut = good;
    cut.ber.pop_back();
    check(throws([&] { bathtub_margin(nan_rate, 1e-12); }), "a bathtub rate that is not a number fails");
    check(throws([&] { bathtub_margin(backwards, 1e-12); }), "bathtub offsets out of order fail");
    check(throws([&] { bathtub_margin(off_centre, 1e-12); }), "a bathtub without the mean phase fails");
    check(throws([&] { bathtub_margin(cut, 1e-12); }), "a bathtub short of a rate fails");
}

// The estimate against errors counted in the bit loop, on the long channel with 25 mV of noise,
// where the eye is closed at 1e-12 and about 500 of 80,000 bits fail
void test_margin_model(const std::string& model, const std::string& cases, const std::string& channels,
                       const std::string& scratch)
{
    const std::string noisy = scratch + "/margin_noisy";
    copy_folder(cases + "/model_blocks", noisy);
    write_file(noisy + "/noise.txt", "noise_mv_rms 25\n");
    const std::string tub_path = scratch + "/margin_bathtub.txt";
    std::remove(tub_path.c_str());
    const std::string base = "--channel " + channels + "/long.rlgc --rfac 1 --cfac 1 --ppm 0 --seed 1 --t0-ps 100 --tck-ps 50";
    const Run run = run_model(model, base + " --bits 400000 --blocks " + noisy + " --bathtub " + tub_path,
                              scratch + "/margin_noisy.log");
    const char* names[] = {"margin_ui", "margin_early_ui", "margin_late_ui", "margin_shift_mv", "ber_estimate",
                           "dither_codes_pp", "bit_errors", "bits_checked"};
    // The checker counts the noise's errors, so LOCKED is not held and the run exits 1 having run
    bool printed = run.status == 0 || run.status == 1;
    for (const char* name : names)
        printed = printed && has(run, name);
    if (!printed) {
        check(false, "acquisition prints the margin figures", format("exit %.0f", run.status));
        return;
    }
    const double measured = run.figures.at("bit_errors") / run.figures.at("bits_checked");
    const double estimate = run.figures.at("ber_estimate");
    check(std::abs(estimate / measured - 1) < 0.2, "estimated rate matches the errors counted",
          format("estimate %.3e, counted %.3e over %.0f bits", estimate, measured, run.figures.at("bits_checked")));
    check(run.figures.at("margin_ui") == 0 && run.figures.at("margin_early_ui") == 0 &&
              run.figures.at("margin_late_ui") == 0,
          "a noisy eye scores a margin of zero with every figure printed");

    // The bathtub file holds the three rates over +-0.5 UI and a dither histogram of the printed span
    std::ifstream tub(tub_path);
    std::string line;
    long rows = 0;
    bool rows_ok = true;
    double first = 1;
    double last = -1;
    double total = 0;
    double low = 1e9;
    double high = -1e9;
    while (std::getline(tub, line)) {
        std::istringstream words(line);
        std::string tag;
        words >> tag;
        if (tag == "bathtub") {
            double offset = 0, nominal = 0, plus = 0, minus = 0;
            rows_ok = rows_ok && static_cast<bool>(words >> offset >> nominal >> plus >> minus) && nominal <= 0 &&
                      plus <= 0 && minus <= 0;
            first = std::min(first, offset);
            last = std::max(last, offset);
            ++rows;
        } else if (tag == "dither") {
            double codes = 0, fraction = 0;
            rows_ok = rows_ok && static_cast<bool>(words >> codes >> fraction);
            total += fraction;
            if (fraction > 0) {
                low = std::min(low, codes);
                high = std::max(high, codes);
            }
        } else if (!tag.empty() && tag[0] != '#') {
            rows_ok = false;
        }
    }
    check(rows_ok && rows == margin_steps_per_ui + 1 && first == -0.5 && last == 0.5 && std::abs(total - 1) < 1e-4 &&
              std::abs(high - low - run.figures.at("dither_codes_pp")) < 1e-6,
          "bathtub file holds the bathtub and the dither histogram",
          format("%.0f rows, dither sum %.5f, span %.3f codes", static_cast<double>(rows), total, high - low));

    const Run unwritable = run_model(model, base + " --bits 20000 --blocks " + cases + "/model_blocks --bathtub " + scratch +
                                                "/no_such_folder/tub.txt",
                                     scratch + "/margin_unwritable.log");
    check(unwritable.status != 0 && unwritable.figures.empty(), "an unwritable bathtub file fails");
    const Run eval = run_model(model, "eval --codes 8,0,0,0 " + base + " --bits 1000 --blocks " + cases +
                                          "/model_blocks --bathtub " + tub_path,
                               scratch + "/margin_eval.log");
    check(eval.status != 0 && eval.figures.empty(), "eval refuses --bathtub");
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
        test_gain(model, cases, channels, scratch);
        test_scurve(model, cases, scratch);
        test_acquire(model, cases, channels, scratch);
        test_stimulus_refusals(model, cases, channels, scratch);
        test_stimuli(model, cases, channels, scratch);
        test_margin_noise();
        test_margin_jitter();
        test_margin_shifts();
        test_margin_closed();
        test_margin_garbled();
        test_margin_model(model, cases, channels, scratch);
    } catch (const std::exception& error) {
        check(false, "tests ran to the end", error.what());
    }
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
