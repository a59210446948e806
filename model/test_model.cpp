// ----------------------------------------------------------------------------
// test_model.cpp  Unit tests of the slice model
// ----------------------------------------------------------------------------

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "channel.h"
#include "dpi.h"
#include "latch.h"
#include "model.h"
#include "params.h"
#include "statistics.h"
#include "transmitter.h"

using namespace etalon;

namespace {

// ---- Check helpers ----------------------------------------------------------

std::string unit_file = "tests/cases/model_unit.params";
std::string scratch = "build/model";
int failures = 0;
std::string current;

void check(bool condition, const std::string& message)
{
    if (!condition) {
        ++failures;
        std::printf("  miss in %s: %s\n", current.c_str(), message.c_str());
    }
}

void near(double value, double expected, double tolerance, const std::string& what)
{
    std::ostringstream text;
    text.precision(9);
    text << what << " = " << value << ", expected " << expected << " +- " << tolerance;
    check(std::fabs(value - expected) <= tolerance, text.str());
}

template <typename Call>
bool throws(Call call, const std::string& must_mention = "")
{
    try {
        call();
    } catch (const std::exception& error) {
        if (!must_mention.empty() && std::string(error.what()).find(must_mention) == std::string::npos) {
            std::printf("  message '%s' lacks '%s'\n", error.what(), must_mention.c_str());
            return false;
        }
        return true;
    }
    return false;
}

std::vector<std::string> unit_lines()
{
    std::ifstream file(unit_file);
    std::vector<std::string> lines;
    for (std::string line; std::getline(file, line);)
        lines.push_back(line);
    return lines;
}

std::string write_variant(const std::string& name, const std::vector<std::string>& lines)
{
    const std::string path = scratch + "/" + name + ".params";
    std::ofstream file(path);
    for (const auto& line : lines)
        file << line << "\n";
    return path;
}

// Unit file with the line of one key replaced, or dropped when text is empty
std::vector<std::string> replace_key(const std::string& key, const std::string& text)
{
    std::vector<std::string> result;
    for (const auto& line : unit_lines()) {
        std::istringstream stream(line);
        std::string first;
        stream >> first;
        if (first == key) {
            if (!text.empty())
                result.push_back(text);
        } else {
            result.push_back(line);
        }
    }
    return result;
}

std::string line_of(const std::string& key)
{
    const auto lines = unit_lines();
    for (std::size_t index = 0; index < lines.size(); ++index)
        if (lines[index].rfind(key + " ", 0) == 0)
            return std::to_string(index + 1);
    return "no line";
}

std::string repeat(const std::string& key, double value, int count)
{
    std::ostringstream text;
    text << key;
    for (int i = 0; i < count; ++i)
        text << " " << value;
    return text.str();
}

// Flat CTLE: a zero on the first pole, the second pole far above any step
Params ideal_params()
{
    Params params = read_params(unit_file);
    params.tx_taps = {1.0, 0.0};
    params.ctle_dc_gain = 1.0;
    params.ctle_zeros_hz = {1e9};
    params.ctle_poles_hz = {1e9, 1e15};
    params.latch_gain = 1.5;
    params.latch_vsat_mv = 1e7;
    params.offset_mv = {0.0, 0.0, 0.0};
    params.tap1_late_mv.assign(32, 0.0);
    params.noise_mv = 0.0;
    params.jitter_ui = 0.0;
    params.sampler_delay_ps = 0.0;
    params.pulse_step_ps = params.ui_ps / 8.0;
    return params;
}

// Pulse holding given values at whole UI from 2 UI on, linear between
std::vector<double> cursor_pulse(const std::vector<double>& cursors)
{
    std::vector<double> pulse(8 * (cursors.size() + 6), 0.0);
    for (std::size_t k = 0; k < cursors.size(); ++k)
        pulse[8 * (k + 2)] = cursors[k];
    for (std::size_t n = 0; n < pulse.size(); ++n) {
        if (n % 8 == 0)
            continue;
        const std::size_t left = n - n % 8;
        const std::size_t right = left + 8;
        const double fraction = (n % 8) / 8.0;
        const double upper = right < pulse.size() ? pulse[right] : 0.0;
        pulse[n] = pulse[left] + fraction * (upper - pulse[left]);
    }
    return pulse;
}

// Triangle of height peak and half-width one UI, apex at 2 UI
std::vector<double> triangle_pulse(double peak)
{
    return cursor_pulse({peak});
}

// ---- Channel and CTLE -------------------------------------------------------

void test_single_pole_step()
{
    const double pole_hz = 2e9;
    const double step_s = 5e-12;
    const double omega = 6.283185307179586 * pole_hz;
    std::vector<double> step(400, 1.0);
    step[0] = 0.0;

    const auto response = filter_piecewise_linear(step, step_s, partial_fractions(1.0, {}, {pole_hz}),
                                                  step.size());

    // Ramp over the first step, then the exponential approach to 1
    double worst = 0.0;
    for (std::size_t n = 1; n < step.size(); ++n) {
        const double after = (n - 1) * step_s;
        const double expected = 1.0 - (1.0 - std::exp(-omega * step_s)) / (omega * step_s)
                                      * std::exp(-omega * after);
        worst = std::max(worst, std::fabs(response[n] - expected));
    }
    near(worst, 0.0, 1e-12, "largest error against the analytic step response");

    // One time constant after the ramp's middle reads about 1 - 1/e
    const std::size_t tau_index = static_cast<std::size_t>(std::lround(1.0 / omega / step_s + 0.5));
    near(response[tau_index], 1.0 - std::exp(-1.0), 0.02, "step response at one time constant");
    near(response[0], 0.0, 0.0, "response before the step");
}

void test_pulse_is_difference_of_steps()
{
    const double step_s = 2e-12;
    const auto sections = partial_fractions(2.0, {0.5e9}, {1.5e9, 6e9});
    std::vector<double> step(600, 1.0), late(600, 1.0), pulse(600, 0.0);
    step[0] = 0.0;
    for (int n = 0; n <= 100; ++n)
        late[n] = 0.0;
    for (int n = 0; n < 600; ++n)
        pulse[n] = step[n] - late[n];

    const auto a = filter_piecewise_linear(step, step_s, sections, 600);
    const auto b = filter_piecewise_linear(late, step_s, sections, 600);
    const auto c = filter_piecewise_linear(pulse, step_s, sections, 600);
    double worst = 0.0;
    for (int n = 0; n < 600; ++n)
        worst = std::max(worst, std::fabs(c[n] - (a[n] - b[n])));
    near(worst, 0.0, 1e-12, "pulse against the difference of two steps");

    // Long step settles at the DC gain, and the zero below the poles peaks it first
    std::vector<double> long_step(20000, 1.0);
    long_step[0] = 0.0;
    const auto settled = filter_piecewise_linear(long_step, step_s, sections, long_step.size());
    near(settled.back(), 2.0, 1e-6, "CTLE step response at the end");
    double highest = 0.0;
    for (double value : settled)
        highest = std::max(highest, value);
    check(highest > 2.5, "a zero below the poles must overshoot the DC gain");
}

void test_zero_cancels_pole()
{
    const double step_s = 3e-12;
    std::vector<double> pulse(300, 0.0);
    for (int n = 20; n < 131; ++n)
        pulse[n] = 1.0;

    const auto cancelled = filter_piecewise_linear(pulse, step_s,
                                                   partial_fractions(0.7, {4e9}, {4e9, 1e9}), 300);
    const auto single = filter_piecewise_linear(pulse, step_s,
                                                partial_fractions(0.7, {}, {1e9}), 300);
    double worst = 0.0;
    for (int n = 0; n < 300; ++n)
        worst = std::max(worst, std::fabs(cancelled[n] - single[n]));
    near(worst, 0.0, 1e-12, "zero on a pole against the other pole alone");

    check(throws([] { partial_fractions(1.0, {1e9}, {1e9}); }), "as many zeros as poles must fail");
    check(throws([] { partial_fractions(1.0, {}, {1e9, 1e9}); }), "coincident poles must fail");
}

void test_transmitter_fir()
{
    Params params = ideal_params();
    params.pulse_mv = cursor_pulse({100.0});
    params.pulse19_mv = params.pulse_mv;
    params.tx_taps = {0.834, -0.166};
    const SliceModel model(params, 1);
    const double ui = params.ui_ps;
    near(model.response().at(2 * ui), 83.4, 0.01, "main cursor after the FIR");
    near(model.response().at(3 * ui), -16.6, 0.01, "post cursor after the FIR");
    near(model.response().at(1 * ui), 0.0, 0.01, "pre cursor after the FIR");
}

// ---- Codes and summing node -------------------------------------------------

void test_code_tables()
{
    const Params params = read_params(unit_file);
    near(sign_magnitude(params.tap2_mv, 0b10011, 4), -params.tap2_mv[3], 0.0, "tap2 word 0b10011");
    near(sign_magnitude(params.tap2_mv, 0b00011, 4), params.tap2_mv[3], 0.0, "tap2 word 0b00011");
    near(sign_magnitude(params.tap3_mv, 0b11111, 4), -params.tap3_mv[15], 0.0, "tap3 word 0b11111");
    near(sign_magnitude(params.trim_mv, 0b100101, 5), -params.trim_mv[5], 0.0, "trim word 0b100101");
    near(sign_magnitude(params.trim_mv, 0b011110, 5), params.trim_mv[30], 0.0, "trim word 0b011110");

    Codes codes;
    codes.tap1 = 7;
    codes.tap2 = 0b10010;
    codes.tap3 = 0b00100;
    codes.trim_e = 0b000011;
    codes.trim_o = 0b100001;
    codes.trim_x = 0;
    codes.lvl = 9;
    const Weights weights = decode_weights(params, codes, {10.0, 0.0, -4.0});
    near(weights.tap1, 29.4, 1e-12, "tap1 code 7");
    near(weights.tap1_late, 0.7, 1e-12, "tap1 late code 7");
    near(weights.tap2, -8.0, 1e-12, "tap2 word 0b10010");
    near(weights.tap3, 10.0, 1e-12, "tap3 word 0b00100");
    near(weights.level, 72.0, 1e-12, "level code 9");
    near(weights.static_mv[even_latch], 2.0 + 10.0 + 9.0, 1e-12, "E offset, extra and trim");
    near(weights.static_mv[odd_latch], -1.5 - 3.0, 1e-12, "O offset and trim");
    near(weights.static_mv[error_latch], 0.5 - 4.0, 1e-12, "X offset and extra");

    // Sign 0 lowers the node when the earlier bit was a 1
    const double base = summing_mv(params, weights, odd_latch, 0.0, {-1, -1, -1});
    const double tap1_high = summing_mv(params, weights, odd_latch, 0.0, {1, -1, -1});
    near(tap1_high - base, -2.0 * 29.4, 1e-9, "tap1 with s[n-1] from -1 to +1");
    const double tap2_high = summing_mv(params, weights, odd_latch, 0.0, {-1, 1, -1});
    near(tap2_high - base, 2.0 * 8.0, 1e-9, "negative tap2 with s[n-2] from -1 to +1");
    const double tap3_high = summing_mv(params, weights, odd_latch, 0.0, {-1, -1, 1});
    near(tap3_high - base, -2.0 * (10.0 + 0.7), 1e-9, "tap3 and late tap1 on s[n-3]");
    const double x_minus_e = summing_mv(params, weights, error_latch, 0.0, {-1, -1, -1})
                           - summing_mv(params, weights, even_latch, 0.0, {-1, -1, -1});
    near(x_minus_e, (0.5 - 4.0) - (2.0 + 10.0 + 9.0) - 72.0, 1e-9, "X against E with the level");

    Codes bad;
    bad.tap1 = 32;
    check(!code_problem(bad).empty(), "tap1 word 32 must be refused");
    bad = Codes();
    bad.trim_o = 64;
    check(!code_problem(bad).empty(), "trim word 64 must be refused");
    bad = Codes();
    bad.lvl = -1;
    check(!code_problem(bad).empty(), "level word -1 must be refused");
    check(code_problem(Codes()).empty(), "zero codes are valid");
}

void test_compression()
{
    Params params = read_params(unit_file);
    params.latch_gain = 1.5;
    params.latch_vsat_mv = 100.0;
    near(tracked_mv(params, 100.0), 100.0 * std::tanh(1.5), 1e-9, "tracked 100 mV");
    near(tracked_mv(params, -100.0), -100.0 * std::tanh(1.5), 1e-9, "tracked -100 mV");
    near(tracked_mv(params, 0.1), 0.15, 1e-6, "small-signal gain");

    // CTLE compression acts ahead of the latch: 100 tanh(3 tanh(0.5)), not 200 tanh(tanh(1.5)/2)
    params.ctle_vsat_mv = 200.0;
    near(tracked_mv(params, 100.0), 100.0 * std::tanh(3.0 * std::tanh(0.5)), 1e-9, "CTLE then latch");
    near(tracked_mv(params, -100.0), -100.0 * std::tanh(3.0 * std::tanh(0.5)), 1e-9, "CTLE then latch, 0");
    near(tracked_mv(params, 0.1), 0.15, 1e-6, "small-signal gain with the CTLE compressing");
}

// ---- Parameter file ---------------------------------------------------------

void test_unit_file_reads()
{
    const Params params = read_params(unit_file);
    near(params.ui_ps, 333.333, 0.0, "ui_ps");
    check(params.corner == "unit", "corner word");
    check(params.source == "hand-written test input, no simulation run", "source text");
    check(params.pulse_mv.size() == 28 && params.pulse19_mv.size() == 28, "pulse lengths");
    check(params.ctle_poles_hz.size() == 2, "pole count");
    near(params.tap1_mv[31], 130.2, 0.0, "tap1 code 31");
    near(params.offset_mv[1], -1.5, 0.0, "O offset");
}

void test_bad_files_fail()
{
    struct Case {
        const char* name;
        std::vector<std::string> lines;
        const char* mention;
    };
    std::vector<std::string> unknown = unit_lines();
    unknown.push_back("tap4_mv 1 2 3");
    std::vector<std::string> twice = unit_lines();
    twice.push_back("noise_mv 2");

    const std::vector<Case> cases = {
        {"missing_key",       replace_key("noise_mv", ""),                               "noise_mv"},
        {"missing_corner",    replace_key("corner", ""),                                 "corner"},
        {"short_table",       replace_key("tap1_mv", repeat("tap1_mv", 1.0, 31)),        "tap1_mv"},
        {"long_table",        replace_key("level_mv", repeat("level_mv", 1.0, 33)),      "level_mv"},
        {"two_offsets",       replace_key("offset_mv", "offset_mv 1 2"),                 "offset_mv"},
        {"no_value",          replace_key("ui_ps", "ui_ps"),                             "ui_ps"},
        {"not_a_number",      replace_key("ui_ps", "ui_ps abc"),                         "ui_ps"},
        {"trailing_text",     replace_key("noise_mv", "noise_mv 1.5mV"),                 "noise_mv"},
        {"infinite",          replace_key("jitter_ui", "jitter_ui inf"),                 "jitter_ui"},
        {"not_finite",        replace_key("latch_gain", "latch_gain nan"),               "latch_gain"},
        {"overflow",          replace_key("latch_gain", "latch_gain 1e999"),             "latch_gain"},
        {"unknown_key",       unknown,                                                   "tap4_mv"},
        {"key_twice",         twice,                                                     "noise_mv"},
        {"pulse_lengths",     replace_key("pulse19_mv", "pulse19_mv 0 1 2"),             "pulse19_mv"},
        {"too_few_poles",     replace_key("ctle_poles_hz", "ctle_poles_hz 1e9"),         "ctle_poles_hz"},
        {"negative_pole",     replace_key("ctle_poles_hz", "ctle_poles_hz 1e9 -4e9"),    "ctle_poles_hz"},
        {"no_ctle_vsat",      replace_key("ctle_vsat_mv", ""),                           "ctle_vsat_mv"},
        {"zero_ctle_vsat",    replace_key("ctle_vsat_mv", "ctle_vsat_mv 0"),             "ctle_vsat_mv"},
        {"two_corner_words",  replace_key("corner", "corner tt ss"),                     "corner"},
        {"swapped_taps",      replace_key("tx_taps", "tx_taps -0.166 0.834"),            "tx_taps"},
        {"empty_file",        {},                                                        "missing key"},
    };
    for (const auto& item : cases) {
        const std::string path = write_variant(item.name, item.lines);
        check(throws([&path] { read_params(path); }, item.mention),
              std::string("file case ") + item.name + " must fail naming " + item.mention);
    }

    // File, line and key in the message, for a garbled value and a range
    const std::string path = write_variant("line_number", replace_key("ui_ps", "ui_ps 3x"));
    check(throws([&path] { read_params(path); }, path + ":" + line_of("ui_ps") + ": ui_ps:"), "message names the line");
    const std::string range = write_variant("range_line", replace_key("noise_mv", "noise_mv -1"));
    check(throws([&range] { read_params(range); }, range + ":" + line_of("noise_mv") + ": noise_mv:"),
          "range message names the line");
    check(throws([] { read_params("tests/cases/no_such_file.params"); }, "no_such_file"),
          "a missing file must fail");
}

// ---- Patterns ---------------------------------------------------------------

void test_prbs()
{
    PatternGenerator prbs7(Pattern::prbs7, 90);
    std::vector<int> bits;
    for (int n = 0; n < 3 * 127; ++n)
        bits.push_back(prbs7.next_bit());
    int ones = 0;
    bool recurrence = true, periodic = true;
    for (int n = 0; n < 127; ++n)
        ones += bits[n];
    for (int n = 7; n < static_cast<int>(bits.size()); ++n)
        recurrence = recurrence && bits[n] == (bits[n - 7] ^ bits[n - 6]);
    for (int n = 127; n < static_cast<int>(bits.size()); ++n)
        periodic = periodic && bits[n] == bits[n - 127];
    check(ones == 64, "PRBS7 holds 64 ones a period");
    check(recurrence, "PRBS7 follows x^7 + x^6 + 1");
    check(periodic, "PRBS7 repeats after 127 bits");

    PatternGenerator prbs15(Pattern::prbs15, 90);
    std::vector<int> long_bits;
    for (int n = 0; n < 32767 + 200; ++n)
        long_bits.push_back(prbs15.next_bit());
    ones = 0;
    recurrence = periodic = true;
    for (int n = 0; n < 32767; ++n)
        ones += long_bits[n];
    for (int n = 15; n < static_cast<int>(long_bits.size()); ++n)
        recurrence = recurrence && long_bits[n] == (long_bits[n - 15] ^ long_bits[n - 14]);
    for (int n = 32767; n < static_cast<int>(long_bits.size()); ++n)
        periodic = periodic && long_bits[n] == long_bits[n - 32767];
    check(ones == 16384, "PRBS15 holds 16384 ones a period");
    check(recurrence, "PRBS15 follows x^15 + x^14 + 1");
    check(periodic, "PRBS15 repeats after 32767 bits");

    PatternGenerator idle(Pattern::idle, 90);
    check(idle.next_symbol() == 0, "idle line sends 0");
    check(throws([] { PatternGenerator(Pattern::prbs7, 0); }), "seed 0 must fail");
    check(throws([] { PatternGenerator(Pattern::prbs7, 128); }), "seed 128 must fail");
}

// ---- Deterministic eye ------------------------------------------------------

void test_ideal_eye()
{
    Params params = ideal_params();
    params.pulse_mv = cursor_pulse({100.0, 30.0});
    params.pulse19_mv = params.pulse_mv;
    const double tap1_code_weight = params.tap1_mv[11];     // 46.2 mV
    params.latch_gain = 1.5;

    SliceModel model(params, 1);
    model.set_pattern(Pattern::prbs7);
    check(model.main_cursor() == 2, "main cursor at 2 UI");

    // Without DFE the eye is 2 g (h0 - h1)
    near(model.eye_mv(), 2.0 * 1.5 * (100.0 - 30.0), 0.01, "eye with tap 1 at 0");

    // Tap 1 cancelling g h1 exactly opens it to 2 g h0
    Params matched = params;
    matched.tap1_mv[11] = 1.5 * 30.0;
    SliceModel cancelled(matched, 1);
    cancelled.set_pattern(Pattern::prbs7);
    Codes codes;
    codes.tap1 = 11;
    cancelled.set_codes(codes);
    near(cancelled.eye_mv(), 300.0, 0.01, "eye with tap 1 equal to g h1");

    // Tap 1 at 46.2 mV over-cancels by 1.2 mV
    model.set_codes(codes);
    near(model.eye_mv(), 300.0 - 2.0 * (tap1_code_weight - 45.0), 0.01, "eye with tap 1 over g h1");

    // Offset on one latch closes the pooled eye by that offset, either latch
    cancelled.set_extra_offset_mv(even_latch, 10.0);
    near(cancelled.eye_mv(), 290.0, 0.01, "eye with E 10 mV high");
    cancelled.set_extra_offset_mv(even_latch, 0.0);
    cancelled.set_extra_offset_mv(odd_latch, 10.0);
    near(cancelled.eye_mv(), 290.0, 0.01, "eye with O 10 mV high");
    cancelled.set_extra_offset_mv(odd_latch, -25.0);
    near(cancelled.eye_mv(), 275.0, 0.01, "eye with O 25 mV low");

    // Tap 1's late weight on a zero h3 costs twice its weight
    Params late = matched;
    late.tap1_late_mv[11] = 1.1;
    SliceModel unsettled(late, 1);
    unsettled.set_pattern(Pattern::prbs7);
    unsettled.set_codes(codes);
    near(unsettled.eye_mv(), 300.0 - 2.0 * 1.1, 0.01, "eye with a late tap-1 weight of 1.1 mV");

    // Wrong-signed tap 2 against a zero h2 costs twice its weight
    codes.tap2 = 0b10010;
    cancelled.set_extra_offset_mv(odd_latch, 0.0);
    cancelled.set_codes(codes);
    near(cancelled.eye_mv(), 300.0 - 2.0 * 8.0, 0.01, "eye with tap 2 at -8 mV");

    // Compression: 100 tanh(1.5 * 100 / 100) a side
    Params compressed = matched;
    compressed.latch_vsat_mv = 100.0;
    compressed.tap1_mv[11] = 0.0;
    compressed.pulse_mv = cursor_pulse({100.0});
    compressed.pulse19_mv = compressed.pulse_mv;
    SliceModel squeezed(compressed, 1);
    squeezed.set_pattern(Pattern::prbs15);
    near(squeezed.eye_mv(), 200.0 * std::tanh(1.5), 0.01, "compressed eye on PRBS15");

    // Half a UI late the main cursor halves and a pre-cursor of the same size appears
    squeezed.set_phase_ps(params.ui_ps / 2.0);
    near(squeezed.eye_mv(), 0.0, 0.01, "eye half a UI late");

    SliceModel idle(params, 1);
    check(throws([&idle] { idle.eye_mv(); }, "idle"), "eye on an idle line must fail");
    check(throws([&model] { Codes wrong; wrong.tap3 = 40; model.set_codes(wrong); }, "tap3"),
          "tap3 word 40 must fail");
}

void test_sampler_timing()
{
    // A quarter UI late on h0 = 100, h1 = 30: cursors 82.5, 22.5 after and 25 before
    Params params = ideal_params();
    params.pulse_mv = cursor_pulse({100.0, 30.0});
    params.pulse19_mv = params.pulse_mv;
    const double quarter = params.ui_ps / 4.0;

    SliceModel by_phase(params, 1);
    by_phase.set_pattern(Pattern::prbs7);
    by_phase.set_phase_ps(quarter);
    near(by_phase.eye_mv(), 2.0 * 1.5 * (82.5 - 22.5 - 25.0), 0.01, "eye a quarter UI late by phase");

    params.sampler_delay_ps = quarter;
    SliceModel by_delay(params, 1);
    by_delay.set_pattern(Pattern::prbs7);
    near(by_delay.eye_mv(), 105.0, 0.01, "eye a quarter UI late by sampler delay");

    // The clock source wraps its delay by one period, 2 UI
    by_delay.set_phase_ps(2.0 * params.ui_ps);
    near(by_delay.eye_mv(), 105.0, 0.01, "eye with the phase one period on");
    by_delay.set_phase_ps(-2.0 * params.ui_ps);
    near(by_delay.eye_mv(), 105.0, 0.01, "eye with the phase one period back");
    by_delay.set_phase_ps(-quarter);
    near(by_delay.eye_mv(), 300.0 - 2.0 * 45.0, 0.01, "eye with phase and delay cancelling");
}

// ---- Statistical figures ----------------------------------------------------

void test_horizontal_eye()
{
    Params params = ideal_params();
    params.pulse_mv = triangle_pulse(100.0);
    params.pulse19_mv = params.pulse_mv;
    params.noise_mv = 3.0;

    // BER = Q(g A (1 - 2x) / sigma) / 2 at x UI off the apex, so the width is
    // 1 - z sigma / (g A) with Q(z) = 2e-12, z = 6.93718
    SliceModel model(params, 1);
    near(model.horizontal_eye_ui(), 1.0 - 6.93718 * 3.0 / 150.0, 0.004, "horizontal eye, noise only");

    // Jitter at 0.015 UI rms, numerical integral of the same BER: 0.74988
    params.jitter_ui = 0.015;
    SliceModel jittered(params, 1);
    near(jittered.horizontal_eye_ui(), 0.74988, 0.006, "horizontal eye with jitter");

    // Noise so large that the eye never reaches 1e-12
    params.noise_mv = 40.0;
    SliceModel closed(params, 1);
    near(closed.horizontal_eye_ui(), 0.0, 0.0, "horizontal eye with 40 mV noise");
}

void test_rate_19db()
{
    Params params = ideal_params();
    params.pulse_mv = triangle_pulse(150.0);
    params.pulse19_mv = triangle_pulse(100.0);
    params.noise_mv = 30.0;

    // Best instant is the apex: Q(1.5 * 100 / 30) = Q(5), log10 = -6.5426
    SliceModel model(params, 1);
    near(model.log10_rate_19db(), -6.54265, 0.01, "log10 BER with the 19 dB pulse");

    // Offset on E alone: half the bits at Q(4) and Q(6) each side
    model.set_extra_offset_mv(even_latch, 30.0);
    const double expected = std::log10(0.5 * (0.5 * std::erfc(4.0 / std::sqrt(2.0))
                                            + 0.5 * std::erfc(6.0 / std::sqrt(2.0))) / 2.0
                                       + 0.5 * 0.5 * std::erfc(5.0 / std::sqrt(2.0)));
    near(model.log10_rate_19db(), expected, 0.01, "log10 BER with E 30 mV high");

    params.noise_mv = 0.5;
    SliceModel quiet(params, 1);
    near(quiet.log10_rate_19db(), log10_floor, 0.0, "vanishing BER held at the floor");
}

void test_curve_figures()
{
    // Two dips of unequal depth, in both orders
    RateCurve curve;
    curve.step_ps = 1.0;
    curve.first_ps = 0.0;
    curve.rate.assign(400, 1e-3);
    for (int i = 100; i <= 200; ++i)
        curve.rate[i] = 1e-20;
    for (int i = 300; i <= 320; ++i)
        curve.rate[i] = 1e-15;
    // Edges interpolated in log10 between 1e-20 and 1e-3: 8/17 of a step out
    const double width = (100.0 + 2.0 * 8.0 / 17.0) / 100.0;
    near(horizontal_eye_ui(curve, 100.0), width, 1e-9, "eye at the deeper left dip");
    near(best_log10_rate(curve), -20.0, 1e-9, "best rate at the left dip");

    RateCurve mirrored = curve;
    std::reverse(mirrored.rate.begin(), mirrored.rate.end());
    near(horizontal_eye_ui(mirrored, 100.0), width, 1e-9, "eye at the deeper right dip");
    near(best_log10_rate(mirrored), -20.0, 1e-9, "best rate at the right dip");

    RateCurve empty;
    empty.step_ps = 1.0;
    check(throws([&empty] { horizontal_eye_ui(empty, 100.0); }), "empty curve must fail");
    check(throws([&empty] { best_log10_rate(empty); }), "empty curve must fail for the rate");
    RateCurve garbled = curve;
    garbled.rate[10] = std::nan("");
    check(throws([&garbled] { best_log10_rate(garbled); }), "a NaN in the curve must fail");
}

// ---- Running lane -----------------------------------------------------------

// Error rate of the word stream against the sent PRBS7, main cursor at 2 UI
double stream_error_rate(const Params& params, double phase_ps, int words,
                         const Codes& codes = Codes())
{
    SliceModel model(params, 5);
    model.set_codes(codes);
    model.set_pattern(Pattern::prbs7);
    model.set_phase_ps(phase_ps);
    PatternGenerator sent(Pattern::prbs7, lane_seed);
    std::vector<int> bits;
    for (int n = 0; n < 16 * words; ++n)
        bits.push_back(sent.next_bit());

    int errors = 0, compared = 0;
    for (int word = 0; word < words; ++word) {
        const Word received = model.next_word();
        for (int i = 0; i < 16; ++i) {
            const int n = 16 * word + i;
            if (n < 8)
                continue;
            errors += static_cast<int>((received.data >> i) & 1u) != bits[n - 2];
            ++compared;
        }
    }
    return static_cast<double>(errors) / compared;
}

void test_noise_and_jitter_in_words()
{
    // Sampling 0.4 UI after the apex leaves g (60 - 40) = 30 mV when the
    // earlier bit differs and 150 mV when it repeats
    Params params = ideal_params();
    params.pulse_mv = triangle_pulse(100.0);
    params.pulse19_mv = params.pulse_mv;
    const double phase = 0.4 * params.ui_ps;
    const double half_q2 = 0.5 * 0.5 * std::erfc(2.0 / std::sqrt(2.0));

    near(stream_error_rate(params, phase, 2000), 0.0, 0.0, "error rate without noise or jitter");

    // 15 mV rms puts the 30 mV margin at 2 sigma
    Params noisy = params;
    noisy.noise_mv = 15.0;
    near(stream_error_rate(noisy, phase, 4000), half_q2, 0.15 * half_q2, "error rate with noise");

    // 0.05 UI rms crosses the 0.1 UI left to the half-UI point at 2 sigma
    Params jittery = params;
    jittery.jitter_ui = 0.05;
    near(stream_error_rate(jittery, phase, 4000), half_q2, 0.15 * half_q2, "error rate with jitter");
}

void test_feedback_in_words()
{
    // h1 above h0 closes the eye unless tap 1 feeds back the last decision
    Params params = ideal_params();
    params.latch_gain = 1.0;
    params.pulse_mv = cursor_pulse({100.0, 110.0});
    params.pulse19_mv = params.pulse_mv;
    params.tap1_mv[26] = 110.0;
    Codes codes;
    check(stream_error_rate(params, 0.0, 500, codes) > 0.3, "h1 above h0 without tap 1 fails");
    codes.tap1 = 26;
    near(stream_error_rate(params, 0.0, 500, codes), 0.0, 0.0, "tap 1 at 110 mV against h1");

    // The same through tap 2 on a pulse with h2 only, sign bit clear
    params.pulse_mv = cursor_pulse({100.0, 0.0, 110.0});
    params.pulse19_mv = params.pulse_mv;
    params.tap2_mv[15] = 110.0;
    codes = Codes();
    codes.tap2 = 15;
    near(stream_error_rate(params, 0.0, 500, codes), 0.0, 0.0, "tap 2 at 110 mV against h2");
    codes.tap2 = 0b11111;
    check(stream_error_rate(params, 0.0, 500, codes) > 0.3, "tap 2 with the sign set fails");
}

// ---- DPI --------------------------------------------------------------------

std::vector<int> run_words(int count, std::vector<int>* errors)
{
    std::vector<int> bits;
    for (int word = 0; word < count; ++word) {
        int d = -1, e = -1;
        model_word(&d, &e);
        for (int i = 0; i < 16; ++i)
            bits.push_back((d >> i) & 1);
        if (errors)
            for (int k = 0; k < 8; ++k)
                errors->push_back((e >> k) & 1);
    }
    return bits;
}

void test_dpi_word_order()
{
    check(model_open(unit_file.c_str(), 7) == 0, "model_open on the unit file");
    model_pattern(7);
    model_codes(0, 0, 0, 0, 0, 0, 0);

    // Phase sweep as the logic runs it, then the best phase
    double best_phase = 0.0, best_eye = -1e9;
    for (double phase = 0.0; phase < 666.0; phase += 333.333 / 16.0) {
        model_phase_ps(phase);
        const double eye = model_eye_mv();
        if (eye > best_eye) {
            best_eye = eye;
            best_phase = phase;
        }
    }
    model_phase_ps(best_phase);
    check(best_eye > 150.0, "unit file eye above 150 mV at the best phase");

    run_words(4, nullptr);
    std::vector<int> errors;
    const std::vector<int> bits = run_words(40, &errors);

    // d[0] earliest: the stream in port order follows the PRBS7 recurrence
    bool recurrence = true;
    for (std::size_t n = 7; n < bits.size(); ++n)
        recurrence = recurrence && bits[n] == (bits[n - 7] ^ bits[n - 6]);
    check(recurrence, "bits in d[0]..d[15] order follow x^7 + x^6 + 1");

    // e[k] is X on the bit of d[2k], which differs from d[2k+1] often
    bool even_match = true;
    int odd_differs = 0;
    for (std::size_t k = 0; k < errors.size(); ++k) {
        even_match = even_match && errors[k] == bits[2 * k];
        odd_differs += errors[k] != bits[2 * k + 1];
    }
    check(even_match, "e[k] equals d[2k] with the level at 0");
    check(odd_differs > 50, "e[k] must differ from d[2k+1] on a PRBS");

    // A large offset on E alone forces the even bits
    model_extra_offset_mv(0, 1000.0);
    run_words(1, nullptr);
    std::vector<int> forced_errors;
    const std::vector<int> forced = run_words(8, &forced_errors);
    bool even_high = true;
    int odd_ones = 0;
    for (std::size_t n = 0; n < forced.size(); n += 2) {
        even_high = even_high && forced[n] == 1;
        odd_ones += forced[n + 1];
    }
    check(even_high, "E held high sets every even bit");
    check(odd_ones > 10 && odd_ones < 54, "odd bits keep their pattern");
    model_extra_offset_mv(0, 0.0);

    // Level above every data level holds X at 0
    model_codes(0, 0, 0, 0, 0, 0, 31);
    std::vector<int> level_errors;
    run_words(8, &level_errors);
    int error_ones = 0;
    for (int bit : level_errors)
        error_ones += bit;
    check(error_ones == 0, "level at 248 mV holds every e at 0");

    // A bad word is refused and leaves the last codes
    model_codes(0, 0, 0, 0, 0, 0, 32);
    level_errors.clear();
    run_words(4, &level_errors);
    error_ones = 0;
    for (int bit : level_errors)
        error_ones += bit;
    check(error_ones == 0, "level word 32 refused, level 31 kept");

    check(model_heye_ui() > 0.3, "unit file horizontal eye above 0.3 UI");
    check(model_log10_ber_19db() < -12.0, "unit file 19 dB BER below 1e-12");
    model_close();
}

void test_dpi_failures()
{
    check(model_open("tests/cases/no_such_file.params", 1) != 0, "model_open on a missing file");
    int d = 5, e = 5;
    model_word(&d, &e);
    check(d == 0 && e == 0, "model_word on no model gives zeros");
    check(model_eye_mv() == 0.0, "model_eye_mv on no model gives 0");
    check(model_heye_ui() == 0.0, "model_heye_ui on no model gives 0");
    check(model_log10_ber_19db() == 0.0, "model_log10_ber_19db on no model gives 0");
    model_codes(1, 2, 3, 4, 5, 6, 7);
    model_phase_ps(10.0);
    model_pattern(7);
    model_extra_offset_mv(1, 2.0);
    model_close();

    check(model_open(unit_file.c_str(), 1) == 0, "model_open again");
    model_pattern(9);
    check(model_eye_mv() == 0.0, "pattern 9 refused, line stays idle");
    model_extra_offset_mv(3, 1.0);
    model_close();
}

void test_repeatable_noise()
{
    auto stream = [](int seed) {
        model_open(unit_file.c_str(), seed);
        model_pattern(15);
        model_phase_ps(250.0);
        const std::vector<int> bits = run_words(50, nullptr);
        model_close();
        return bits;
    };
    check(stream(3) == stream(3), "same seed gives the same words");

    Gaussian random(11);
    double sum = 0.0, squares = 0.0;
    const int count = 200000;
    for (int i = 0; i < count; ++i) {
        const double value = random.next();
        sum += value;
        squares += value * value;
    }
    near(sum / count, 0.0, 0.01, "Gaussian mean");
    near(std::sqrt(squares / count), 1.0, 0.01, "Gaussian rms");
}

// ---- Runner -----------------------------------------------------------------

struct Test {
    const char* name;
    std::function<void()> run;
};

}  // namespace

