#pragma once

#include <array>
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

struct PiRow {
    double ckd_ps, ckdb_ps, cke_ps, ckeb_ps;
};

struct Blocks {
    std::array<CtleTable, 4> ctle;
    std::array<double, 127> dac_v;  // index code + 63
    std::array<PiRow, 128> pi;
    double aperture_ckd_ps = 0;   // also cke, the same cml2cmos output
    double aperture_ckdb_ps = 0;  // also ckeb
    double offset_mv = 0;
    double noise_mv_rms = 0;
    bool noise_from_table = false;

    double dac(int signed_code) const;
};

constexpr double default_noise_mv_rms = 1.0;

Blocks load_blocks(const std::string& dir);
CtleTable load_ctle(const std::string& path);

int signed_code(unsigned sign_magnitude);

}  // namespace gopar::model
