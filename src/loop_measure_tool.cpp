// ---------------------------------------------------------------------------
// loop_measure_tool.cpp     Figures of the loop runs
// ---------------------------------------------------------------------------
#include "edges.hpp"
#include "loop_checks.hpp"
#include "loop_measure.hpp"
#include "usage.hpp"
#include "vcd.hpp"
#include "wrdata.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const char* const usage =
    "usage: loopmeasure lock WRDATA --ref NAME --div NAME --vctrl NAME --ratio N.F\n"
    "                        (--clkout NAME | --vco-vcd FILE --vco-signal NAME)\n"
    "                        [--fref HZ] [--vdd V] [--hysteresis V] [--cycles K] [--from S]\n"
    "                        [--csv PATH]\n"
    "       loopmeasure place WRDATA --div NAME --win NAME --release S --lead S\n"
    "                        [--vdd V] [--hysteresis V] [--period S] [--enabled-edge K]\n"
    "                        [--enable-delay S] [--clearance S] [--margin S]\n"
    "       loopmeasure counts WRDATA --ring NAME --win NAME --vcd FILE --ratio N.F\n"
    "                        [--suffix TEXT] [--fref HZ] [--vdd V] [--hysteresis V] [--from S]\n"
    "                        [--csv PATH]\n"
    "       loopmeasure compare --run CSV --run-column NAME --model CSV --model-column NAME\n"
    "                        --step S --cycles K [--modulus-column NAME]\n"
    "\n"
    "  lock      frequency error over the last K REF cycles (default 64) from CLKOUT or from\n"
    "            the VCO edges of an event dump, and DIV - REF of every REF cycle that ends\n"
    "            at or after --from; csv: cycle, time_ns, phase_error_ns, vctrl_v, modulus\n"
    "            (VCO edges from the DIV edge before the paired one, 0 where unknown)\n"
    "  place     REF edge 1 after the release of rst_n, so that the DIV edge compared at\n"
    "            REF edge --enabled-edge (default 5) lies --lead after it; pfd_en rises\n"
    "            --enable-delay (default 2 ns) after the REF edge before; also prints the win\n"
    "            edges from the release to the compared REF edge\n"
    "  counts    VCO count of every divider cycle from --from against the modulus sent, and\n"
    "            the sign of the DAC correction against p; m, th and bn are read from the\n"
    "            event dump as m3<suffix> .. (default suffix _d); csv: cycle, start_ns,\n"
    "            count, modulus, word, p, judged, count_error, sign_error\n"
    "  compare   largest gap between two DIV - REF columns (ns) over their first K cycles,\n"
    "            as a share of --step (s); with --modulus-column, both files must list the\n"
    "            same modulus in every compared cycle\n"
    "\n"
    "  --vdd sets the edge threshold at vdd/2 (default 0.7), --hysteresis the half-width\n"
    "  of the edge band (default vdd/10), --fref the reference (default 250e6).\n";

int whole_number(const std::string& option, const std::string& text)
{
    const std::optional<long> value = parse_whole(text, 10);
    if (!value || *value < 1 || *value > 1000000)
        throw UsageError(option + " needs a whole number from 1, not '" + text + "'");
    return static_cast<int>(*value);
}

// ---------------------------------------------------------------------------
// Command line
// ---------------------------------------------------------------------------

class Options
{
public:
    // known maps each option to whether it is required
    Options(int argc, char** argv, int first, const std::map<std::string, bool>& known, int inputs)
    {
        for (int i = first; i < argc; ++i) {
            const std::string word = argv[i];
            if (known.count(word) != 0) {
                if (i + 1 == argc)
                    throw UsageError(word + " needs a value");
                if (values_.count(word) != 0)
                    throw UsageError(word + " is given twice");
                values_[word] = argv[++i];
            } else if (word.size() > 1 && word[0] == '-') {
                throw UsageError("unknown option " + word);
            } else {
                inputs_.push_back(word);
            }
        }
        if (static_cast<int>(inputs_.size()) != inputs)
            throw UsageError(inputs == 1 ? "one input file is needed" : "no input file is taken");
        for (const auto& [option, required] : known)
            if (required && values_.count(option) == 0)
                throw UsageError(option + " is required");
    }

