// ----------------------------------------------------------------------------
// statistics.h  Statistical eye and error rate from the pulse
// ----------------------------------------------------------------------------

#pragma once

#include <vector>

#include "channel.h"
#include "latch.h"
#include "params.h"

namespace etalon {

// Error rate against the sampling instant, averaged over E and O, with
// equiprobable independent bits and decisions taken as correct in the DFE.
struct RateCurve {
    double step_ps = 0.0;
    double first_ps = 0.0;              // main-cursor time of the first point
    std::vector<double> rate;
};

constexpr double target_rate = 1e-12;
constexpr double log10_floor = -40.0;

// Without jitter: ISI density by convolution, Gaussian noise at the summing node
double error_rate_at(const SymbolResponse& response, const Params& params, const Weights& weights,
                     double main_time_ps);

// Scan of one UI either side of the pulse peak, with Gaussian jitter folded in
RateCurve rate_curve(const SymbolResponse& response, const Params& params, const Weights& weights);

// Throws std::invalid_argument on an empty curve or a rate outside 0 to 1
void check_curve(const RateCurve& curve);

// Width in UI of the span around the best instant where the rate stays at or
// below target, edges found by interpolating log10 of the rate
double horizontal_eye_ui(const RateCurve& curve, double ui_ps, double target = target_rate);

// Lowest log10 rate on the curve, held at log10_floor when smaller
double best_log10_rate(const RateCurve& curve);

}  // namespace etalon
