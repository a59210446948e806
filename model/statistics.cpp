// ----------------------------------------------------------------------------
// statistics.cpp  Statistical eye and error rate from the pulse
// ----------------------------------------------------------------------------

#include "statistics.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace etalon {

namespace {

constexpr int points_per_ui = 256;
constexpr int density_bins = 1000;          // bins across the ISI span on each side
constexpr double jitter_reach = 8.0;        // jitter kernel half-width in sigma
// Misses beyond 14 sigma (below 1e-44 each) are dropped, well under the 1e-40 floor
constexpr double tail_cut = 14.0;

// Probability that Gaussian noise of rms sigma pushes a margin below zero
double miss_probability(double margin, double sigma)
{
    if (sigma <= 0.0)
        return margin > 0.0 ? 0.0 : (margin < 0.0 ? 1.0 : 0.5);
    const double sigmas = margin / sigma;
    if (sigmas > tail_cut)
        return 0.0;
    return 0.5 * std::erfc(sigmas / std::sqrt(2.0));
}

// Density of a sum of +-h terms on a uniform grid, each term split between
// its two neighbouring bins so the mean of every term is kept
struct Density {
    double bin = 1.0;
    int centre = 0;
    int low = 0;
    int high = 0;
    std::vector<double> mass;
};

Density isi_density(const std::vector<double>& cursors, double bin)
{
    double reach = 0.0;
    for (double cursor : cursors)
        reach += std::fabs(cursor);

    Density density;
    density.bin = bin;
    // Each term can spread one bin beyond its own size
    density.centre = static_cast<int>(std::ceil(reach / bin)) + static_cast<int>(cursors.size()) + 2;
    density.mass.assign(2 * density.centre + 1, 0.0);
    density.mass[density.centre] = 1.0;
    density.low = density.high = density.centre;

    std::vector<double> next(density.mass.size(), 0.0);
    for (double cursor : cursors) {
        const double shift = std::fabs(cursor) / bin;
        const int whole = static_cast<int>(std::floor(shift));
        const double part = shift - whole;
        const int low = std::max(density.low - whole - 1, 0);
        const int high = std::min(density.high + whole + 1, static_cast<int>(next.size()) - 1);
        std::fill(next.begin() + low, next.begin() + high + 1, 0.0);
        for (int index = density.low; index <= density.high; ++index) {
            const double half = 0.5 * density.mass[index];
            if (half == 0.0)
                continue;
            next[index + whole]     += half * (1.0 - part);
            next[index + whole + 1] += half * part;
            next[index - whole]     += half * (1.0 - part);
            next[index - whole - 1] += half * part;
        }
        std::swap(density.mass, next);
        density.low = low;
        density.high = high;
    }
    return density;
}

}  // namespace

// ---- Error rate at one instant ----------------------------------------------

double error_rate_at(const SymbolResponse& response, const Params& params, const Weights& weights,
                     double main_time_ps)
{
    if (!std::isfinite(main_time_ps))
        throw std::invalid_argument("sampling instant must be finite");
    const double ui = params.ui_ps;
    const double main = response.at(main_time_ps);
    double dfe_cursor[3];
    for (int k = 1; k <= 3; ++k)
        dfe_cursor[k - 1] = response.at(main_time_ps + k * ui);

    // Every other cursor inside the table, pre-cursors included
    std::vector<double> rest;
    const int before = static_cast<int>(std::ceil(main_time_ps / ui)) + 1;
    const int after = static_cast<int>(std::ceil((response.span_ps() - main_time_ps) / ui)) + 1;
    for (int k = -before; k <= after; ++k) {
        if (k >= 0 && k <= 3)
            continue;
        const double value = response.at(main_time_ps + k * ui);
        if (value != 0.0)
            rest.push_back(value);
    }

    // Cursors below one bin go into a Gaussian term at small-signal gain
    double reach = 0.0;
    for (double cursor : rest)
        reach += std::fabs(cursor);
    const double bin = std::max(reach / density_bins, 1e-6);
    std::vector<double> large;
    double small_variance = 0.0;
    for (double cursor : rest) {
        if (std::fabs(cursor) < bin)
            small_variance += cursor * cursor;
        else
            large.push_back(cursor);
    }
    const double sigma = std::sqrt(params.noise_mv * params.noise_mv
                                   + params.latch_gain * params.latch_gain * small_variance);
    const Density density = isi_density(large, bin);

    // Equiprobable main and DFE bits, E and O weighted equally
    const double even_offset = weights.static_mv[even_latch];
    const double odd_offset = weights.static_mv[odd_latch];
    double total = 0.0;
    for (int sent = -1; sent <= 1; sent += 2) {
        for (int combination = 0; combination < 8; ++combination) {
            const int s1 = combination & 1 ? 1 : -1;
            const int s2 = combination & 2 ? 1 : -1;
            const int s3 = combination & 4 ? 1 : -1;
            const double signal = sent * main + s1 * dfe_cursor[0] + s2 * dfe_cursor[1]
                                + s3 * dfe_cursor[2];
            const double feedback = weights.tap1 * s1 + weights.tap2 * s2
                                  + (weights.tap3 + weights.tap1_late) * s3;
            double miss = 0.0;
            for (int index = density.low; index <= density.high; ++index) {
                const double mass = density.mass[index];
                if (mass < 1e-300)
                    continue;
                const double ctle = signal + (index - density.centre) * density.bin;
                const double node = tracked_mv(params, ctle) - feedback;
                miss += mass * (miss_probability(sent * (node + even_offset), sigma)
                              + miss_probability(sent * (node + odd_offset), sigma));
            }
            total += miss / 8.0;
        }
    }
    return total / 4.0;
}

