#pragma once

#include <array>
#include <complex>
#include <functional>
#include <string>
#include <vector>

namespace gopar::channel {

using Complex = std::complex<double>;

// DIELECTRIC MODEL
// Wideband Debye: tan delta is nearly flat between the two band edges, and c and tan_delta of a
// segment are given at the reference frequency.
constexpr double dielectric_low_hz = 1e7;
constexpr double dielectric_high_hz = 1e12;
constexpr double dielectric_reference_hz = 1e9;

// Values are per side of a pair in its odd mode, so a 50 ohm segment is a 100 ohm pair.
struct Segment {
    std::string name;
    double length = 0;     // m
    double r_dc = 0;       // ohm/m
    double r_skin = 0;     // ohm/(m sqrt(Hz))
    double l = 0;          // H/m
    double c = 0;          // F/m, whole capacitance of the side including the mutual part
    double tan_delta = 0;
    double c_mutual = 0;   // F/m to each aggressor
    double l_mutual = 0;   // H/m to each aggressor
};

struct Description {
    std::string name;
    double ac_coupling = 0;  // F per side, at the receiver end
    std::vector<Segment> segments;
};

Description load(const std::string& path);

struct Ends { double r_tx = 50, c_tx = 150e-15, r_rx = 50, c_rx = 150e-15; };

// Both neighbours are solved with the victim. Ends apply to the victim, and every aggressor is
// driven or held by a matched source and ends in the same coupling capacitor and receiver.
std::complex<double> victim(const Description&, double f_hz, const Ends&);
std::complex<double> fext(const Description&, int aggressor, double f_hz, const Ends&);
double insertion_loss_db(const Description&, double f_hz);
double fext_db(const Description&, int aggressor, double f_hz);

std::vector<double> pulse_response(std::function<std::complex<double>(double)> h, double ui_s,
                                   double edge_s, double dt_s, int n);

// PER-UNIT-LENGTH PARAMETERS
struct Dielectric { double c_inf; double delta_c; };
Dielectric dielectric(const Segment&);
Complex debye_shape(double f_hz);  // c(f) = c_inf + delta_c * debye_shape(f)
Complex series_impedance(const Segment&, double f_hz);
Complex shunt_admittance(const Segment&, double f_hz);
double delay(const Segment&);        // s, at the reference frequency
double impedance(const Segment&);    // ohm, at the reference frequency

// TWO-PORT ALGEBRA
struct Abcd {
    Complex a = 1, b = 0, c = 0, d = 1;
};
Abcd operator*(const Abcd&, const Abcd&);
Abcd series(Complex z);
Abcd shunt(Complex y);
Abcd line(Complex z_per_m, Complex y_per_m, double length_m);
Complex transfer(const Abcd& chain, double r_load);  // Vload over source voltage

// COUPLED SOLVE
// One side of each of three pairs in the order aggressor 1, victim, aggressor 2. The impedance and
// admittance matrices of every segment are tridiagonal with equal diagonals, so the modes
// (1, sqrt2, 1), (1, 0, -1) and (1, -sqrt2, 1) decouple every segment whatever its values. Mode m
// sees z + mode_weight[m] * jw l_mutual and y - mode_weight[m] * jw c_mutual.
constexpr int line_count = 3;
constexpr int victim_line = 1;
extern const double mode_weight[line_count];
using Lines = std::array<Complex, line_count>;

struct LineEnds {
    Lines v_source;  // Thevenin source at the near end
    Lines z_source;
    Lines z_load;    // at the far end of the modal chain
};

// Far-end voltages of the lines, from the chain of each mode
Lines solve_coupled(const std::array<Abcd, line_count>& modes, const LineEnds& ends);

// Aggressor ends, per side, as the ladder and its testbench terminate them
constexpr double aggressor_r_tx = 50;
constexpr double aggressor_r_rx = 50;
constexpr double aggressor_c_rx = 150e-15;

void fft(std::vector<Complex>& data, bool inverse);

}  // namespace gopar::channel
