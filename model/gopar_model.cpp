#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <deque>
#include <fstream>
#include <iostream>
#include <map>
#include <memory>
#include <random>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "Vgopar_dig.h"
#include "verilated.h"

#include "../channels/rlgc.hpp"
#include "../meas/eye.hpp"
#include "../meas/options.hpp"
#include "../meas/votes.hpp"
#include "blocks.hpp"
#include "link.hpp"
#include "margin.hpp"

using namespace gopar::model;
namespace channel = gopar::channel;
namespace meas = gopar::meas;

namespace {

constexpr double rj_ui_rms = 0.01;
constexpr double mode_long_loss_db = 10.0;  // channels above this loss at 8 GHz run the long mode
constexpr int core_latency = 2;              // PI-side retiming register
constexpr int reset_cycles = 8;              // 2 GHz cycles
constexpr long preamble_bits = 127;
constexpr double lock_hold_us = 5;
constexpr long flip_spacing_bits = 1000;
constexpr long margin_window_bits = 2047;
constexpr int state_locked = 3;

struct Codes {
    int data = 0;
    int edge = 32;
    int h1 = 0;     // signed
    int err_a = 0;  // signed
    int err_b = 0;  // signed
};

struct Record {
    double time_us;
    double phase_codes;  // data instant against the sent bit grid, 0 to 64
    int code_data;
    int code_edge;
    int h1;
    int err_a;
    int err_b;
    int freq_word;
    int state;
    bool locked;
    bool prbs_locked;
    std::uint32_t prbs_errors;
};

void print(const char* name, double value)
{
    std::printf("%s = %.6g\n", name, value);
}

void print(const char* name, long value)
{
    std::printf("%s = %ld\n", name, value);
}

double circular_mean(const std::vector<double>& values, double period)
{
    double x = 0;
    double y = 0;
    for (double v : values) {
        x += std::cos(2 * M_PI * v / period);
        y += std::sin(2 * M_PI * v / period);
    }
    const double angle = std::atan2(y, x);
    const double mean = angle / (2 * M_PI) * period;
    return mean < 0 ? mean + period : mean;
}

std::vector<int> parse_list(const std::string& text, std::size_t count, const char* option)
{
    std::vector<int> values;
    std::size_t start = 0;
    while (start <= text.size()) {
        const std::size_t comma = std::min(text.find(',', start), text.size());
        const std::string word = text.substr(start, comma - start);
        std::size_t used = 0;
        int value = 0;
        try {
            value = std::stoi(word, &used);
        } catch (const std::exception&) {
            used = std::string::npos;
        }
        if (word.empty() || used != word.size())
            throw std::invalid_argument(std::string("--") + option + " holds a non-integer: '" + word + "'");
        values.push_back(value);
        start = comma + 1;
    }
    if (values.size() != count)
        throw std::invalid_argument(std::string("--") + option + " needs " + std::to_string(count) + " values");
    return values;
}

std::vector<double> parse_numbers(const std::string& text, std::size_t count, const char* option)
{
    std::vector<double> values;
    std::size_t start = 0;
    while (start <= text.size()) {
        const std::size_t comma = std::min(text.find(',', start), text.size());
        const std::string word = text.substr(start, comma - start);
        char* stop = nullptr;
        const double value = std::strtod(word.c_str(), &stop);
        if (word.empty() || *stop != '\0' || !std::isfinite(value))
            throw std::invalid_argument(std::string("--") + option + " holds a non-number: '" + word + "'");
        values.push_back(value);
        start = comma + 1;
    }
    if (values.size() != count)
        throw std::invalid_argument(std::string("--") + option + " needs " + std::to_string(count) + " values");
    return values;
}

unsigned long parse_hex(const std::string& word, const std::string& what)
{
    const std::string digits = word.rfind("0x", 0) == 0 || word.rfind("0X", 0) == 0 ? word.substr(2) : word;
    std::size_t used = 0;
    unsigned long value = 0;
    try {
        if (!digits.empty() && std::isxdigit(static_cast<unsigned char>(digits[0])))
            value = std::stoul(digits, &used, 16);
    } catch (const std::exception&) {
        used = 0;
    }
    if (digits.empty() || used != digits.size())
        throw std::invalid_argument(what + " is not hexadecimal: '" + word + "'");
    return value;
}

void check_code(int code, int low, int high, const char* what)
{
    if (code < low || code > high)
        throw std::invalid_argument(std::string(what) + " code " + std::to_string(code) + " outside " +
                                    std::to_string(low) + " to " + std::to_string(high));
}

bool both_sub_eyes(const std::vector<int>& bits)
{
    int seen[2][2] = {{0, 0}, {0, 0}};
    for (std::size_t k = 1; k < bits.size(); ++k)
        seen[bits[k - 1]][bits[k]] = 1;
    return seen[0][0] && seen[0][1] && seen[1][0] && seen[1][1];
}

Codes read_codes(const Vgopar_dig& top)
{
    return {top.code_data & 127, top.code_edge & 127, signed_code(top.code_h1), signed_code(top.code_err_a),
            signed_code(top.code_err_b)};
}

// LOGIC CLOCK AND APB
constexpr unsigned reg_ctrl = 0x00;
constexpr unsigned reg_boost = 0x04;
constexpr std::uint32_t boost_gain_low_short = 1u << 2;  // as at reset
constexpr unsigned reg_prbs_ctrl = 0x34;

// One 2 GHz cycle of the logic, which tells whether its own core clock rose in it
bool clock_2g(Vgopar_dig& top)
{
    const bool before = top.clk_core;
    top.clk2g = 1;
    top.eval();
    const bool rose = !before && top.clk_core;
    top.clk2g = 0;
    top.eval();
    return rose;
}

void hold_reset(Vgopar_dig& top, int code_start)
{
    top.clk2g = 0;
    top.rst_n = 0;
    top.data_in = 0;
    top.edge_in = 0;
    top.err_in = 0;
    top.psel = 0;
    top.penable = 0;
    top.pwrite = 0;
    top.paddr = 0;
    top.pwdata = 0;
    top.code_start = static_cast<std::uint8_t>(code_start);

    // Verilator starts every flop at 0 and sees no edge on a reset that starts low, so reset is
    // first released for a few clk2g cycles and then asserted, which gives each asynchronous reset
    // its falling edge.
    top.rst_n = 1;
    for (int cycle = 0; cycle < 4; ++cycle)
        clock_2g(top);
    top.rst_n = 0;
    top.eval();
}

struct ApbAccess {
    double time_us;
    std::string time_text;  // as given, echoed in the result line
    bool write;
    unsigned address;
    std::uint32_t data;
    bool own;               // the model's own set-up, which must not fail
};

// The core domain leaves reset two core edges after the clk2g domain, and a write before that is
// lost, so no access starts earlier than this after reset release.
constexpr double apb_start_us = 0.02;

// APB master on the core clock. An access starts at the first core edge at or after its time,
// its setup and access phases take the next two edges, and the next access may follow at once.
class Apb {
public:
    void add(const ApbAccess& access) { queue_.push_back(access); }

