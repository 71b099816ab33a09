#include "rlgc.hpp"

#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace gopar::channel {

namespace {

constexpr double pi = 3.14159265358979323846;
const Complex j(0, 1);

// PARSER
struct Field {
    double Segment::*member;
    std::map<std::string, double> units;  // empty for a bare number
};

const std::map<std::string, Field>& segment_fields() {
    static const std::map<std::string, Field> fields = {
        {"length", {&Segment::length, {{"m", 1}, {"cm", 1e-2}, {"mm", 1e-3}}}},
        {"r_dc", {&Segment::r_dc, {{"ohm/m", 1}}}},
        {"r_skin", {&Segment::r_skin, {{"ohm/m/sqrt(Hz)", 1}, {"mohm/m/sqrt(Hz)", 1e-3}}}},
        {"l", {&Segment::l, {{"nH/m", 1e-9}, {"uH/m", 1e-6}}}},
        {"c", {&Segment::c, {{"pF/m", 1e-12}, {"nF/m", 1e-9}}}},
        {"tan_delta", {&Segment::tan_delta, {}}},
        {"c_mutual", {&Segment::c_mutual, {{"pF/m", 1e-12}}}},
        {"l_mutual", {&Segment::l_mutual, {{"nH/m", 1e-9}}}},
    };
    return fields;
}

double parse_number(const std::string& text, const std::string& where) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw std::runtime_error(where + ": '" + text + "' is not a number");
    }
    if (used != text.size() || !std::isfinite(value))
        throw std::runtime_error(where + ": '" + text + "' is not a number");
    return value;
}

double parse_value(const std::vector<std::string>& words, const std::map<std::string, double>& units,
                   const std::string& where) {
    std::size_t expected = units.empty() ? 2 : 3;
    if (words.size() != expected)
        throw std::runtime_error(where + ": '" + words[0] + "' takes a value" +
                                 (units.empty() ? " and no unit" : " and a unit"));
    double value = parse_number(words[1], where);
    if (units.empty()) return value;
    auto unit = units.find(words[2]);
    if (unit == units.end())
        throw std::runtime_error(where + ": unit '" + words[2] + "' is not valid for '" + words[0] + "'");
    return value * unit->second;
}

void check_segment(const Segment& s, const std::set<std::string>& seen, const std::string& where) {
    for (const auto& field : segment_fields())
        if (!seen.count(field.first))
            throw std::runtime_error(where + ": segment '" + s.name + "' has no '" + field.first + "'");
    if (s.length <= 0 || s.l <= 0 || s.c <= 0)
        throw std::runtime_error(where + ": segment '" + s.name + "' needs a positive length, l and c");
    if (s.r_dc < 0 || s.r_skin < 0 || s.c_mutual < 0 || s.tan_delta < 0 || s.tan_delta > 0.2)
        throw std::runtime_error(where + ": segment '" + s.name + "' has a negative loss or coupling");
    if (s.c_mutual >= 0.25 * s.c || std::abs(s.l_mutual) >= 0.25 * s.l)
        throw std::runtime_error(where + ": segment '" + s.name + "' couples more than a quarter of its own c or l");
}

}  // namespace

Description load(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot open channel description");

    Description description;
    Segment segment;
    std::set<std::string> seen;
    bool in_segment = false, have_coupling = false;
    std::string text;
    int number = 0;
    while (std::getline(file, text)) {
        ++number;
        std::string where = path + ":" + std::to_string(number);
        auto hash = text.find('#');
        if (hash != std::string::npos) text.erase(hash);
        std::istringstream stream(text);
        std::vector<std::string> words;
        for (std::string word; stream >> word;) words.push_back(word);
        if (words.empty()) continue;
        const std::string& key = words[0];

        if (key == "segment") {
            if (in_segment) throw std::runtime_error(where + ": segment inside a segment");
            if (words.size() != 2) throw std::runtime_error(where + ": 'segment' takes one name");
            segment = Segment{};
            segment.name = words[1];
            seen.clear();
            in_segment = true;
        } else if (key == "end") {
            if (!in_segment || words.size() != 1) throw std::runtime_error(where + ": stray 'end'");
            check_segment(segment, seen, where);
            description.segments.push_back(segment);
            in_segment = false;
        } else if (in_segment) {
            auto field = segment_fields().find(key);
            if (field == segment_fields().end())
                throw std::runtime_error(where + ": unknown segment key '" + key + "'");
            if (!seen.insert(key).second) throw std::runtime_error(where + ": '" + key + "' given twice");
            segment.*(field->second.member) = parse_value(words, field->second.units, where);
        } else if (key == "channel") {
            if (words.size() != 2 || !description.name.empty())
                throw std::runtime_error(where + ": 'channel' takes one name, once");
            description.name = words[1];
        } else if (key == "ac_coupling") {
            if (have_coupling) throw std::runtime_error(where + ": 'ac_coupling' given twice");
            description.ac_coupling = parse_value(words, {{"nF", 1e-9}, {"uF", 1e-6}}, where);
            have_coupling = true;
        } else {
            throw std::runtime_error(where + ": unknown key '" + key + "'");
        }
    }

    if (in_segment) throw std::runtime_error(path + ": segment '" + segment.name + "' has no 'end'");
    if (description.name.empty()) throw std::runtime_error(path + ": no 'channel' name");
    if (!have_coupling || description.ac_coupling <= 0)
        throw std::runtime_error(path + ": needs a positive 'ac_coupling'");
    if (description.segments.empty()) throw std::runtime_error(path + ": no segment");
    return description;
}

