#include "rlgc.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace gopar::channel;

namespace {

constexpr double pi = 3.14159265358979323846;

struct Tally {
    int passed = 0, failed = 0;
    void check(bool ok, const std::string& text) {
        std::printf("%s %s\n", ok ? "PASS" : "FAIL", text.c_str());
        ++(ok ? passed : failed);
    }
};

std::string format(const char* pattern, double a, double b = 0, double c = 0) {
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c);
    return text;
}

double worst_abs_difference(const std::vector<double>& a, const std::vector<double>& b) {
    if (a.size() != b.size() || a.empty()) throw std::runtime_error("compared curves differ in length");
    double worst = 0;
    for (std::size_t i = 0; i < a.size(); ++i) worst = std::max(worst, std::abs(a[i] - b[i]));
    return worst;
}

// Peak of a uniformly sampled wave, refined by a parabola through its three top samples
std::pair<double, double> peak(const std::vector<double>& wave, double dt) {
    std::size_t k = std::max_element(wave.begin(), wave.end()) - wave.begin();
    if (k == 0 || k + 1 >= wave.size()) return {wave[k], k * dt};
    double left = wave[k - 1], mid = wave[k], right = wave[k + 1];
    double offset = 0.5 * (left - right) / (left - 2.0 * mid + right);
    return {mid - 0.25 * (left - right) * offset, (k + offset) * dt};
}

bool throws_on_load(const std::string& path) {
    try {
        load(path);
    } catch (const std::runtime_error&) {
        return true;
    }
    return false;
}

// NGSPICE
std::vector<std::vector<double>> read_columns(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": no output");
    std::vector<std::vector<double>> rows;
    for (std::string text; std::getline(file, text);) {
        std::istringstream stream(text);
        std::vector<double> row;
        for (double value; stream >> value;) row.push_back(value);
        if (!row.empty()) rows.push_back(row);
    }
    if (rows.empty()) throw std::runtime_error(path + ": empty output");
    return rows;
}

void run_deck(const std::string& dir, const std::string& name, const std::string& deck) {
    std::ofstream(dir + "/" + name + ".sp") << deck;
    std::string command = "cd '" + dir + "' && ngspice -b " + name + ".sp > " + name + ".log 2>&1";
    if (std::system(command.c_str()) != 0) throw std::runtime_error("ngspice failed on " + name);
    std::ifstream log(dir + "/" + name + ".log");
    for (std::string text; std::getline(log, text);)
        if (text.rfind("Error", 0) == 0 || text.find("fatal") != std::string::npos ||
            text.find("timestep too small") != std::string::npos)
            throw std::runtime_error("ngspice error in " + name + ": " + text);
}

std::string bench(const std::string& root, const std::string& channel, const std::string& sources,
                  const std::string& loads, const std::string& control) {
    std::ostringstream deck;
    deck << "channel " << channel << " testbench\n.include " << root << "/channels/" << channel << ".sp\n"
         << sources << "X1 inp inn outp outn ag1p ag1n ag2p ag2n channel_" << channel << "\n"
         << loads << ".control\n" << control << ".endc\n.end\n";
    return deck.str();
}

std::string drive(const std::string& pair, const std::string& p, const std::string& n) {
    return "V" + pair + "p s" + pair + "p 0 dc 0 ac 0.5\nV" + pair + "n s" + pair + "n 0 dc 0 ac 0.5 180\nR" +
           pair + "p s" + pair + "p " + p + " 50\nR" + pair + "n s" + pair + "n " + n + " 50\n";
}

std::string quiet(const std::string& p, const std::string& n) {
    return "R" + p + " " + p + " 0 50\nR" + n + " " + n + " 0 50\n";
}

// S21-like ratio: twice the differential output over the differential source
Complex read_ratio(const std::string& path, std::vector<double>* frequencies = nullptr,
                   std::vector<Complex>* values = nullptr) {
    auto rows = read_columns(path);
    for (const auto& row : rows) {
        if (row.size() < 4) throw std::runtime_error(path + ": short row");
        if (frequencies) frequencies->push_back(row[0]);
        if (values) values->push_back(2.0 * Complex(row[1], row[3]));
    }
    return 2.0 * Complex(rows.back()[1], rows.back()[3]);
}

