// ---------------------------------------------------------------------------
// band_margin.hpp     Band held from one temperature to the other
// ---------------------------------------------------------------------------
#pragma once

#include <set>
#include <stdexcept>
#include <string>
#include <vector>

struct BandMarginError : std::runtime_error
{
    using std::runtime_error::runtime_error;
};

struct TuningPoint
{
    double vctrl_v = 0;
    double freq_hz = 0;
};

// Tuning curves of the 16 bands at one temperature, each sorted by vctrl
// with the frequency rising
struct TuningTable
{
    std::string                           source;
    double                                temp_c = 0;
    std::vector<std::vector<TuningPoint>> bands;
};

struct SearchSettings
{
    double ref_hz   = 250e6;
    int    count    = 128;     // reference cycles a trial
    double search_v = 0.325;   // vctrl held during the search
};

// Excursions of the ripple above and below the cycle's mean vctrl at one
// ring frequency
struct RipplePoint
{
    double freq_hz = 0;
    double up_v    = 0;
    double down_v  = 0;
};

// Control window, less the ripple's excursions. The excursions are
// interpolated linearly in frequency between the points and held beyond
// the end ones.
struct Window
{
    double                   low_v  = 0.20;
    double                   high_v = 0.45;
    std::vector<RipplePoint> ripple;
};

RipplePoint ripple_at(const std::vector<RipplePoint>& ripple, double freq_hz);

struct Margin
{
    double margin_v      = 0;   // negative when the mean leaves the usable window
    double target_hz     = 0;
    double freq_hz       = 0;   // where the margin is least, the target or the spread's bottom
    int    band          = -1;
    double search_temp_c = 0;   // where the band was chosen
    double at_temp_c     = 0;   // where the margin is least
    double vctrl_v       = 0;   // mean vctrl there
};

// Table text: "#" starts a comment, one "temperature T" line in C, then one
// "band vctrl_v freq_hz" a line. Throws BandMarginError naming the source and
// line for anything else, for a band with no point, for a repeated control
// voltage and for a frequency that does not rise with vctrl. A band with one
// point serves the search only, at that point's control voltage.
TuningTable read_tuning_table(const std::string& path);
TuningTable parse_tuning_table(const std::string& text, const std::string& source);

// Piecewise-linear curve through the points, extended along its end segments
double band_frequency(const std::vector<TuningPoint>& curve, double vctrl_v);
double band_vctrl(const std::vector<TuningPoint>& curve, double freq_hz);

// Every band the band search can end in for the target, each trial's count
// of divider edges over settings.count reference cycles rounded either way
// by the start phase. The steps follow rtl/band_search.sv.
std::set<int> searched_bands(const TuningTable& table, double target_hz,
                             const SearchSettings& settings);

// Spread
// A down-spread of spread_ppm below each target moves the search to the
// spread's middle, target x (1 - spread_ppm/2 x 1e-6), and the margin is
// then taken at the target and at target x (1 - spread_ppm x 1e-6). A
// spread of zero searches and holds at the target alone.
double search_hz(double target_hz, double spread_ppm);
std::vector<double> spread_ends_hz(double target_hz, double spread_ppm);

// Every band the search can choose at either temperature for any target
std::set<int> chosen_bands(const TuningTable& first, const TuningTable& second,
                           const std::vector<double>& targets_hz, const SearchSettings& settings,
                           double spread_ppm = 0);

// Least margin of every target, over each band the search can choose at one
// temperature, held at both temperatures and both ends of the spread. Throws
// BandMarginError when the tables' band counts differ, no target or ripple
// point is given, the spread lies outside 0 to 100000 ppm, or a band that
// can be chosen has fewer than two points.
Margin worst_margin(const TuningTable& first, const TuningTable& second,
                    const std::vector<double>& targets_hz, const SearchSettings& settings,
                    const Window& window, double spread_ppm = 0);
Margin worst_margin_one_way(const TuningTable& search, const TuningTable& held,
                            const std::vector<double>& targets_hz,
                            const SearchSettings& settings, const Window& window,
                            double spread_ppm = 0);
