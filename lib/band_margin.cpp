// ---------------------------------------------------------------------------
// band_margin.cpp     Band held from one temperature to the other
// ---------------------------------------------------------------------------
#include "band_margin.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <sstream>

namespace {

constexpr int band_count = 16;

double number_at(const std::string& text, const std::string& where)
{
    char* end = nullptr;
    errno     = 0;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno != 0 || !std::isfinite(value))
        throw BandMarginError(where + ": '" + text + "' is not a number");
    return value;
}

}   // namespace

// ---------------------------------------------------------------------------
// Tables
// ---------------------------------------------------------------------------

TuningTable parse_tuning_table(const std::string& text, const std::string& source)
{
    TuningTable table;
    table.source = source;
    table.bands.resize(band_count);
    bool have_temp = false;

    std::istringstream lines(text);
    std::string        line;
    int                number = 0;
    while (std::getline(lines, line)) {
        ++number;
        const std::string where = source + ":" + std::to_string(number);
        const std::size_t hash  = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream       fields(line);
        std::vector<std::string> words;
        std::string              word;
        while (fields >> word)
            words.push_back(word);
        if (words.empty())
            continue;

        if (words[0] == "temperature") {
            if (words.size() != 2 || have_temp)
                throw BandMarginError(where + ": one 'temperature T' line is expected");
            table.temp_c = number_at(words[1], where);
            have_temp    = true;
            continue;
        }
        if (words.size() != 3)
            throw BandMarginError(where + ": 'band vctrl_v freq_hz' expected");
        const double band = number_at(words[0], where);
        if (band != std::floor(band) || band < 0 || band >= band_count)
            throw BandMarginError(where + ": band '" + words[0] + "' is not 0 to 15");
        const double vctrl = number_at(words[1], where);
        const double freq  = number_at(words[2], where);
        if (freq <= 0)
            throw BandMarginError(where + ": frequency must be positive");
        table.bands[static_cast<int>(band)].push_back({vctrl, freq});
    }

    if (!have_temp)
        throw BandMarginError(source + ": no 'temperature T' line");
    for (int band = 0; band < band_count; ++band) {
        auto& curve = table.bands[band];
        if (curve.empty())
            throw BandMarginError(source + ": band " + std::to_string(band) + " has no point");
        std::sort(curve.begin(), curve.end(),
                  [](const TuningPoint& a, const TuningPoint& b) { return a.vctrl_v < b.vctrl_v; });
        for (std::size_t i = 1; i < curve.size(); ++i) {
            if (curve[i].vctrl_v == curve[i - 1].vctrl_v)
                throw BandMarginError(source + ": band " + std::to_string(band) +
                                      " repeats a control voltage");
            if (curve[i].freq_hz <= curve[i - 1].freq_hz)
                throw BandMarginError(source + ": band " + std::to_string(band) +
                                      " does not rise with vctrl");
        }
    }
    return table;
}

TuningTable read_tuning_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw BandMarginError(path + ": cannot be read");
    std::stringstream text;
    text << file.rdbuf();
    return parse_tuning_table(text.str(), path);
}

// ---------------------------------------------------------------------------
// Curves
// ---------------------------------------------------------------------------

double band_frequency(const std::vector<TuningPoint>& curve, double vctrl_v)
{
    if (curve.size() == 1 && std::fabs(curve[0].vctrl_v - vctrl_v) < 1e-9)
        return curve[0].freq_hz;
    if (curve.size() < 2)
        throw BandMarginError("a band has one point, away from " + std::to_string(vctrl_v) + " V");
    std::size_t upper = 1;
    while (upper + 1 < curve.size() && vctrl_v > curve[upper].vctrl_v)
        ++upper;
    const TuningPoint& a = curve[upper - 1];
    const TuningPoint& b = curve[upper];
    return a.freq_hz + (vctrl_v - a.vctrl_v) * (b.freq_hz - a.freq_hz) / (b.vctrl_v - a.vctrl_v);
}

double band_vctrl(const std::vector<TuningPoint>& curve, double freq_hz)
{
    if (curve.size() < 2)
        throw BandMarginError("a band with one point cannot give its control voltage");
    std::size_t upper = 1;
    while (upper + 1 < curve.size() && freq_hz > curve[upper].freq_hz)
        ++upper;
    const TuningPoint& a = curve[upper - 1];
    const TuningPoint& b = curve[upper];
    return a.vctrl_v + (freq_hz - a.freq_hz) * (b.vctrl_v - a.vctrl_v) / (b.freq_hz - a.freq_hz);
}

// ---------------------------------------------------------------------------
// Band search
// ---------------------------------------------------------------------------
// Trials 0 to 3 keep a band bit while the ring is at or below the target,
// trial 4 counts the result and steps to the neighbour on the target's side,
// and trial 5 keeps the neighbour only when its count is strictly nearer.