double db(Complex value) { return 20.0 * std::log10(std::abs(value)); }

// LIBRARY UNIT TESTS
void unit_tests(Tally& tally, const std::string& root) {
    std::string cases = root + "/tests/cases/";
    tally.check(throws_on_load(cases + "channel_does_not_exist.rlgc"), "missing description fails to load");
    tally.check(throws_on_load(cases + "channel_garbled.rlgc"), "garbled number fails to load");
    tally.check(throws_on_load(cases + "channel_bad_unit.rlgc"), "wrong unit fails to load");
    tally.check(throws_on_load(cases + "channel_missing_key.rlgc"), "missing key fails to load");
    std::string command = root + "/build/bin/channel_ladder " + cases + "channel_garbled.rlgc /dev/null > /dev/null 2>&1";
    tally.check(std::system(command.c_str()) != 0, "generator exits non-zero on a garbled description");

    Description line = load(cases + "channel_lossless.rlgc");
    double td = delay(line.segments[0]);
    double worst_loss = 0, worst_delay = 0;
    for (double f : {1e9, 4e9, 16e9}) {
        worst_loss = std::max(worst_loss, std::abs(insertion_loss_db(line, f)));
        Complex h = victim(line, f, Ends{50, 0, 50, 0});
        double expected = -2.0 * pi * f * td;
        double error = std::remainder(std::arg(h) - expected, 2.0 * pi) / (2.0 * pi * f);
        worst_delay = std::max(worst_delay, std::abs(error));
    }
    tally.check(worst_loss < 0.01, format("lossless line loss %.4f dB (limit 0.01)", worst_loss));
    tally.check(worst_delay < 0.1e-12, format("lossless line delay error %.3f ps against %.1f ps (limit 0.1)",
                                              worst_delay * 1e12, td * 1e12));

    double dt = 1e-12, ui = 62.5e-12, edge = 15e-12;
    auto wave = pulse_response([&](double f) { return victim(line, f, Ends{50, 0, 50, 0}); }, ui, edge, dt, 2000);
    auto at = [&](double t) { return wave[std::size_t(std::lround(t / dt))]; };
    double before = at(td - 10e-12), rising = at(td + 6e-12), top = at(td + 0.5 * (ui + edge)),
           after = at(td + ui + edge + 10e-12);
    bool shape = std::abs(before) < 0.005 && std::abs(rising - 0.2) < 0.005 && std::abs(top - 0.5) < 0.005 &&
                 std::abs(after) < 0.005;
    tally.check(shape, format("lossless pulse: 6 ps into the edge %.4f (0.2), top %.4f (0.5), outside %.4f (0)", rising, top,
                              std::max(std::abs(before), std::abs(after))));

    Description coupled = load(cases + "channel_coupled.rlgc");
    const Segment& s = coupled.segments[0];
    double f = 1e9, kc = s.c_mutual / s.c;
    double expected = 2.0 * pi * f * delay(s) * kc / 2.0;
    Complex x = 2.0 * fext(coupled, 0, f, Ends{50, 0, 50, 0});
    tally.check(std::abs(std::abs(x) / expected - 1.0) < 0.03 && x.imag() * std::cos(2.0 * pi * f * delay(s)) > 0,
                format("capacitive FEXT at 1 GHz %.5f against w td kc / 2 = %.5f, leading sign", std::abs(x), expected));
    Description inductive = load(cases + "channel_coupled_inductive.rlgc");
    const Segment& t = inductive.segments[0];
    double kl = t.l_mutual / t.l;
    expected = 2.0 * pi * f * delay(t) * kl / 2.0;
    Complex y = 2.0 * fext(inductive, 1, f, Ends{50, 0, 50, 0});
    tally.check(std::abs(std::abs(y) / expected - 1.0) < 0.03 && y.imag() * std::cos(2.0 * pi * f * delay(t)) < 0,
                format("inductive FEXT at 1 GHz %.5f against w td kl / 2 = %.5f, lagging sign", std::abs(y), expected));
    bool index_checked = false;
    try {
        fext(coupled, 2, f, Ends{});
    } catch (const std::invalid_argument&) {
        index_checked = true;
    }
    tally.check(index_checked, "aggressor index 2 is refused");

    double forward = worst_abs_difference({0.1, -0.7, 0.3}, {0, 0, 0});
    double backward = worst_abs_difference({0, 0, 0}, {0.3, -0.7, 0.1});
    tally.check(forward == 0.7 && backward == 0.7, "worst difference picks 0.7 in both orders");
    std::vector<double> parabola;
    for (int k = 0; k < 20; ++k) parabola.push_back(1.0 - 0.01 * (k - 7.3) * (k - 7.3));
    auto top_point = peak(parabola, 1.0);
    tally.check(std::abs(top_point.second - 7.3) < 1e-9 && std::abs(top_point.first - 1.0) < 1e-9,
                format("peak of a sampled parabola at %.3f (7.3)", top_point.second));
}