    bool               has(const std::string& option) const { return values_.count(option) != 0; }
    const std::string& text(const std::string& option) const { return values_.at(option); }
    const std::string& input() const { return inputs_.front(); }

    double value(const std::string& option, double fallback) const
    {
        return has(option) ? number(option, text(option)) : fallback;
    }

private:
    std::map<std::string, std::string> values_;
    std::vector<std::string>           inputs_;
};

struct Thresholds
{
    double threshold  = 0.35;
    double hysteresis = 0.07;
};

Thresholds thresholds(const Options& options)
{
    const double vdd = options.value("--vdd", 0.7);
    if (!(vdd > 0.0))
        throw UsageError("--vdd must be positive");
    Thresholds result;
    result.threshold  = 0.5 * vdd;
    result.hysteresis = options.value("--hysteresis", 0.1 * vdd);
    if (result.hysteresis < 0.0 || result.hysteresis >= 0.5 * vdd)
        throw UsageError("--hysteresis must lie from 0 to below vdd/2");
    return result;
}

double positive(const Options& options, const std::string& option, double fallback)
{
    const double value = options.value(option, fallback);
    if (!(value > 0.0))
        throw UsageError(option + " must be positive");
    return value;
}

std::FILE* open_csv(const std::string& path)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (file == nullptr)
        throw std::runtime_error(path + ": cannot write file");
    return file;
}

void close_csv(std::FILE* file, const std::string& path)
{
    const bool failed = std::ferror(file) != 0;
    if (std::fclose(file) != 0 || failed)
        throw std::runtime_error(path + ": write error");
}

// ---------------------------------------------------------------------------
// lock
// ---------------------------------------------------------------------------

int lock(int argc, char** argv)
{
    const Options options(argc, argv, 2,
                          {{"--clkout", false}, {"--vco-vcd", false}, {"--vco-signal", false},
                           {"--ref", true}, {"--div", true}, {"--vctrl", true}, {"--ratio", true},
                           {"--fref", false}, {"--vdd", false}, {"--hysteresis", false},
                           {"--cycles", false}, {"--from", false}, {"--csv", false}},
                          1);
    const bool from_clkout = options.has("--clkout");
    if (from_clkout == (options.has("--vco-vcd") || options.has("--vco-signal")) ||
        (!from_clkout && !(options.has("--vco-vcd") && options.has("--vco-signal"))))
        throw UsageError("give either --clkout or both --vco-vcd and --vco-signal");

    const double     ratio = positive(options, "--ratio", 0.0);
    const double     fref  = positive(options, "--fref", 250e6);
    const Thresholds edge  = thresholds(options);

    LoopSettings settings;
    settings.target_hz  = ratio * fref;
    settings.threshold  = edge.threshold;
    settings.hysteresis = edge.hysteresis;
    settings.from_time  = options.value("--from", 0.0);
    if (options.has("--cycles"))
        settings.window_cycles = whole_number("--cycles", options.text("--cycles"));

    // Measurement
    std::vector<std::string> columns = {options.text("--ref"), options.text("--div"),
                                        options.text("--vctrl")};
    if (from_clkout)
        columns.push_back(options.text("--clkout"));
    const Waveforms waves = read_wrdata(options.input(), columns);
    const LoopTraces traces{waves.time, from_clkout ? waves.columns[3] : waves.columns[0],
                            waves.columns[0], waves.columns[1], waves.columns[2]};

    LoopFigures figures;
    if (from_clkout) {
        figures = measure_loop(traces, settings);
    } else {
        const auto vco = read_vcd(options.text("--vco-vcd"), {options.text("--vco-signal")});
        figures        = measure_loop(traces, event_rises(vco.front()), settings);
    }

    // Results
    if (options.has("--csv")) {
        const std::string& path = options.text("--csv");
        std::FILE*         file = open_csv(path);
        std::fprintf(file, "cycle,time_ns,phase_error_ns,vctrl_v,modulus\n");
        for (size_t j = 0; j < figures.cycles.size(); ++j) {
            const ReferenceCycle& cycle = figures.cycles[j];
            if (std::isnan(cycle.phase_error))
                std::fprintf(file, "%zu,%.6f,nan,%.6f,0\n", j + 1, cycle.end_time * 1e9, cycle.mean_vctrl);
            else
                std::fprintf(file, "%zu,%.6f,%.6f,%.6f,%d\n", j + 1, cycle.end_time * 1e9,
                             cycle.phase_error * 1e9, cycle.mean_vctrl, cycle.modulus);
        }
        close_csv(file, path);
    }
    std::printf("freq_error_ppm = %.6f\n", figures.frequency_error_ppm);
    std::printf("freq_ghz = %.9f\n", figures.frequency * 1e-9);
    std::printf("ref_cycles = %zu\n", figures.cycles.size());
    std::printf("phase_error_first_ns = %.6f\n", figures.first_phase_error * 1e9);
    std::printf("phase_error_last_ns = %.6f\n", figures.last_phase_error * 1e9);
    return 0;
}

