#include "margin.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace gopar::model {

namespace {

constexpr double merge_v = 1e-6;
constexpr std::size_t most_values = 4096;
constexpr double rj_span_sigma = 9;
constexpr double deepest_z = 40;  // Q underflows a double well before this
constexpr int bathtub_half_steps = margin_steps_per_ui / 2;
constexpr double steps_per_code = margin_steps_per_ui / 64.0;

double q_function(double z)
{
    return 0.5 * std::erfc(z / std::sqrt(2.0));
}

// Probability-weighted means of the values that lie within one resolution of the first in a run.
// Terms that come as two sorted halves, split at `half`, are merged rather than sorted, which
// gives the same order.
Distribution merged(std::vector<std::pair<double, double>> terms, double resolution_v, std::size_t half = 0)
{
    const auto middle = terms.begin() + static_cast<std::ptrdiff_t>(half);
    if (half > 0 && std::is_sorted(terms.begin(), middle) && std::is_sorted(middle, terms.end()))
        std::inplace_merge(terms.begin(), middle, terms.end());
    else
        std::sort(terms.begin(), terms.end());
    Distribution result;
    std::size_t i = 0;
    while (i < terms.size()) {
        const double start = terms[i].first;
        double weight = 0;
        double moment = 0;
        for (; i < terms.size() && terms[i].first - start <= resolution_v; ++i) {
            weight += terms[i].second;
            moment += terms[i].first * terms[i].second;
        }
        result.value_v.push_back(weight > 0 ? moment / weight : start);
        result.probability.push_back(weight);
    }
    result.ascending = std::is_sorted(result.value_v.begin(), result.value_v.end());
    return result;
}

double log_ber(double ber)
{
    return std::log10(std::max(ber, margin_floor_ber));
}

// Offset at which the rate crosses the target between two grid points, in log rate
double crossing(double offset_a, double ber_a, double offset_b, double ber_b, double target)
{
    const double a = log_ber(ber_a);
    const double b = log_ber(ber_b);
    const double t = std::log10(target);
    if (b == a)
        return offset_b;
    return offset_a + (offset_b - offset_a) * (t - a) / (b - a);
}

}  // namespace

// CROSSTALK
Distribution crosstalk_distribution(const std::vector<double>& cursors_v)
{
    Distribution sum{{0.0}, {1.0}};
    for (double cursor : cursors_v) {
        if (!std::isfinite(cursor))
            throw std::invalid_argument("crosstalk cursor is not a number");
        if (cursor == 0)
            continue;
        const std::size_t count = sum.value_v.size();
        std::vector<std::pair<double, double>> terms(2 * count);
        for (std::size_t j = 0; j < count; ++j) {
            terms[j] = {sum.value_v[j] - cursor, sum.probability[j] / 2};
            terms[count + j] = {sum.value_v[j] + cursor, sum.probability[j] / 2};
        }
        sum = merged(std::move(terms), merge_v, count);

        // Many cursors are binned coarser to bound the cost
        if (sum.value_v.size() > most_values) {
            const double span = sum.value_v.back() - sum.value_v.front();
            std::vector<std::pair<double, double>> again;
            for (std::size_t j = 0; j < sum.value_v.size(); ++j)
                again.emplace_back(sum.value_v[j], sum.probability[j]);
            sum = merged(again, span / static_cast<double>(most_values / 2));
        }
    }
    return sum;
}

// DECISIONS
double decision_error(double y_v, int bit, double threshold_v, const Distribution& crosstalk, double noise_v_rms)
{
    auto z_at = [&](std::size_t j) {
        const double y = y_v + crosstalk.value_v[j];
        const double distance = bit ? y - threshold_v : threshold_v - y;
        return distance / noise_v_rms;
    };

    // On ascending values z rises for a 1 and falls for a 0, so the terms below deepest_z form one
    // run at an end, found by bisection. Rounding keeps z monotonic, so the run holds exactly the
    // terms that a full pass would add.
    std::size_t from = 0;
    std::size_t to = crosstalk.value_v.size();
    if (crosstalk.ascending) {
        while (from < to) {
            const std::size_t mid = from + (to - from) / 2;
            if ((z_at(mid) < deepest_z) == (bit != 0))
                from = mid + 1;
            else
                to = mid;
        }
        if (bit) {
            to = from;
            from = 0;
        } else {
            to = crosstalk.value_v.size();
        }
    }

    double rate = 0;
    for (std::size_t j = from; j < to; ++j) {
        const double z = z_at(j);
        if (z < deepest_z)
            rate += crosstalk.probability[j] * q_function(z);
    }
    return rate;
}

