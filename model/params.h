// ----------------------------------------------------------------------------
// params.h  Model parameter file of one corner
// ----------------------------------------------------------------------------

#pragma once

#include <istream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace etalon {

class ParamError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Params {
    std::string corner;
    std::string source;

    // Transmitter and channel
    double ui_ps = 0.0;
    std::vector<double> tx_taps;
    double pulse_step_ps = 0.0;
    std::vector<double> pulse_mv;
    std::vector<double> pulse19_mv;

    // CTLE
    double ctle_dc_gain = 0.0;
    std::vector<double> ctle_zeros_hz;
    std::vector<double> ctle_poles_hz;
    double ctle_vsat_mv = 0.0;

    // Latches
    double latch_gain = 0.0;
    double latch_vsat_mv = 0.0;
    std::vector<double> offset_mv;
    std::vector<double> tap1_mv;
    std::vector<double> tap1_late_mv;
    std::vector<double> tap2_mv;
    std::vector<double> tap3_mv;
    std::vector<double> trim_mv;
    std::vector<double> level_mv;

    // Impairments and timing
    double noise_mv = 0.0;
    double jitter_ui = 0.0;
    double sampler_delay_ps = 0.0;
};

// Throws ParamError naming the file, line and key.
Params read_params(const std::string& path);

// The same reader on text already open, origin standing in for the path
Params parse_params(std::istream& input, const std::string& origin);

// Range checks shared by the reader and by code that builds Params itself,
// naming the line of the key when lines are given
void check_params(const Params& params, const std::string& origin,
                  const std::map<std::string, int>* lines = nullptr);

}  // namespace etalon
