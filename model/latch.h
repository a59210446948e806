// ----------------------------------------------------------------------------
// latch.h  EQ_Latch summing node, DAC codes and decision
// ----------------------------------------------------------------------------

#pragma once

#include <array>
#include <string>
#include <vector>

#include "params.h"

namespace etalon {

enum Latch { even_latch = 0, odd_latch = 1, error_latch = 2 };

// Raw port words
struct Codes {
    int tap1   = 0;
    int tap2   = 0;
    int tap3   = 0;
    int trim_e = 0;
    int trim_o = 0;
    int trim_x = 0;
    int lvl    = 0;
};

// Empty when every word fits its port, else the reason
std::string code_problem(const Codes& codes);

// Signed weight of a sign-magnitude word, sign bit set negates the table entry
double sign_magnitude(const std::vector<double>& table, int code, int sign_bit);

// Summing-node weights in mV for one set of codes
struct Weights {
    double tap1      = 0.0;
    double tap1_late = 0.0;
    double tap2      = 0.0;
    double tap3      = 0.0;
    double level     = 0.0;
    std::array<double, 3> static_mv {};     // offset, extra offset and trim per latch
};

Weights decode_weights(const Params& params, const Codes& codes,
                       const std::array<double, 3>& extra_offset_mv);

// Previous decisions as symbols: s[n-1], s[n-2], s[n-3]
using History = std::array<int, 3>;

// Tracked data term: the CTLE's own compression on v, the linear CTLE output,
// then the latch's vsat * tanh(gain * v / vsat)
double tracked_mv(const Params& params, double ctle_mv);

// Summing node less the DFE taps, the level at X, without noise
double summing_mv(const Params& params, const Weights& weights, Latch latch, double ctle_mv,
                  const History& history);

}  // namespace etalon