    // The model's own writes are read back, and a value that did not land stops the run
    void add_own(unsigned address, std::uint32_t data)
    {
        queue_.push_back({0, "0", true, address, data, true});
        queue_.push_back({0, "0", false, address, data, true});
    }

    bool idle() const { return queue_.empty() && !busy_; }
    bool own_done() const { return queue_.empty() || !queue_.front().own; }

    void step(Vgopar_dig& top, double now_us)
    {
        if (busy_ && top.penable) {
            finish(top, now_us);
            top.psel = 0;
            top.penable = 0;
            busy_ = false;
        } else if (busy_) {
            top.penable = 1;
            return;
        }
        if (queue_.empty() || std::max(queue_.front().time_us, apb_start_us) > now_us)
            return;
        const ApbAccess& next = queue_.front();
        top.psel = 1;
        top.penable = 0;
        top.pwrite = next.write;
        top.paddr = static_cast<std::uint8_t>(next.address);
        top.pwdata = next.write ? next.data : 0;
        busy_ = true;
    }

private:
    void finish(const Vgopar_dig& top, double now_us)
    {
        const ApbAccess done = queue_.front();
        queue_.pop_front();
        if (done.own && (top.pslverr || (!done.write && top.prdata != done.data)))
            throw std::runtime_error("the logic did not take the model's write of " + std::to_string(done.data) +
                                     " to register " + std::to_string(done.address));
        if (done.own)
            return;
        std::printf("apb_%s %s 0x%02x 0x%08x %d\n", done.write ? "write" : "read", done.time_text.c_str(), done.address,
                    done.write ? done.data : top.prdata, top.pslverr ? 1 : 0);
        std::fprintf(stderr, "APB %s at 0x%02x done at %.4f us\n", done.write ? "write" : "read", done.address, now_us);
    }

    std::deque<ApbAccess> queue_;
    bool busy_ = false;
};

// The CTLE boost and gain in force once the queued writes have landed, from a copy of the logic
std::pair<int, bool> ctle_after(Apb writes, int code_start)
{
    VerilatedContext context;
    Vgopar_dig probe(&context);
    hold_reset(probe, code_start);
    probe.rst_n = 1;
    for (int cycle = 0; cycle < 4096 && !writes.idle(); ++cycle)
        if (clock_2g(probe))
            writes.step(probe, cycle * 8 * ui_ps * 1e-6);
    if (!writes.idle())
        throw std::runtime_error("the model's own register writes did not complete");
    return {probe.ctle_boost, probe.ctle_gain_low != 0};
}

// Lines 'TIME_US write ADDR DATA' and 'TIME_US read ADDR', hexadecimal, in time order
std::vector<ApbAccess> read_apb(const std::string& path, double run_us)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot open " + path);
    std::vector<ApbAccess> accesses;
    std::string line;
    for (int number = 1; std::getline(in, line); ++number) {
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.empty() || fields[0][0] == '#')
            continue;
        const std::string where = path + ":" + std::to_string(number) + ": ";
        const bool write = fields.size() > 1 && fields[1] == "write";
        if (fields.size() != (write ? 4u : 3u) || (!write && fields[1] != "read"))
            throw std::invalid_argument(where + "expected 'TIME_US write ADDR DATA' or 'TIME_US read ADDR'");
        ApbAccess access{parse_numbers(fields[0], 1, "apb")[0], fields[0], write, 0, 0, false};
        if (!(access.time_us >= 0 && access.time_us < run_us))
            throw std::invalid_argument(where + "time outside the run (0 to " + std::to_string(run_us) + " us)");
        if (!accesses.empty() && access.time_us < accesses.back().time_us)
            throw std::invalid_argument(where + "times must not go back");
        const unsigned long address = parse_hex(fields[2], where + "address");
        if (address > 0xff)
            throw std::invalid_argument(where + "address beyond 8 bits");
        access.address = static_cast<unsigned>(address);
        if (write) {
            const unsigned long data = parse_hex(fields[3], where + "data");
            if (data > 0xffffffffUL)
                throw std::invalid_argument(where + "data beyond 32 bits");
            access.data = static_cast<std::uint32_t>(data);
        }
        accesses.push_back(access);
    }
    return accesses;
}

// LINK
// The victim's linear stream names the bits and cursors, and its compressed stream gives the
// CTLE output. Crosstalk is a few millivolts at the pads, so the aggressors stay linear.
struct Link {
    PulseTable victim_table;
    PulseTable pad_table;
    PulseTable fext_table[2];
    std::unique_ptr<Stream> victim;
    std::unique_ptr<Stream> pad;
    std::unique_ptr<CompressedStream> compressed;
    std::unique_ptr<Stream> aggressor[2];

    double at(double t_ps) const { return compressed->at(t_ps) + aggressor[0]->at(t_ps) + aggressor[1]->at(t_ps); }

    // Two instants at once, which lets the CTLE convolution run both side by side
    std::pair<double, double> at_both(double first_ps, double second_ps) const
    {
        const auto [first, second] = compressed->at_both(first_ps, second_ps);
        return {first + aggressor[0]->at(first_ps) + aggressor[1]->at(first_ps),
                second + aggressor[0]->at(second_ps) + aggressor[1]->at(second_ps)};
    }
};

constexpr int ctle_memory_ui = 16;

