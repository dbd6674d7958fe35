// ---------------------------------------------------------------------------
// params.cpp     Reader of the loop model's parameter file
// ---------------------------------------------------------------------------
#include "params.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace {

struct Entry
{
    int                      line = 0;
    std::vector<std::string> words;
    bool                     used = false;
};

class Reader
{
public:
    Reader(const std::string& text, const std::string& source) : source_(source)
    {
        std::istringstream stream(text);
        std::string        line;
        int                number = 0;
        while (std::getline(stream, line)) {
            ++number;
            const auto hash = line.find('#');
            if (hash != std::string::npos)
                line.erase(hash);
            if (line.find_first_not_of(" \t\r") == std::string::npos)
                continue;

            const auto equals = line.find('=');
            if (equals == std::string::npos)
                fail(number, "no '=' in '" + trimmed(line) + "'");
            const std::string key = trimmed(line.substr(0, equals));
            if (key.empty() || key.find_first_of(" \t") != std::string::npos)
                fail(number, "garbled key '" + key + "'");

            Entry entry;
            entry.line = number;
            std::istringstream values(line.substr(equals + 1));
            for (std::string word; values >> word;)
                entry.words.push_back(word);
            if (entry.words.empty())
                fail(number, "key '" + key + "' has no value");

            const auto known = entries_.find(key);
            if (known != entries_.end())
                fail(number, "key '" + key + "' repeated (first on line " +
                                 std::to_string(known->second.line) + ")");
            entries_[key] = entry;
        }
    }

    std::string name(const std::string& key)
    {
        const Entry& entry = take(key);
        if (entry.words.size() != 1)
            fail(entry.line, "key '" + key + "' needs one name");
        return entry.words[0];
    }

    double number(const std::string& key) { return numbers(key, 1)[0]; }

    int line(const std::string& key) { return take(key).line; }

    std::vector<double> numbers(const std::string& key, size_t count)
    {
        const Entry& entry = take(key);
        if (entry.words.size() != count)
            fail(entry.line, "key '" + key + "' needs " + std::to_string(count) +
                                 (count == 1 ? " number" : " numbers") + ", found " +
                                 std::to_string(entry.words.size()));
        std::vector<double> values;
        for (const std::string& word : entry.words) {
            char* end   = nullptr;
            errno       = 0;
            double value = std::strtod(word.c_str(), &end);
            if (*end != '\0' || errno != 0 || !std::isfinite(value))
                fail(entry.line, "key '" + key + "': '" + word + "' is not a number");
            values.push_back(value);
        }
        return values;
    }

    std::vector<double> list(const std::string& key)
    {
        return numbers(key, take(key).words.size());
    }

    int count(const std::string& key, int minimum)
    {
        const double value = number(key);
        if (value != std::floor(value) || value < minimum || value > 1000)
            fail(take(key).line, "key '" + key + "' must be a whole number from " +
                                     std::to_string(minimum));
        return static_cast<int>(value);
    }

    void require(bool condition, const std::string& key, const std::string& rule)
    {
        if (!condition)
            fail(take(key).line, "key '" + key + "' " + rule);
    }

    void finish()
    {
        for (const auto& [key, entry] : entries_)
            if (!entry.used)
                fail(entry.line, "unknown key '" + key + "'");
    }

private:
    Entry& take(const std::string& key)
    {
        const auto found = entries_.find(key);
        if (found == entries_.end())
            throw ParamsError(source_ + ": missing key '" + key + "'");
        found->second.used = true;
        return found->second;
    }

    [[noreturn]] void fail(int line, const std::string& message) const
    {
        throw ParamsError(source_ + ":" + std::to_string(line) + ": " + message);
    }

    static std::string trimmed(const std::string& text)
    {
        const auto first = text.find_first_not_of(" \t\r");
        if (first == std::string::npos)
            return "";
        const auto last = text.find_last_not_of(" \t\r");
        return text.substr(first, last - first + 1);
    }

    std::string                  source_;
    std::map<std::string, Entry> entries_;
};

bool increasing(const std::vector<double>& values)
{
    for (size_t i = 1; i < values.size(); ++i)
        if (!(values[i] > values[i - 1]))
            return false;
    return true;
}

bool all_positive(const std::vector<double>& values)
{
    for (double value : values)
        if (!(value > 0))
            return false;
    return true;
}

bool all_at_least_zero(const std::vector<double>& values)
{
    for (double value : values)
        if (!(value >= 0))
            return false;
    return true;
}

}  // namespace