std::vector<std::vector<double>> static_error_rates(const SlicerView& view, const std::vector<double>& shifts_v, int first,
                                                     int last)
{
    const std::size_t count = view.bits.size();
    if (count < 2)
        throw std::invalid_argument("slicer view needs a pattern of at least two bits");
    for (int bit : view.bits)
        if (bit != 0 && bit != 1)
            throw std::invalid_argument("pattern bit is neither 0 nor 1");
    if (!view.victim_v || !view.crosstalk_v)
        throw std::invalid_argument("slicer view lacks its victim or crosstalk");
    if (!(view.noise_v_rms > 0) || !std::isfinite(view.noise_v_rms))
        throw std::invalid_argument("noise must be positive");
    if (!std::isfinite(view.h1_v) || !std::isfinite(view.offset_v) ||
        !std::all_of(shifts_v.begin(), shifts_v.end(), [](double shift_v) { return std::isfinite(shift_v); }))
        throw std::invalid_argument("threshold is not a number");
    if (first > last)
        throw std::invalid_argument("empty offset range");

    // The victim and crosstalk at an offset serve every shift
    std::vector<std::vector<double>> rates(shifts_v.size());
    std::vector<double> victim_v(count);
    for (int step = first; step <= last; ++step) {
        const double offset_ui = static_cast<double>(step) / margin_steps_per_ui;
        const Distribution crosstalk = crosstalk_distribution(view.crosstalk_v(offset_ui));
        for (std::size_t k = 0; k < count; ++k) {
            victim_v[k] = view.victim_v(k, offset_ui);
            if (!std::isfinite(victim_v[k]))
                throw std::invalid_argument("victim sample is not a number");
        }
        for (std::size_t s = 0; s < shifts_v.size(); ++s) {
            double sum = 0;
            for (std::size_t k = 0; k < count; ++k) {
                const int previous = view.bits[(k + count - 1) % count];
                const double threshold = (previous ? view.h1_v : -view.h1_v) + view.offset_v + shifts_v[s];
                sum += decision_error(victim_v[k], view.bits[k], threshold, crosstalk, view.noise_v_rms);
            }
            rates[s].push_back(sum / static_cast<double>(count));
        }
    }
    return rates;
}

std::vector<double> static_error_rate(const SlicerView& view, double shift_v, int first, int last)
{
    return static_error_rates(view, {shift_v}, first, last)[0];
}

// DITHER
double Dither::span_codes() const
{
    return fraction.empty() ? 0.0 : static_cast<double>(fraction.size() - 1) / steps_per_code;
}

Dither dither_histogram(const std::vector<double>& phases_codes)
{
    if (phases_codes.empty())
        throw std::invalid_argument("dither histogram needs sampling instants");
    double x = 0;
    double y = 0;
    for (double phase : phases_codes) {
        if (!std::isfinite(phase) || phase < 0 || phase > 64)
            throw std::invalid_argument("sampling phase outside 0 to 64 codes");
        x += std::cos(2 * M_PI * phase / 64);
        y += std::sin(2 * M_PI * phase / 64);
    }
    Dither dither;
    dither.mean_codes = std::atan2(y, x) / (2 * M_PI) * 64;
    if (dither.mean_codes < 0)
        dither.mean_codes += 64;

    std::vector<int> steps;
    for (double phase : phases_codes) {
        double deviation = std::fmod(phase - dither.mean_codes + 96, 64.0) - 32;
        steps.push_back(static_cast<int>(std::lround(deviation * steps_per_code)));
    }
    const auto [low, high] = std::minmax_element(steps.begin(), steps.end());
    dither.first_step = *low;
    dither.fraction.assign(static_cast<std::size_t>(*high - *low + 1), 0.0);
    for (int step : steps)
        dither.fraction[static_cast<std::size_t>(step - *low)] += 1.0 / static_cast<double>(steps.size());
    return dither;
}

// JITTER
JitterKernel jitter_kernel(const Dither& dither, double rj_ui_rms)
{
    if (dither.fraction.empty())
        throw std::invalid_argument("dither histogram is empty");
    double total = 0;
    for (double f : dither.fraction) {
        if (!std::isfinite(f) || f < 0)
            throw std::invalid_argument("dither histogram holds a negative or non-number fraction");
        total += f;
    }
    if (std::abs(total - 1) > 1e-9)
        throw std::invalid_argument("dither histogram does not sum to one");
    if (!std::isfinite(rj_ui_rms) || rj_ui_rms < 0)
        throw std::invalid_argument("random jitter must not be negative");

    // Gaussian bins on the grid, each the probability between its two half steps
    std::vector<double> gaussian{1.0};
    int reach = 0;
    if (rj_ui_rms > 0) {
        const double sigma_steps = rj_ui_rms * margin_steps_per_ui;
        reach = static_cast<int>(std::ceil(rj_span_sigma * sigma_steps));
        gaussian.assign(static_cast<std::size_t>(2 * reach + 1), 0.0);
        for (int g = 0; g <= reach; ++g) {
            const double inner = g == 0 ? 0.0 : (g - 0.5) / sigma_steps;
            const double outer = (g + 0.5) / sigma_steps;
            const double w = g == 0 ? 1 - 2 * q_function(outer) : q_function(inner) - q_function(outer);
            gaussian[static_cast<std::size_t>(reach + g)] = w;
            gaussian[static_cast<std::size_t>(reach - g)] = w;
        }
    }

    JitterKernel kernel;
    kernel.first_step = dither.first_step - reach;
    kernel.weight.assign(dither.fraction.size() + gaussian.size() - 1, 0.0);
    for (std::size_t d = 0; d < dither.fraction.size(); ++d)
        for (std::size_t g = 0; g < gaussian.size(); ++g)
            kernel.weight[d + g] += dither.fraction[d] * gaussian[g];
    return kernel;
}