// ---------------------------------------------------------------------------
// place
// ---------------------------------------------------------------------------

int place(int argc, char** argv)
{
    const Options options(argc, argv, 2,
                          {{"--div", true}, {"--win", true}, {"--release", true}, {"--lead", true},
                           {"--vdd", false}, {"--hysteresis", false}, {"--period", false},
                           {"--enabled-edge", false}, {"--enable-delay", false}, {"--clearance", false},
                           {"--margin", false}},
                          1);
    const Thresholds edge = thresholds(options);

    PlacementSettings settings;
    settings.release   = options.value("--release", 0.0);
    settings.lead      = options.value("--lead", 0.0);
    settings.period    = positive(options, "--period", settings.period);
    settings.clearance = options.value("--clearance", settings.clearance);
    settings.margin    = options.value("--margin", settings.margin);
    settings.enable_delay = options.value("--enable-delay", settings.enable_delay);
    if (options.has("--enabled-edge"))
        settings.enabled_edge = whole_number("--enabled-edge", options.text("--enabled-edge"));

    const Waveforms waves = read_wrdata(options.input(), {options.text("--div"), options.text("--win")});
    const auto div = rising_edges(waves.time, waves.columns[0], edge.threshold, edge.hysteresis);
    const auto win = rising_edges(waves.time, waves.columns[1], edge.threshold, edge.hysteresis);
    const Placement placement = place_reference(div, win, settings);

    std::printf("ref_first_s = %.6e\n", placement.first_ref);
    std::printf("ref_enabled_s = %.6e\n", placement.enabled_ref);
    std::printf("div_compared_s = %.6e\n", placement.compared_div);
    std::printf("div_margin_s = %.6e\n", placement.enabled_ref - settings.period + settings.enable_delay -
                                             placement.previous_div);
    long edges_before = 0;
    for (double edge : win)
        edges_before += edge > settings.release && edge < placement.enabled_ref ? 1 : 0;
    std::printf("divider_edges_before = %ld\n", edges_before);
    return 0;
}

// ---------------------------------------------------------------------------
// counts
// ---------------------------------------------------------------------------

std::vector<std::string> bit_names(const std::string& stem, int top, const std::string& suffix)
{
    std::vector<std::string> names;
    for (int i = top; i >= 0; --i)
        names.push_back(stem + std::to_string(i) + suffix);
    return names;
}