// ---- Scan with jitter -------------------------------------------------------

RateCurve rate_curve(const SymbolResponse& response, const Params& params, const Weights& weights)
{
    const auto& values = response.values();
    const auto peak = std::max_element(values.begin(), values.end()) - values.begin();
    const double peak_ps = static_cast<double>(peak) * response.step_ps();

    RateCurve curve;
    curve.step_ps = params.ui_ps / points_per_ui;
    curve.first_ps = peak_ps - params.ui_ps;

    const double jitter_ps = params.jitter_ui * params.ui_ps;
    const int reach = static_cast<int>(std::ceil(jitter_reach * jitter_ps / curve.step_ps));
    const int inner = 2 * points_per_ui + 1;

    std::vector<double> plain(inner + 2 * reach);
    for (int index = 0; index < static_cast<int>(plain.size()); ++index)
        plain[index] = error_rate_at(response, params, weights,
                                     curve.first_ps + (index - reach) * curve.step_ps);

    std::vector<double> kernel(2 * reach + 1, 1.0);
    double kernel_sum = 0.0;
    for (int offset = -reach; offset <= reach; ++offset) {
        const double x = jitter_ps > 0.0 ? offset * curve.step_ps / jitter_ps : 0.0;
        kernel[offset + reach] = std::exp(-0.5 * x * x);
        kernel_sum += kernel[offset + reach];
    }

    curve.rate.assign(inner, 0.0);
    for (int index = 0; index < inner; ++index)
        for (int offset = -reach; offset <= reach; ++offset)
            curve.rate[index] += kernel[offset + reach] / kernel_sum * plain[index + reach + offset];
    return curve;
}

// ---- Figures from the curve -------------------------------------------------

void check_curve(const RateCurve& curve)
{
    if (curve.rate.empty() || !(curve.step_ps > 0.0))
        throw std::invalid_argument("error-rate curve is empty");
    for (double rate : curve.rate)
        if (!(rate >= 0.0 && rate <= 1.0))
            throw std::invalid_argument("error-rate curve holds a value outside 0 to 1");
}

double horizontal_eye_ui(const RateCurve& curve, double ui_ps, double target)
{
    check_curve(curve);
    const auto& rate = curve.rate;
    const int best = static_cast<int>(std::min_element(rate.begin(), rate.end()) - rate.begin());
    if (rate[best] > target)
        return 0.0;

    auto level = [](double value) { return std::log10(std::max(value, 1e-300)); };
    auto edge = [&](int step) {
        int index = best;
        const int last = static_cast<int>(rate.size()) - 1;
        while (index + step >= 0 && index + step <= last && rate[index + step] <= target)
            index += step;
        if (index + step < 0 || index + step > last)
            return static_cast<double>(index);
        const double inside = level(rate[index]);
        const double outside = level(rate[index + step]);
        const double fraction = (std::log10(target) - inside) / (outside - inside);
        return index + step * fraction;
    };
    return (edge(1) - edge(-1)) * curve.step_ps / ui_ps;
}

double best_log10_rate(const RateCurve& curve)
{
    check_curve(curve);
    const double lowest = *std::min_element(curve.rate.begin(), curve.rate.end());
    return lowest > 0.0 ? std::max(std::log10(lowest), log10_floor) : log10_floor;
}

}  // namespace etalon