int main(int argc, char** argv)
{
    // PRBS bits for the comparison with the bench transmitter
    if (argc == 4 && std::strcmp(argv[1], "--prbs7") == 0) {
        PatternGenerator generator(Pattern::prbs7, static_cast<unsigned>(std::atoi(argv[2])));
        for (int n = std::atoi(argv[3]); n > 0; --n)
            std::printf("%d", generator.next_bit());
        std::printf("\n");
        return 0;
    }
    for (int i = 1; i + 1 < argc; i += 2) {
        if (std::strcmp(argv[i], "--params") == 0)
            unit_file = argv[i + 1];
        else if (std::strcmp(argv[i], "--scratch") == 0)
            scratch = argv[i + 1];
    }

    const std::vector<Test> tests = {
        {"single_pole_step",          test_single_pole_step},
        {"pulse_is_difference_of_steps", test_pulse_is_difference_of_steps},
        {"zero_cancels_pole",         test_zero_cancels_pole},
        {"transmitter_fir",           test_transmitter_fir},
        {"code_tables",               test_code_tables},
        {"compression",               test_compression},
        {"unit_file_reads",           test_unit_file_reads},
        {"bad_files_fail",            test_bad_files_fail},
        {"prbs",                      test_prbs},
        {"ideal_eye",                 test_ideal_eye},
        {"sampler_timing",            test_sampler_timing},
        {"horizontal_eye",            test_horizontal_eye},
        {"rate_19db",                 test_rate_19db},
        {"curve_figures",             test_curve_figures},
        {"noise_and_jitter_in_words", test_noise_and_jitter_in_words},
        {"feedback_in_words",         test_feedback_in_words},
        {"dpi_word_order",            test_dpi_word_order},
        {"dpi_failures",              test_dpi_failures},
        {"repeatable_noise",          test_repeatable_noise},
    };

    int failed_tests = 0;
    for (const auto& test : tests) {
        current = test.name;
        const int before = failures;
        try {
            test.run();
        } catch (const std::exception& error) {
            ++failures;
            std::printf("  exception in %s: %s\n", test.name, error.what());
        }
        const bool passed = failures == before;
        failed_tests += !passed;
        std::printf("%s %s\n", passed ? "PASS" : "FAIL", test.name);
    }
    std::printf("%d of %zu model tests failed\n", failed_tests, tests.size());
    return failed_tests == 0 ? 0 : 1;
}