// PER-UNIT-LENGTH PARAMETERS
Complex debye_shape(double f_hz) {
    return std::log((dielectric_high_hz + j * f_hz) / (dielectric_low_hz + j * f_hz)) /
           std::log(dielectric_high_hz / dielectric_low_hz);
}

Dielectric dielectric(const Segment& s) {
    Complex shape = debye_shape(dielectric_reference_hz);
    double delta_c = s.tan_delta * s.c / -shape.imag();
    return {s.c - delta_c * shape.real(), delta_c};
}

Complex series_impedance(const Segment& s, double f_hz) {
    return s.r_dc + s.r_skin * (1.0 + j) * std::sqrt(f_hz) + j * 2.0 * pi * f_hz * s.l;
}

Complex shunt_admittance(const Segment& s, double f_hz) {
    Dielectric d = dielectric(s);
    return j * 2.0 * pi * f_hz * (d.c_inf + d.delta_c * debye_shape(f_hz));
}

double delay(const Segment& s) { return s.length * std::sqrt(s.l * s.c); }
double impedance(const Segment& s) { return std::sqrt(s.l / s.c); }

// TWO-PORT ALGEBRA
Abcd operator*(const Abcd& x, const Abcd& y) {
    return {x.a * y.a + x.b * y.c, x.a * y.b + x.b * y.d, x.c * y.a + x.d * y.c, x.c * y.b + x.d * y.d};
}

Abcd series(Complex z) { return {1.0, z, 0.0, 1.0}; }
Abcd shunt(Complex y) { return {1.0, 0.0, y, 1.0}; }

Abcd line(Complex z_per_m, Complex y_per_m, double length_m) {
    Complex gamma = std::sqrt(z_per_m * y_per_m);
    if (gamma.real() < 0) gamma = -gamma;
    Complex zc = z_per_m / gamma;
    Complex x = gamma * length_m;
    Complex ch = std::cosh(x), sh = std::sinh(x);
    return {ch, zc * sh, sh / zc, ch};
}

// A line far beyond its loss range overflows its ABCD terms, and passes nothing
Complex transfer(const Abcd& chain, double r_load) {
    Complex h = 1.0 / (chain.a + chain.b / r_load);
    return std::isfinite(h.real()) && std::isfinite(h.imag()) ? h : 0.0;
}

// COUPLED SOLVE
const double mode_weight[line_count] = {1.4142135623730951, 0.0, -1.4142135623730951};

