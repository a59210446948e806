// ----------------------------------------------------------------------------
// dpi.cpp  DPI functions of the slice model for the logic bench
// ----------------------------------------------------------------------------

#include <cstdio>
#include <exception>
#include <memory>

#include "dpi.h"
#include "model.h"
#include "params.h"
#include "statistics.h"

namespace {

std::unique_ptr<etalon::SliceModel> slice;

void report(const char* function, const char* message)
{
    std::fprintf(stderr, "model: %s: %s\n", function, message);
}

// Runs one call on the open model. A failure is printed and leaves the
// fallback in place, because an exception must never cross into the bench.
template <typename Call, typename Result>
Result guarded(const char* function, Result fallback, Call call)
{
    if (!slice) {
        report(function, "no model is open, call model_open first");
        return fallback;
    }
    try {
        return call(*slice);
    } catch (const std::exception& error) {
        report(function, error.what());
    }
    return fallback;
}

}  // namespace

extern "C" {

// ---- Open and close ---------------------------------------------------------

int model_open(const char* params, int seed)
{
    slice.reset();
    if (params == nullptr) {
        report("model_open", "no parameter file named");
        return 1;
    }
    try {
        slice = std::make_unique<etalon::SliceModel>(etalon::read_params(params),
                                                     static_cast<std::uint64_t>(seed));
    } catch (const std::exception& error) {
        report("model_open", error.what());
        return 1;
    }
    return 0;
}

void model_close()
{
    slice.reset();
}

// ---- Settings ---------------------------------------------------------------

void model_pattern(int kind)
{
    guarded("model_pattern", 0, [kind](etalon::SliceModel& model) {
        if (!etalon::valid_pattern(kind))
            throw std::invalid_argument("pattern must be 0 (idle), 7 (PRBS7) or 15 (PRBS15)");
        model.set_pattern(static_cast<etalon::Pattern>(kind));
        return 0;
    });
}

void model_phase_ps(double ps)
{
    guarded("model_phase_ps", 0, [ps](etalon::SliceModel& model) {
        model.set_phase_ps(ps);
        return 0;
    });
}

void model_extra_offset_mv(int latch, double mv)
{
    guarded("model_extra_offset_mv", 0, [latch, mv](etalon::SliceModel& model) {
        model.set_extra_offset_mv(static_cast<etalon::Latch>(latch), mv);
        return 0;
    });
}

void model_codes(int tap1, int tap2, int tap3, int trim_e, int trim_o, int trim_x, int lvl)
{
    guarded("model_codes", 0, [=](etalon::SliceModel& model) {
        etalon::Codes codes;
        codes.tap1   = tap1;
        codes.tap2   = tap2;
        codes.tap3   = tap3;
        codes.trim_e = trim_e;
        codes.trim_o = trim_o;
        codes.trim_x = trim_x;
        codes.lvl    = lvl;
        model.set_codes(codes);
        return 0;
    });
}

// ---- Words and figures ------------------------------------------------------

void model_word(int* d, int* e)
{
    if (d)
        *d = 0;
    if (e)
        *e = 0;
    if (!d || !e) {
        report("model_word", "null output");
        return;
    }
    guarded("model_word", 0, [d, e](etalon::SliceModel& model) {
        const etalon::Word word = model.next_word();
        *d = static_cast<int>(word.data);
        *e = static_cast<int>(word.error);
        return 0;
    });
}

double model_eye_mv()
{
    return guarded("model_eye_mv", 0.0, [](etalon::SliceModel& model) { return model.eye_mv(); });
}

double model_heye_ui()
{
    return guarded("model_heye_ui", 0.0,
                   [](etalon::SliceModel& model) { return model.horizontal_eye_ui(); });
}

double model_log10_ber_19db()
{
    return guarded("model_log10_ber_19db", 0.0, [](etalon::SliceModel& model) {
        const double rate = model.log10_rate_19db();
        if (rate <= etalon::log10_floor)
            report("model_log10_ber_19db", "estimate below 1e-40, reported as -40");
        return rate;
    });
}

}  // extern "C"
