// ----------------------------------------------------------------------------
// ami.cpp  IBIS-AMI receiver on the slice model
// ----------------------------------------------------------------------------

#include "ami.h"

#include <algorithm>
#include <array>
#include <cctype>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "channel.h"
#include "latch.h"
#include "model.h"
#include "params.h"

namespace etalon {

namespace {

// ---- Settings ---------------------------------------------------------------

constexpr const char* root_name          = "etalon_rx";
constexpr long        fewest_per_ui      = 8;
constexpr long        most_per_ui        = 1024;
constexpr long        shortest_row_ui    = 4;
constexpr double      bit_time_tolerance = 0.01;
constexpr double      integer_tolerance  = 1e-6;
constexpr double      flat_top           = 1e-3;

// The NRZ stimulus swings +-0.5, so a symbol is half the unit pulse
constexpr double      symbol_scale       = 0.5;

// Sign-sign LMS of the logic, in shorter blocks so a link run adapts in
// about 37k bits of PRBS7 instead of half a million
constexpr int         level_updates      = 32;
constexpr int         tap_updates        = 256;
constexpr int         averaged_updates   = 128;
constexpr int         block_samples      = 32;

// Bang-bang clock recovery step a vote
constexpr double      recovery_step_ui   = 1.0 / 256;

// Comparator noise on the decisions only, seeded so every run repeats
constexpr std::uint64_t noise_seed       = 90;

class AmiError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

std::string number_text(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

// ---- Parameter string -------------------------------------------------------

struct Branch {
    std::string name;
    std::vector<std::string> values;
    std::vector<Branch> children;
};

class Reader {
public:
    explicit Reader(const std::string& text) : text_(text) {}

    Branch root()
    {
        skip_space();
        Branch branch = read_branch();
        skip_space();
        if (position_ != text_.size())
            fail("text follows the closing parenthesis of the root");
        return branch;
    }

private:
    [[noreturn]] void fail(const std::string& what) const
    {
        throw AmiError("AMI_parameters_in, character " + std::to_string(position_ + 1) + ": " + what);
    }

    void skip_space()
    {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    std::string read_atom()
    {
        if (text_[position_] == '"') {
            const std::size_t close = text_.find('"', position_ + 1);
            if (close == std::string::npos)
                fail("string without its closing quote");
            std::string atom = text_.substr(position_ + 1, close - position_ - 1);
            position_ = close + 1;
            return atom;
        }
        const std::size_t start = position_;
        while (position_ < text_.size() && text_[position_] != '(' && text_[position_] != ')'
               && text_[position_] != '"' && !std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
        return text_.substr(start, position_ - start);
    }

    Branch read_branch()
    {
        if (position_ >= text_.size() || text_[position_] != '(')
            fail("expected '('");
        ++position_;
        skip_space();
        if (position_ >= text_.size() || text_[position_] == '(' || text_[position_] == ')')
            fail("a branch must start with its name");
        Branch branch;
        branch.name = read_atom();
        while (true) {
            skip_space();
            if (position_ >= text_.size())
                fail("unbalanced parentheses, '" + branch.name + "' is never closed");
            if (text_[position_] == ')') {
                ++position_;
                return branch;
            }
            if (text_[position_] == '(')
                branch.children.push_back(read_branch());
            else
                branch.values.push_back(read_atom());
        }
    }

    const std::string& text_;
    std::size_t position_ = 0;
};

std::string chosen_corner(const std::string& parameters_in)
{
    const Branch root = Reader(parameters_in).root();
    if (root.name != root_name)
        throw AmiError("AMI_parameters_in: root is '" + root.name + "', expected '" + root_name + "'");
    if (!root.values.empty())
        throw AmiError("AMI_parameters_in: stray value '" + root.values.front() + "' under the root");

    std::string corner;
    bool found = false;
    for (const auto& branch : root.children) {
        if (branch.name != "corner")
            throw AmiError("AMI_parameters_in: unknown parameter '" + branch.name + "'");
        if (found)
            throw AmiError("AMI_parameters_in: corner is given twice");
        if (branch.values.size() != 1 || !branch.children.empty())
            throw AmiError("AMI_parameters_in: corner needs exactly one value");
        corner = branch.values.front();
        found = true;
    }
    if (!found)
        throw AmiError("AMI_parameters_in: parameter corner is missing");

    std::string known;
    for (std::size_t i = 0; i < corner_text_count; ++i) {
        if (corner == corner_texts[i].corner)
            return corner;
        known += std::string(known.empty() ? "" : ", ") + corner_texts[i].corner;
    }
    throw AmiError("AMI_parameters_in: corner '" + corner + "' is not one of " + known);
}

Params corner_params(const std::string& corner)
{
    for (std::size_t i = 0; i < corner_text_count; ++i)
        if (corner == corner_texts[i].corner) {
            std::istringstream text(corner_texts[i].text);
            return parse_params(text, corner_texts[i].origin);
        }
    throw AmiError("no parameter set for corner " + corner);
}

// ---- Code helpers -----------------------------------------------------------

int nearest_code(const std::vector<double>& table, double target)
{
    int best = 0;
    for (int code = 1; code < static_cast<int>(table.size()); ++code)
        if (std::fabs(table[code] - target) < std::fabs(table[best] - target))
            best = code;
    return best;
}

// Signed code from a magnitude table, negative for a negative target
int nearest_signed(const std::vector<double>& table, double target)
{
    const int magnitude = nearest_code(table, std::fabs(target));
    return target < 0.0 ? -magnitude : magnitude;
}

int sign_magnitude_word(int value)
{
    return value < 0 ? 16 | -value : value;
}

int step_code(int value, int direction, int lowest, int highest)
{
    return std::clamp(value + direction, lowest, highest);
}

int direction(int sum)
{
    return (sum > 0) - (sum < 0);
}

// Rounded mean as the logic takes it, floor((total + half) / count)
int rounded_mean(int total, int count)
{
    const int shifted = total + count / 2;
    return shifted >= 0 ? shifted / count : -((-shifted + count - 1) / count);
}

// ---- Receiver ---------------------------------------------------------------

class Receiver {
public:
    Receiver(const Params& params, double sample_interval, double bit_time);

    void init(double* impulse_matrix, long row_size, long aggressors);
    void get_wave(double* wave, long wave_size, double* clock_times);
    std::string parameters_out() const;

private:
    struct SignedCodes {
        int tap1 = 0;       // 0..31
        int tap2 = 0;       // -15..15
        int tap3 = 0;       // -15..15
        int level = 0;      // 0..31
    };

    void set_codes(const SignedCodes& codes);
    void data_event(double ctle_mv);
    void edge_event(double ctle_mv);
    void vote(bool error);
    void finish_block();

    Params params_;
    std::vector<PoleSection> sections_;
    double step_s_;
    double ui_s_;
    long per_ui_;

    // Equaliser state
    SectionFilter filter_;
    bool started_ = false;
    long long sample_ = 0;
    double previous_mv_ = 0.0;

    // Clock recovery
    double next_event_s_ = 0.0;
    bool edge_next_ = false;
    double data_time_s_ = 0.0;
    bool have_edge_ = false;
    bool edge_high_ = false;
    bool last_decision_ = false;
    double correction_s_ = 0.0;

    // Feedback and latches
    Gaussian random_ {noise_seed};
    long long bit_ = 0;
    History history_ {-1, -1, -1};
    SignedCodes codes_;
    Weights weights_;

    // Adaptation
    bool taps_on_ = false;
    bool adapted_ = false;
    int updates_ = 0;
    int qualified_ = 0;
    int sum1_ = 0, sum2_ = 0, sum3_ = 0, sum_level_ = 0;
    int tally1_ = 0, tally2_ = 0, tally3_ = 0, tally_level_ = 0;

    // Clock times of the present call
    double* clock_out_ = nullptr;
    long clock_count_ = 0;
    long clock_room_ = 0;
};

Receiver::Receiver(const Params& params, double sample_interval, double bit_time)
    : params_(params),
      sections_(partial_fractions(params.ctle_dc_gain, params.ctle_zeros_hz, params.ctle_poles_hz)),
      step_s_(sample_interval),
      ui_s_(bit_time),
      per_ui_(0),
      filter_(sections_, sample_interval)
{
    if (!std::isfinite(sample_interval) || !(sample_interval > 0.0))
        throw AmiError("sample_interval " + number_text(sample_interval) + " s must be positive");
    if (!std::isfinite(bit_time) || !(bit_time > 0.0))
        throw AmiError("bit_time " + number_text(bit_time) + " s must be positive");

    const double model_ui_s = params_.ui_ps * 1e-12;
    if (std::fabs(bit_time - model_ui_s) > bit_time_tolerance * model_ui_s)
        throw AmiError("bit_time " + number_text(bit_time * 1e12) + " ps differs from the "
                       + number_text(params_.ui_ps) + " ps UI the slice was characterised at");

    const double ratio = bit_time / sample_interval;
    per_ui_ = std::lround(ratio);
    if (std::fabs(ratio - static_cast<double>(per_ui_)) > integer_tolerance * ratio)
        throw AmiError("sample_interval " + number_text(sample_interval * 1e12)
                       + " ps does not divide the bit time into whole samples ("
                       + number_text(ratio) + " a UI)");
    if (per_ui_ < fewest_per_ui || per_ui_ > most_per_ui)
        throw AmiError("sample_interval gives " + std::to_string(per_ui_) + " samples a UI, outside "
                       + std::to_string(fewest_per_ui) + " to " + std::to_string(most_per_ui));
}

void Receiver::set_codes(const SignedCodes& codes)
{
    codes_ = codes;
    Codes words;
    words.tap1 = codes.tap1;
    words.tap2 = sign_magnitude_word(codes.tap2);
    words.tap3 = sign_magnitude_word(codes.tap3);
    words.lvl  = codes.level;
    weights_ = decode_weights(params_, words, {0.0, 0.0, 0.0});
}

// ---- Init: CTLE on the impulse, DFE from its cursors ------------------------

void Receiver::init(double* impulse_matrix, long row_size, long aggressors)
{
    if (!impulse_matrix)
        throw AmiError("impulse_matrix is a null pointer");
    if (aggressors < 0)
        throw AmiError("aggressors " + std::to_string(aggressors) + " is negative");
    if (row_size < shortest_row_ui * per_ui_)
        throw AmiError("row_size " + std::to_string(row_size) + " holds less than "
                       + std::to_string(shortest_row_ui) + " UI of impulse response");

    // Every row through the CTLE and the small-signal latch gain
    const auto length = static_cast<std::size_t>(row_size);
    for (long row = 0; row <= aggressors; ++row) {
        double* start = impulse_matrix + row * row_size;
        const std::vector<double> input(start, start + length);
        for (double value : input)
            if (!std::isfinite(value))
                throw AmiError("impulse_matrix row " + std::to_string(row) + " holds a value that is not finite");
        const auto output = filter_piecewise_linear(input, step_s_, sections_, length);
        for (std::size_t n = 0; n < length; ++n)
            start[n] = params_.latch_gain * output[n];
    }

    // Symbol response at the summing node in mV
    const auto span = static_cast<std::size_t>(per_ui_);
    std::vector<double> steps(length, 0.0);
    std::vector<double> symbol(length, 0.0);
    for (std::size_t n = 0; n < length; ++n) {
        steps[n] = (n > 0 ? steps[n - 1] : 0.0) + impulse_matrix[n] * step_s_;
        const double earlier = n >= span ? steps[n - span] : 0.0;
        symbol[n] = 1e3 * symbol_scale * (steps[n] - earlier);
    }

    // Main cursor in the middle of the peak, which matters for a flat-topped pulse
    const auto first = static_cast<std::size_t>(std::max_element(symbol.begin(), symbol.end()) - symbol.begin());
    if (!(symbol[first] > 0.0))
        throw AmiError("the impulse response has no positive cursor after the CTLE");
    std::size_t last = first;
    while (last + 1 < length && symbol[last + 1] >= (1.0 - flat_top) * symbol[first])
        ++last;
    const std::size_t main = (first + last) / 2;
    auto cursor = [&symbol, main, span](int k) {
        const std::size_t index = main + static_cast<std::size_t>(k) * span;
        return index < symbol.size() ? symbol[index] : 0.0;
    };

    SignedCodes codes;
    codes.tap1  = nearest_code(params_.tap1_mv, cursor(1));
    codes.tap2  = nearest_signed(params_.tap2_mv, cursor(2));
    codes.tap3  = nearest_signed(params_.tap3_mv, cursor(3));
    codes.level = nearest_code(params_.level_mv, tracked_mv(params_, cursor(0) / params_.latch_gain));
    set_codes(codes);

    // First data instant on the main cursor
    next_event_s_ = std::fmod(static_cast<double>(main) * step_s_, ui_s_);
    edge_next_ = false;
}

// ---- GetWave: CTLE, clock recovery, DFE and adaptation ----------------------

void Receiver::get_wave(double* wave, long wave_size, double* clock_times)
{
    if (!wave)
        throw AmiError("wave is a null pointer");
    if (wave_size < 0)
        throw AmiError("wave_size " + std::to_string(wave_size) + " is negative");
    clock_out_ = clock_times;
    clock_count_ = 0;
    clock_room_ = wave_size / per_ui_ + 1;

    for (long n = 0; n < wave_size; ++n) {
        const double input_mv = 1e3 * wave[n];
        if (!std::isfinite(input_mv))
            throw AmiError("wave sample " + std::to_string(n) + " is not finite");
        double ctle_mv;
        if (!started_) {
            ctle_mv = filter_.start(input_mv);
            previous_mv_ = ctle_mv;
            started_ = true;
        } else {
            ctle_mv = filter_.next(input_mv);
        }

        // Instants since the last sample, interpolated on the CTLE output
        const double now_s = static_cast<double>(sample_) * step_s_;
        while (next_event_s_ <= now_s) {
            const double fraction = 1.0 - (now_s - next_event_s_) / step_s_;
            const double at_mv = previous_mv_ + std::clamp(fraction, 0.0, 1.0) * (ctle_mv - previous_mv_);
            if (edge_next_)
                edge_event(at_mv);
            else
                data_event(at_mv);
        }

        const Latch latch = bit_ % 2 == 0 ? even_latch : odd_latch;
        wave[n] = 1e-3 * summing_mv(params_, weights_, latch, ctle_mv, history_);
        previous_mv_ = ctle_mv;
        ++sample_;
    }

    if (clock_out_)
        clock_out_[clock_count_] = -1.0;
    clock_out_ = nullptr;
}

void Receiver::data_event(double ctle_mv)
{
    const Latch latch = bit_ % 2 == 0 ? even_latch : odd_latch;
    const bool decision = summing_mv(params_, weights_, latch, ctle_mv, history_)
                        + params_.noise_mv * random_.next() > 0.0;

    // Alexander phase detector on the edge between this bit and the last
    correction_s_ = 0.0;
    if (have_edge_ && decision != last_decision_)
        correction_s_ = (edge_high_ == last_decision_ ? 1.0 : -1.0) * recovery_step_ui * ui_s_;

    // A tick before time zero would read as the list's -1 end mark
    const double tick_s = next_event_s_ - 0.5 * ui_s_;
    if (clock_out_ && clock_count_ < clock_room_ && tick_s >= 0.0)
        clock_out_[clock_count_++] = tick_s;

    // X shares the even clock and votes on even ones only
    if (latch == even_latch && decision && !adapted_)
        vote(summing_mv(params_, weights_, error_latch, ctle_mv, history_)
             + params_.noise_mv * random_.next() > 0.0);

    last_decision_ = decision;
    data_time_s_ = next_event_s_;
    next_event_s_ += 0.5 * ui_s_;
    edge_next_ = true;
}

// Feedback moves on at the edge, so each bit sees its own three predecessors
void Receiver::edge_event(double ctle_mv)
{
    edge_high_ = ctle_mv > 0.0;
    have_edge_ = true;
    history_ = {last_decision_ ? 1 : -1, history_[0], history_[1]};
    ++bit_;
    next_event_s_ = data_time_s_ + ui_s_ + correction_s_;
    edge_next_ = false;
}

// ---- Sign-sign LMS ----------------------------------------------------------

void Receiver::vote(bool error)
{
    sum1_      += error == (history_[0] > 0) ? 1 : -1;
    sum2_      += error == (history_[1] > 0) ? 1 : -1;
    sum3_      += error == (history_[2] > 0) ? 1 : -1;
    sum_level_ += error ? 1 : -1;
    if (++qualified_ >= block_samples)
        finish_block();
}

void Receiver::finish_block()
{
    const int target = taps_on_ ? tap_updates : level_updates;
    const bool averaging = taps_on_ && updates_ >= target - averaged_updates;
    const bool last = updates_ + 1 == target;

    if (averaging) {
        tally1_      += codes_.tap1;
        tally2_      += codes_.tap2;
        tally3_      += codes_.tap3;
        tally_level_ += codes_.level;
    }

    SignedCodes codes = codes_;
    if (averaging && last) {
        codes.tap1  = rounded_mean(tally1_, averaged_updates);
        codes.tap2  = rounded_mean(tally2_, averaged_updates);
        codes.tap3  = rounded_mean(tally3_, averaged_updates);
        codes.level = rounded_mean(tally_level_, averaged_updates);
    } else {
        codes.level = step_code(codes.level, direction(sum_level_), 0, 31);
        if (taps_on_) {
            codes.tap1 = step_code(codes.tap1, direction(sum1_), 0, 31);
            codes.tap2 = step_code(codes.tap2, direction(sum2_), -15, 15);
            codes.tap3 = step_code(codes.tap3, direction(sum3_), -15, 15);
        }
    }
    set_codes(codes);

    ++updates_;
    qualified_ = 0;
    sum1_ = sum2_ = sum3_ = sum_level_ = 0;
    if (last) {
        if (taps_on_) {
            adapted_ = true;
        } else {
            taps_on_ = true;
            updates_ = 0;
            tally1_ = tally2_ = tally3_ = tally_level_ = 0;
        }
    }
}

// ---- Output parameters ------------------------------------------------------

std::string Receiver::parameters_out() const
{
    return std::string("(") + root_name
         + " (tap1 " + number_text(1e-3 * weights_.tap1) + ")"
         + "(tap2 " + number_text(1e-3 * weights_.tap2) + ")"
         + "(tap3 " + number_text(1e-3 * weights_.tap3) + ")"
         + "(level " + number_text(1e-3 * weights_.level) + "))";
}

// ---- Handle -----------------------------------------------------------------

// Fixed buffers, because the simulator keeps the message pointer from
// AMI_Init and a failure in AMI_GetWave can only be reported through it
struct Handle {
    std::unique_ptr<Receiver> receiver;
    bool failed = false;
    std::array<char, 1024> message {};
    std::array<char, 256> parameters_out {};
};

template <std::size_t size>
char* put(std::array<char, size>& buffer, const std::string& text)
{
    const std::size_t count = std::min(text.size(), size - 1);
    std::copy(text.begin(), text.begin() + static_cast<std::ptrdiff_t>(count), buffer.begin());
    buffer[count] = '\0';
    return buffer.data();
}

const char* no_memory_message = "etalon_rx: error: out of memory";

}  // namespace

}  // namespace etalon

using etalon::Handle;
using etalon::put;

// ---- Entry points -----------------------------------------------------------

long AMI_Init(double* impulse_matrix, long row_size, long aggressors, double sample_interval,
              double bit_time, char* AMI_parameters_in, char** AMI_parameters_out,
              void** AMI_memory_handle, char** msg)
{
    if (!AMI_memory_handle || !msg || !AMI_parameters_out) {
        if (msg)
            *msg = const_cast<char*>("etalon_rx: error: AMI_Init got a null output pointer");
        return 0;
    }
    *AMI_memory_handle = nullptr;
    *AMI_parameters_out = nullptr;

    Handle* handle = nullptr;
    try {
        handle = new Handle;
    } catch (...) {
        *msg = const_cast<char*>(etalon::no_memory_message);
        return 0;
    }
    *AMI_memory_handle = handle;
    *msg = handle->message.data();
    *AMI_parameters_out = put(handle->parameters_out, std::string("(") + etalon::root_name + ")");

    try {
        if (!AMI_parameters_in)
            throw etalon::AmiError("AMI_parameters_in is a null pointer");
        const std::string corner = etalon::chosen_corner(AMI_parameters_in);
        const etalon::Params params = etalon::corner_params(corner);
        handle->receiver = std::make_unique<etalon::Receiver>(params, sample_interval, bit_time);
        handle->receiver->init(impulse_matrix, row_size, aggressors);
        put(handle->parameters_out, handle->receiver->parameters_out());
        put(handle->message, "etalon_rx: corner " + corner + ", CTLE and latch gain applied to "
                             + std::to_string(aggressors + 1) + " impulse row(s), DFE set from the cursors");
        return 1;
    } catch (const std::exception& error) {
        put(handle->message, std::string("etalon_rx: error: ") + error.what());
    } catch (...) {
        put(handle->message, "etalon_rx: error: unexpected failure in AMI_Init");
    }
    handle->receiver.reset();
    handle->failed = true;
    return 0;
}

long AMI_GetWave(double* wave, long wave_size, double* clock_times, char** AMI_parameters_out,
                 void* AMI_memory)
{
    auto* handle = static_cast<Handle*>(AMI_memory);
    if (!handle)
        return 0;
    if (AMI_parameters_out)
        *AMI_parameters_out = handle->parameters_out.data();
    if (handle->failed || !handle->receiver)
        return 0;
    try {
        handle->receiver->get_wave(wave, wave_size, clock_times);
        put(handle->parameters_out, handle->receiver->parameters_out());
        return 1;
    } catch (const std::exception& error) {
        put(handle->message, std::string("etalon_rx: error: ") + error.what());
    } catch (...) {
        put(handle->message, "etalon_rx: error: unexpected failure in AMI_GetWave");
    }
    handle->failed = true;
    return 0;
}

long AMI_Close(void* AMI_memory)
{
    delete static_cast<Handle*>(AMI_memory);
    return 1;
}