// BATHTUB
std::vector<Bathtub> bathtubs(const SlicerView& view, const std::vector<double>& shifts_v, const JitterKernel& kernel)
{
    if (kernel.weight.empty())
        throw std::invalid_argument("jitter kernel is empty");
    const int reach = static_cast<int>(kernel.weight.size()) - 1;
    const int first = -bathtub_half_steps + kernel.first_step;
    const auto stills = static_error_rates(view, shifts_v, first, bathtub_half_steps + kernel.first_step + reach);

    // The sampling phase is the offset plus the jitter drawn from the kernel
    std::vector<Bathtub> tubs;
    for (const auto& still : stills) {
        Bathtub tub;
        for (int step = -bathtub_half_steps; step <= bathtub_half_steps; ++step) {
            double ber = 0;
            for (int j = 0; j <= reach; ++j)
                ber += kernel.weight[static_cast<std::size_t>(j)] *
                       still[static_cast<std::size_t>(step + kernel.first_step + j - first)];
            tub.offset_ui.push_back(static_cast<double>(step) / margin_steps_per_ui);
            tub.ber.push_back(ber);
        }
        tubs.push_back(std::move(tub));
    }
    return tubs;
}

Bathtub bathtub(const SlicerView& view, double shift_v, const JitterKernel& kernel)
{
    return bathtubs(view, {shift_v}, kernel)[0];
}

Margin bathtub_margin(const Bathtub& tub, double target_ber)
{
    const std::size_t count = tub.offset_ui.size();
    if (count < 3 || tub.ber.size() != count)
        throw std::invalid_argument("bathtub needs matching offsets and rates");
    if (!(target_ber > 0 && target_ber < 1))
        throw std::invalid_argument("target rate must lie between 0 and 1");
    std::size_t centre = count;
    for (std::size_t i = 0; i < count; ++i) {
        if (!std::isfinite(tub.offset_ui[i]) || !std::isfinite(tub.ber[i]) || tub.ber[i] < 0 || tub.ber[i] > 1)
            throw std::invalid_argument("bathtub holds a rate or offset that is not a number in range");
        if (i > 0 && !(tub.offset_ui[i] > tub.offset_ui[i - 1]))
            throw std::invalid_argument("bathtub offsets must rise");
        if (tub.offset_ui[i] == 0)
            centre = i;
    }
    if (centre == count)
        throw std::invalid_argument("bathtub has no point at the mean phase");

    Margin margin;
    margin.ber_centre = tub.ber[centre];
    if (margin.ber_centre >= target_ber)
        return margin;  // a closed eye scores zero

    margin.late_ui = tub.offset_ui.back();
    for (std::size_t i = centre + 1; i < count; ++i)
        if (tub.ber[i] >= target_ber) {
            margin.late_ui = crossing(tub.offset_ui[i - 1], tub.ber[i - 1], tub.offset_ui[i], tub.ber[i], target_ber);
            break;
        }
    margin.early_ui = -tub.offset_ui.front();
    for (std::size_t i = centre; i-- > 0;)
        if (tub.ber[i] >= target_ber) {
            margin.early_ui = -crossing(tub.offset_ui[i + 1], tub.ber[i + 1], tub.offset_ui[i], tub.ber[i], target_ber);
            break;
        }
    margin.margin_ui = 2 * std::min(margin.early_ui, margin.late_ui);
    return margin;
}

std::size_t worst_margin(const std::vector<Margin>& margins)
{
    if (margins.empty())
        throw std::invalid_argument("no margins to compare");
    std::size_t worst = 0;
    for (std::size_t i = 1; i < margins.size(); ++i) {
        const Margin& a = margins[i];
        const Margin& b = margins[worst];
        if (a.margin_ui < b.margin_ui ||
            (a.margin_ui == b.margin_ui && a.early_ui + a.late_ui < b.early_ui + b.late_ui))
            worst = i;
    }
    return worst;
}

}  // namespace gopar::model