int counts(int argc, char** argv)
{
    const Options options(argc, argv, 2,
                          {{"--ring", true}, {"--win", true}, {"--vcd", true}, {"--ratio", true},
                           {"--suffix", false}, {"--fref", false}, {"--vdd", false},
                           {"--hysteresis", false}, {"--from", false}, {"--csv", false}},
                          1);
    const Thresholds edge   = thresholds(options);
    const double     ratio  = positive(options, "--ratio", 0.0);
    const double     fref   = positive(options, "--fref", 250e6);
    const std::string suffix = options.has("--suffix") ? options.text("--suffix") : "_d";

    CountSettings settings;
    settings.ratio     = ratio;
    settings.tvco      = 1.0 / (ratio * fref);
    settings.from_time = options.value("--from", 0.0);

    // Traces
    const Waveforms waves = read_wrdata(options.input(), {options.text("--ring"), options.text("--win")});
    const auto ring = rising_edges(waves.time, waves.columns[0], edge.threshold, edge.hysteresis);
    const auto win  = rising_edges(waves.time, waves.columns[1], edge.threshold, edge.hysteresis);

    std::vector<std::string> names = bit_names("m", 3, suffix);
    for (const auto& group : {bit_names("th", 30, suffix), bit_names("bn", 2, suffix)})
        names.insert(names.end(), group.begin(), group.end());
    const auto events = read_vcd(options.text("--vcd"), names);
    const std::vector<EventTrace> m(events.begin(), events.begin() + 4);
    const std::vector<EventTrace> th(events.begin() + 4, events.begin() + 35);
    const std::vector<EventTrace> bn(events.begin() + 35, events.end());

    const CountFigures figures = check_counts(ring, win, m, th, bn, settings);

    // A run that never changes the modulus either way or never meets both
    // signs of p cannot show a late modulus or a swapped sign.
    std::string missing;
    if (figures.below_n == 0)
        missing += " a modulus below N,";
    if (figures.above_n == 0)
        missing += " a modulus above N,";
    if (figures.p_positive == 0)
        missing += " a positive p,";
    if (figures.p_negative == 0)
        missing += " a negative p,";
    if (!missing.empty()) {
        missing.pop_back();
        throw std::runtime_error("the run has no cycle with" + missing + ", so it tests neither count nor sign");
    }

    // Results
    if (options.has("--csv")) {
        const std::string& path = options.text("--csv");
        std::FILE*         file = open_csv(path);
        std::fprintf(file, "cycle,start_ns,count,modulus,word,p,judged,count_error,sign_error\n");
        for (size_t k = 0; k < figures.cycles.size(); ++k) {
            const CountedCycle& cycle = figures.cycles[k];
            std::fprintf(file, "%zu,%.6f,%d,%d,%d,%.6f,%d,%d,%d\n", k + 1, cycle.start * 1e9, cycle.count,
                         cycle.modulus, cycle.word, cycle.p, cycle.judged ? 1 : 0, cycle.count_fail ? 1 : 0,
                         cycle.sign_fail ? 1 : 0);
        }
        close_csv(file, path);
    }
    std::printf("count_errors = %d\n", figures.count_errors);
    std::printf("sign_errors = %d\n", figures.sign_errors);
    std::printf("cycles_counted = %zu\n", figures.cycles.size());
    std::printf("signs_judged = %d\n", figures.judged);
    std::printf("moduli_below_n = %d\n", figures.below_n);
    std::printf("moduli_above_n = %d\n", figures.above_n);
    std::printf("p_positive = %d\n", figures.p_positive);
    std::printf("p_negative = %d\n", figures.p_negative);
    return 0;
}

// ---------------------------------------------------------------------------
// compare
// ---------------------------------------------------------------------------

// A cell reads "nan" where a cycle had no DIV edge; anything else unreadable
// is an error.
double number_or_nan(const std::string& cell, const std::string& path, long line)
{
    if (cell == "nan")
        return std::nan("");
    const std::optional<double> value = parse_number(cell);
    if (!value)
        throw std::runtime_error(path + ":" + std::to_string(line) + ": cannot read '" + cell + "'");
    return *value;
}

