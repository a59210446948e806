// ----------------------------------------------------------------------------
// latch.cpp  EQ_Latch summing node, DAC codes and decision
// ----------------------------------------------------------------------------

#include "latch.h"

#include <cmath>

namespace etalon {

// ---- Port words -------------------------------------------------------------

std::string code_problem(const Codes& codes)
{
    struct Field { const char* name; int value; int top; };
    const Field fields[] = {
        {"tap1",   codes.tap1,   31},
        {"tap2",   codes.tap2,   31},
        {"tap3",   codes.tap3,   31},
        {"trim_e", codes.trim_e, 63},
        {"trim_o", codes.trim_o, 63},
        {"trim_x", codes.trim_x, 63},
        {"lvl",    codes.lvl,    31},
    };
    for (const auto& field : fields)
        if (field.value < 0 || field.value > field.top)
            return std::string(field.name) + " word " + std::to_string(field.value)
                 + " lies outside 0.." + std::to_string(field.top);
    return "";
}

double sign_magnitude(const std::vector<double>& table, int code, int sign_bit)
{
    const int magnitude = code & ((1 << sign_bit) - 1);
    const double weight = table.at(static_cast<std::size_t>(magnitude));
    return (code >> sign_bit) & 1 ? -weight : weight;
}

// ---- Weights ----------------------------------------------------------------

Weights decode_weights(const Params& params, const Codes& codes,
                       const std::array<double, 3>& extra_offset_mv)
{
    Weights weights;
    weights.tap1      = params.tap1_mv.at(codes.tap1);
    weights.tap1_late = params.tap1_late_mv.at(codes.tap1);
    weights.tap2      = sign_magnitude(params.tap2_mv, codes.tap2, 4);
    weights.tap3      = sign_magnitude(params.tap3_mv, codes.tap3, 4);
    weights.level     = params.level_mv.at(codes.lvl);

    const int trims[3] = {codes.trim_e, codes.trim_o, codes.trim_x};
    for (int latch = 0; latch < 3; ++latch)
        weights.static_mv[latch] = params.offset_mv.at(latch) + extra_offset_mv[latch]
                                 + sign_magnitude(params.trim_mv, trims[latch], 5);
    return weights;
}

// ---- Summing node -----------------------------------------------------------

double tracked_mv(const Params& params, double ctle_mv)
{
    const double ctle_vsat = params.ctle_vsat_mv;
    const double compressed = ctle_vsat * std::tanh(ctle_mv / ctle_vsat);
    const double vsat = params.latch_vsat_mv;
    return vsat * std::tanh(params.latch_gain * compressed / vsat);
}

double summing_mv(const Params& params, const Weights& weights, Latch latch, double ctle_mv,
                  const History& history)
{
    double value = tracked_mv(params, ctle_mv) + weights.static_mv[latch]
                 - weights.tap1 * history[0]
                 - weights.tap2 * history[1]
                 - (weights.tap3 + weights.tap1_late) * history[2];
    if (latch == error_latch)
        value -= weights.level;
    return value;
}

}  // namespace etalon
