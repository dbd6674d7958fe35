// ---------------------------------------------------------------------------
// tie_test.cpp     Tests of the time-interval error and ripple tools
// ---------------------------------------------------------------------------
#include "check.hpp"
#include "synthetic_clock.hpp"

#include "tie.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <sys/wait.h>
#include <vector>

namespace {

const double vdd       = 0.7;
const double ripple_hz = 50e6;
const double omega     = 2.0 * M_PI * ripple_hz;
const double start     = 5e-9;
const int    periods   = 5;
const double stop      = start + periods / ripple_hz;
const double record    = stop + 2e-9;

std::string tool;
std::string cases;
std::string output;

bool throws(const std::function<void()>& action)
{
    try {
        action();
    } catch (const std::runtime_error&) {
        return true;
    }
    return false;
}

// ---------------------------------------------------------------------------
// Synthetic clocks
// ---------------------------------------------------------------------------
// The phase moves as a cosine of the time from the start of the span, so
// over whole ripple periods the fitted line takes none of it and the
// peak-to-peak error is twice the amplitude. The clock runs 300 ppm off its
// nominal rate, so an error left unfitted would grow 30 ps over the span.

std::vector<double> modulated_edges(double hz, double amplitude, double first, double end)
{
    std::vector<double> edges;
    for (double t : periodic(first, 1.0 / (hz * (1.0 + 300e-6)), end))
        edges.push_back(t + amplitude * std::cos(omega * (t - start)));
    return edges;
}

struct ClockPlan
{
    double hz             = 4e9;
    double amplitude      = 4e-12;
    double ripple         = 0.010;
    double clock_stops_at = INFINITY;
    bool   skip_one_edge  = false;
};

Trace clock_of(const ClockPlan& plan)
{
    auto rises = modulated_edges(plan.hz, plan.amplitude, 0.2e-9, record);
    while (!rises.empty() && rises.back() > plan.clock_stops_at)
        rises.pop_back();
    if (plan.skip_one_edge)
        rises.erase(rises.begin() + static_cast<long>(rises.size() / 2));

    std::vector<double> falls;
    for (size_t k = 0; k < rises.size(); ++k)
        falls.push_back(rises[k] + 0.5 / plan.hz);
    return clock_trace("v(clkout)", rises, falls, ClockShape{0.0, vdd, 15e-12}, record);
}

// Supply with the ripple tone and a 3 mV tone at the clock rate on top
Trace supply_of(const ClockPlan& plan)
{
    Trace supply;
    supply.name = "v(vdd)";
    for (double t = 0.0; t <= record; t += 0.1e-9) {
        supply.time.push_back(t);
        supply.value.push_back(vdd + plan.ripple * std::sin(omega * t + 0.4) +
                               0.003 * std::sin(2.0 * M_PI * plan.hz * t));
    }
    return supply;
}

void write_case(const std::string& name, const ClockPlan& plan)
{
    const Trace clock  = clock_of(plan);
    const Trace supply = supply_of(plan);
    write_wrdata(cases + "/" + name, {clock, supply}, corner_grid({clock, supply}));
}

// ---------------------------------------------------------------------------
// Time-interval error of edge lists
// ---------------------------------------------------------------------------

void test_known_modulation()
{
    for (double amplitude : {5e-12, 10e-12}) {
        const auto          all = modulated_edges(5.75e9, amplitude, 0.1e-9, record);
        std::vector<double> edges;
        for (double t : all)
            if (t >= start && t <= stop)
                edges.push_back(t);

        const auto tie = time_interval_error(edges);
        CHECK(tie.edges == static_cast<int>(edges.size()));
        CHECK_NEAR(tie.peak_to_peak, 2.0 * amplitude, 0.02 * 2.0 * amplitude);
        CHECK_NEAR(tie.period * 5.75e9 * (1.0 + 300e-6), 1.0, 1e-6);
        CHECK(tie.latest > 0.0 && tie.earliest < 0.0);
    }

    // An unmodulated clock at any rate has no error
    const auto steady = time_interval_error(periodic(1e-9, 1.0 / 6.5e9, 100e-9));
    CHECK_NEAR(steady.peak_to_peak, 0.0, 1e-17);
}

void test_edge_order()
{
    auto edges = modulated_edges(5.75e9, 5e-12, start, stop);
    CHECK(!throws([&] { time_interval_error(edges); }));

    auto swapped = edges;
    std::swap(swapped[100], swapped[101]);
    CHECK(throws([&] { time_interval_error(swapped); }));

    auto repeated = edges;
    repeated[101] = repeated[100];
    CHECK(throws([&] { time_interval_error(repeated); }));

    CHECK(throws([&] { time_interval_error({1e-9, 2e-9}); }));
    CHECK(throws([&] { time_interval_error({}); }));
}

// ---------------------------------------------------------------------------
// Supply tone
// ---------------------------------------------------------------------------

void test_tone()
{
    // Uneven steps, as a simulator takes them
    std::vector<double> time, value;
    for (double t = 0.0; t <= record; t += time.size() % 2 ? 0.7e-12 * 3 : 1.1e-12 * 3) {
        time.push_back(t);
        value.push_back(vdd + 0.010 * std::sin(omega * t + 1.1) + 0.020 * std::sin(omega * 7.0 * t) +
                        0.003 * std::sin(2.0 * M_PI * 5.75e9 * t));
    }
    CHECK_NEAR(tone_amplitude(time, value, ripple_hz, start, stop), 0.010, 0.010 * 1e-3);
    CHECK_NEAR(tone_amplitude(time, value, 7.0 * ripple_hz, start, stop), 0.020, 0.020 * 1e-3);

    for (double& v : value)
        v = vdd + 2.0 * (v - vdd);
    CHECK_NEAR(tone_amplitude(time, value, ripple_hz, start, stop), 0.020, 0.020 * 1e-3);

    CHECK(throws([&] { tone_amplitude(time, value, ripple_hz, start, record + 1e-9); }));
    CHECK(throws([&] { tone_amplitude(time, value, ripple_hz, stop, start); }));
}

// ---------------------------------------------------------------------------
// Sampled runs
// ---------------------------------------------------------------------------

RippleJitter measure(const ClockPlan& plan)
{
    const Trace clock  = clock_of(plan);
    const Trace supply = supply_of(plan);
    const auto  grid   = corner_grid({clock, supply});
    return ripple_jitter(grid, sample(clock, grid), sample(supply, grid), vdd, ripple_hz, start, stop);
}

void test_sampled_run()
{
    const ClockPlan plan;
    const auto      figures = measure(plan);
    CHECK_NEAR(figures.tie.peak_to_peak, 2.0 * plan.amplitude, 0.02 * 2.0 * plan.amplitude);
    CHECK_NEAR(figures.ripple_amplitude, plan.ripple, 1e-3 * plan.ripple);
    CHECK_NEAR(figures.supply_mean, vdd, 1e-4);

    ClockPlan stopped      = plan;
    stopped.clock_stops_at = 0.5 * (start + stop);
    CHECK(throws([&] { measure(stopped); }));

    ClockPlan skipping     = plan;
    skipping.skip_one_edge = true;
    CHECK(throws([&] { measure(skipping); }));

    // A record that ends inside the span
    const Trace clock  = clock_of(plan);
    const Trace supply = supply_of(plan);
    const auto  grid   = uniform_grid(1e-12, stop - 1e-9);
    CHECK(throws([&] {
        ripple_jitter(grid, sample(clock, grid), sample(supply, grid), vdd, ripple_hz, start, stop);
    }));
}

// ---------------------------------------------------------------------------
// Tool runs
// ---------------------------------------------------------------------------

struct ToolRun
{
    int                           status = -1;
    std::string                   out;
    std::map<std::string, double> figures;
};

std::string quoted(const std::string& word)
{
    std::string text = "'";
    for (char c : word)
        text += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return text + "'";
}

ToolRun run_tool(const std::string& label, const std::vector<std::string>& words)
{
    const std::string base    = output + "/tie_" + label;
    std::string       command = quoted(tool) + " --vdd 0.7 --start 5e-9 --periods 5";
    for (const std::string& word : words)
        command += " " + quoted(word);
    command += " >" + quoted(base + ".out") + " 2>" + quoted(base + ".err");

    ToolRun   run;
    const int code = std::system(command.c_str());
    run.status     = WIFEXITED(code) ? WEXITSTATUS(code) : -1;

    std::ifstream     in(base + ".out");
    std::stringstream text;
    text << in.rdbuf();
    run.out = text.str();
    std::istringstream lines(run.out);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream fields(line);
        std::string        name, equals;
        double             value = NAN;
        if (fields >> name >> equals >> value && equals == "=")
            run.figures[name] = value;
    }
    return run;
}

