// ---------------------------------------------------------------------------
// loopmeasure_test.cpp     Tests of loopmeasure on synthetic runs
// ---------------------------------------------------------------------------
#include "check.hpp"
#include "synthetic_clock.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <vector>

namespace {

const double vdd       = 0.7;
const double ratio     = 23.015625;
const double fref      = 250e6;
const double target_hz = ratio * fref;
const double ref_first = 1e-9;
const double ref_step  = 1.0 / fref;

std::string tool;
std::string cases;
std::string output;

std::vector<double> shifted(const std::vector<double>& times, double offset)
{
    std::vector<double> result;
    for (double t : times)
        result.push_back(t + offset);
    return result;
}

// ---------------------------------------------------------------------------
// Synthetic runs
// ---------------------------------------------------------------------------
// REF rises every 4 ns from 1 ns, DIV follows each REF edge by its own
// offset and stays high 1 ns, and vctrl ramps from 0.30 to 0.40 V.

struct RunPlan
{
    double                     stop = 262.5e-9;
    std::vector<double>        clkout_rises;
    std::function<double(int)> div_offset = [](int) { return 10e-12; };
    bool                       inverted   = false;
    bool                       ripple     = false;
    bool                       uniform    = false;
};

std::vector<double> clock_rises(double hz, double stop)
{
    return periodic(0.3e-9, 1.0 / hz, stop);
}

std::vector<double> falls_of(const std::vector<double>& rises)
{
    std::vector<double> falls;
    for (size_t k = 0; k + 1 < rises.size(); ++k)
        falls.push_back(0.5 * (rises[k] + rises[k + 1]));
    return falls;
}

std::vector<double> ref_rises(double stop)
{
    return periodic(ref_first, ref_step, stop);
}

double vctrl_at(double t, double stop)
{
    return 0.3 + 0.1 * t / stop;
}

void write_run(const std::string& name, const RunPlan& plan)
{
    const ClockShape clock_shape{0.0, vdd, 15e-12};
    const ClockShape ref_shape{0.0, vdd, 20e-12};

    const auto ref_edges = ref_rises(plan.stop);
    auto       div_edges = ref_edges;
    for (size_t k = 0; k < div_edges.size(); ++k)
        div_edges[k] += plan.div_offset(static_cast<int>(k));

    Trace clkout = clock_trace("v(clkout)", plan.clkout_rises, falls_of(plan.clkout_rises),
                               clock_shape, plan.stop);
    Trace ref = clock_trace("v(ref)", ref_edges, shifted(ref_edges, 2e-9), ref_shape, plan.stop);
    Trace div = clock_trace("v(div)", div_edges, shifted(div_edges, 1e-9), ref_shape, plan.stop);
    const Trace vctrl = ramp_trace("v(vctrl)", vctrl_at(0.0, plan.stop), vctrl_at(plan.stop, plan.stop),
                                   plan.stop);

    // Pulses across the threshold that stay inside the edge band
    if (plan.ripple) {
        const double rise = 0.5 * vdd + 0.04;
        const double dip  = -(0.5 * vdd + 0.04);
        const auto   lows = falls_of(plan.clkout_rises);
        std::vector<double> low_middles, high_middles;
        for (size_t k = 0; k < lows.size(); ++k) {
            high_middles.push_back(0.5 * (plan.clkout_rises[k] + lows[k]));
            low_middles.push_back(0.5 * (lows[k] + plan.clkout_rises[k + 1]));
        }
        add_glitches(clkout, high_middles, dip, 8e-12, 5e-12);
        add_glitches(clkout, low_middles, rise, 8e-12, 5e-12);
        add_glitches(ref, shifted(ref_edges, 1e-9), dip, 8e-12, 5e-12);
        add_glitches(ref, shifted(ref_edges, 3e-9), rise, 8e-12, 5e-12);
        add_glitches(div, shifted(div_edges, 0.5e-9), dip, 8e-12, 5e-12);
        add_glitches(div, shifted(div_edges, 2.5e-9), rise, 8e-12, 5e-12);
    }

    std::vector<Trace> traces = {clkout, ref, div, vctrl};
    if (plan.inverted) {
        for (Trace source : {ref, div}) {
            source.name = source.name == "v(ref)" ? "v(refb)" : "v(divb)";
            for (double& v : source.value)
                v = vdd - v;
            traces.push_back(source);
        }
    }

    const auto grid = plan.uniform ? uniform_grid(3e-12, plan.stop) : corner_grid(traces);
    write_wrdata(cases + "/" + name, traces, grid);
}

// Copy of a case with one line changed by edit, or dropped when edit
// returns an empty string
void write_damaged(const std::string& source, const std::string& name, int line_number,
                   const std::function<std::string(const std::string&)>& edit)
{
    std::ifstream in(cases + "/" + source);
    std::ofstream out(cases + "/" + name);
    std::string   line;
    for (int n = 1; std::getline(in, line); ++n) {
        if (n == line_number)
            line = edit(line);
        out << line << "\n";
    }
}

std::vector<std::string> fields_of(const std::string& line)
{
    std::istringstream       words(line);
    std::vector<std::string> fields;
    for (std::string word; words >> word;)
        fields.push_back(word);
    return fields;
}

std::string joined(const std::vector<std::string>& fields)
{
    std::string line;
    for (const std::string& field : fields)
        line += " " + field + " ";
    return line;
}

// ---------------------------------------------------------------------------
// Tool runs
// ---------------------------------------------------------------------------

struct ToolRun
{
    int                              status = -1;
    std::string                      out;
    std::string                      err;
    std::map<std::string, double>    figures;
    bool                             only_figures = true;
    std::vector<std::vector<double>> csv;
};

std::string quoted(const std::string& word)
{
    std::string text = "'";
    for (char c : word)
        text += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return text + "'";
}

std::string read_text(const std::string& path)
{
    std::ifstream     in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

const std::vector<std::string> standard_arguments = {"--clkout", "v(clkout)", "--ref",   "v(ref)",
                                                     "--div",    "v(div)",    "--vctrl", "v(vctrl)",
                                                     "--ratio",  "23.015625"};

ToolRun run_tool(const std::string& label, const std::string& input,
                 std::vector<std::string> arguments = standard_arguments, std::string csv_path = "")
{
    const std::string base = output + "/" + label;
    if (csv_path.empty())
        csv_path = base + ".csv";
    std::remove(csv_path.c_str());

    std::string command = quoted(tool) + " " + quoted(input);
    for (const std::string& argument : arguments)
        command += " " + quoted(argument);
    command += " --csv " + quoted(csv_path) + " >" + quoted(base + ".out") + " 2>" +
               quoted(base + ".err");

    ToolRun   run;
    const int code = std::system(command.c_str());
    run.status     = WIFEXITED(code) ? WEXITSTATUS(code) : -1;
    run.out        = read_text(base + ".out");
    run.err        = read_text(base + ".err");

    std::istringstream lines(run.out);
    for (std::string line; std::getline(lines, line);) {
        const auto fields = fields_of(line);
        char*      end    = nullptr;
        if (fields.size() == 3 && fields[1] == "=") {
            const double value = std::strtod(fields[2].c_str(), &end);
            if (*end == '\0') {
                run.figures[fields[0]] = value;
                continue;
            }
        }
        run.only_figures = false;
    }

    std::ifstream csv(csv_path);
    std::string   row;
    std::getline(csv, row);
    while (std::getline(csv, row)) {
        std::vector<double> values;
        std::stringstream   cells(row);
        for (std::string cell; std::getline(cells, cell, ',');)
            values.push_back(std::strtod(cell.c_str(), nullptr));
        run.csv.push_back(values);
    }
    return run;
}

std::vector<std::string> with(std::vector<std::string> arguments,
                              const std::vector<std::string>& extra)
{
    arguments.insert(arguments.end(), extra.begin(), extra.end());
    return arguments;
}

std::vector<std::string> replaced(std::vector<std::string> arguments, const std::string& option,
                                  const std::string& value)
{
    for (size_t i = 0; i + 1 < arguments.size(); ++i)
        if (arguments[i] == option)
            arguments[i + 1] = value;
    return arguments;
}

double figure(const ToolRun& run, const std::string& name)
{
    const auto found = run.figures.find(name);
    return found == run.figures.end() ? std::nan("") : found->second;
}

bool passed(const ToolRun& run)
{
    const bool good = run.status == 0 && run.only_figures && run.figures.size() == 5 &&
                      run.figures.count("freq_error_ppm") && run.figures.count("freq_ghz") &&
                      run.figures.count("ref_cycles") && run.figures.count("phase_error_first_ns") &&
                      run.figures.count("phase_error_last_ns");
    if (!good)
        std::fprintf(stderr, "tool run failed, status %d\n%s%s", run.status, run.out.c_str(),
                     run.err.c_str());
    return good;
}

bool refused(const ToolRun& run)
{
    return run.status != 0 && run.out.empty() && !run.err.empty() && run.csv.empty();
}

// ---------------------------------------------------------------------------
// Frequency
// ---------------------------------------------------------------------------

void test_frequency()
{
    const double stop = 262.5e-9;
    const int    cycles = static_cast<int>(ref_rises(stop).size()) - 1;

    RunPlan lock;
    lock.clkout_rises = clock_rises(target_hz, stop);
    lock.inverted     = true;
    write_run("synthetic_lock.data", lock);
    const ToolRun locked = run_tool("lock", cases + "/synthetic_lock.data");
    CHECK(passed(locked));
    CHECK_NEAR(figure(locked, "freq_error_ppm"), 0.0, 0.01);
    CHECK_NEAR(figure(locked, "freq_ghz"), 5.75390625, 1e-9);
    CHECK_NEAR(figure(locked, "ref_cycles"), cycles, 0.0);

    RunPlan fast = lock;
    fast.clkout_rises = clock_rises(target_hz * 1.001, stop);
    write_run("synthetic_fast.data", fast);
    const ToolRun fast_run = run_tool("fast", cases + "/synthetic_fast.data");
    CHECK(passed(fast_run));
    CHECK_NEAR(figure(fast_run, "freq_error_ppm"), 1000.0, 1.0);
    CHECK_NEAR(figure(fast_run, "freq_ghz"), 5.75390625 * 1.001, 1e-8);

    // 5.765625 GHz is N.F = 23.0625, and 2036.65 ppm above 23.015625.
    RunPlan integer_run = lock;
    integer_run.clkout_rises = clock_rises(5.765625e9, stop);
    write_run("synthetic_23_0625.data", integer_run);
    const ToolRun on_target = run_tool("on_target", cases + "/synthetic_23_0625.data",
                                       replaced(standard_arguments, "--ratio", "23.0625"));
    CHECK(passed(on_target));
    CHECK_NEAR(figure(on_target, "freq_error_ppm"), 0.0, 0.01);
    CHECK_NEAR(figure(on_target, "freq_ghz"), 5.765625, 1e-9);
    const ToolRun off_target = run_tool("off_target", cases + "/synthetic_23_0625.data");
    CHECK(passed(off_target));
    CHECK_NEAR(figure(off_target, "freq_error_ppm"), (23.0625 / 23.015625 - 1.0) * 1e6, 0.01);

    RunPlan twice = lock;
    twice.clkout_rises = clock_rises(2.0 * target_hz, stop);
    write_run("synthetic_double.data", twice);
    const ToolRun double_run = run_tool("double", cases + "/synthetic_double.data");
    CHECK(passed(double_run));
    CHECK_NEAR(figure(double_run, "freq_error_ppm"), 1e6, 1.0);

    // Target given as a different N.F and reference
    const ToolRun other_target = run_tool(
        "other_target", cases + "/synthetic_lock.data",
        with(replaced(standard_arguments, "--ratio", "46.03125"), {"--fref", "125e6"}));
    CHECK(passed(other_target));
    CHECK_NEAR(figure(other_target, "freq_error_ppm"), 0.0, 0.01);
}

void test_window()
{
    // 5000 ppm slow up to 120 ns, then on target to the end at 401 ns
    const double stop   = 402.5e-9;
    const double slow   = target_hz * (1.0 - 5000e-6);
    auto         rises  = clock_rises(slow, 120e-9);
    const auto   settled = periodic(rises.back() + 1.0 / target_hz, 1.0 / target_hz, stop);
    rises.insert(rises.end(), settled.begin(), settled.end());

    RunPlan settling;
    settling.stop         = stop;
    settling.clkout_rises = rises;
    write_run("synthetic_settling.data", settling);

    const ToolRun last_64 = run_tool("settling", cases + "/synthetic_settling.data");
    CHECK(passed(last_64));
    CHECK_NEAR(figure(last_64, "freq_error_ppm"), 0.0, 0.01);
    CHECK_NEAR(figure(last_64, "ref_cycles"), 100.0, 0.0);

    const ToolRun whole = run_tool("settling_whole", cases + "/synthetic_settling.data",
                                   with(standard_arguments, {"--cycles", "100"}));
    CHECK(passed(whole));
    CHECK(figure(whole, "freq_error_ppm") < -1000.0);
}

// ---------------------------------------------------------------------------
// Phase error and vctrl
// ---------------------------------------------------------------------------

void test_phase_step()
{
    const double stop = 262.5e-9;
    RunPlan      step;
    step.clkout_rises = clock_rises(target_hz, stop);
    step.div_offset   = [](int k) { return k < 30 ? -25e-12 : 75e-12; };
    write_run("synthetic_step.data", step);

    const ToolRun run = run_tool("step", cases + "/synthetic_step.data");
    CHECK(passed(run));
    CHECK_NEAR(figure(run, "phase_error_first_ns"), -0.025, 0.001);
    CHECK_NEAR(figure(run, "phase_error_last_ns"), 0.075, 0.001);

    // Cycle j closes on REF edge j, counted from 0
    const auto edges = ref_rises(stop);
    CHECK(run.csv.size() == edges.size() - 1);
    for (size_t j = 1; j < run.csv.size() + 1 && j < edges.size(); ++j) {
        const auto& row = run.csv[j - 1];
        CHECK(row.size() == 4);
        if (row.size() != 4)
            continue;
        CHECK_NEAR(row[0], static_cast<double>(j), 0.0);
        CHECK_NEAR(row[1], edges[j] * 1e9, 1e-6);
        CHECK_NEAR(row[2], j < 30 ? -0.025 : 0.075, 0.001);
        CHECK_NEAR(row[3], vctrl_at(0.5 * (edges[j - 1] + edges[j]), stop), 2e-6);
    }

    const ToolRun swapped = run_tool(
        "step_swapped", cases + "/synthetic_step.data",
        replaced(replaced(standard_arguments, "--ref", "v(div)"), "--div", "v(ref)"));
    CHECK(passed(swapped));
    CHECK_NEAR(figure(swapped, "phase_error_first_ns"), 0.025, 0.001);
    CHECK_NEAR(figure(swapped, "phase_error_last_ns"), -0.075, 0.001);
}

void test_falling_edges()
{
    // DIV is high 1 ns and REF 2 ns, so either falling edge read as rising
    // moves the phase error by about a nanosecond.
    const ToolRun rising = run_tool("rising", cases + "/synthetic_lock.data");
    CHECK(passed(rising));
    CHECK_NEAR(figure(rising, "phase_error_first_ns"), 0.010, 0.001);
    CHECK_NEAR(figure(rising, "phase_error_last_ns"), 0.010, 0.001);

    const ToolRun div_falling = run_tool("div_falling", cases + "/synthetic_lock.data",
                                         replaced(standard_arguments, "--div", "v(divb)"));
    CHECK(passed(div_falling));
    CHECK(std::fabs(figure(div_falling, "phase_error_first_ns") - 0.010) > 0.5);
    CHECK_NEAR(figure(div_falling, "phase_error_first_ns"), 1.010, 0.001);

    const ToolRun ref_falling = run_tool("ref_falling", cases + "/synthetic_lock.data",
                                         replaced(standard_arguments, "--ref", "v(refb)"));
    CHECK(passed(ref_falling));
    CHECK(std::fabs(figure(ref_falling, "phase_error_first_ns") - 0.010) > 0.5);
    CHECK_NEAR(figure(ref_falling, "phase_error_first_ns"), -1.990, 0.001);
}

// ---------------------------------------------------------------------------
// Ripple on a uniformly sampled run
// ---------------------------------------------------------------------------

void test_ripple()
{
    const double stop = 262.5e-9;
    RunPlan      ripple;
    ripple.clkout_rises = clock_rises(target_hz * 1.001, stop);
    ripple.div_offset   = [](int) { return -0.4e-9; };
    ripple.ripple       = true;
    ripple.uniform      = true;
    write_run("synthetic_ripple.data", ripple);

    const ToolRun run = run_tool("ripple", cases + "/synthetic_ripple.data");
    CHECK(passed(run));
    CHECK_NEAR(figure(run, "freq_error_ppm"), 1000.0, 1.0);
    CHECK_NEAR(figure(run, "ref_cycles"), static_cast<double>(ref_rises(stop).size() - 1), 0.0);
    CHECK_NEAR(figure(run, "phase_error_first_ns"), -0.4, 0.001);
    CHECK_NEAR(figure(run, "phase_error_last_ns"), -0.4, 0.001);

    // Without the band the same ripple makes edges, which shows it crosses.
    const ToolRun bare = run_tool("ripple_bare", cases + "/synthetic_ripple.data",
                                  with(standard_arguments, {"--hysteresis", "0"}));
    CHECK(bare.status != 0 || figure(bare, "freq_error_ppm") > 1e5);
}

// ---------------------------------------------------------------------------
// Refusals
// ---------------------------------------------------------------------------

void test_refusals()
{
    const std::string lock = cases + "/synthetic_lock.data";
    std::remove((cases + "/synthetic_absent.data").c_str());
    CHECK(refused(run_tool("absent", cases + "/synthetic_absent.data")));

    CHECK(refused(run_tool("no_column", lock, replaced(standard_arguments, "--div", "v(divx)"))));
    CHECK(refused(run_tool("bad_ratio", lock, replaced(standard_arguments, "--ratio", "23.0l5625"))));

    write_damaged("synthetic_lock.data", "synthetic_garbled.data", 200, [](const std::string& line) {
        auto fields = fields_of(line);
        fields[2][3] = 'O';
        return joined(fields);
    });
    CHECK(refused(run_tool("garbled", cases + "/synthetic_garbled.data")));

    write_damaged("synthetic_lock.data", "synthetic_short_row.data", 200,
                  [](const std::string& line) {
                      auto fields = fields_of(line);
                      fields.pop_back();
                      return joined(fields);
                  });
    CHECK(refused(run_tool("short_row", cases + "/synthetic_short_row.data")));

    write_damaged("synthetic_lock.data", "synthetic_time_back.data", 200,
                  [](const std::string& line) {
                      auto fields = fields_of(line);
                      fields[0]   = "0.00000000e+00";
                      return joined(fields);
                  });
    CHECK(refused(run_tool("time_back", cases + "/synthetic_time_back.data")));

    write_damaged("synthetic_lock.data", "synthetic_time_repeat.data", 200,
                  [](const std::string& line) { return line + "\n" + line; });
    CHECK(refused(run_tool("time_repeat", cases + "/synthetic_time_repeat.data")));

    CHECK(refused(run_tool("csv_unwritable", lock, standard_arguments,
                           output + "/no_such_folder/cycles.csv")));

    // 30 REF edges, too few for 64 cycles but enough for 16
    RunPlan short_run;
    short_run.stop         = 122.5e-9;
    short_run.clkout_rises = clock_rises(target_hz, short_run.stop);
    write_run("synthetic_short.data", short_run);
    CHECK(refused(run_tool("short", cases + "/synthetic_short.data")));
    const ToolRun sixteen = run_tool("short_16", cases + "/synthetic_short.data",
                                     with(standard_arguments, {"--cycles", "16"}));
    CHECK(passed(sixteen));
    CHECK_NEAR(figure(sixteen, "freq_error_ppm"), 0.0, 0.01);

    RunPlan stuck;
    stuck.clkout_rises = {};
    write_run("synthetic_stuck.data", stuck);
    CHECK(refused(run_tool("stuck", cases + "/synthetic_stuck.data")));

    // CLKOUT stops with one rising edge inside the window, which opens at 5 ns
    RunPlan late = stuck;
    late.clkout_rises = clock_rises(target_hz, 5.25e-9);
    write_run("synthetic_late.data", late);
    CHECK(refused(run_tool("late", cases + "/synthetic_late.data")));
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::fprintf(stderr, "usage: loopmeasure_test TOOL CASES OUTPUT\n");
        return 2;
    }
    tool   = argv[1];
    cases  = argv[2];
    output = argv[3];

    test_frequency();
    test_window();
    test_phase_step();
    test_falling_edges();
    test_ripple();
    test_refusals();
    return check_summary("loopmeasure_test");
}
