// ---------------------------------------------------------------------------
// tie_tool.cpp     Supply-ripple jitter figures of clock runs
// ---------------------------------------------------------------------------
#include "tie.hpp"
#include "usage.hpp"
#include "wrdata.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const char* const usage =
    "usage: tiemeasure --vdd V --start S --periods K [--ripple-hz HZ] [--ripple-v V]\n"
    "                  [--tolerance R] [--clock NAME] [--supply NAME] LABEL=WRDATA...\n"
    "\n"
    "  Peak-to-peak time-interval error of the rising clock edges (default column\n"
    "  v(clkout), threshold vdd/2) over K whole ripple periods from --start, after the\n"
    "  least-squares line through the edges is removed, and the amplitude of the ripple\n"
    "  tone (default 50e6 Hz) in the supply column (default v(vdd)). Every run's tone\n"
    "  must lie within --tolerance (default 0.01) of --ripple-v (default 0.01) as a\n"
    "  share. Prints dj_pp_LABEL_ps, ripple_LABEL_mv, vdd_LABEL_v and f_LABEL_ghz for\n"
    "  each run, then dj_pp_ps, the largest of the runs. Any failed run prints nothing.\n";

struct Run
{
    std::string  label;
    std::string  path;
    RippleJitter figures;
};

}  // namespace

int main(int argc, char** argv)
{
    try {
        double           vdd       = NAN;
        double           start     = NAN;
        double           periods   = NAN;
        double           ripple_hz = 50e6;
        double           ripple_v  = 0.01;
        double           tolerance = 0.01;
        std::string      clock     = "v(clkout)";
        std::string      supply    = "v(vdd)";
        std::vector<Run> runs;

        // Arguments
        for (int i = 1; i < argc; ++i) {
            const std::string word = argv[i];
            if (word.rfind("--", 0) == 0) {
                if (i + 1 >= argc)
                    throw UsageError(word + " needs a value");
                const std::string value = argv[++i];
                if (word == "--vdd")
                    vdd = number(word, value);
                else if (word == "--start")
                    start = number(word, value);
                else if (word == "--periods")
                    periods = number(word, value);
                else if (word == "--ripple-hz")
                    ripple_hz = number(word, value);
                else if (word == "--ripple-v")
                    ripple_v = number(word, value);
                else if (word == "--tolerance")
                    tolerance = number(word, value);
                else if (word == "--clock")
                    clock = value;
                else if (word == "--supply")
                    supply = value;
                else
                    throw UsageError("unknown option " + word);
                continue;
            }
            const size_t equals = word.find('=');
            if (equals == 0 || equals == std::string::npos || equals + 1 == word.size())
                throw UsageError("'" + word + "' is not LABEL=WRDATA");
            const std::string label = word.substr(0, equals);
            for (char c : label)
                if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_'))
                    throw UsageError("label '" + label + "' may hold letters, digits and _ only");
            for (const Run& run : runs)
                if (run.label == label)
                    throw UsageError("label '" + label + "' is given twice");
            runs.push_back({label, word.substr(equals + 1), {}});
        }
        if (!(vdd > 0.0) || !std::isfinite(start) || start < 0.0)
            throw UsageError("--vdd and --start are needed, vdd above zero");
        if (!(periods >= 1.0) || periods != std::floor(periods))
            throw UsageError("--periods needs a whole number of ripple periods");
        if (!(ripple_hz > 0.0) || !(ripple_v > 0.0) || !(tolerance > 0.0))
            throw UsageError("--ripple-hz, --ripple-v and --tolerance must be above zero");
        if (runs.empty())
            throw UsageError("no run given");

        // Measurement of every run before any figure is printed
        const double stop = start + periods / ripple_hz;
        for (Run& run : runs) {
            try {
                const Waveforms waves = read_wrdata(run.path, {clock, supply});
                run.figures = ripple_jitter(waves.time, waves.columns[0], waves.columns[1], vdd,
                                            ripple_hz, start, stop);
            } catch (const std::runtime_error& error) {
                throw std::runtime_error(run.label + ": " + error.what());
            }
            const double amplitude = run.figures.ripple_amplitude;
            if (std::fabs(amplitude - ripple_v) > tolerance * ripple_v)
                throw std::runtime_error(run.label + ": supply tone of " +
                                         std::to_string(amplitude * 1e3) + " mV, not " +
                                         std::to_string(ripple_v * 1e3) + " mV");
        }

        // Figures
        double worst = 0.0;
        for (const Run& run : runs) {
            const RippleJitter& f = run.figures;
            std::printf("dj_pp_%s_ps = %.6g\n", run.label.c_str(), f.tie.peak_to_peak * 1e12);
            std::printf("ripple_%s_mv = %.6g\n", run.label.c_str(), f.ripple_amplitude * 1e3);
            std::printf("vdd_%s_v = %.6g\n", run.label.c_str(), f.supply_mean);
            std::printf("f_%s_ghz = %.7g\n", run.label.c_str(), 1e-9 / f.tie.period);
            worst = std::max(worst, f.tie.peak_to_peak);
        }
        std::printf("dj_pp_ps = %.6g\n", worst * 1e12);
        return 0;
    } catch (const UsageError& error) {
        std::fprintf(stderr, "tiemeasure: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "tiemeasure: %s\n", error.what());
        return 1;
    }
}