// Victim patterns: PRBS7 repeats every 127 bits, so its CTLE output is tabulated over one period,
// and PRBS31 is convolved at each instant read.
struct Pattern {
    int order;
    unsigned state;
    long period_bits;
};
constexpr Pattern prbs7_pattern{7, 0x7f, 127};
constexpr Pattern prbs31_pattern{31, 0x2aaaaaaa, 0};

// Sent victim symbols, with the bits that carry the pattern (-1 elsewhere)
struct Victim {
    std::vector<double> symbols;
    std::vector<int> bits;
    long period_bits = 0;  // 0 unless the symbols repeat
    double idle_v = -tx_swing_v;
};

int pulse_taps(const channel::Description& description)
{
    double delay_s = 0;
    for (const auto& segment : description.segments)
        delay_s += channel::delay(segment);
    return static_cast<int>(std::ceil(delay_s / (ui_ps * 1e-12))) + 160;
}

Victim make_victim(const Pattern& pattern, long count, const VictimEvents& events)
{
    Victim victim;
    victim.symbols = prbs_symbols(pattern.order, pattern.state, count, &victim.bits);
    if (!events.any()) {
        victim.period_bits = pattern.period_bits;
        return victim;
    }
    apply_events(events, victim.symbols, victim.bits);
    if (events.silent_until > 0)
        victim.idle_v = 0;
    return victim;
}

// Builds the link in place, so it can be rebuilt at another boost while the streams keep their
// addresses for the pulse tables.
void build_link(Link& link, const channel::Description& description, const CtleTable& ctle, double saturation_v,
                double rfac, double cfac, double t0_ps, const Victim& victim)
{
    const channel::Ends ends{50, 150e-15, 50 * rfac, 150e-15 * cfac};
    const int samples = pulse_taps(description) * phases_per_ui + 1;

    // The victim and pad pulses share one FFT grid, so the channel is solved once a bin
    std::map<double, std::complex<double>> solved;
    auto channel_at = [&](double f) {
        auto found = solved.find(f);
        if (found == solved.end())
            found = solved.emplace(f, channel::victim(description, f, ends)).first;
        return found->second;
    };
    link.victim_table = cut_pulse(channel_pulse([&](double f) { return channel_at(f) * ctle.at(f); }, samples), energy_kept);
    link.pad_table = cut_pulse(channel_pulse(channel_at, samples), energy_kept);
    for (int a = 0; a < 2; ++a)
        link.fext_table[a] = cut_pulse(
            channel_pulse([&](double f) { return channel::fext(description, a, f, ends) * ctle.at(f); }, samples),
            energy_kept);

    const long count = static_cast<long>(victim.symbols.size());
    const double half_edge = tx_edge_ps / 2;
    link.victim = std::make_unique<Stream>(&link.victim_table, victim.symbols, t0_ps - half_edge, victim.idle_v);
    link.pad = std::make_unique<Stream>(&link.pad_table, victim.symbols, t0_ps - half_edge, victim.idle_v);
    link.compressed = std::make_unique<CompressedStream>(
        *link.pad, ctle_step_response([&](double f) { return ctle.at(f); }, ctle_memory_ui * phases_per_ui), saturation_v,
        victim.period_bits);
    link.aggressor[0] = std::make_unique<Stream>(&link.fext_table[0], prbs_symbols(15, 0x0001, count),
                                                 t0_ps + 0.3 * ui_ps - half_edge);
    link.aggressor[1] = std::make_unique<Stream>(&link.fext_table[1], prbs_symbols(15, 0x05a5, count),
                                                 t0_ps + 0.7 * ui_ps - half_edge);
}

double phase_codes(const Link& link, double t_ps)
{
    const double position = (t_ps - link.victim->start_ps()) / ui_ps - link.victim_table.peak_ui;
    return (position - std::floor(position)) * phases_per_ui;
}

