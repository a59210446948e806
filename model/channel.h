// ----------------------------------------------------------------------------
// channel.h  Channel pulse through the CTLE and transmitter FIR
// ----------------------------------------------------------------------------

#pragma once

#include <cstddef>
#include <vector>

namespace etalon {

// One real pole of the CTLE after partial fractions: gain / (1 + s/omega)
struct PoleSection {
    double gain;
    double omega;
};

// H(s) = dc * prod(1 + s/wz) / prod(1 + s/wp) as a sum of first-order
// sections. Needs distinct poles and more poles than zeros.
std::vector<PoleSection> partial_fractions(double dc_gain, const std::vector<double>& zeros_hz,
                                           const std::vector<double>& poles_hz);

// The sections stepped one sample at a time, for an input that is linear
// between its samples, exact at every sample
class SectionFilter {
public:
    SectionFilter(const std::vector<PoleSection>& sections, double step_s);

    double start(double first);     // settled at the first sample
    double next(double sample);

private:
    struct Stage {
        double gain;
        double decay;
        double ramp;
        double state;
    };
    std::vector<Stage> stages_;
    double previous_ = 0.0;
};

// Response of the sections to an input that is linear between its samples,
// exact at every sample, starting settled at the first input sample.
std::vector<double> filter_piecewise_linear(const std::vector<double>& input, double step_s,
                                            const std::vector<PoleSection>& sections,
                                            std::size_t length);

// Response at the CTLE output to one transmitter symbol of +1
class SymbolResponse {
public:
    SymbolResponse() = default;
    SymbolResponse(const std::vector<double>& pulse_mv, double step_ps, double ui_ps,
                   const std::vector<double>& tx_taps, const std::vector<PoleSection>& ctle);

    // Linear interpolation on the grid, zero outside the table
    double at(double time_ps) const
    {
        if (!(time_ps >= 0.0))
            return 0.0;
        const double position = time_ps / step_ps_;
        const std::size_t index = static_cast<std::size_t>(position);
        if (index + 1 >= values_.size())
            return index + 1 == values_.size() && position == static_cast<double>(index)
                ? values_[index] : 0.0;
        const double fraction = position - static_cast<double>(index);
        return values_[index] + fraction * (values_[index + 1] - values_[index]);
    }

    double step_ps() const { return step_ps_; }
    double span_ps() const { return step_ps_ * static_cast<double>(values_.size()); }
    const std::vector<double>& values() const { return values_; }

    // Cursor index of the largest sample taken at time_ps + j*UI
    int main_cursor(double time_ps, double ui_ps) const;

private:
    double step_ps_ = 1.0;
    std::vector<double> values_;
};

}  // namespace etalon
