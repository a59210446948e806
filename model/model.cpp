// ----------------------------------------------------------------------------
// model.cpp  Receiver slice model: channel, CTLE, three latches
// ----------------------------------------------------------------------------

#include "model.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

#include "statistics.h"

namespace etalon {

// ---- Gaussian source --------------------------------------------------------

double Gaussian::next()
{
    if (spare_ready_) {
        spare_ready_ = false;
        return spare_;
    }
    constexpr double scale = 1.0 / 9007199254740992.0;     // 2^-53
    double uniform = 0.0;
    while (uniform <= 0.0)
        uniform = static_cast<double>(engine_() >> 11) * scale;
    const double angle = 6.283185307179586 * static_cast<double>(engine_() >> 11) * scale;
    const double radius = std::sqrt(-2.0 * std::log(uniform));
    spare_ = radius * std::sin(angle);
    spare_ready_ = true;
    return radius * std::cos(angle);
}

// ---- Construction -----------------------------------------------------------

SliceModel::SliceModel(const Params& params, std::uint64_t seed)
    : params_(params), random_(seed)
{
    check_params(params_, "model parameters");
    const auto ctle = partial_fractions(params_.ctle_dc_gain, params_.ctle_zeros_hz,
                                        params_.ctle_poles_hz);
    response_ = SymbolResponse(params_.pulse_mv, params_.pulse_step_ps, params_.ui_ps,
                               params_.tx_taps, ctle);
    response19_ = SymbolResponse(params_.pulse19_mv, params_.pulse_step_ps, params_.ui_ps,
                                 params_.tx_taps, ctle);
    weights_ = decode_weights(params_, codes_, extra_offset_mv_);

    // Ring covers the response, two UI of phase, the sampler delay and jitter
    const double ui = params_.ui_ps;
    const double reach = response_.span_ps() + 2.0 * ui + std::fabs(params_.sampler_delay_ps)
                       + 20.0 * params_.jitter_ui * ui;
    const auto needed = static_cast<std::size_t>(std::ceil(reach / ui)) + 64;
    std::size_t capacity = 64;
    while (capacity < needed)
        capacity *= 2;
    symbols_.assign(capacity, 0);

    update_cursors();
}

// ---- Settings ---------------------------------------------------------------

void SliceModel::set_pattern(Pattern pattern)
{
    generator_ = PatternGenerator(pattern, lane_seed);
}

void SliceModel::set_phase_ps(double phase_ps)
{
    if (!std::isfinite(phase_ps))
        throw std::invalid_argument("clock phase must be finite");
    phase_ps_ = phase_ps;
    update_cursors();
}

void SliceModel::set_extra_offset_mv(Latch latch, double offset_mv)
{
    if (latch < even_latch || latch > error_latch)
        throw std::invalid_argument("latch must be 0 (E), 1 (O) or 2 (X)");
    if (!std::isfinite(offset_mv))
        throw std::invalid_argument("extra offset must be finite");
    extra_offset_mv_[latch] = offset_mv;
    weights_ = decode_weights(params_, codes_, extra_offset_mv_);
}

void SliceModel::set_codes(const Codes& codes)
{
    const std::string problem = code_problem(codes);
    if (!problem.empty())
        throw std::invalid_argument(problem);
    codes_ = codes;
    weights_ = decode_weights(params_, codes_, extra_offset_mv_);
}

// ---- Sampler ----------------------------------------------------------------

double SliceModel::sample_time_ps() const
{
    // The bench clock source wraps its delay into one clock period
    const double period = 2.0 * params_.ui_ps;
    double phase = std::fmod(phase_ps_, period);
    if (phase < 0.0)
        phase += period;
    return phase + params_.sampler_delay_ps;
}

int SliceModel::main_cursor() const
{
    return response_.main_cursor(sample_time_ps(), params_.ui_ps);
}

void SliceModel::update_cursors()
{
    const double ui = params_.ui_ps;
    const double start = sample_time_ps();
    first_cursor_ = static_cast<int>(std::ceil(-start / ui));
    const int last = static_cast<int>(std::floor((response_.span_ps() - start) / ui));
    cursors_.clear();
    for (int j = first_cursor_; j <= last; ++j)
        cursors_.push_back(response_.at(start + j * ui));
}

int SliceModel::symbol(std::int64_t index)
{
    if (index < 0)
        return 0;
    const auto mask = static_cast<std::int64_t>(symbols_.size()) - 1;
    while (generated_ <= index) {
        symbols_[generated_ & mask] = static_cast<signed char>(generator_.next_symbol());
        ++generated_;
    }
    if (index < generated_ - static_cast<std::int64_t>(symbols_.size()))
        throw std::logic_error("symbol history too short for this sampling instant");
    return symbols_[index & mask];
}

double SliceModel::ctle_sample_mv(std::int64_t sample, double jitter_ps)
{
    double value = 0.0;
    if (jitter_ps == 0.0) {
        for (std::size_t i = 0; i < cursors_.size(); ++i)
            value += cursors_[i] * symbol(sample - (first_cursor_ + static_cast<std::int64_t>(i)));
        return value;
    }

    // Cursor j reaches sample n from symbol n - j
    const double ui = params_.ui_ps;
    const double start = sample_time_ps() + jitter_ps;
    const int first = static_cast<int>(std::ceil(-start / ui));
    const int last = static_cast<int>(std::floor((response_.span_ps() - start) / ui));
    for (int j = first; j <= last; ++j) {
        const int sent = symbol(sample - j);
        if (sent != 0)
            value += sent * response_.at(start + j * ui);
    }
    return value;
}

// ---- Running lane -----------------------------------------------------------

Word SliceModel::next_word()
{
    Word word;
    const double jitter_rms_ps = params_.jitter_ui * params_.ui_ps;

    for (int position = 0; position < 16; ++position) {
        const Latch latch = sample_ % 2 == 0 ? even_latch : odd_latch;
        const double jitter_ps = jitter_rms_ps * random_.next();
        const double ctle_mv = ctle_sample_mv(sample_, jitter_ps);

        const double node = summing_mv(params_, weights_, latch, ctle_mv, history_)
                          + params_.noise_mv * random_.next();
        const bool decision = node > 0.0;
        if (decision)
            word.data |= 1u << position;

        // X shares the even clock and the even taps
        if (latch == even_latch) {
            const double error_node = summing_mv(params_, weights_, error_latch, ctle_mv, history_)
                                    + params_.noise_mv * random_.next();
            if (error_node > 0.0)
                word.error |= 1u << (position / 2);
        }

        history_ = {decision ? 1 : -1, history_[0], history_[1]};
        ++sample_;
    }
    return word;
}

// ---- Deterministic eye ------------------------------------------------------

double SliceModel::eye_mv() const
{
    if (generator_.pattern() == Pattern::idle)
        throw std::logic_error("the eye needs a PRBS pattern, the line is idle");

    PatternGenerator fresh(generator_.pattern(), lane_seed);
    const int period = fresh.period();
    std::vector<int> sent(period);
    for (auto& value : sent)
        value = fresh.next_symbol();
    auto bit = [&sent, period](std::int64_t index) {
        return sent[static_cast<std::size_t>(((index % period) + period) % period)];
    };

    // Two periods, so an odd period puts every bit on both E and O
    const int main = main_cursor();
    double lowest_one = std::numeric_limits<double>::infinity();
    double highest_zero = -std::numeric_limits<double>::infinity();
    for (std::int64_t n = 0; n < 2 * period; ++n) {
        double ctle_mv = 0.0;
        for (std::size_t i = 0; i < cursors_.size(); ++i)
            ctle_mv += cursors_[i] * bit(n - (first_cursor_ + static_cast<std::int64_t>(i)));

        const History decided = {bit(n - main - 1), bit(n - main - 2), bit(n - main - 3)};
        const Latch latch = n % 2 == 0 ? even_latch : odd_latch;
        const double node = summing_mv(params_, weights_, latch, ctle_mv, decided);
        if (bit(n - main) > 0)
            lowest_one = std::min(lowest_one, node);
        else
            highest_zero = std::max(highest_zero, node);
    }
    return lowest_one - highest_zero;
}

// ---- Statistical figures ----------------------------------------------------

double SliceModel::horizontal_eye_ui() const
{
    return etalon::horizontal_eye_ui(rate_curve(response_, params_, weights_), params_.ui_ps);
}

double SliceModel::log10_rate_19db() const
{
    return best_log10_rate(rate_curve(response19_, params_, weights_));
}

}  // namespace etalon