// RUN MODES
int run(int argc, char** argv)
{
    bool eval = false;
    bool scurve = false;
    int first = 1;
    if (argc > 1 && (std::string(argv[1]) == "acquire" || std::string(argv[1]) == "eval" ||
                     std::string(argv[1]) == "scurve")) {
        eval = std::string(argv[1]) == "eval";
        scurve = std::string(argv[1]) == "scurve";
        first = 2;
    }
    std::vector<char*> rest{argv[0]};
    for (int i = first; i < argc; ++i)
        rest.push_back(argv[i]);
    const meas::Options options(static_cast<int>(rest.size()), rest.data(),
                                {"channel", "blocks", "rfac", "cfac", "ppm", "seed", "bits", "t0-ps", "tck-ps", "boost",
                                 "trace", "codes", "err-offsets", "mode", "sweep", "from-ps", "samples", "pattern", "tx-start-us",
                                 "stuck-us", "flip-bits", "flip-from-us", "apb", "states", "bathtub"},
                                {"eval", "tx-off", "no-margin"});
    eval = eval || options.flag("eval");
    const std::clock_t started = std::clock();

    // INPUTS
    const auto description = channel::load(options.text("channel"));
    const Blocks blocks = load_blocks(options.text("blocks"));
    const double rfac = options.number("rfac");
    const double cfac = options.number("cfac");
    const double ppm = options.has("ppm") ? options.number("ppm") : 0.0;
    const long seed = options.has("seed") ? options.integer("seed") : 1;
    const long bits = options.integer("bits");
    const double t0_ps = options.number("t0-ps");
    const double tck_ps = options.number("tck-ps");
    if (!(rfac > 0) || !(cfac > 0))
        throw std::invalid_argument("--rfac and --cfac must be positive");
    if (std::abs(ppm) > 1000)
        throw std::invalid_argument("--ppm must lie within +-1000");
    if (bits < 256 || bits > 100000000)
        throw std::invalid_argument("--bits must lie in 256 to 1e8");
    if (t0_ps < tx_edge_ps / 2)
        throw std::invalid_argument("--t0-ps must leave half an edge before it");
    if (seed < 0)
        throw std::invalid_argument("--seed must not be negative");
    if (eval && scurve)
        throw std::invalid_argument("--eval does not go with scurve");
    const bool fixed_codes = eval || scurve;
    if (fixed_codes && !options.has("codes"))
        throw std::invalid_argument("eval and scurve need --codes data,h1,err_a,err_b");
    if (!fixed_codes && options.has("codes"))
        throw std::invalid_argument("--codes belongs to eval and scurve");
    for (const char* name : {"err-offsets", "trace", "tx-start-us", "stuck-us", "flip-bits", "flip-from-us", "apb",
                             "states", "bathtub"})
        if (fixed_codes && options.has(name))
            throw std::invalid_argument(std::string("--") + name + " belongs to acquire");
    for (const char* name : {"tx-off", "no-margin"})
        if (fixed_codes && options.flag(name))
            throw std::invalid_argument(std::string("--") + name + " belongs to acquire");
    if (options.flag("no-margin") && options.has("bathtub"))
        throw std::invalid_argument("--bathtub needs the margin that --no-margin leaves out");
    if (scurve != (options.has("sweep") && options.has("from-ps") && options.has("samples")) ||
        (!scurve && (options.has("sweep") || options.has("from-ps") || options.has("samples"))))
        throw std::invalid_argument("scurve needs --sweep, --from-ps and --samples, which belong to it alone");
    if (scurve && ppm != 0)
        throw std::invalid_argument("scurve runs at static phases, so --ppm must be 0");

    bool mode_long = channel::insertion_loss_db(description, 8e9) > mode_long_loss_db;
    if (options.has("mode")) {
        const std::string mode = options.text("mode");
        if (mode != "long" && mode != "short")
            throw std::invalid_argument("--mode must be short or long");
        mode_long = mode == "long";
    }
    std::vector<double> err_offsets_mv{0, 0};
    if (options.has("err-offsets"))
        err_offsets_mv = parse_numbers(options.text("err-offsets"), 2, "err-offsets");

    // LOGIC
    std::mt19937_64 start_draw(static_cast<std::uint64_t>(seed));
    const int code_start = static_cast<int>(start_draw() % 128);
    auto context = std::make_unique<VerilatedContext>();
    auto top = std::make_unique<Vgopar_dig>(context.get());
    hold_reset(*top, code_start);

    // The mode, a given boost and the PRBS pattern are written after reset release, and the link
    // starts at the boost and gain that will then be in force.
    Apb apb;
    apb.add_own(reg_ctrl, mode_long ? 1u : 0u);
    if (options.has("boost")) {
        const long chosen = options.integer("boost");
        if (chosen < 0 || chosen > 3)
            throw std::invalid_argument("--boost must lie in 0 to 3");
        apb.add_own(reg_boost, static_cast<std::uint32_t>(chosen | chosen << 8) | boost_gain_low_short);
    }

    Pattern pattern = prbs7_pattern;
    if (options.has("pattern")) {
        const std::string name = options.text("pattern");
        if (name != "prbs7" && name != "prbs31")
            throw std::invalid_argument("--pattern must be prbs7 or prbs31");
        pattern = name == "prbs31" ? prbs31_pattern : prbs7_pattern;
    }
    if (pattern.order == 31)
        apb.add_own(reg_prbs_ctrl, 1u);
    auto [boost, gain_low] = ctle_after(apb, code_start);

    // RESET RELEASE
    // Stimulus and trace times count from reset release, the last even instant of cycle
    // reset_cycles. Until then the PIs hold the codes that the logic gives in reset.
    const Codes reset_codes = read_codes(*top);
    double release_ps = 0;
    {
        SampleClock probe(blocks, tck_ps, ppm);
        for (int pair = 0; pair < 4 * (reset_cycles + 1); ++pair)
            release_ps = probe.next(reset_codes.data, reset_codes.edge).even_ps;
    }
    const double run_us = (static_cast<double>(bits) * ui_ps - release_ps) * 1e-6;

    // VICTIM STIMULI
    // Each time maps to the first victim bit sent at or after it, counted at the transmitter.
    const long symbol_count = bits + bits / 500 + pulse_taps(description) + 1000;
    auto time_option = [&](const char* name) {
        const double t_us = options.number(name);
        if (!(t_us >= 0 && t_us < run_us))
            throw std::invalid_argument(std::string("--") + name + " must lie in 0 to " + std::to_string(run_us) +
                                        " us, the run after reset release");
        return t_us;
    };
    auto bit_sent_at = [&](double t_us) {
        return std::max(0L, static_cast<long>(std::ceil((release_ps + t_us * 1e6 - t0_ps) / ui_ps - 1e-9)));
    };
    VictimEvents events;
    const bool tx_off = options.flag("tx-off");
    if (tx_off && (options.has("tx-start-us") || options.has("stuck-us") || options.has("flip-bits")))
        throw std::invalid_argument("--tx-off goes with no other victim stimulus");
    if (tx_off)
        events.silent_until = symbol_count;
    if (options.has("tx-start-us"))
        events.silent_until = bit_sent_at(time_option("tx-start-us"));
    if (options.has("stuck-us")) {
        events.stuck_from = bit_sent_at(time_option("stuck-us"));
        if (events.stuck_from <= events.silent_until && options.has("tx-start-us"))
            throw std::invalid_argument("--stuck-us must come after --tx-start-us");
    }
    if (options.has("flip-bits") != options.has("flip-from-us"))
        throw std::invalid_argument("--flip-bits and --flip-from-us go together");
    if (options.has("flip-bits")) {
        const long flips = options.integer("flip-bits");
        const long first = bit_sent_at(time_option("flip-from-us"));
        if (flips < 1 || flips > 100000)
            throw std::invalid_argument("--flip-bits must lie in 1 to 100000");
        if (first + (flips - 1) * flip_spacing_bits > bits - pulse_taps(description))
            throw std::invalid_argument("--flip-bits " + std::to_string(flips) + " bits, " +
                                        std::to_string(flip_spacing_bits) + " apart, do not fit in the run");
        for (long k = 0; k < flips; ++k)
            events.flipped.push_back(first + k * flip_spacing_bits);
    }
    const Victim victim = make_victim(pattern, symbol_count, events);
    if (options.has("apb"))
        for (const ApbAccess& access : read_apb(options.text("apb"), run_us))
            apb.add(access);

    Link link;
    build_link(link, description, blocks.ctle_at(boost, gain_low), blocks.saturation_at(boost, gain_low), rfac, cfac, t0_ps,
               victim);
    SampleClock clock(blocks, tck_ps, ppm);
    std::fprintf(stderr, "victim pulse: %d taps from UI %d, peak %.4f V at %.3f UI\n", link.victim_table.taps,
                 link.victim_table.first_tap, link.victim_table.peak_v, link.victim_table.peak_ui);
    std::fprintf(stderr, "pad pulse: %d taps from UI %d\n", link.pad_table.taps, link.pad_table.first_tap);
    for (int a = 0; a < 2; ++a)
        std::fprintf(stderr, "aggressor %d pulse: %d taps, peak %.4f V\n", a + 1, link.fext_table[a].taps,
                     link.fext_table[a].peak_v);
    std::fprintf(stderr, "CTLE input saturates at %.1f mV\n", 1e3 * blocks.saturation_at(boost, gain_low));
    const double offset_v = blocks.offset_mv * 1e-3;

    // S-CURVE MODE
    // Open-loop votes at static phases, with no noise or jitter. At each data code the votes count
    // --samples data decisions from the first even instant at or after --from-ps, and that instant
    // is printed so that a transistor bench can count the same bits.
    if (scurve) {
        const auto fixed = parse_list(options.text("codes"), 4, "codes");
        check_code(fixed[0], 0, 127, "data");
        for (int i = 1; i < 4; ++i)
            check_code(fixed[static_cast<std::size_t>(i)], -63, 63, "threshold");
        const auto sweep = parse_list(options.text("sweep"), 3, "sweep");
        if (sweep[2] <= 0 || sweep[0] > sweep[1] || sweep[1] - sweep[0] > 127)
            throw std::invalid_argument("--sweep needs FIRST <= LAST within 127 codes and a positive STEP");
        const double from_ps = options.number("from-ps");
        const long samples = options.integer("samples");
        if (samples < 4 || samples % 2)
            throw std::invalid_argument("--samples must be even and at least 4");
        const double thr = blocks.dac(fixed[1]);

        std::printf("# code early late transitions start_ps\n");
        for (int offset = sweep[0]; offset <= sweep[1]; offset += sweep[2]) {
            const int code_data = ((fixed[0] + offset) % 128 + 128) % 128;
            const int code_edge = (code_data + 32) % 128;
            SampleClock fixed_clock(blocks, tck_ps, 0);
            std::vector<int> data;
            std::vector<int> edge;
            int previous = 0;
            double start_ps = -1;
            while (static_cast<long>(data.size()) < samples) {
                const Instants at = fixed_clock.next(code_data, code_edge);
                if (link.victim->bit_at(at.odd_edge_ps) >= bits)
                    throw std::runtime_error("--bits ends before the S-curve window");
                const double data_ps[2] = {at.even_ps, at.odd_ps};
                const double edge_ps[2] = {at.even_edge_ps, at.odd_edge_ps};
                for (int half = 0; half < 2; ++half) {
                    const double y = link.at(data_ps[half]) - offset_v;
                    const int decision = previous ? y > thr : y > -thr;
                    previous = decision;
                    if (start_ps < 0 && half == 0 && data_ps[half] >= from_ps)
                        start_ps = data_ps[half];
                    if (start_ps < 0)
                        continue;
                    data.push_back(decision);
                    edge.push_back(link.at(edge_ps[half]) - offset_v > 0);
                }
            }
            const meas::Votes votes = meas::alexander_votes(data, edge);
            std::printf("scurve %d %zu %zu %zu %.3f\n", code_data, votes.early, votes.late, votes.transitions, start_ps);
        }
        print("cpu_s", static_cast<double>(std::clock() - started) / CLOCKS_PER_SEC);
        return 0;
    }

    // EVAL MODE
    if (eval) {
        const auto fixed = parse_list(options.text("codes"), 4, "codes");
        check_code(fixed[0], 0, 127, "data");
        for (int i = 1; i < 4; ++i)
            check_code(fixed[static_cast<std::size_t>(i)], -63, 63, "threshold");
        const int code_data = fixed[0];
        const int code_edge = (code_data + 32) % 128;
        const double thr = blocks.dac(fixed[1]);
        {
            SampleClock probe(blocks, tck_ps, ppm);
            const double t = probe.next(code_data, code_edge).even_ps + 200 * clock_period_ps;
            std::fprintf(stderr, "cursors at the even instant: pre %.1f, main %.1f, h1 %.1f, h2 %.1f mV\n",
                         1e3 * tx_swing_v * link.victim->cursor(t, -1), 1e3 * tx_swing_v * link.victim->cursor(t, 0),
                         1e3 * tx_swing_v * link.victim->cursor(t, 1), 1e3 * tx_swing_v * link.victim->cursor(t, 2));
        }

        std::vector<double> y;
        std::vector<int> sent;
        long simulated = 0;
        for (long cycle = 0; simulated < 4 * bits + 4000; ++cycle) {
            const Instants at = clock.next(code_data, code_edge);
            bool done = false;
            for (double t : {at.even_ps, at.odd_ps}) {
                ++simulated;
                const long n = link.victim->bit_at(t);
                if (n >= bits) {
                    done = true;
                    break;
                }
                if (n >= preamble_bits) {
                    y.push_back(link.at(t));
                    sent.push_back(victim.bits[static_cast<std::size_t>(n)]);
                }
            }
            if (done)
                break;
        }
        if (sent.size() < 2)
            throw std::runtime_error("too few bits after the preamble");
        const auto eye = meas::inner_eye(y, sent, thr, -thr);
        print("eye_inner_mv", eye.inner_mv);
        print("eye_pos_mv", eye.pos.opening_mv);
        print("eye_neg_mv", eye.neg.opening_mv);
        const ClockInstants instants = clock_instants(blocks, code_data, code_edge);
        print("instant_ckd_ps", instants.ckd_ps);
        print("instant_ckdb_ps", instants.ckdb_ps);
        print("instant_cke_ps", instants.cke_ps);
        print("instant_ckeb_ps", instants.ckeb_ps);
        print("boost", static_cast<long>(boost));
        print("gain_low", static_cast<long>(gain_low));
        print("bits_simulated", simulated);
        print("bits_compared", static_cast<long>(sent.size()));
        print("cpu_s", static_cast<double>(std::clock() - started) / CLOCKS_PER_SEC);
        return 0;
    }

    // ACQUIRE MODE
    std::mt19937_64 noise_source(static_cast<std::uint64_t>(seed) * 2 + 1);
    std::mt19937_64 jitter_source(static_cast<std::uint64_t>(seed) * 2 + 2);
    std::normal_distribution<double> noise(0, blocks.noise_mv_rms * 1e-3);
    std::normal_distribution<double> jitter(0, rj_ui_rms * ui_ps);
    const double err_offset_v[2] = {err_offsets_mv[0] * 1e-3, err_offsets_mv[1] * 1e-3};

    auto open_output = [&](const char* name, const char* header) -> std::FILE* {
        if (!options.has(name))
            return nullptr;
        std::FILE* file = std::fopen(options.text(name).c_str(), "w");
        if (!file)
            throw std::runtime_error("cannot write " + options.text(name));
        std::fprintf(file, "%s\n", header);
        return file;
    };
    std::FILE* trace =
        open_output("trace", "# time_us code_data code_h1 freq_word state locked prbs_locked prbs_errors");
    std::FILE* states = open_output("states", "# time_us state");

    Codes applied = read_codes(*top);
    std::deque<Codes> pending;
    std::vector<Record> records;
    std::vector<double> eye_y;
    std::vector<int> eye_bits;
    long bit_errors = 0;
    long bit_slips = 0;
    long last_bit = 0;
    long checked = 0;
    int previous = 0;
    bool released = false;
    const long cycles_2g = bits / 8;
    const long eye_from = cycles_2g - cycles_2g / 5;

    for (long cycle = 0; cycle < cycles_2g; ++cycle) {
        const bool in_eye = cycle >= eye_from;
        unsigned data_byte = 0;
        unsigned edge_byte = 0;
        unsigned err_byte = 0;
        double last_even_ps = 0;

        // SLICERS
        for (int pair = 0; pair < 4; ++pair) {
            const Instants at = clock.next(applied.data, applied.edge);
            last_even_ps = at.even_ps;
            const double thr_h1 = blocks.dac(applied.h1);
            const double data_ps[2] = {at.even_ps, at.odd_ps};
            const double edge_ps[2] = {at.even_edge_ps, at.odd_edge_ps};
            const double err_thr[2] = {blocks.dac(applied.err_a) + err_offset_v[0],
                                       blocks.dac(applied.err_b) + err_offset_v[1]};
            for (int half = 0; half < 2; ++half) {
                const int index = 2 * pair + half;
                const double data_jitter_ps = jitter(jitter_source);
                const double data_noise_v = noise(noise_source);
                const double edge_jitter_ps = jitter(jitter_source);
                const double edge_noise_v = noise(noise_source);
                const auto [data_v, edge_v] = link.at_both(data_ps[half] + data_jitter_ps, edge_ps[half] + edge_jitter_ps);
                const double y = data_v + data_noise_v - offset_v;
                const int decision = previous ? y > thr_h1 : y > -thr_h1;
                const int error = y > err_thr[half];
                const double y_edge = edge_v + edge_noise_v - offset_v;
                data_byte |= static_cast<unsigned>(decision) << index;
                err_byte |= static_cast<unsigned>(error) << index;
                edge_byte |= static_cast<unsigned>(y_edge > 0) << index;
                previous = decision;

                if (in_eye) {
                    const long n = link.victim->bit_at(data_ps[half]);
                    if (n < 0)
                        throw std::runtime_error("eye window starts before the first bit: give more --bits");
                    if (checked > 0 && n != last_bit + 1)
                        ++bit_slips;
                    last_bit = n;
                    ++checked;
                    const int sent = victim.bits[static_cast<std::size_t>(n)];
                    if (sent >= 0) {
                        eye_y.push_back(link.at(data_ps[half]));
                        eye_bits.push_back(sent);
                        bit_errors += decision != sent;
                    }
                }
            }
        }

        // LOGIC CLOCKS
        top->data_in = static_cast<std::uint8_t>(data_byte);
        top->edge_in = static_cast<std::uint8_t>(edge_byte);
        top->err_in = static_cast<std::uint8_t>(err_byte);
        if (cycle == reset_cycles) {
            if (last_even_ps != release_ps)
                throw std::logic_error("reset release moved from the instant that the stimuli were placed against");
            top->rst_n = 1;
            released = true;
        }
        const bool core_edge = clock_2g(*top);
        const double time_us = (last_even_ps - release_ps) * 1e-6;
        if (core_edge)
            apb.step(*top, time_us);

        // BOOST AND GAIN CHANGES
        // A new boost or gain takes effect from the next instant sampled, with the link rebuilt
        // around the same sent bits. The setting before the model's own register writes land is
        // not followed.
        if (apb.own_done() && (top->ctle_boost != boost || (top->ctle_gain_low != 0) != gain_low)) {
            boost = top->ctle_boost;
            gain_low = top->ctle_gain_low != 0;
            build_link(link, description, blocks.ctle_at(boost, gain_low), blocks.saturation_at(boost, gain_low), rfac, cfac,
                       t0_ps, victim);
            std::fprintf(stderr, "CTLE boost %d, %s gain from %.4f us\n", boost, gain_low ? "low" : "normal", time_us);
        }

        // CODES AFTER RETIMING
        if (core_edge) {
            const Codes now = read_codes(*top);
            pending.push_back(now);
            if (static_cast<int>(pending.size()) > core_latency) {
                applied = pending.front();
                pending.pop_front();
            }
            if (released) {
                const int freq = static_cast<std::int16_t>(top->freq_word);
                const int state = top->state;
                if (states && (records.empty() || records.back().state != state))
                    std::fprintf(states, "%.5f %d\n", time_us, state);
                records.push_back({time_us, phase_codes(link, last_even_ps), now.data, now.edge, now.h1, now.err_a,
                                   now.err_b, freq, state, top->locked != 0, top->prbs_locked != 0, top->prbs_errors});
                if (trace)
                    std::fprintf(trace, "%.5f %d %d %d %d %d %d %u\n", time_us, now.data, now.h1, freq, state,
                                 top->locked, top->prbs_locked, top->prbs_errors);
            }
        }
    }
    for (auto [file, name] : {std::pair{trace, "trace"}, std::pair{states, "states"}})
        if (file && std::fclose(file) != 0)
            throw std::runtime_error("cannot write " + options.text(name));
    if (records.size() < 20)
        throw std::runtime_error("run too short to judge: give more --bits");
    if (!apb.idle())
        throw std::runtime_error("the run ended before every APB access was done");

    // LOCK TIME
    // Lock is the start of the stretch in which the sequencer stays LOCKED, with the PRBS checker
    // locked and its error count still, to the end of the run. It holds only if that stretch
    // lasts at least lock_hold_us.
    const Record& last = records.back();
    const double run_length_us = last.time_us;
    std::size_t held_from = records.size();
    while (held_from > 0) {
        const Record& r = records[held_from - 1];
        if (r.state != state_locked || !r.prbs_locked || r.prbs_errors != last.prbs_errors)
            break;
        --held_from;
    }
    const bool locked_held = held_from < records.size() && run_length_us - records[held_from].time_us >= lock_hold_us;
    const double lock_us = locked_held ? records[held_from].time_us : run_length_us;

    // FINAL CODES
    // The codes are averaged over the last stretch in which the sequencer was LOCKED, or over the
    // last 10 % of the run when it never was.
    std::size_t final_to = records.size();
    while (final_to > 0 && records[final_to - 1].state != state_locked)
        --final_to;
    std::size_t final_from = final_to;
    while (final_from > 0 && records[final_from - 1].state == state_locked)
        --final_from;
    if (final_to == 0) {
        final_from = records.size() - records.size() / 10;
        final_to = records.size();
        std::cerr << "gopar_model: the sequencer was never LOCKED, so the codes are the means of the last 10 % of the run\n";
    }
    std::vector<double> data_codes, edge_codes;
    double h1_sum = 0, err_a_sum = 0, err_b_sum = 0, freq_sum = 0;
    for (std::size_t i = final_from; i < final_to; ++i) {
        data_codes.push_back(records[i].code_data);
        edge_codes.push_back(records[i].code_edge);
        h1_sum += records[i].h1;
        err_a_sum += records[i].err_a;
        err_b_sum += records[i].err_b;
        freq_sum += records[i].freq_word;
    }
    const double count = static_cast<double>(final_to - final_from);
    const long final_data = std::lround(circular_mean(data_codes, 128)) % 128;
    const long final_edge = std::lround(circular_mean(edge_codes, 128)) % 128;
    const long final_h1 = std::lround(h1_sum / count);

    // EYE AT THE FINAL CODES
    // A victim that sends no pattern in the window (silent or stuck) leaves no eye to print.
    const double thr = blocks.dac(static_cast<int>(final_h1));
    const bool has_eye = both_sub_eyes(eye_bits);
    const auto eye = has_eye ? meas::inner_eye(eye_y, eye_bits, thr, -thr) : meas::EyeResult{};

    // TIMING MARGIN
    // Both data instants of every core cycle in the last 20 % go into the dither. The odd one
    // follows the even one by the PI table's gap at the code in force, which was read one core
    // edge before the retiming latency.
    std::vector<double> instants_codes;
    for (std::size_t i = std::max<std::size_t>(records.size() - records.size() / 5, core_latency + 1); i < records.size(); ++i) {
        const Record& in_force = records[i - core_latency - 1];
        const ClockInstants at = clock_instants(blocks, in_force.code_data, in_force.code_edge);
        const double odd_gap_ps = std::fmod(at.ckdb_ps - at.ckd_ps + clock_period_ps, clock_period_ps);
        const double odd_codes = records[i].phase_codes + (odd_gap_ps - ui_ps) / ui_ps * phases_per_ui;
        instants_codes.push_back(records[i].phase_codes);
        instants_codes.push_back(odd_codes - phases_per_ui * std::floor(odd_codes / phases_per_ui));
    }
    const Dither dither = dither_histogram(instants_codes);
    const JitterKernel kernel = jitter_kernel(dither, rj_ui_rms);

    // One PRBS7 period from the eye window, each bit sampled at the mean phase plus an offset. A
    // PRBS31 victim gives a window of about 2047 bits instead, ended where its last bit equals the
    // bit before its first, because the view takes the last bit as the first one's predecessor.
    const long pattern_from = bits - bits / 5;
    long window_bits = victim.period_bits;
    if (window_bits == 0) {
        window_bits = margin_window_bits;
        while (window_bits < margin_window_bits + 64 &&
               victim.bits[static_cast<std::size_t>(pattern_from + window_bits - 1)] !=
                   victim.bits[static_cast<std::size_t>(pattern_from - 1)])
            ++window_bits;
    }
    const double centre_ui = dither.mean_codes / phases_per_ui - (dither.mean_codes >= phases_per_ui / 2 ? 1 : 0);
    const double grid_ps = link.victim->start_ps() + (link.victim_table.peak_ui + centre_ui) * ui_ps;
    auto instant_ps = [&](std::size_t k, double offset_ui) {
        return grid_ps + (static_cast<double>(pattern_from) + static_cast<double>(k) + offset_ui) * ui_ps;
    };
    SlicerView view;
    for (long k = 0; k < window_bits; ++k)
        view.bits.push_back(victim.bits[static_cast<std::size_t>(pattern_from + k)]);
    const bool has_margin = !options.flag("no-margin") &&
                            std::all_of(view.bits.begin(), view.bits.end(), [](int bit) { return bit >= 0; });

    // The bathtub reads every bit at each offset in turn, which would refill a convolved victim's
    // moving window at every offset, so its CTLE output is tabulated once on the phase grid over the
    // window. Linear reads of the table equal the stream's own.
    const double step_ps = ui_ps / phases_per_ui;
    const double table_from_ps =
        link.victim->start_ps() + step_ps * std::floor((instant_ps(0, -1.5) - link.victim->start_ps()) / step_ps);
    std::vector<double> victim_table;
    if (has_margin && victim.period_bits == 0) {
        std::vector<double> table_ps;
        for (double t = table_from_ps; t <= instant_ps(static_cast<std::size_t>(window_bits), 1.5); t += step_ps)
            table_ps.push_back(t);
        victim_table = link.compressed->at_each(table_ps);
    }
    view.victim_v = [&](std::size_t k, double offset_ui) {
        const double t_ps = instant_ps(k, offset_ui);
        if (victim_table.empty())
            return link.compressed->at(t_ps);
        const double position = (t_ps - table_from_ps) / step_ps;
        const auto below = static_cast<std::size_t>(position);
        if (position < 0 || below + 1 >= victim_table.size())
            throw std::out_of_range("margin read outside its victim table");
        return victim_table[below] + (position - static_cast<double>(below)) * (victim_table[below + 1] - victim_table[below]);
    };
    view.crosstalk_v = [&](double offset_ui) {
        std::vector<double> cursors;
        const double t_ps = instant_ps(0, offset_ui);
        for (const auto& aggressor : link.aggressor) {
            const double position = (t_ps - aggressor->start_ps()) / ui_ps;
            const PulseTable& table = aggressor->table();
            for (int tap = table.first_tap; tap < table.first_tap + table.taps; ++tap)
                cursors.push_back(tx_swing_v * table.value(position - std::floor(position) + tap));
        }
        return cursors;
    };
    view.h1_v = thr;
    view.offset_v = offset_v;
    view.noise_v_rms = blocks.noise_mv_rms * 1e-3;

    // Nominal thresholds, then both data thresholds moved by the largest offset the slicer row allows
    const double shifts_mv[3] = {0, 15, -15};
    std::vector<Bathtub> tubs;
    std::vector<Margin> margins;
    if (has_margin)
        tubs = bathtubs(view, {shifts_mv[0] * 1e-3, shifts_mv[1] * 1e-3, shifts_mv[2] * 1e-3}, kernel);
    for (const Bathtub& tub : tubs)
        margins.push_back(bathtub_margin(tub, margin_target_ber));
    const std::size_t worst = has_margin ? 1 + worst_margin({margins[1], margins[2]}) : 0;
    if (!has_margin && options.has("bathtub"))
        throw std::runtime_error("no bathtub to write, the victim sent no pattern in the eye window");

    if (options.has("bathtub")) {
        std::FILE* out = std::fopen(options.text("bathtub").c_str(), "w");
        if (!out)
            throw std::runtime_error("cannot write " + options.text("bathtub"));
        std::fprintf(out, "# bathtub offset_ui log10_ber_nominal log10_ber_plus_15mv log10_ber_minus_15mv\n");
        for (std::size_t i = 0; i < tubs[0].offset_ui.size(); ++i)
            std::fprintf(out, "bathtub %.6f %.4f %.4f %.4f\n", tubs[0].offset_ui[i],
                         std::log10(std::max(tubs[0].ber[i], margin_floor_ber)),
                         std::log10(std::max(tubs[1].ber[i], margin_floor_ber)),
                         std::log10(std::max(tubs[2].ber[i], margin_floor_ber)));
        std::fprintf(out, "# dither offset_codes fraction (mean %.4f codes)\n", dither.mean_codes);
        for (std::size_t i = 0; i < dither.fraction.size(); ++i)
            std::fprintf(out, "dither %.3f %.6f\n",
                         (dither.first_step + static_cast<double>(i)) * phases_per_ui / margin_steps_per_ui,
                         dither.fraction[i]);
        if (std::fclose(out) != 0)
            throw std::runtime_error("cannot write " + options.text("bathtub"));
    }

    // freq_word is 2^-13 code per core cycle of 32 UI, and a positive word turns the PI later,
    // which tracks a receiver clock that runs fast
    const double freq_ppm = -freq_sum / count / 8192.0 / (32 * phases_per_ui) * 1e6;

    print("code_data", final_data);
    print("code_edge", final_edge);
    print("code_h1", final_h1);
    print("code_err_a", std::lround(err_a_sum / count));
    print("code_err_b", std::lround(err_b_sum / count));
    print("boost", static_cast<long>(boost));
    print("gain_low", static_cast<long>(gain_low));
    print("code_start", static_cast<long>(code_start));
    print("mode_long", static_cast<long>(mode_long));
    print("freq_ppm", freq_ppm);
    print("bits_simulated", cycles_2g * 8);
    print("cpu_s", static_cast<double>(std::clock() - started) / CLOCKS_PER_SEC);
    print("noise_mv_rms", blocks.noise_mv_rms);
    print("rj_ui_rms", rj_ui_rms);
    if (has_eye)
        print("eye_inner_mv", eye.inner_mv);
    else
        std::cerr << "gopar_model: no eye, the victim sent no pattern in the last 20 % of the run\n";
    print("bit_errors", bit_errors);
    print("bits_checked", static_cast<long>(eye_bits.size()));
    print("bit_slips", bit_slips);
    if (!events.flipped.empty())
        print("bits_flipped", static_cast<long>(events.flipped.size()));
    print("lock_us", lock_us);
    if (has_margin) {
        print("margin_ui", margins[worst].margin_ui);
        print("margin_early_ui", margins[worst].early_ui);
        print("margin_late_ui", margins[worst].late_ui);
        print("margin_shift_mv", shifts_mv[worst]);
        print("margin_nominal_ui", margins[0].margin_ui);
        print("ber_estimate", std::max(margins[0].ber_centre, margin_floor_ber));
        print("margin_bits", window_bits);
    }
    print("dither_codes_pp", dither.span_codes());
    print("locked_held", static_cast<long>(locked_held));
    print("run_us", run_length_us);
    print("state", static_cast<long>(last.state));
    print("locked", static_cast<long>(last.locked));
    print("prbs_locked", static_cast<long>(last.prbs_locked));
    print("prbs_errors", static_cast<long>(last.prbs_errors));
    if (!locked_held) {
        std::cerr << "gopar_model: LOCKED was not held for the last " << lock_hold_us
                  << " us of the run with the PRBS checker locked and its count still\n";
        return 1;
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::cerr << "gopar_model: " << error.what() << '\n';
        return 2;
    }
}
