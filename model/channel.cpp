// ----------------------------------------------------------------------------
// channel.cpp  Channel pulse through the CTLE and transmitter FIR
// ----------------------------------------------------------------------------

#include "channel.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace etalon {

namespace {

constexpr double two_pi = 6.283185307179586;

// Tail kept after the pulse table: this many time constants of the slowest pole
constexpr double tail_time_constants = 12.0;
constexpr std::size_t longest_response = 4000000;
constexpr double negligible_tail = 1e-6;

}  // namespace

// ---- CTLE partial fractions -------------------------------------------------

std::vector<PoleSection> partial_fractions(double dc_gain, const std::vector<double>& zeros_hz,
                                           const std::vector<double>& poles_hz)
{
    if (poles_hz.size() <= zeros_hz.size())
        throw std::invalid_argument("the CTLE needs more poles than zeros");

    std::vector<PoleSection> sections;
    for (std::size_t k = 0; k < poles_hz.size(); ++k) {
        const double omega = two_pi * poles_hz[k];

        // Residue at s = -omega, written for the normalised form g / (1 + s/omega)
        double gain = dc_gain;
        for (double zero : zeros_hz)
            gain *= 1.0 - poles_hz[k] / zero;
        for (std::size_t j = 0; j < poles_hz.size(); ++j) {
            if (j == k)
                continue;
            const double factor = 1.0 - poles_hz[k] / poles_hz[j];
            if (factor == 0.0)
                throw std::invalid_argument("the CTLE poles must be distinct");
            gain /= factor;
        }
        sections.push_back({gain, omega});
    }
    return sections;
}

// ---- Ramp-invariant filtering -----------------------------------------------

SectionFilter::SectionFilter(const std::vector<PoleSection>& sections, double step_s)
{
    for (const auto& section : sections) {
        const double decay = std::exp(-section.omega * step_s);
        const double ramp = (1.0 - decay) / (section.omega * step_s);
        stages_.push_back({section.gain, decay, ramp, 0.0});
    }
}

double SectionFilter::start(double first)
{
    double output = 0.0;
    for (auto& stage : stages_) {
        stage.state = stage.gain * first;
        output += stage.state;
    }
    previous_ = first;
    return output;
}

// y' = omega (g u - y) stepped exactly for u linear over each step
double SectionFilter::next(double sample)
{
    double output = 0.0;
    for (auto& stage : stages_) {
        stage.state = stage.decay * stage.state
                    + stage.gain * (sample - stage.decay * previous_ - (sample - previous_) * stage.ramp);
        output += stage.state;
    }
    previous_ = sample;
    return output;
}

std::vector<double> filter_piecewise_linear(const std::vector<double>& input, double step_s,
                                            const std::vector<PoleSection>& sections,
                                            std::size_t length)
{
    std::vector<double> output(length, 0.0);
    if (input.empty() || length == 0)
        return output;
    auto sample = [&input](std::size_t n) { return n < input.size() ? input[n] : 0.0; };

    SectionFilter filter(sections, step_s);
    output[0] = filter.start(sample(0));
    for (std::size_t n = 1; n < length; ++n)
        output[n] = filter.next(sample(n));
    return output;
}

// ---- Symbol response --------------------------------------------------------

SymbolResponse::SymbolResponse(const std::vector<double>& pulse_mv, double step_ps, double ui_ps,
                               const std::vector<double>& tx_taps,
                               const std::vector<PoleSection>& ctle)
    : step_ps_(step_ps)
{
    if (pulse_mv.size() < 2 || !(step_ps > 0.0) || !(ui_ps > 0.0) || tx_taps.size() != 2)
        throw std::invalid_argument("symbol response needs a pulse, a step, a UI and two taps");

    double slowest_ps = 0.0;
    for (const auto& section : ctle)
        slowest_ps = std::max(slowest_ps, 1e12 / section.omega);
    std::size_t tail = static_cast<std::size_t>(std::ceil(tail_time_constants * slowest_ps / step_ps));
    std::size_t post = static_cast<std::size_t>(std::ceil(ui_ps / step_ps)) + 1;
    std::size_t length = std::min(pulse_mv.size() + tail + post, longest_response);

    std::vector<double> ctle_out = filter_piecewise_linear(pulse_mv, step_ps * 1e-12, ctle, length);

    // Transmitter FIR, normalised to full swing as the bench transmitter does
    const double main = tx_taps[0];
    const double post_tap = tx_taps[1];
    const double scale = std::fabs(main) + std::fabs(post_tap);
    values_.assign(length, 0.0);
    for (std::size_t n = 0; n < length; ++n) {
        const double delayed = static_cast<double>(n) * step_ps - ui_ps;
        double late = 0.0;
        if (delayed >= 0.0) {
            const double position = delayed / step_ps;
            const std::size_t index = static_cast<std::size_t>(position);
            const double fraction = position - static_cast<double>(index);
            const double left = index < length ? ctle_out[index] : 0.0;
            const double right = index + 1 < length ? ctle_out[index + 1] : 0.0;
            late = left + fraction * (right - left);
        }
        values_[n] = (main * ctle_out[n] + post_tap * late) / scale;
    }

    // Drop the settled tail
    double peak = 0.0;
    for (double value : values_)
        peak = std::max(peak, std::fabs(value));
    std::size_t keep = values_.size();
    while (keep > pulse_mv.size() && std::fabs(values_[keep - 1]) <= negligible_tail * peak)
        --keep;
    values_.resize(keep);
}

int SymbolResponse::main_cursor(double time_ps, double ui_ps) const
{
    int best = 0;
    double largest = -1e300;
    const int count = static_cast<int>(std::ceil(span_ps() / ui_ps)) + 1;
    for (int j = -count; j <= count; ++j) {
        const double value = at(time_ps + j * ui_ps);
        if (value > largest) {
            largest = value;
            best = j;
        }
    }
    return best;
}

}  // namespace etalon
