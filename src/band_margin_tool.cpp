// ---------------------------------------------------------------------------
// band_margin_tool.cpp     Temperature margin of the chosen band
// ---------------------------------------------------------------------------
#include "band_margin.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <set>
#include <string>
#include <vector>

namespace {

const char* const usage =
    "usage: bandmargin --ripple HZ UP DOWN [--ripple ...] [--window LOW HIGH] [--search V]\n"
    "                  [--search-cold V] [--search-hot V] [--ref HZ] [--count N]\n"
    "                  [--targets FROM TO STEP] [--spread PPM] TABLE TABLE\n"
    "       bandmargin --chosen [--search V] [--search-cold V] [--search-hot V] [--ref HZ]\n"
    "                  [--count N] [--targets ...] [--spread PPM] TABLE TABLE\n"
    "\n"
    "  Each table holds the band curves at one temperature (see band_margin.hpp).\n"
    "  For every target, every band the band search can choose at one temperature\n"
    "  is held at both, and the margin is the distance of the mean vctrl from the\n"
    "  window less the ripple's excursions, negative outside it. Prints the least\n"
    "  margin over targets, bands and both search temperatures, with its case.\n"
    "  Each --ripple gives the excursions above and below the mean vctrl, in V,\n"
    "  at one ring frequency, and they are interpolated between frequencies.\n"
    "  --chosen prints, on one line after the word chosen, every band the search\n"
    "  can choose at either temperature, for the runs that give its curve.\n"
    "  --spread gives the depth of a down-spread below each target. The search\n"
    "  then counts at the spread's middle, and the margin is the least at the\n"
    "  target and at the spread's bottom.\n"
    "  --search sets the control voltage of the search at both temperatures,\n"
    "  --search-cold and --search-hot at the colder or hotter table's alone.\n"
    "  Defaults: window 0.20 0.45, search 0.325, ref 250e6, count 128, targets\n"
    "  5.0e9 6.5e9 25e6, spread 0.\n";

struct UsageError : std::runtime_error
{
    using std::runtime_error::runtime_error;
};

double number_of(const char* text, const std::string& what)
{
    char* end = nullptr;
    errno     = 0;
    const double value = std::strtod(text, &end);
    if (*text == '\0' || *end != '\0' || errno != 0 || !std::isfinite(value))
        throw UsageError(what + " is needed, not '" + text + "'");
    return value;
}

int run(int argc, char** argv)
{
    SearchSettings           settings;
    double                   search_cold = settings.search_v;
    double                   search_hot  = settings.search_v;
    Window                   window;
    double                   from = 5.0e9, to = 6.5e9, step = 25e6;
    double                   spread_ppm = 0;
    std::vector<std::string> paths;
    bool                     list_chosen = false;

    for (int i = 1; i < argc; ++i) {
        const std::string option = argv[i];
        auto value = [&](const std::string& what) {
            if (i + 1 >= argc)
                throw UsageError(option + " needs " + what);
            return number_of(argv[++i], what);
        };
        if (option == "--chosen") {
            list_chosen = true;
        } else if (option == "--ripple") {
            RipplePoint point;
            point.freq_hz = value("a frequency and two voltages");
            point.up_v    = value("a frequency and two voltages");
            point.down_v  = value("a frequency and two voltages");
            if (!(point.freq_hz > 0 && point.up_v >= 0 && point.down_v >= 0))
                throw UsageError("--ripple needs a positive frequency and excursions of 0 or more");
            for (const RipplePoint& other : window.ripple)
                if (other.freq_hz == point.freq_hz)
                    throw UsageError("--ripple repeats a frequency");
            window.ripple.push_back(point);
        } else if (option == "--window") {
            window.low_v  = value("two voltages");
            window.high_v = value("two voltages");
        } else if (option == "--search") {
            search_cold = value("a voltage");
            search_hot  = search_cold;
        } else if (option == "--search-cold") {
            search_cold = value("a voltage");
        } else if (option == "--search-hot") {
            search_hot = value("a voltage");
        } else if (option == "--ref") {
            settings.ref_hz = value("a frequency");
        } else if (option == "--count") {
            const double count = value("a count");
            if (count != std::floor(count) || count < 1 || count > 255)
                throw UsageError("--count needs a whole number from 1 to 255");
            settings.count = static_cast<int>(count);
        } else if (option == "--spread") {
            spread_ppm = value("a depth in ppm");
            if (!(spread_ppm >= 0 && spread_ppm <= 100000))
                throw UsageError("--spread needs a depth from 0 to 100000 ppm");
        } else if (option == "--targets") {
            from = value("three frequencies");
            to   = value("three frequencies");
            step = value("three frequencies");
        } else if (!option.empty() && option[0] == '-') {
            throw UsageError("unknown option " + option);
        } else {
            paths.push_back(option);
        }
    }
    if (window.ripple.empty() && !list_chosen)
        throw UsageError("at least one --ripple is needed");
    if (window.high_v <= window.low_v)
        throw UsageError("the window's top must lie above its bottom");
    if (paths.size() != 2)
        throw UsageError("two tables are needed");
    if (!(step > 0 && from > 0 && to >= from))
        throw UsageError("--targets needs FROM <= TO and a positive STEP");

    std::vector<double> targets;
    for (int i = 0; from + i * step <= to + 1e-6 * step; ++i)
        targets.push_back(from + i * step);

    TuningTable cold = read_tuning_table(paths[0]);
    TuningTable hot  = read_tuning_table(paths[1]);
    if (cold.temp_c == hot.temp_c)
        throw BandMarginError("the two tables are at the same temperature");
    if (hot.temp_c < cold.temp_c)
        std::swap(cold, hot);

    SearchSettings settings_cold = settings;
    SearchSettings settings_hot  = settings;
    settings_cold.search_v       = search_cold;
    settings_hot.search_v        = search_hot;

    if (list_chosen) {
        std::set<int> chosen = chosen_bands(cold, cold, targets, settings_cold, spread_ppm);
        const std::set<int> chosen_hot = chosen_bands(hot, hot, targets, settings_hot, spread_ppm);
        chosen.insert(chosen_hot.begin(), chosen_hot.end());
        std::printf("chosen");
        for (int band : chosen)
            std::printf(" %d", band);
        std::printf("\n");
        return 0;
    }

    const Margin searched_cold =
        worst_margin_one_way(cold, hot, targets, settings_cold, window, spread_ppm);
    const Margin searched_hot =
        worst_margin_one_way(hot, cold, targets, settings_hot, window, spread_ppm);
    const Margin worst = searched_hot.margin_v < searched_cold.margin_v ? searched_hot : searched_cold;

    std::printf("window_margin_mv = %.3f\n", worst.margin_v * 1e3);
    std::printf("worst_target_ghz = %.4f\n", worst.target_hz / 1e9);
    std::printf("worst_freq_ghz = %.4f\n", worst.freq_hz / 1e9);
    std::printf("worst_band = %d\n", worst.band);
    std::printf("worst_search_temp_c = %g\n", worst.search_temp_c);
    std::printf("worst_at_temp_c = %g\n", worst.at_temp_c);
    std::printf("worst_vctrl_v = %.4f\n", worst.vctrl_v);
    std::printf("margin_searched_cold_mv = %.3f\n", searched_cold.margin_v * 1e3);
    std::printf("margin_searched_hot_mv = %.3f\n", searched_hot.margin_v * 1e3);
    std::printf("targets = %zu\n", targets.size());
    std::printf("spread_ppm = %g\n", spread_ppm);
    return 0;
}

}   // namespace

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const UsageError& error) {
        std::fprintf(stderr, "bandmargin: %s\n\n%s", error.what(), usage);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "bandmargin: %s\n", error.what());
    }
    return 1;
}
