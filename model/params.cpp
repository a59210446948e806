// ----------------------------------------------------------------------------
// params.cpp  Strict reader of the model parameter file
// ----------------------------------------------------------------------------

#include "params.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

namespace etalon {

namespace {

// ---- Key table --------------------------------------------------------------

constexpr int any_count = -1;

struct KeySpec {
    int count;          // exact count, or any_count for one or more
    bool text;          // word or free text instead of numbers
};

const std::map<std::string, KeySpec>& key_table()
{
    static const std::map<std::string, KeySpec> table = {
        {"corner",           {1,         true}},
        {"source",           {any_count, true}},
        {"ui_ps",            {1,         false}},
        {"tx_taps",          {2,         false}},
        {"pulse_step_ps",    {1,         false}},
        {"pulse_mv",         {any_count, false}},
        {"pulse19_mv",       {any_count, false}},
        {"ctle_dc_gain",     {1,         false}},
        {"ctle_zeros_hz",    {any_count, false}},
        {"ctle_poles_hz",    {any_count, false}},
        {"ctle_vsat_mv",     {1,         false}},
        {"latch_gain",       {1,         false}},
        {"latch_vsat_mv",    {1,         false}},
        {"offset_mv",        {3,         false}},
        {"tap1_mv",          {32,        false}},
        {"tap1_late_mv",     {32,        false}},
        {"tap2_mv",          {16,        false}},
        {"tap3_mv",          {16,        false}},
        {"trim_mv",          {32,        false}},
        {"level_mv",         {32,        false}},
        {"noise_mv",         {1,         false}},
        {"jitter_ui",        {1,         false}},
        {"sampler_delay_ps", {1,         false}},
    };
    return table;
}

// ---- Number parsing ---------------------------------------------------------

bool parse_number(const std::string& word, double& value)
{
    // Decimal notation only, so hex floats, "inf" and "nan" are refused here
    if (word.find_first_not_of("0123456789+-.eE") != std::string::npos)
        return false;
    const char* begin = word.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno == 0 && std::isfinite(value);
}

std::string where(const std::string& path, int line, const std::string& key)
{
    std::ostringstream text;
    text << path << ":" << line << ": " << key << ": ";
    return text.str();
}

// ---- Field assignment -------------------------------------------------------

void assign(Params& params, const std::string& key, const std::vector<double>& numbers,
            const std::string& text)
{
    auto scalar = [&numbers]() { return numbers.at(0); };

    if      (key == "corner")           params.corner = text;
    else if (key == "source")           params.source = text;
    else if (key == "ui_ps")            params.ui_ps = scalar();
    else if (key == "tx_taps")          params.tx_taps = numbers;
    else if (key == "pulse_step_ps")    params.pulse_step_ps = scalar();
    else if (key == "pulse_mv")         params.pulse_mv = numbers;
    else if (key == "pulse19_mv")       params.pulse19_mv = numbers;
    else if (key == "ctle_dc_gain")     params.ctle_dc_gain = scalar();
    else if (key == "ctle_zeros_hz")    params.ctle_zeros_hz = numbers;
    else if (key == "ctle_poles_hz")    params.ctle_poles_hz = numbers;
    else if (key == "ctle_vsat_mv")     params.ctle_vsat_mv = scalar();
    else if (key == "latch_gain")       params.latch_gain = scalar();
    else if (key == "latch_vsat_mv")    params.latch_vsat_mv = scalar();
    else if (key == "offset_mv")        params.offset_mv = numbers;
    else if (key == "tap1_mv")          params.tap1_mv = numbers;
    else if (key == "tap1_late_mv")     params.tap1_late_mv = numbers;
    else if (key == "tap2_mv")          params.tap2_mv = numbers;
    else if (key == "tap3_mv")          params.tap3_mv = numbers;
    else if (key == "trim_mv")          params.trim_mv = numbers;
    else if (key == "level_mv")         params.level_mv = numbers;
    else if (key == "noise_mv")         params.noise_mv = scalar();
    else if (key == "jitter_ui")        params.jitter_ui = scalar();
    else if (key == "sampler_delay_ps") params.sampler_delay_ps = scalar();
    else throw ParamError("no field for key " + key);
}

}  // namespace

// ---- Reader -----------------------------------------------------------------

Params read_params(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ParamError(path + ": cannot open the model parameter file");
    return parse_params(file, path);
}

Params parse_params(std::istream& input, const std::string& path)
{
    const auto& table = key_table();
    std::map<std::string, int> seen;
    Params params;
    std::string line;
    int number = 0;

    while (std::getline(input, line)) {
        ++number;
        std::istringstream stream(line);
        std::string key;
        if (!(stream >> key) || key[0] == '#')
            continue;

        auto spec = table.find(key);
        if (spec == table.end())
            throw ParamError(where(path, number, key) + "unknown key");
        if (seen.count(key))
            throw ParamError(where(path, number, key) + "given twice, first on line "
                             + std::to_string(seen[key]));
        seen[key] = number;

        std::vector<std::string> words;
        for (std::string word; stream >> word;)
            words.push_back(word);

        const int count = static_cast<int>(words.size());
        if (count == 0 || (spec->second.count != any_count && count != spec->second.count)) {
            std::string wanted = spec->second.count == any_count
                ? "one or more" : std::to_string(spec->second.count);
            throw ParamError(where(path, number, key) + "expected " + wanted
                             + " values, found " + std::to_string(count));
        }

        std::vector<double> numbers;
        std::string text;
        if (spec->second.text) {
            for (const auto& word : words)
                text += (text.empty() ? "" : " ") + word;
        } else {
            for (std::size_t index = 0; index < words.size(); ++index) {
                double value = 0.0;
                if (!parse_number(words[index], value))
                    throw ParamError(where(path, number, key) + "value " + std::to_string(index + 1)
                                     + " is not a finite number: '" + words[index] + "'");
                numbers.push_back(value);
            }
        }
        assign(params, key, numbers, text);
    }

    for (const auto& entry : table)
        if (!seen.count(entry.first))
            throw ParamError(path + ": missing key " + entry.first);

    check_params(params, path, &seen);
    return params;
}

// ---- Range checks -----------------------------------------------------------

void check_params(const Params& params, const std::string& origin,
                  const std::map<std::string, int>* lines)
{
    auto fail = [&origin, lines](const std::string& key, const std::string& message) {
        std::string place = origin;
        if (lines && lines->count(key))
            place += ":" + std::to_string(lines->at(key));
        throw ParamError(place + ": " + key + ": " + message);
    };
    auto length = [&fail](const std::vector<double>& values, std::size_t count, const char* key) {
        if (values.size() != count)
            fail(key, "expected " + std::to_string(count) + " values, found "
                      + std::to_string(values.size()));
    };
    auto finite = [&fail](const std::vector<double>& values, const char* key) {
        for (double value : values)
            if (!std::isfinite(value))
                fail(key, "holds a value that is not finite");
    };

    if (!(params.ui_ps > 0.0))
        fail("ui_ps", "must be positive");
    if (!(params.pulse_step_ps > 0.0))
        fail("pulse_step_ps", "must be positive");
    if (!(params.ctle_dc_gain > 0.0))
        fail("ctle_dc_gain", "must be positive");
    if (!(params.ctle_vsat_mv > 0.0))
        fail("ctle_vsat_mv", "must be positive");
    if (!(params.latch_gain > 0.0))
        fail("latch_gain", "must be positive");
    if (!(params.latch_vsat_mv > 0.0))
        fail("latch_vsat_mv", "must be positive");
    if (!(params.noise_mv >= 0.0))
        fail("noise_mv", "must not be negative");
    if (!(params.jitter_ui >= 0.0 && params.jitter_ui < 0.25))
        fail("jitter_ui", "must lie from 0 to 0.25");
    if (!std::isfinite(params.sampler_delay_ps))
        fail("sampler_delay_ps", "must be finite");

    length(params.tx_taps, 2, "tx_taps");
    if (!(params.tx_taps[0] > std::fabs(params.tx_taps[1])))
        fail("tx_taps", "the main tap must exceed the post tap");

    if (params.pulse_mv.size() < 2)
        fail("pulse_mv", "needs two or more points");
    length(params.pulse19_mv, params.pulse_mv.size(), "pulse19_mv");
    finite(params.pulse_mv, "pulse_mv");
    finite(params.pulse19_mv, "pulse19_mv");

    if (params.ctle_zeros_hz.empty())
        fail("ctle_zeros_hz", "needs one or more zeros");
    if (params.ctle_poles_hz.size() <= params.ctle_zeros_hz.size())
        fail("ctle_poles_hz", "needs more poles than zeros");
    for (double zero : params.ctle_zeros_hz)
        if (!(zero > 0.0 && std::isfinite(zero)))
            fail("ctle_zeros_hz", "zeros must be positive and finite");
    for (std::size_t i = 0; i < params.ctle_poles_hz.size(); ++i) {
        double pole = params.ctle_poles_hz[i];
        if (!(pole > 0.0 && std::isfinite(pole)))
            fail("ctle_poles_hz", "poles must be positive and finite");
        for (std::size_t j = 0; j < i; ++j)
            if (std::fabs(pole - params.ctle_poles_hz[j]) <= 1e-6 * pole)
                fail("ctle_poles_hz", "poles must be distinct, two lie within 1 ppm");
    }

    length(params.offset_mv,    3,  "offset_mv");
    length(params.tap1_mv,      32, "tap1_mv");
    length(params.tap1_late_mv, 32, "tap1_late_mv");
    length(params.tap2_mv,      16, "tap2_mv");
    length(params.tap3_mv,      16, "tap3_mv");
    length(params.trim_mv,      32, "trim_mv");
    length(params.level_mv,     32, "level_mv");
    for (const auto* table : {&params.offset_mv, &params.tap1_mv, &params.tap1_late_mv,
                              &params.tap2_mv, &params.tap3_mv, &params.trim_mv,
                              &params.level_mv})
        finite(*table, "code table");
}

}  // namespace etalon