// LADDER AGAINST LIBRARY
void channel_tests(Tally& tally, const std::string& root, const std::string& dir, const std::string& name,
                   double target_db) {
    Description description = load(root + "/channels/" + name + ".rlgc");
    std::string victim_loads = quiet("outp", "outn");

    tally.check(std::abs(insertion_loss_db(description, 8e9) - target_db) <= 0.5,
                name + format(": library loss at 8 GHz %.2f dB (target %.1f)", insertion_loss_db(description, 8e9),
                              target_db));
    for (int a = 0; a < 2; ++a)
        tally.check(std::abs(fext_db(description, a, 8e9) + 30.0) <= 0.5,
                    name + format(": library FEXT %.0f at 8 GHz %.2f dB (target -30)", a + 1.0,
                                  fext_db(description, a, 8e9)));

    // Thru, matched ends without pads
    std::string thru = bench(root, name, drive("v", "inp", "inn"),
                             victim_loads + quiet("ag1p", "ag1n") + quiet("ag2p", "ag2n"),
                             "ac dec 20 1e8 1.6e10\nlet h = v(outp) - v(outn)\nwrdata thru.txt real(h) imag(h)\n"
                             "ac lin 1 8e9 8e9\nlet h8 = v(outp) - v(outn)\nwrdata thru8.txt real(h8) imag(h8)\n");
    run_deck(dir, "thru", thru);
    double ladder_loss = -db(read_ratio(dir + "/thru8.txt"));
    tally.check(std::abs(ladder_loss - target_db) <= 0.5,
                name + format(": ladder loss at 8 GHz %.2f dB (target %.1f)", ladder_loss, target_db));

    std::vector<double> frequencies;
    std::vector<Complex> values;
    read_ratio(dir + "/thru.txt", &frequencies, &values);
    std::vector<double> ladder_db, library_db;
    for (std::size_t i = 0; i < frequencies.size(); ++i) {
        ladder_db.push_back(db(values[i]));
        library_db.push_back(db(2.0 * victim(description, frequencies[i], Ends{50, 0, 50, 0})));
    }
    double worst = worst_abs_difference(ladder_db, library_db);
    tally.check(worst <= 0.5, name + format(": ladder against library, 100 MHz to 16 GHz, worst %.3f dB (limit 0.5)", worst));

    // FEXT of each aggressor
    for (int a = 1; a <= 2; ++a) {
        std::string driven = "ag" + std::to_string(a), other = "ag" + std::to_string(3 - a);
        std::string deck = bench(root, name, drive(driven, driven + "p", driven + "n"),
                                 victim_loads + quiet("inp", "inn") + quiet(other + "p", other + "n"),
                                 "ac lin 1 8e9 8e9\nlet h = v(outp) - v(outn)\nwrdata fext.txt real(h) imag(h)\n");
        run_deck(dir, "fext" + std::to_string(a), deck);
        double ladder_fext = db(read_ratio(dir + "/fext.txt"));
        tally.check(std::abs(ladder_fext + 30.0) <= 0.5,
                    name + format(": ladder FEXT %.0f at 8 GHz %.2f dB (target -30, library %.2f)", a, ladder_fext,
                                  fext_db(description, a - 1, 8e9)));
    }

    // Pulse, 50 ohm sources and 150 fF pads at both ends
    double start = 50e-12, dt = 0.25e-12, total = 0;
    for (const Segment& s : description.segments) total += delay(s);
    double end = start + total + 2e-9;
    auto pwl = [&](double level) {
        return format("pwl(0 0 %.4gp 0 %.4gp ", start * 1e12, (start + 15e-12) * 1e12) +
               format("%.3g %.4gp %.3g ", level, (start + 62.5e-12) * 1e12, level) +
               format("%.4gp 0)", (start + 77.5e-12) * 1e12);
    };
    std::string sources = "Vvp svp 0 " + pwl(0.5) + "\nVvn svn 0 " + pwl(-0.5) +
                          "\nRvp svp inp 50\nRvn svn inn 50\nCvp inp 0 150f\nCvn inn 0 150f\n";
    std::string loads = victim_loads + "Cop outp 0 150f\nCon outn 0 150f\n" + quiet("ag1p", "ag1n") + quiet("ag2p", "ag2n");
    std::string control = format("tran %.4gp %.6gp 0 %.4gp\n", dt * 1e12, end * 1e12, dt * 1e12) +
                          "linearize v(outp) v(outn)\nlet h = v(outp) - v(outn)\nwrdata pulse.txt h\n";
    run_deck(dir, "pulse", bench(root, name, sources, loads, control));
    auto rows = read_columns(dir + "/pulse.txt");
    if (rows.back()[0] < end - 1e-12) throw std::runtime_error(name + ": pulse transient stopped short");
    std::vector<double> ladder_wave;
    for (const auto& row : rows) ladder_wave.push_back(row[1]);
    auto ladder_peak = peak(ladder_wave, dt);
    ladder_peak.second = rows[0][0] + ladder_peak.second - start;

    auto library_wave = pulse_response([&](double f) { return victim(description, f, Ends{}); }, 62.5e-12, 15e-12, dt,
                                       int(end / dt));
    auto library_peak = peak(library_wave, dt);
    double peak_error = ladder_peak.first / library_peak.first - 1.0;
    double time_error = ladder_peak.second - library_peak.second;
    tally.check(std::abs(peak_error) <= 0.03 && std::abs(time_error) <= 2e-12,
                name + format(": pulse peak %.4f V at %.2f ps, ", ladder_peak.first, ladder_peak.second * 1e12) +
                    format("library %.4f V at %.2f ps (limits 3 %% and 2 ps)", library_peak.first,
                           library_peak.second * 1e12));
}

