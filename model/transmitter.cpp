// ----------------------------------------------------------------------------
// transmitter.cpp  Bench pattern generators and symbols
// ----------------------------------------------------------------------------

#include "transmitter.h"

#include <stdexcept>

namespace etalon {

bool valid_pattern(int kind)
{
    return kind == 0 || kind == 7 || kind == 15;
}

PatternGenerator::PatternGenerator(Pattern pattern, unsigned seed)
    : pattern_(pattern), state_(0), mask_(0), high_tap_(0), low_tap_(0)
{
    switch (pattern) {
    case Pattern::idle:
        return;
    case Pattern::prbs7:
        mask_ = 0x7F;
        high_tap_ = 6;
        low_tap_ = 5;
        break;
    case Pattern::prbs15:
        mask_ = 0x7FFF;
        high_tap_ = 14;
        low_tap_ = 13;
        break;
    }

    // An all-zero register is a fixed point of both polynomials
    state_ = seed & mask_;
    if (state_ == 0 || state_ != seed)
        throw std::invalid_argument("PRBS seed must be non-zero and fit the register");
}

int PatternGenerator::period() const
{
    return pattern_ == Pattern::idle ? 1 : static_cast<int>(mask_);
}

int PatternGenerator::next_bit()
{
    if (pattern_ == Pattern::idle)
        return 0;
    std::uint32_t feedback = ((state_ >> high_tap_) ^ (state_ >> low_tap_)) & 1u;
    state_ = ((state_ << 1) | feedback) & mask_;
    return static_cast<int>(feedback);
}

int PatternGenerator::next_symbol()
{
    if (pattern_ == Pattern::idle)
        return 0;
    return next_bit() ? 1 : -1;
}

}  // namespace etalon