double figure(const ToolRun& run, const std::string& name)
{
    const auto found = run.figures.find(name);
    CHECK(found != run.figures.end());
    return found == run.figures.end() ? NAN : found->second;
}

bool refused(const ToolRun& run)
{
    return run.status != 0 && run.out.empty();
}

// Copy of a case with line number changed by edit
void write_damaged(const std::string& source, const std::string& name, int line_number,
                   const std::function<std::string(const std::string&)>& edit)
{
    std::ifstream in(cases + "/" + source);
    std::ofstream out(cases + "/" + name);
    std::string   line;
    for (int n = 1; std::getline(in, line); ++n)
        out << (n == line_number ? edit(line) : line) << "\n";
}

// Copy of a case with line number and the next one in each other's place
void write_swapped(const std::string& source, const std::string& name, int line_number)
{
    std::ifstream            in(cases + "/" + source);
    std::vector<std::string> lines;
    for (std::string line; std::getline(in, line);)
        lines.push_back(line);
    std::swap(lines.at(line_number - 1), lines.at(line_number));

    std::ofstream out(cases + "/" + name);
    for (const std::string& line : lines)
        out << line << "\n";
}

void test_tool()
{
    ClockPlan low, high;
    low.amplitude  = 4e-12;
    high.amplitude = 7e-12;
    write_case("tie_low.data", low);
    write_case("tie_high.data", high);

    // The worst run in either order
    const std::string low_case  = "low=" + cases + "/tie_low.data";
    const std::string high_case = "high=" + cases + "/tie_high.data";
    for (const auto& order : {std::vector<std::string>{low_case, high_case},
                              std::vector<std::string>{high_case, low_case}}) {
        const ToolRun run = run_tool("pair", order);
        CHECK(run.status == 0);
        CHECK_NEAR(figure(run, "dj_pp_ps"), 14.0, 0.28);
        CHECK_NEAR(figure(run, "dj_pp_low_ps"), 8.0, 0.16);
        CHECK_NEAR(figure(run, "dj_pp_high_ps"), 14.0, 0.28);
        CHECK_NEAR(figure(run, "ripple_low_mv"), 10.0, 0.01);
        CHECK_NEAR(figure(run, "vdd_high_v"), 0.7, 1e-4);
        CHECK_NEAR(figure(run, "f_low_ghz"), 4.0 * 1.0003, 1e-5);
    }

    // The tone at the pin must be the one asked for
    ClockPlan doubled = low;
    doubled.ripple    = 0.020;
    write_case("tie_double_ripple.data", doubled);
    CHECK(refused(run_tool("double_ripple", {low_case, "bad=" + cases + "/tie_double_ripple.data"})));
    CHECK(run_tool("double_ripple_asked", {"--ripple-v", "0.02", "bad=" + cases + "/tie_double_ripple.data"})
              .status == 0);

    ClockPlan stopped      = low;
    stopped.clock_stops_at = 60e-9;
    write_case("tie_stopped.data", stopped);
    CHECK(refused(run_tool("stopped", {"stopped=" + cases + "/tie_stopped.data"})));

    // Damaged and absent files
    write_damaged("tie_low.data", "tie_garbled.data", 400, [](const std::string& line) {
        std::string garbled = line;
        garbled[garbled.find('e', 5)] = 'x';
        return garbled;
    });
    write_swapped("tie_low.data", "tie_swapped.data", 400);
    std::ofstream(cases + "/tie_empty.data").close();

    CHECK(refused(run_tool("garbled", {"garbled=" + cases + "/tie_garbled.data"})));
    CHECK(refused(run_tool("swapped", {"swapped=" + cases + "/tie_swapped.data"})));
    CHECK(refused(run_tool("empty", {"empty=" + cases + "/tie_empty.data"})));
    CHECK(refused(run_tool("absent", {"absent=" + cases + "/tie_absent.data"})));
    CHECK(refused(run_tool("absent_one", {low_case, "absent=" + cases + "/tie_absent.data"})));

    // Arguments
    CHECK(refused(run_tool("no_run", {})));
    CHECK(refused(run_tool("twice", {low_case, low_case})));
    CHECK(refused(run_tool("part_period", {"--periods", "4.5", low_case})));
    CHECK(refused(run_tool("late_window", {"--periods", "6", low_case})));
    CHECK(refused(run_tool("other_column", {"--clock", "v(out)", low_case})));
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::fprintf(stderr, "usage: tie_test TOOL CASES OUTPUT\n");
        return 2;
    }
    tool   = argv[1];
    cases  = argv[2];
    output = argv[3];

    test_known_modulation();
    test_edge_order();
    test_tone();
    test_sampled_run();
    test_tool();
    return check_summary("tie_test");
}
