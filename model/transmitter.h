// ----------------------------------------------------------------------------
// transmitter.h  Bench pattern generators and symbols
// ----------------------------------------------------------------------------

#pragma once

#include <cstdint>

namespace etalon {

enum class Pattern { idle = 0, prbs7 = 7, prbs15 = 15 };

// Same seed as the transistor lane, so both send the same PRBS7 bits
constexpr unsigned lane_seed = 90;

// Fibonacci PRBS as in the bench transmitter: the feedback bit is sent and
// shifted in, x^7 + x^6 + 1 or x^15 + x^14 + 1.
class PatternGenerator {
public:
    explicit PatternGenerator(Pattern pattern = Pattern::idle, unsigned seed = lane_seed);

    Pattern pattern() const { return pattern_; }
    int period() const;

    // Next symbol: +1 for a 1, -1 for a 0, 0 on an idle line
    int next_symbol();
    int next_bit();

private:
    Pattern pattern_;
    std::uint32_t state_;
    std::uint32_t mask_;
    int high_tap_;
    int low_tap_;
};

bool valid_pattern(int kind);

}  // namespace etalon
