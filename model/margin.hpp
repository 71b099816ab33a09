#pragma once

#include <cstddef>
#include <functional>
#include <vector>

namespace gopar::model {

constexpr double margin_target_ber = 1e-12;
constexpr int margin_steps_per_ui = 512;  // 1/8 PI code
constexpr double margin_floor_ber = 1e-300;

// Crosstalk at one sampling phase as the sum of equiprobable +-cursor terms
struct Distribution {
    std::vector<double> value_v;
    std::vector<double> probability;
    bool ascending = false;  // value_v known to be sorted
};

Distribution crosstalk_distribution(const std::vector<double>& cursors_v);

// The slicers' view of one whole pattern period. Bit k is decided against +h1 when bit k - 1
// is 1 and against -h1 otherwise, and bit 0 follows the last bit.
struct SlicerView {
    std::vector<int> bits;
    std::function<double(std::size_t, double)> victim_v;          // bit k at an offset in UI, noise-free
    std::function<std::vector<double>(double)> crosstalk_v;       // aggressor cursors at an offset in UI
    double h1_v = 0;
    double offset_v = 0;
    double noise_v_rms = 0;
};

double decision_error(double y_v, int bit, double threshold_v, const Distribution& crosstalk, double noise_v_rms);

// Mean error rate over the pattern at offsets of step / margin_steps_per_ui UI, step from first
// to last, with every data threshold moved by shift_v
std::vector<double> static_error_rate(const SlicerView& view, double shift_v, int first, int last);
std::vector<std::vector<double>> static_error_rates(const SlicerView& view, const std::vector<double>& shifts_v, int first,
                                                     int last);

// Sampling instants around their mean, binned on the margin grid. Phases are in PI codes of one
// UI (0 to 64) and wrap.
struct Dither {
    double mean_codes = 0;
    int first_step = 0;            // offset of the first bin in grid steps
    std::vector<double> fraction;

    double span_codes() const;
};

Dither dither_histogram(const std::vector<double>& phases_codes);

// Weights of the dither convolved with Gaussian random jitter, on the same grid
struct JitterKernel {
    int first_step = 0;
    std::vector<double> weight;
};

JitterKernel jitter_kernel(const Dither& dither, double rj_ui_rms);

struct Bathtub {
    std::vector<double> offset_ui;
    std::vector<double> ber;
};

// Error rate against an extra offset of the sampling phase over +-0.5 UI, averaged over the
// kernel's jitter
Bathtub bathtub(const SlicerView& view, double shift_v, const JitterKernel& kernel);
std::vector<Bathtub> bathtubs(const SlicerView& view, const std::vector<double>& shifts_v, const JitterKernel& kernel);

struct Margin {
    double early_ui = 0;
    double late_ui = 0;
    double margin_ui = 0;
    double ber_centre = 0;
};

Margin bathtub_margin(const Bathtub& tub, double target_ber);
// Index of the smallest margin, the smaller sum of sides breaking a tie
std::size_t worst_margin(const std::vector<Margin>& margins);

}  // namespace gopar::model
