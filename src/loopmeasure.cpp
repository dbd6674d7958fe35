// ---------------------------------------------------------------------------
// loopmeasure.cpp     Frequency and phase error of a closed-loop run
// ---------------------------------------------------------------------------
#include "loop_measure.hpp"
#include "wrdata.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <stdexcept>
#include <string>

namespace {

const char* const usage =
    "usage: loopmeasure WRDATA --clkout NAME --ref NAME --div NAME --vctrl NAME --ratio N.F\n"
    "                   [--fref HZ] [--vdd V] [--hysteresis V] [--cycles K] [--csv PATH]\n"
    "\n"
    "  --ratio       N.F, the target is N.F times fref\n"
    "  --fref        reference frequency, default 250e6\n"
    "  --vdd         supply, the edge threshold is vdd/2, default 0.7\n"
    "  --hysteresis  half-width of the edge band, default vdd/10\n"
    "  --cycles      reference cycles of the frequency window, default 64\n"
    "  --csv         file for cycle, time_ns, phase_error_ns, vctrl_v\n";

struct UsageError : std::runtime_error
{
    using std::runtime_error::runtime_error;
};

double number(const std::string& option, const std::string& text)
{
    char*        end   = nullptr;
    errno              = 0;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno != 0 || !std::isfinite(value))
        throw UsageError(option + " needs a number, not '" + text + "'");
    return value;
}

int whole_number(const std::string& option, const std::string& text)
{
    char*      end   = nullptr;
    errno            = 0;
    const long value = std::strtol(text.c_str(), &end, 10);
    if (text.empty() || *end != '\0' || errno != 0 || value < 1 || value > 1000000)
        throw UsageError(option + " needs a whole number from 1, not '" + text + "'");
    return static_cast<int>(value);
}

void write_csv(const std::string& path, const LoopFigures& figures)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (file == nullptr)
        throw std::runtime_error(path + ": cannot write file");

    std::fprintf(file, "cycle,time_ns,phase_error_ns,vctrl_v\n");
    for (size_t j = 0; j < figures.cycles.size(); ++j) {
        const ReferenceCycle& cycle = figures.cycles[j];
        if (std::isnan(cycle.phase_error))
            std::fprintf(file, "%zu,%.6f,nan,%.6f\n", j + 1, cycle.end_time * 1e9, cycle.mean_vctrl);
        else
            std::fprintf(file, "%zu,%.6f,%.6f,%.6f\n", j + 1, cycle.end_time * 1e9,
                         cycle.phase_error * 1e9, cycle.mean_vctrl);
    }

    const bool failed = std::ferror(file) != 0;
    if (std::fclose(file) != 0 || failed)
        throw std::runtime_error(path + ": write error");
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        // Command line
        std::string                        input;
        std::map<std::string, std::string> options;
        const std::map<std::string, bool>  known = {
            {"--clkout", true}, {"--ref", true},  {"--div", true},        {"--vctrl", true},
            {"--ratio", true},  {"--fref", false}, {"--vdd", false},      {"--hysteresis", false},
            {"--cycles", false}, {"--csv", false}};
        for (int i = 1; i < argc; ++i) {
            const std::string word = argv[i];
            if (word == "-h" || word == "--help") {
                std::fputs(usage, stdout);
                return 0;
            }
            if (known.count(word) != 0) {
                if (i + 1 == argc)
                    throw UsageError(word + " needs a value");
                options[word] = argv[++i];
            } else if (word.size() > 1 && word[0] == '-') {
                throw UsageError("unknown option " + word);
            } else if (input.empty()) {
                input = word;
            } else {
                throw UsageError("more than one input file");
            }
        }
        if (input.empty())
            throw UsageError("no input file");
        for (const auto& [option, required] : known)
            if (required && options.count(option) == 0)
                throw UsageError(option + " is required");

        const double ratio = number("--ratio", options["--ratio"]);
        const double fref  = options.count("--fref") ? number("--fref", options["--fref"]) : 250e6;
        const double vdd   = options.count("--vdd") ? number("--vdd", options["--vdd"]) : 0.7;
        if (!(ratio > 0.0) || !(fref > 0.0) || !(vdd > 0.0))
            throw UsageError("--ratio, --fref and --vdd must be positive");

        LoopSettings settings;
        settings.target_hz  = ratio * fref;
        settings.threshold  = 0.5 * vdd;
        settings.hysteresis = options.count("--hysteresis")
                                  ? number("--hysteresis", options["--hysteresis"])
                                  : 0.1 * vdd;
        if (settings.hysteresis < 0.0 || settings.hysteresis >= 0.5 * vdd)
            throw UsageError("--hysteresis must lie from 0 to below vdd/2");
        if (options.count("--cycles"))
            settings.window_cycles = whole_number("--cycles", options["--cycles"]);

        // Measurement
        const Waveforms waves = read_wrdata(
            input, {options["--clkout"], options["--ref"], options["--div"], options["--vctrl"]});
        const LoopTraces  traces{waves.time, waves.columns[0], waves.columns[1], waves.columns[2],
                                waves.columns[3]};
        const LoopFigures figures = measure_loop(traces, settings);

        // Results
        if (options.count("--csv"))
            write_csv(options["--csv"], figures);
        std::printf("freq_error_ppm = %.6f\n", figures.frequency_error_ppm);
        std::printf("freq_ghz = %.9f\n", figures.frequency * 1e-9);
        std::printf("ref_cycles = %zu\n", figures.cycles.size());
        std::printf("phase_error_first_ns = %.6f\n", figures.first_phase_error * 1e9);
        std::printf("phase_error_last_ns = %.6f\n", figures.last_phase_error * 1e9);
        return 0;
    } catch (const UsageError& error) {
        std::fprintf(stderr, "loopmeasure: %s\n\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "loopmeasure: %s\n", error.what());
        return 1;
    }
}