std::vector<CycleValue> read_column(const std::string& path, const std::string& column)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open file");

    auto split = [](const std::string& line) {
        std::vector<std::string> cells;
        std::stringstream        stream(line);
        for (std::string cell; std::getline(stream, cell, ',');)
            cells.push_back(cell);
        return cells;
    };

    std::string line;
    if (!std::getline(file, line))
        throw std::runtime_error(path + ": no header line");
    const auto header = split(line);
    size_t     cycle_at = header.size(), value_at = header.size();
    for (size_t i = 0; i < header.size(); ++i) {
        if (header[i] == "cycle")
            cycle_at = i;
        if (header[i] == column)
            value_at = i;
    }
    if (cycle_at == header.size() || value_at == header.size())
        throw std::runtime_error(path + ": no column 'cycle' and '" + column + "'");

    std::vector<CycleValue> values;
    for (long number = 2; std::getline(file, line); ++number) {
        if (line.empty())
            continue;
        const auto cells = split(line);
        if (cells.size() != header.size())
            throw std::runtime_error(path + ":" + std::to_string(number) + ": " +
                                     std::to_string(cells.size()) + " cells where the header has " +
                                     std::to_string(header.size()));
        CycleValue value;
        value.cycle = whole_number(path + ":" + std::to_string(number) + " cycle", cells[cycle_at]);
        value.value = number_or_nan(cells[value_at], path, number);
        values.push_back(value);
    }
    return values;
}

int compare(int argc, char** argv)
{
    const Options options(argc, argv, 2,
                          {{"--run", true}, {"--run-column", true}, {"--model", true},
                           {"--model-column", true}, {"--step", true}, {"--cycles", true},
                           {"--modulus-column", false}},
                          0);
    const double step   = std::fabs(options.value("--step", 0.0));
    const size_t cycles = static_cast<size_t>(whole_number("--cycles", options.text("--cycles")));
    if (!(step > 0.0))
        throw UsageError("--step must not be zero");

    auto run   = read_column(options.text("--run"), options.text("--run-column"));
    auto model = read_column(options.text("--model"), options.text("--model-column"));
    for (auto* list : {&run, &model}) {
        if (list->size() < cycles)
            throw std::runtime_error((list == &run ? "the run lists " : "the model lists ") +
                                     std::to_string(list->size()) + " cycles, fewer than " +
                                     std::to_string(cycles));
        list->resize(cycles);
    }
    // Runs whose modulus sequences differ are different cases, not a model error
    if (options.has("--modulus-column")) {
        auto run_moduli   = read_column(options.text("--run"), options.text("--modulus-column"));
        auto model_moduli = read_column(options.text("--model"), options.text("--modulus-column"));
        if (run_moduli.size() < cycles || model_moduli.size() < cycles)
            throw std::runtime_error("a modulus column lists fewer than " + std::to_string(cycles) + " cycles");
        for (size_t j = 0; j < cycles; ++j)
            if (run_moduli[j].value != model_moduli[j].value)
                throw std::runtime_error("the moduli differ at cycle " + std::to_string(run_moduli[j].cycle) + ": " +
                                         std::to_string(static_cast<int>(run_moduli[j].value)) + " in the run, " +
                                         std::to_string(static_cast<int>(model_moduli[j].value)) + " in the model");
    }

    const Gap gap = largest_gap(run, model);

    // The columns are in ns and the step in seconds
    std::printf("model_error_pct = %.3f\n", 100.0 * std::fabs(gap.gap) * 1e-9 / step);
    std::printf("model_gap_ns = %.6f\n", gap.gap);
    std::printf("model_gap_cycle = %d\n", gap.cycle);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        if (argc < 2)
            throw UsageError("no subcommand");
        const std::string command = argv[1];
        if (command == "-h" || command == "--help") {
            std::fputs(usage, stdout);
            return 0;
        }
        if (command == "lock")
            return lock(argc, argv);
        if (command == "place")
            return place(argc, argv);
        if (command == "counts")
            return counts(argc, argv);
        if (command == "compare")
            return compare(argc, argv);
        throw UsageError("unknown subcommand '" + command + "'");
    } catch (const UsageError& error) {
        std::fprintf(stderr, "loopmeasure: %s\n\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "loopmeasure: %s\n", error.what());
        return 1;
    }
}
