#pragma once

#include <array>
#include <cmath>
#include <complex>
#include <string>
#include <vector>

namespace gopar::model {

struct CtleTable {
    std::vector<double> f_hz;
    std::vector<double> gain_db;
    std::vector<double> phase_rad;  // unwrapped

    std::complex<double> at(double f_hz) const;
};

// Static compression at the CTLE input, fitted to its dc transfer as y = g * level * tanh(x / level)
struct Saturation {
    double gain = 0;
    double offset_v = 0;
    double level_v = 0;
    double rms_v = 0;  // fit residual
};

Saturation fit_saturation(const std::vector<double>& x_v, const std::vector<double>& y_v);
Saturation load_saturation(const std::string& path);

inline double compress(double x_v, double level_v)
{
    return level_v * std::tanh(x_v / level_v);
}

struct PiRow {
    double ckd_ps, ckdb_ps, cke_ps, ckeb_ps;
};

struct Blocks {
    std::array<CtleTable, 4> ctle;
    std::array<double, 4> ctle_saturation_v;
    CtleTable ctle_low;  // lower gain, at ctle_low_boost alone
    double ctle_low_saturation_v = 0;
    std::array<double, 127> dac_v;  // index code + 63
    std::array<PiRow, 128> pi;
    double aperture_ckd_ps = 0;   // also cke, the same cml2cmos output
    double aperture_ckdb_ps = 0;  // also ckeb
    double offset_mv = 0;
    double noise_mv_rms = 0;
    bool noise_from_table = false;

    double dac(int signed_code) const;
    const CtleTable& ctle_at(int boost, bool gain_low) const;
    double saturation_at(int boost, bool gain_low) const;
};

constexpr double default_noise_mv_rms = 1.0;
constexpr int ctle_low_boost = 3;

Blocks load_blocks(const std::string& dir);
CtleTable load_ctle(const std::string& path);

int signed_code(unsigned sign_magnitude);

}  // namespace gopar::model
