// ----------------------------------------------------------------------------
// model.h  Receiver slice model: channel, CTLE, three latches
// ----------------------------------------------------------------------------

#pragma once

#include <array>
#include <cstdint>
#include <random>
#include <vector>

#include "channel.h"
#include "latch.h"
#include "params.h"
#include "transmitter.h"

namespace etalon {

// Seeded Gaussian source, Box-Muller so runs repeat on every library
class Gaussian {
public:
    explicit Gaussian(std::uint64_t seed) : engine_(seed) {}
    double next();

private:
    std::mt19937_64 engine_;
    bool spare_ready_ = false;
    double spare_ = 0.0;
};

struct Word {
    unsigned data  = 0;     // d[15:0], d[0] earliest
    unsigned error = 0;     // e[7:0], e[k] on the bit of d[2k]
};

class SliceModel {
public:
    SliceModel(const Params& params, std::uint64_t seed);

    // Settings
    void set_pattern(Pattern pattern);
    void set_phase_ps(double phase_ps);
    void set_extra_offset_mv(Latch latch, double offset_mv);
    void set_codes(const Codes& codes);     // throws std::invalid_argument on a bad word

    // Running lane
    Word next_word();

    // Figures
    double eye_mv() const;                  // throws std::logic_error on an idle line
    double horizontal_eye_ui() const;
    double log10_rate_19db() const;

    const Params& params() const { return params_; }
    const SymbolResponse& response() const { return response_; }
    const SymbolResponse& response_19db() const { return response19_; }
    const Weights& weights() const { return weights_; }
    double sample_time_ps() const;          // CTLE-output time of cursor 0 at this phase
    int main_cursor() const;

private:
    double ctle_sample_mv(std::int64_t sample, double jitter_ps);
    int symbol(std::int64_t index);
    void update_cursors();

    Params params_;
    SymbolResponse response_;
    SymbolResponse response19_;
    Codes codes_;
    std::array<double, 3> extra_offset_mv_ {};
    Weights weights_;
    double phase_ps_ = 0.0;

    // Symbols on the line, kept in a ring
    PatternGenerator generator_;
    std::vector<signed char> symbols_;
    std::int64_t generated_ = 0;

    // Sampler and decisions
    std::int64_t sample_ = 0;
    History history_ {-1, -1, -1};
    Gaussian random_;
    int first_cursor_ = 0;
    std::vector<double> cursors_;
};

}  // namespace etalon