namespace {

// Columns are the normalised modes, so the basis is orthogonal and its inverse is its transpose
const double mode_basis[line_count][line_count] = {
    {0.5, 0.7071067811865476, 0.5},
    {0.7071067811865476, 0.0, -0.7071067811865476},
    {0.5, -0.7071067811865476, 0.5},
};

using Matrix = std::array<Lines, line_count>;

Matrix from_modes(const std::array<Complex, line_count>& values) {
    Matrix out{};
    for (int r = 0; r < line_count; ++r)
        for (int c = 0; c < line_count; ++c)
            for (int m = 0; m < line_count; ++m) out[r][c] += mode_basis[r][m] * values[m] * mode_basis[c][m];
    return out;
}

bool finite(Complex value) { return std::isfinite(value.real()) && std::isfinite(value.imag()); }

// Gaussian elimination with partial pivoting
Lines solve(Matrix m, Lines rhs) {
    for (int col = 0; col < line_count; ++col) {
        int pivot = col;
        for (int r = col + 1; r < line_count; ++r)
            if (std::abs(m[r][col]) > std::abs(m[pivot][col])) pivot = r;
        std::swap(m[col], m[pivot]);
        std::swap(rhs[col], rhs[pivot]);
        if (std::abs(m[col][col]) == 0) throw std::runtime_error("coupled lines give a singular system");
        for (int r = col + 1; r < line_count; ++r) {
            Complex factor = m[r][col] / m[col][col];
            for (int c = col; c < line_count; ++c) m[r][c] -= factor * m[col][c];
            rhs[r] -= factor * rhs[col];
        }
    }
    Lines x{};
    for (int r = line_count - 1; r >= 0; --r) {
        Complex sum = rhs[r];
        for (int c = r + 1; c < line_count; ++c) sum -= m[r][c] * x[c];
        x[r] = sum / m[r][r];
    }
    return x;
}

// The rest of a line behind the coupled part, solved from its far end backwards in wave form,
// because its chain matrix overflows far above the band while these ratios stay bounded.
struct Rest {
    Complex z_in;  // looking into the rest
    Complex gain;  // pad voltage over the voltage at its input
};

Rest rest_of_line(const Description& description, std::size_t first, double f_hz, double r_rx, double c_rx) {
    Complex w = j * 2.0 * pi * f_hz;
    Complex z_pad = r_rx / (1.0 + w * r_rx * c_rx);
    Rest rest{1.0 / (w * description.ac_coupling) + z_pad, 0.0};
    rest.gain = z_pad / rest.z_in;
    for (std::size_t i = description.segments.size(); i-- > first;) {
        const Segment& s = description.segments[i];
        Complex z = series_impedance(s, f_hz), y = shunt_admittance(s, f_hz);
        Complex gamma = std::sqrt(z * y);
        if (gamma.real() < 0) gamma = -gamma;
        Complex zc = z / gamma;
        Complex reflection = (rest.z_in - zc) / (rest.z_in + zc);
        Complex e = std::exp(-gamma * s.length), back = reflection * e * e;
        rest.gain *= e * (1.0 + reflection) / (1.0 + back);
        rest.z_in = zc * (1.0 + back) / (1.0 - back);
    }
    return rest;
}

bool coupled(const Segment& s) { return s.c_mutual > 0 || s.l_mutual != 0; }

// Victim pad voltage with a unit open-circuit source on one line. Every pair is driven in its odd
// mode, so one side carries the whole differential ratio.
Complex victim_pad(const Description& description, double f_hz, const Ends& ends, int driven) {
    if (f_hz <= 0) return 0.0;
    Complex w = j * 2.0 * pi * f_hz;

    std::size_t split = 0;
    for (std::size_t i = 0; i < description.segments.size(); ++i)
        if (coupled(description.segments[i])) split = i + 1;

    std::array<Abcd, line_count> modes;
    for (int m = 0; m < line_count; ++m)
        for (std::size_t i = 0; i < split; ++i) {
            const Segment& s = description.segments[i];
            modes[m] = modes[m] * line(series_impedance(s, f_hz) + mode_weight[m] * w * s.l_mutual,
                                       shunt_admittance(s, f_hz) - mode_weight[m] * w * s.c_mutual, s.length);
        }

    Rest victim_rest = rest_of_line(description, split, f_hz, ends.r_rx, ends.c_rx);
    Rest aggressor_rest = rest_of_line(description, split, f_hz, aggressor_r_rx, aggressor_c_rx);

    LineEnds line_ends;
    for (int i = 0; i < line_count; ++i) {
        bool victim = i == victim_line;
        line_ends.z_source[i] = victim ? ends.r_tx / (1.0 + w * ends.r_tx * ends.c_tx) : Complex(aggressor_r_tx);
        line_ends.v_source[i] = i != driven ? 0.0 : victim ? 1.0 / (1.0 + w * ends.r_tx * ends.c_tx) : 1.0;
        line_ends.z_load[i] = victim ? victim_rest.z_in : aggressor_rest.z_in;
    }
    Complex h = solve_coupled(modes, line_ends)[victim_line] * victim_rest.gain;
    return finite(h) ? h : 0.0;
}

}  // namespace