std::set<int> searched_bands(const TuningTable& table, double target_hz,
                             const SearchSettings& settings)
{
    const int count = settings.count;
    std::vector<double> edges(table.bands.size());
    for (std::size_t band = 0; band < table.bands.size(); ++band)
        edges[band] = count * band_frequency(table.bands[band], settings.search_v) / target_hz;

    auto counts_of = [&](int band) {
        const double x = edges[band];
        std::vector<int> counts{static_cast<int>(std::floor(x))};
        if (std::ceil(x) != std::floor(x))
            counts.push_back(static_cast<int>(std::ceil(x)));
        return counts;
    };

    std::set<int> chosen;
    std::function<void(int, int)> binary = [&](int band, int trial) {
        for (int measured : counts_of(band)) {
            const bool slow = measured <= count;
            const int  kept = slow ? band : band & ~(8 >> trial);
            if (trial < 3) {
                binary(kept | (4 >> trial), trial + 1);
                continue;
            }
            for (int result_count : counts_of(kept)) {
                int neighbour = -1;
                if (result_count < count && kept != 15)
                    neighbour = kept + 1;
                else if (result_count > count && kept != 0)
                    neighbour = kept - 1;
                if (neighbour < 0) {
                    chosen.insert(kept);
                    continue;
                }
                const int error_result = std::abs(result_count - count);
                for (int neighbour_count : counts_of(neighbour))
                    chosen.insert(std::abs(neighbour_count - count) >= error_result ? kept
                                                                                    : neighbour);
            }
        }
    };
    binary(8, 0);
    return chosen;
}

// ---------------------------------------------------------------------------
// Ripple excursions
// ---------------------------------------------------------------------------

RipplePoint ripple_at(const std::vector<RipplePoint>& ripple, double freq_hz)
{
    if (ripple.empty())
        throw BandMarginError("no ripple excursion");
    std::vector<RipplePoint> points = ripple;
    std::sort(points.begin(), points.end(),
              [](const RipplePoint& a, const RipplePoint& b) { return a.freq_hz < b.freq_hz; });
    if (freq_hz <= points.front().freq_hz)
        return points.front();
    if (freq_hz >= points.back().freq_hz)
        return points.back();
    std::size_t upper = 1;
    while (freq_hz > points[upper].freq_hz)
        ++upper;
    const RipplePoint& a     = points[upper - 1];
    const RipplePoint& b     = points[upper];
    const double       share = (freq_hz - a.freq_hz) / (b.freq_hz - a.freq_hz);
    return {freq_hz, a.up_v + share * (b.up_v - a.up_v), a.down_v + share * (b.down_v - a.down_v)};
}

// ---------------------------------------------------------------------------
// Spread
// ---------------------------------------------------------------------------

namespace {

void check_spread(double spread_ppm)
{
    if (!(spread_ppm >= 0 && spread_ppm <= 100000))
        throw BandMarginError("spread of " + std::to_string(spread_ppm) + " ppm is not 0 to 100000");
}

}   // namespace

double search_hz(double target_hz, double spread_ppm)
{
    check_spread(spread_ppm);
    return target_hz * (1 - 0.5e-6 * spread_ppm);
}

std::vector<double> spread_ends_hz(double target_hz, double spread_ppm)
{
    check_spread(spread_ppm);
    if (spread_ppm == 0)
        return {target_hz};
    return {target_hz, target_hz * (1 - 1e-6 * spread_ppm)};
}

// ---------------------------------------------------------------------------
// Margins
// ---------------------------------------------------------------------------

Margin worst_margin_one_way(const TuningTable& search, const TuningTable& held,
                            const std::vector<double>& targets_hz,
                            const SearchSettings& settings, const Window& window,
                            double spread_ppm)
{
    if (search.bands.size() != held.bands.size() ||
        static_cast<int>(search.bands.size()) != band_count)
        throw BandMarginError("both tables must hold 16 bands");
    if (targets_hz.empty())
        throw BandMarginError("no target frequency");

    Margin worst;
    bool   first = true;
    for (double target : targets_hz) {
        for (int band : searched_bands(search, search_hz(target, spread_ppm), settings)) {
            if (search.bands[band].size() < 2 || held.bands[band].size() < 2)
                throw BandMarginError("band " + std::to_string(band) +
                                      " can be chosen but has fewer than two points");

            for (double freq : spread_ends_hz(target, spread_ppm)) {
                const RipplePoint ripple = ripple_at(window.ripple, freq);
                const double      low    = window.low_v + ripple.down_v;
                const double      high   = window.high_v - ripple.up_v;
                auto inside = [&](double vctrl) { return std::min(vctrl - low, high - vctrl); };

                const double at_search = band_vctrl(search.bands[band], freq);
                const double at_held   = band_vctrl(held.bands[band], freq);
                const double margin    = std::min(inside(at_search), inside(at_held));
                if (first || margin < worst.margin_v) {
                    const bool held_worse = inside(at_held) <= inside(at_search);
                    worst = {margin,
                             target,
                             freq,
                             band,
                             search.temp_c,
                             held_worse ? held.temp_c : search.temp_c,
                             held_worse ? at_held : at_search};
                    first = false;
                }
            }
        }
    }
    return worst;
}

std::set<int> chosen_bands(const TuningTable& first, const TuningTable& second,
                           const std::vector<double>& targets_hz, const SearchSettings& settings,
                           double spread_ppm)
{
    std::set<int> chosen;
    for (double target : targets_hz) {
        for (const TuningTable* table : {&first, &second}) {
            const std::set<int> bands = searched_bands(*table, search_hz(target, spread_ppm), settings);
            chosen.insert(bands.begin(), bands.end());
        }
    }
    return chosen;
}

Margin worst_margin(const TuningTable& first, const TuningTable& second,
                    const std::vector<double>& targets_hz, const SearchSettings& settings,
                    const Window& window, double spread_ppm)
{
    const Margin forward  = worst_margin_one_way(first, second, targets_hz, settings, window, spread_ppm);
    const Margin backward = worst_margin_one_way(second, first, targets_hz, settings, window, spread_ppm);
    return backward.margin_v < forward.margin_v ? backward : forward;
}
