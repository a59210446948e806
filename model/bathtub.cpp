// ----------------------------------------------------------------------------
// bathtub.cpp  Error rate against sampling instant, as text
// ----------------------------------------------------------------------------

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <sstream>
#include <stdexcept>
#include <string>

#include "model.h"
#include "params.h"
#include "statistics.h"

namespace {

constexpr std::uint64_t seed = 1;

etalon::Codes parse_codes(const std::string& text)
{
    std::istringstream stream(text);
    int values[7];
    char comma = ',';
    for (int i = 0; i < 7; ++i) {
        if ((i > 0 && !(stream >> comma)) || comma != ',' || !(stream >> values[i]))
            throw std::invalid_argument("--codes takes tap1,tap2,tap3,trim_e,trim_o,trim_x,lvl");
    }
    std::string rest;
    if (stream >> rest)
        throw std::invalid_argument("--codes has more than seven values");

    etalon::Codes codes;
    codes.tap1   = values[0];
    codes.tap2   = values[1];
    codes.tap3   = values[2];
    codes.trim_e = values[3];
    codes.trim_o = values[4];
    codes.trim_x = values[5];
    codes.lvl    = values[6];
    return codes;
}

double parse_number(const std::string& text, const char* name)
{
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw std::invalid_argument(std::string(name) + " must be a number");
    return value;
}

}  // namespace

int main(int argc, char** argv)
{
    std::string params_path, codes_text, phase_text, out_path;
    for (int i = 1; i < argc; i += 2) {
        const std::string option = argv[i];
        if (i + 1 >= argc) {
            std::fprintf(stderr, "bathtub: %s needs a value\n", option.c_str());
            return 2;
        }
        if (option == "--params")
            params_path = argv[i + 1];
        else if (option == "--codes")
            codes_text = argv[i + 1];
        else if (option == "--phase-ps")
            phase_text = argv[i + 1];
        else if (option == "--out")
            out_path = argv[i + 1];
        else {
            std::fprintf(stderr, "bathtub: unknown option %s\n", option.c_str());
            return 2;
        }
    }
    if (params_path.empty() || codes_text.empty() || phase_text.empty() || out_path.empty()) {
        std::fprintf(stderr, "usage: bathtub --params FILE --codes LIST --phase-ps PS --out FILE\n");
        return 2;
    }

    try {
        etalon::SliceModel model(etalon::read_params(params_path), seed);
        model.set_codes(parse_codes(codes_text));
        model.set_phase_ps(parse_number(phase_text, "--phase-ps"));

        const auto& params = model.params();
        const double ui = params.ui_ps;
        const etalon::RateCurve curve = etalon::rate_curve(model.response(), params, model.weights());
        etalon::check_curve(curve);
        const double trained_ps = model.sample_time_ps() + model.main_cursor() * ui;

        FILE* out = std::fopen(out_path.c_str(), "w");
        if (!out)
            throw std::runtime_error("can't write " + out_path);
        std::fprintf(out, "# Written by build/model/bathtub from %s at codes %s and phase %s ps\n",
                     params_path.c_str(), codes_text.c_str(), phase_text.c_str());
        std::fprintf(out, "ui_ps = %.4f\n", ui);
        std::fprintf(out, "noise_mv = %.4g\n", params.noise_mv);
        std::fprintf(out, "jitter_ui = %.4g\n", params.jitter_ui);
        std::fprintf(out, "target = %.3g\n", etalon::target_rate);
        std::fprintf(out, "heye_ui = %.4f\n", etalon::horizontal_eye_ui(curve, ui));
        std::fprintf(out, "log10_best = %.3f\n", etalon::best_log10_rate(curve));
        std::fprintf(out, "# offset from the trained instant (UI), log10 error rate\n");
        for (std::size_t i = 0; i < curve.rate.size(); ++i) {
            const double time_ps = curve.first_ps + static_cast<double>(i) * curve.step_ps;
            const double level = curve.rate[i] > 0.0
                               ? std::max(std::log10(curve.rate[i]), etalon::log10_floor)
                               : etalon::log10_floor;
            std::fprintf(out, "%.5f %.4f\n", (time_ps - trained_ps) / ui, level);
        }
        if (std::fclose(out) != 0)
            throw std::runtime_error("can't finish " + out_path);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "bathtub: %s\n", error.what());
        return 1;
    }
    return 0;
}