Lines solve_coupled(const std::array<Abcd, line_count>& modes, const LineEnds& ends) {
    std::array<Complex, line_count> a, b, c, d;
    for (int m = 0; m < line_count; ++m) {
        a[m] = modes[m].a;
        b[m] = modes[m].b;
        c[m] = modes[m].c;
        d[m] = modes[m].d;
    }
    Matrix pa = from_modes(a), pb = from_modes(b), pc = from_modes(c), pd = from_modes(d);

    // (A + B Yload + Zsource (C + D Yload)) Vfar = Vsource
    Matrix system{};
    for (int r = 0; r < line_count; ++r)
        for (int k = 0; k < line_count; ++k) {
            Complex y_load = 1.0 / ends.z_load[k];
            system[r][k] = pa[r][k] + pb[r][k] * y_load + ends.z_source[r] * (pc[r][k] + pd[r][k] * y_load);
        }
    return solve(system, ends.v_source);
}

// RESPONSES
std::complex<double> victim(const Description& description, double f_hz, const Ends& ends) {
    return victim_pad(description, f_hz, ends, victim_line);
}

std::complex<double> fext(const Description& description, int aggressor, double f_hz, const Ends& ends) {
    if (aggressor != 0 && aggressor != 1)
        throw std::invalid_argument("aggressor must be 0 or 1, got " + std::to_string(aggressor));
    return victim_pad(description, f_hz, ends, aggressor == 0 ? 0 : 2);
}

double insertion_loss_db(const Description& description, double f_hz) {
    return -20.0 * std::log10(std::abs(2.0 * victim(description, f_hz, Ends{50, 0, 50, 0})));
}

double fext_db(const Description& description, int aggressor, double f_hz) {
    return 20.0 * std::log10(std::abs(2.0 * fext(description, aggressor, f_hz, Ends{50, 0, 50, 0})));
}

// PULSE RESPONSE
void fft(std::vector<Complex>& data, bool inverse) {
    std::size_t n = data.size();
    if (n == 0 || (n & (n - 1))) throw std::invalid_argument("fft length must be a power of two");
    for (std::size_t i = 1, k = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; k & bit; bit >>= 1) k ^= bit;
        k ^= bit;
        if (i < k) std::swap(data[i], data[k]);
    }
    for (std::size_t size = 2; size <= n; size <<= 1) {
        double angle = (inverse ? 2.0 : -2.0) * pi / double(size);
        Complex step(std::cos(angle), std::sin(angle));
        for (std::size_t start = 0; start < n; start += size) {
            Complex twiddle = 1.0;
            for (std::size_t k = 0; k < size / 2; ++k) {
                Complex even = data[start + k], odd = data[start + k + size / 2] * twiddle;
                data[start + k] = even + odd;
                data[start + k + size / 2] = even - odd;
                twiddle *= step;
            }
        }
    }
}

std::vector<double> pulse_response(std::function<std::complex<double>(double)> h, double ui_s,
                                   double edge_s, double dt_s, int n) {
    if (!(ui_s > 0) || !(edge_s >= 0) || !(dt_s > 0) || n <= 0)
        throw std::invalid_argument("pulse_response needs a positive width, step and count");

    // Window of at least 64 ns so that the channel's tail dies out before it wraps around
    std::size_t size = 1;
    double window = std::max(4.0 * n * dt_s, 64e-9);
    while (double(size) * dt_s < window) size <<= 1;
    double df = 1.0 / (double(size) * dt_s);

    auto sinc = [](double x) { return x == 0 ? 1.0 : std::sin(pi * x) / (pi * x); };
    auto pulse = [&](double f) {
        return ui_s * sinc(f * ui_s) * sinc(f * edge_s) * std::exp(-j * pi * f * (ui_s + edge_s));
    };

    std::vector<Complex> spectrum(size);
    for (std::size_t m = 1; m <= size / 2; ++m) {
        double f = double(m) * df;
        Complex y = pulse(f) * h(f);
        spectrum[m] = y;
        if (m < size / 2) spectrum[size - m] = std::conj(y);
        else spectrum[m] = y.real();
    }

    // The DC bin takes the first bin's magnitude, because the coupling capacitors would
    // otherwise spread their 10 us tail over the window as an offset.
    Complex first = h(df);
    spectrum[0] = ui_s * std::abs(first) * (first.real() < 0 ? -1.0 : 1.0);

    fft(spectrum, true);
    std::vector<double> response(n);
    for (int k = 0; k < n; ++k) response[k] = spectrum[k].real() * df;
    return response;
}

}  // namespace gopar::channel