LoopParams parse_params(const std::string& text, const std::string& source, FitScope needed)
{
    Reader     reader(text, source);
    LoopParams params;
    params.source = source;

    // Scope
    const std::string scope = reader.name("fit_scope");
    reader.require(scope == "full" || scope == "loop", "fit_scope", "must be full or loop");
    params.scope = scope == "full" ? FitScope::full : FitScope::loop;
    const bool full = params.scope == FitScope::full;
    if (!full && needed == FitScope::full)
        throw ParamsError(source + ":" + std::to_string(reader.line("fit_scope")) +
                          ": a loop fit serves the step command alone, and this needs fit_scope = full");

    // Corner and filter
    params.corner  = reader.name("corner");
    params.vdd_v   = reader.number("vdd_v");
    params.temp_c  = reader.number("temp_c");
    params.fref_hz = reader.number("fref_hz");
    params.r_ohm   = reader.number("r_ohm");
    params.c1_f    = reader.number("c1_f");
    params.c2_f    = reader.number("c2_f");
    reader.require(params.vdd_v > 0, "vdd_v", "must be positive");
    reader.require(params.fref_hz > 0, "fref_hz", "must be positive");
    reader.require(params.r_ohm > 0, "r_ohm", "must be positive");
    reader.require(params.c1_f > 0, "c1_f", "must be positive");
    reader.require(params.c2_f > 0, "c2_f", "must be positive");

    // Ring
    const int vco_points = reader.count("vco_points", minimum_points);
    params.vco_vctrl_v   = reader.numbers("vco_vctrl_v", vco_points);
    reader.require(increasing(params.vco_vctrl_v), "vco_vctrl_v", "must increase");
    std::vector<int> bands;
    if (full) {
        for (int band = 0; band < ring_bands; ++band)
            bands.push_back(band);
    } else {
        const double band = reader.number("vco_band");
        reader.require(band == std::floor(band) && band >= 0 && band < ring_bands, "vco_band",
                       "must be a band from 0 to " + std::to_string(ring_bands - 1));
        params.vco_band = static_cast<int>(band);
        bands           = {params.vco_band};
    }
    for (int band : bands) {
        const std::string key = "vco_b" + std::to_string(band) + "_hz";
        params.vco_hz[band]   = reader.numbers(key, vco_points);
        reader.require(all_positive(params.vco_hz[band]), key, "must be positive");
    }

    // Every band at the middle point of the window, which the fitted band
    // must repeat
    if (!full) {
        reader.require(vco_points % 2 == 1, "vco_points", "must be odd in a loop fit");
        params.vco_mid_hz = reader.numbers("vco_mid_hz", ring_bands);
        reader.require(all_positive(params.vco_mid_hz), "vco_mid_hz", "must be positive");
        reader.require(params.vco_mid_hz[params.vco_band] == params.vco_hz[params.vco_band][vco_points / 2],
                       "vco_mid_hz", "must hold the middle point of vco_b" + std::to_string(params.vco_band) +
                                         "_hz in band " + std::to_string(params.vco_band));
    }
    params.vco_pole_s = reader.number("vco_pole_s");
    reader.require(params.vco_pole_s >= 0, "vco_pole_s", "must not be negative");

    // Pump, offset sink and DAC
    const int cp_points  = reader.count("cp_points", minimum_points);
    params.cp_vctrl_v    = reader.numbers("cp_vctrl_v", cp_points);
    params.cp_up_a       = reader.numbers("cp_up_a", cp_points);
    params.cp_up_fixed_c = reader.numbers("cp_up_fixed_c", cp_points);
    params.cp_dn_a       = reader.numbers("cp_dn_a", cp_points);
    params.cp_offset_a   = reader.numbers("cp_offset_a", cp_points);
    params.cp_reset_c    = reader.numbers("cp_reset_c", cp_points);
    reader.require(increasing(params.cp_vctrl_v), "cp_vctrl_v", "must increase");
    reader.require(all_positive(params.cp_up_a), "cp_up_a", "must be positive");
    reader.require(all_positive(params.cp_dn_a), "cp_dn_a", "must be positive (it sinks)");
    reader.require(all_at_least_zero(params.cp_offset_a), "cp_offset_a",
                   "must not be negative (it sinks)");
    for (int i = 0; i < thermometer_cells; ++i) {
        const std::string key = "dac_th" + std::to_string(i) + "_a";
        params.dac_th_a[i]    = reader.numbers(key, cp_points);
        reader.require(all_at_least_zero(params.dac_th_a[i]), key, "must not be negative (it sinks)");
    }
    for (int k = 0; k < binary_cells; ++k) {
        const std::string key = "dac_bn" + std::to_string(k) + "_a";
        params.dac_bn_a[k]    = reader.numbers(key, cp_points);
        reader.require(all_at_least_zero(params.dac_bn_a[k]), key, "must not be negative (it sinks)");
    }
    params.dac_window_c = reader.numbers("dac_window_c", cp_points);

    // Gain law
    if (full) {
        params.dac_gain_codes = reader.list("dac_gain_codes");
        const auto& codes     = params.dac_gain_codes;
        reader.require(codes.size() >= static_cast<size_t>(minimum_gain_codes), "dac_gain_codes",
                       "needs at least " + std::to_string(minimum_gain_codes) + " codes");
        reader.require(increasing(codes), "dac_gain_codes", "must increase");
        std::set<double> listed(codes.begin(), codes.end());
        reader.require(listed.count(0) && listed.count(cell_gain_code) && listed.count(255), "dac_gain_codes",
                       "must hold 0, 128 and 255");
        for (double code : codes)
            reader.require(code == std::floor(code) && code >= 0 && code <= 255, "dac_gain_codes",
                           "must hold whole codes from 0 to 255");
        params.dac_gain_factor = reader.numbers("dac_gain_factor", codes.size());
        reader.require(all_positive(params.dac_gain_factor), "dac_gain_factor", "must be positive");
        // A weak bit can make the law fall at its carry, as the real DAC does
        // at some seeds, so only the span from the first code to the last
        // must rise.
        reader.require(params.dac_gain_factor.front() < params.dac_gain_factor.back(), "dac_gain_factor",
                       "must rise from the first code to the last");
    }

    // Divider and detector
    params.div_e_delay_s = reader.number("div_e_delay_s");
    params.div_div_tvco  = reader.number("div_div_tvco");
    params.div_win_tvco  = reader.number("div_win_tvco");
    params.div_smp_tvco  = reader.number("div_smp_tvco");
    params.pfd_reset_s   = reader.number("pfd_reset_s");
    reader.require(params.div_e_delay_s >= 0, "div_e_delay_s", "must not be negative");
    reader.require(params.div_div_tvco > 0, "div_div_tvco", "must be positive");
    reader.require(params.div_win_tvco > 0, "div_win_tvco", "must be positive");
    reader.require(params.div_smp_tvco > params.div_win_tvco, "div_smp_tvco",
                   "must follow the window's close");
    reader.require(params.div_smp_tvco + 4 < 15, "div_smp_tvco",
                   "must end before the chain samples the modulus (15 periods)");
    reader.require(params.pfd_reset_s > 0, "pfd_reset_s", "must be positive");

    // The ring's pole must stay clear of the filter's own time constant,
    // where the lagged solution has no separate exponential.
    const double filter_tau = params.r_ohm * params.c1_f * params.c2_f / (params.c1_f + params.c2_f);
    reader.require(params.vco_pole_s < 0.5 * filter_tau, "vco_pole_s",
                   "must lie below half the filter's R C1 C2 / (C1 + C2)");
    if (!full) {
        reader.finish();
        return params;
    }

    // Sensor
    params.sensor_gain_v1        = reader.number("sensor_gain_v1");
    params.sensor_gain_vctrl     = reader.number("sensor_gain_vctrl");
    params.sensor_feedback_v     = reader.number("sensor_feedback_v");
    params.sensor_offset_ahead_v = reader.number("sensor_offset_ahead_v");
    params.sensor_offset_after_v = reader.number("sensor_offset_after_v");
    params.sensor_noise_v        = reader.number("sensor_noise_v");
    reader.require(params.sensor_feedback_v > 0, "sensor_feedback_v", "must be positive");
    reader.require(params.sensor_noise_v >= 0, "sensor_noise_v", "must not be negative");

    // Preset
    params.preset_level_v         = reader.number("preset_level_v");
    params.preset_tau_s           = reader.number("preset_tau_s");
    params.preset_release_vctrl_v = reader.number("preset_release_vctrl_v");
    params.preset_release_v1_v    = reader.number("preset_release_v1_v");
    reader.require(params.preset_level_v > 0 && params.preset_level_v < params.vdd_v, "preset_level_v",
                   "must lie between 0 and vdd_v");
    reader.require(params.preset_tau_s > 2 * params.vco_pole_s, "preset_tau_s",
                   "must be positive and above twice vco_pole_s");

    reader.finish();
    return params;
}

LoopParams read_params(const std::string& path, FitScope needed)
{
    std::ifstream file(path);
    if (!file)
        throw ParamsError(path + ": cannot read file");
    std::ostringstream text;
    text << file.rdbuf();
    if (file.bad())
        throw ParamsError(path + ": read error");
    return parse_params(text.str(), path, needed);
}

// ---------------------------------------------------------------------------
// Scope
// ---------------------------------------------------------------------------

void require_band(const LoopParams& params, int band)
{
    if (params.band_fitted(band))
        return;
    std::string message = params.source + ": band " + std::to_string(band) + " was not fitted";
    if (params.scope == FitScope::loop)
        message += ": this loop fit holds band " + std::to_string(params.vco_band) +
                   " alone, and the others at mid-window for a held filter";
    throw ParamsError(message);
}

void require_gain_code(const LoopParams& params, int code)
{
    if (params.scope == FitScope::loop && code != cell_gain_code)
        throw ParamsError(params.source + ": gain code " + std::to_string(code) +
                          " has no gain law in this loop fit, whose DAC cells were measured at code " +
                          std::to_string(cell_gain_code) + " alone");
}