// Ladder size
// The long ladder sits inside every transistor lane run, where its cost grows with its element
// count. Its 664 elements gave a 25 ns three-pair transient of about 53 s of analysis.
void size_test(Tally& tally, const std::string& root) {
    std::ifstream netlist(root + "/channels/long.sp");
    if (!netlist) throw std::runtime_error("channels/long.sp is missing");
    int elements = 0;
    for (std::string text; std::getline(netlist, text);) {
        if (!text.empty() && std::strchr("RLCKTrlckt", text[0]) != nullptr) ++elements;
    }
    tally.check(elements > 0 && elements <= 1000, format("long ladder: %.0f elements (limit 1000)", elements));
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: channel_test ROOT RUN_DIR\n");
        return 2;
    }
    std::string root = argv[1], dir = argv[2];
    Tally tally;
    try {
        unit_tests(tally, root);
    } catch (const std::exception& error) {
        tally.check(false, std::string("library unit tests: ") + error.what());
    }

    std::string setup = "mkdir -p '" + dir + "' && bash -c 'source \"" + root + "/scripts/corner.sh\" && write_spiceinit \"" + dir + "\"'";
    if (std::system(setup.c_str()) != 0) tally.check(false, "run folder and .spiceinit");
    const std::pair<const char*, double> channels[] = {{"short", 4}, {"long", 15}, {"stretch", 18}};
    for (const auto& channel : channels) {
        try {
            channel_tests(tally, root, dir, channel.first, channel.second);
        } catch (const std::exception& error) {
            tally.check(false, std::string(channel.first) + ": " + error.what());
        }
    }
    try {
        size_test(tally, root);
    } catch (const std::exception& error) {
        tally.check(false, std::string("size: ") + error.what());
    }

    std::printf("%d passed, %d failed\n", tally.passed, tally.failed);
    return tally.failed == 0 ? 0 : 1;
}
