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

// Runs the tool with words, output to OUTPUT/label.*, and reads the csv the
// run was asked to write (csv_path, or none when empty).
ToolRun run_words(const std::string& label, const std::vector<std::string>& words,
                  const std::string& csv_path)
{
    const std::string base = output + "/" + label;
    if (!csv_path.empty())
        std::remove(csv_path.c_str());

    std::string command = quoted(tool);
    for (const std::string& word : words)
        command += " " + quoted(word);
    command += " >" + quoted(base + ".out") + " 2>" + quoted(base + ".err");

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

    if (csv_path.empty())
        return run;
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

ToolRun run_tool(const std::string& label, const std::string& input,
                 std::vector<std::string> arguments = standard_arguments, std::string csv_path = "")
{
    if (csv_path.empty())
        csv_path = output + "/" + label + ".csv";
    std::vector<std::string> words = {"lock", input};
    words.insert(words.end(), arguments.begin(), arguments.end());
    words.push_back("--csv");
    words.push_back(csv_path);
    return run_words(label, words, csv_path);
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
        CHECK(row.size() == 5);
        if (row.size() != 5)
            continue;
        CHECK_NEAR(row[0], static_cast<double>(j), 0.0);
        CHECK_NEAR(row[1], edges[j] * 1e9, 1e-6);
        CHECK_NEAR(row[2], j < 30 ? -0.025 : 0.075, 0.001);
        CHECK_NEAR(row[3], vctrl_at(0.5 * (edges[j - 1] + edges[j]), stop), 2e-6);

        // 23.015625 VCO periods a REF cycle, 24 now and then
        CHECK(row[4] == 23.0 || row[4] == 24.0);
    }

    // The moduli add up to the VCO periods from the first DIV edge to the
    // last, which the 0.1 ns step lengthens by 0.58 of a period
    double periods = 0.0;
    for (const auto& row : run.csv)
        if (row.size() == 5)
            periods += row[4];
    const double span = edges[run.csv.size()] - edges[0] + 0.1e-9;
    CHECK_NEAR(periods, span * target_hz, 1.0);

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


// ---------------------------------------------------------------------------
// VCO edges from an event dump
// ---------------------------------------------------------------------------

EventSignal clock_events(const std::string& name, const std::vector<double>& rises)
{
    EventSignal signal;
    signal.name = name;
    for (size_t k = 0; k < rises.size(); ++k) {
        signal.changes.push_back({rises[k], '1'});
        if (k + 1 < rises.size())
            signal.changes.push_back({0.5 * (rises[k] + rises[k + 1]), '0'});
    }
    return signal;
}

std::vector<std::string> vco_arguments(const std::string& vcd, const std::string& signal = "behav_ring")
{
    return {"--ref", "v(ref)", "--div", "v(div)", "--vctrl", "v(vctrl)", "--ratio", "23.015625",
            "--vco-vcd", vcd, "--vco-signal", signal};
}

void test_vco_events()
{
    const double stop = 262.5e-9;
    const std::string data = cases + "/synthetic_lock.data";

    // The analog CLKOUT of the case runs at the target, the events elsewhere
    for (const auto& [factor, ppm] : std::vector<std::pair<double, double>>{{1.0, 0.0}, {1.001, 1000.0},
                                                                          {0.999, -1000.0}, {2.0, 1e6}}) {
        const std::string vcd  = cases + "/synthetic_vco_" + std::to_string(static_cast<int>(factor * 1000)) + ".vcd";
        write_vcd(vcd, {clock_events("other", clock_rises(target_hz, stop)),
                        clock_events("behav_ring", clock_rises(target_hz * factor, stop))});
        const ToolRun run = run_tool("vco_" + std::to_string(static_cast<int>(factor * 1000)), data,
                                     vco_arguments(vcd));
        CHECK(passed(run));
        CHECK_NEAR(figure(run, "freq_error_ppm"), ppm, 1.0);
        CHECK_NEAR(figure(run, "phase_error_first_ns"), 0.010, 0.001);
    }

    // The falling edges of the events are not read as rising ones
    const std::string vcd = cases + "/synthetic_vco_1000.vcd";
    const ToolRun other = run_tool("vco_other", data, vco_arguments(vcd, "other"));
    CHECK(passed(other));
    CHECK_NEAR(figure(other, "freq_error_ppm"), 0.0, 0.01);

    // Refusals
    CHECK(refused(run_tool("vco_no_signal", data, vco_arguments(vcd, "ring"))));
    CHECK(refused(run_tool("vco_no_file", data, vco_arguments(cases + "/synthetic_absent.vcd"))));
    CHECK(refused(run_tool("vco_both", data, with(vco_arguments(vcd), {"--clkout", "v(clkout)"}))));
    CHECK(refused(run_tool("vco_half", data, {"--ref", "v(ref)", "--div", "v(div)", "--vctrl", "v(vctrl)",
                                              "--ratio", "23.015625", "--vco-vcd", vcd})));

    write_damaged("synthetic_vco_1000.vcd", "synthetic_vco_garbled.vcd", 40,
                  [](const std::string& line) { return line.substr(0, 1) + "O" + line.substr(1); });
    CHECK(refused(run_tool("vco_garbled", data, vco_arguments(cases + "/synthetic_vco_garbled.vcd"))));
    write_damaged("synthetic_vco_1000.vcd", "synthetic_vco_backwards.vcd", 40,
                  [](const std::string& line) { return line[0] == '#' ? std::string("#1") : line; });
    write_damaged("synthetic_vco_backwards.vcd", "synthetic_vco_backwards2.vcd", 41,
                  [](const std::string& line) { return line[0] == '#' ? std::string("#1") : line; });
    write_damaged("synthetic_vco_backwards2.vcd", "synthetic_vco_backwards3.vcd", 42,
                  [](const std::string& line) { return line[0] == '#' ? std::string("#1") : line; });
    CHECK(refused(run_tool("vco_backwards", data, vco_arguments(cases + "/synthetic_vco_backwards3.vcd"))));
    write_damaged("synthetic_vco_1000.vcd", "synthetic_vco_no_scale.vcd", 3, [](const std::string&) { return ""; });
    CHECK(refused(run_tool("vco_no_scale", data, vco_arguments(cases + "/synthetic_vco_no_scale.vcd"))));
}

// ---------------------------------------------------------------------------
// Placement of REF
// ---------------------------------------------------------------------------
// DIV edges at the times given, win edges 2 TVCO before them

const double tvco = 1.0 / target_hz;

std::string write_divider(const std::string& name, const std::vector<double>& div_edges)
{
    const double stop = div_edges.back() + 3e-9;
    std::vector<double> win_edges;
    for (double t : div_edges)
        win_edges.push_back(t - 2 * tvco);
    const ClockShape shape{0.0, vdd, 15e-12};
    const Trace div = clock_trace("v(xpll.div)", div_edges, shifted(div_edges, 1.39e-9), shape, stop);
    const Trace win = clock_trace("v(win)", win_edges, shifted(win_edges, 4 * tvco), shape, stop);
    const std::vector<Trace> traces = {div, win};
    write_wrdata(cases + "/" + name, traces, corner_grid(traces));
    return cases + "/" + name;
}

std::string scientific(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.9e", value);
    return text;
}

ToolRun run_place(const std::string& label, const std::string& data, double lead,
                  std::vector<std::string> extra = {})
{
    std::vector<std::string> words = {"place", data, "--div", "v(xpll.div)", "--win", "v(win)",
                                      "--release", "0.2e-9", "--lead", scientific(lead)};
    words.insert(words.end(), extra.begin(), extra.end());
    return run_words(label, words, "");
}

void test_place()
{
    const double lead = 2 * tvco + 0.4e-9;   // REF early, 0.7476 ns

    // REF edge 1 must lie from 0.5 to 3.9 ns, so the compared DIV edge from
    // 17.25 to 20.65 ns. 19.05 ns qualifies: pfd_en rises 2 ns after REF edge
    // 4, at 16.30 ns, and 15.00 ns comes more than 0.1 ns ahead of it.
    const std::string good = write_divider("synthetic_place.data", {3.0e-9, 7.1e-9, 11.0e-9, 15.0e-9, 19.05e-9, 23.0e-9});
    const ToolRun run = run_place("place", good, lead);
    CHECK(run.status == 0 && run.only_figures && run.figures.size() == 5);
    CHECK_NEAR(figure(run, "ref_enabled_s"), 19.05e-9 - lead, 1e-14);
    CHECK_NEAR(figure(run, "ref_first_s"), 19.05e-9 - lead - 16e-9, 1e-14);
    CHECK_NEAR(figure(run, "div_compared_s"), 19.05e-9, 1e-14);
    CHECK_NEAR(figure(run, "div_margin_s"), 19.05e-9 - lead - 2e-9 - 15.0e-9, 1e-14);
    CHECK_NEAR(figure(run, "divider_edges_before"), 4.0, 0.0);

    // DIV ahead of REF: the lead of the other sign takes the same DIV edge
    // and moves REF by the difference of the leads
    const double early_lead = 2 * tvco - 0.4e-9;
    const ToolRun ahead     = run_place("place_ahead", good, early_lead);
    CHECK(ahead.status == 0);
    CHECK_NEAR(figure(ahead, "ref_enabled_s"), 19.05e-9 - early_lead, 1e-14);
    CHECK_NEAR(figure(ahead, "ref_enabled_s") - figure(run, "ref_enabled_s"), 0.8e-9, 1e-14);

    // Of two DIV edges inside the span the earlier one is taken
    const std::string two = write_divider("synthetic_place_two.data", {1.5e-9, 5.5e-9, 9.5e-9, 13.5e-9, 17.5e-9, 20.5e-9, 24.5e-9});
    const ToolRun earlier = run_place("place_earlier", two, lead);
    CHECK(earlier.status == 0);
    CHECK_NEAR(figure(earlier, "div_compared_s"), 17.5e-9, 1e-14);

    // A DIV edge 50 ps inside the margin ahead of pfd_en rules the compared
    // edge out, and no later edge fits; a smaller margin lets it pass
    const std::string late = write_divider("synthetic_place_late.data", {3.0e-9, 7.1e-9, 11.0e-9, 16.25e-9, 19.05e-9, 23.0e-9});
    CHECK(refused(run_place("place_late", late, lead)));
    const ToolRun margin = run_place("place_margin", late, lead, {"--margin", "0.03e-9"});
    CHECK(margin.status == 0);
    CHECK_NEAR(figure(margin, "div_compared_s"), 19.05e-9, 1e-14);

    // pfd_en at the REF edge itself, as a rising-edge register would give
    const ToolRun at_edge = run_place("place_at_edge", good, lead, {"--enable-delay", "0"});
    CHECK(refused(at_edge));

    // A win edge at the release
    const std::string close = write_divider("synthetic_place_close.data", {0.5e-9, 4.5e-9, 8.5e-9, 12.5e-9, 16.5e-9, 19.05e-9, 23.0e-9});
    CHECK(refused(run_place("place_close", close, lead)));

    CHECK(refused(run_place("place_absent", cases + "/synthetic_absent.data", lead)));
    CHECK(refused(run_words("place_no_lead", {"place", good, "--div", "v(xpll.div)", "--win", "v(win)",
                                              "--release", "0.2e-9"}, "")));
}

// ---------------------------------------------------------------------------
// Divider counts and the sign of the correction
// ---------------------------------------------------------------------------
// The ring runs at the target. Cycle k has modulus M[k]; the logic sends its
// m 20 ps after E[k-1] and the word of p[k] at smp, 8 periods after E[k-1].

struct DividerPlan
{
    std::vector<int> moduli;
    int              count_shift = 0;       // the divider counts modulus k - shift
    double           word_sign   = 1.0;
    int              word_shift  = 0;       // the word carries p of cycle k - shift
    double           lag         = 30e-12;  // ring edge to E
    bool             unknown_m   = false;
};

std::vector<int> standard_moduli()
{
    return {23, 23, 24, 22, 24, 22, 24, 23, 22, 24, 22, 24, 23, 22, 24, 22};
}

void write_counts_case(const std::string& name, const DividerPlan& plan)
{
    const size_t cycles = plan.moduli.size();
    auto modulus = [&](long k) { return plan.moduli[static_cast<size_t>(std::max(0L, std::min<long>(k, cycles - 1)))]; };

    // p from the moduli the divider counts
    std::vector<double> p(cycles);
    double              sum = -0.5;
    for (size_t k = 0; k < cycles; ++k) {
        sum += modulus(static_cast<long>(k) - plan.count_shift) - ratio;
        p[k] = sum;
    }

    // Ring, E edges and taps
    std::vector<double> ends = {2e-9};
    long                index = 0;
    const double        first_ring = ends[0] - plan.lag;
    for (size_t k = 0; k < cycles; ++k) {
        index += modulus(static_cast<long>(k) - plan.count_shift);
        ends.push_back(first_ring + index * tvco + plan.lag);
    }
    const double stop  = ends.back() + 3e-9;
    const auto   rises = periodic(first_ring - 8 * tvco, tvco, stop);
    const ClockShape shape{0.0, vdd, 15e-12};
    const Trace ring = clock_trace("v(xpll.ring)", rises, falls_of(rises), shape, stop);
    const Trace win  = clock_trace("v(win)", ends, shifted(ends, 4 * tvco), shape, stop);
    const std::vector<Trace> traces = {ring, win};
    write_wrdata(cases + "/" + name + ".data", traces, corner_grid(traces));

    // Logic outputs
    std::vector<EventSignal> signals;
    for (int bit = 3; bit >= 0; --bit) {
        EventSignal m;
        m.name  = "m" + std::to_string(bit) + "_d";
        for (size_t k = 0; k < cycles; ++k) {
            const char level = ((plan.moduli[k] - 16) >> bit) & 1 ? '1' : '0';
            m.changes.push_back({ends[k] + 20e-12, plan.unknown_m && bit == 2 && k == 5 ? 'x' : level});
        }
        signals.push_back(m);
    }
    std::vector<int> words;
    for (size_t k = 0; k < cycles; ++k) {
        const long   source = std::max(0L, static_cast<long>(k) - plan.word_shift);
        const double value  = 128.0 + std::round(128.0 * plan.word_sign * p[static_cast<size_t>(source)]);
        words.push_back(static_cast<int>(std::max(0.0, std::min(255.0, value))));
    }
    for (int cell = 30; cell >= 0; --cell) {
        EventSignal th;
        th.name = "th" + std::to_string(cell) + "_d";
        for (size_t k = 0; k < cycles; ++k)
            th.changes.push_back({ends[k] + 8 * tvco, cell < words[k] / 8 ? '1' : '0'});
        signals.push_back(th);
    }
    for (int bit = 2; bit >= 0; --bit) {
        EventSignal bn;
        bn.name = "bn" + std::to_string(bit) + "_d";
        for (size_t k = 0; k < cycles; ++k)
            bn.changes.push_back({ends[k] + 8 * tvco, (words[k] % 8 >> bit) & 1 ? '1' : '0'});
        signals.push_back(bn);
    }
    write_vcd(cases + "/" + name + ".vcd", signals);
}

ToolRun run_counts(const std::string& name, std::vector<std::string> extra = {},
                   const std::string& label = "")
{
    std::vector<std::string> words = {"counts", cases + "/" + name + ".data", "--ring", "v(xpll.ring)",
                                      "--win", "v(win)", "--vcd", cases + "/" + name + ".vcd",
                                      "--ratio", "23.015625", "--from", "1.9e-9",
                                      "--csv", output + "/" + name + ".csv"};
    words.insert(words.end(), extra.begin(), extra.end());
    return run_words(label.empty() ? name : label, words, output + "/" + name + ".csv");
}

void test_counts()
{
    const int cycles = static_cast<int>(standard_moduli().size());

    DividerPlan good;
    good.moduli = standard_moduli();
    write_counts_case("synthetic_counts", good);
    const ToolRun run = run_counts("synthetic_counts");
    CHECK(run.status == 0 && run.only_figures);
    CHECK_NEAR(figure(run, "count_errors"), 0.0, 0.0);
    CHECK_NEAR(figure(run, "sign_errors"), 0.0, 0.0);
    CHECK_NEAR(figure(run, "cycles_counted"), cycles, 0.0);
    CHECK_NEAR(figure(run, "moduli_below_n"), 6.0, 0.0);
    CHECK_NEAR(figure(run, "moduli_above_n"), 6.0, 0.0);
    CHECK(figure(run, "p_positive") >= 2 && figure(run, "p_negative") >= 2);
    CHECK(run.csv.size() == static_cast<size_t>(cycles));
    for (size_t k = 0; k < run.csv.size() && k < standard_moduli().size(); ++k) {
        CHECK_NEAR(run.csv[k][2], standard_moduli()[k], 0.0);
        CHECK_NEAR(run.csv[k][3], standard_moduli()[k], 0.0);
    }

    // A lag of two thirds of a period counts the same
    DividerPlan slow = good;
    slow.lag = 0.66 * tvco;
    write_counts_case("synthetic_counts_lag", slow);
    const ToolRun lagged = run_counts("synthetic_counts_lag");
    CHECK(lagged.status == 0);
    CHECK_NEAR(figure(lagged, "count_errors"), 0.0, 0.0);
    CHECK_NEAR(figure(lagged, "sign_errors"), 0.0, 0.0);

    // The divider applies each modulus one cycle late: every cycle whose
    // modulus differs from the one before fails
    DividerPlan late = good;
    late.count_shift = 1;
    write_counts_case("synthetic_counts_late", late);
    int changes = 0;
    for (int k = 1; k < cycles; ++k)
        changes += standard_moduli()[k] != standard_moduli()[k - 1] ? 1 : 0;
    const ToolRun late_run = run_counts("synthetic_counts_late");
    CHECK(late_run.status == 0);
    CHECK_NEAR(figure(late_run, "count_errors"), changes, 0.0);

    // A correction of the wrong sign fails in most judged cycles
    DividerPlan swapped = good;
    swapped.word_sign = -1.0;
    write_counts_case("synthetic_counts_swapped", swapped);
    const ToolRun swapped_run = run_counts("synthetic_counts_swapped");
    CHECK(swapped_run.status == 0);
    CHECK_NEAR(figure(swapped_run, "count_errors"), 0.0, 0.0);
    CHECK(figure(swapped_run, "sign_errors") >= 0.5 * figure(swapped_run, "signs_judged"));

    // A word one cycle late fails where p changes sign
    DividerPlan word_late = good;
    word_late.word_shift = 1;
    write_counts_case("synthetic_counts_word_late", word_late);
    const ToolRun word_run = run_counts("synthetic_counts_word_late");
    CHECK(word_run.status == 0);
    CHECK(figure(word_run, "sign_errors") >= 4);

    // Moduli that never rise above N, or p of one sign, test nothing
    DividerPlan low = good;
    low.moduli = {23, 22, 23, 23, 22, 23, 23, 22, 23, 23, 22, 23};
    write_counts_case("synthetic_counts_low", low);
    CHECK(refused(run_counts("synthetic_counts_low")));

    // An unknown modulus bit, a missing bit, a garbled dump
    DividerPlan unknown = good;
    unknown.unknown_m = true;
    write_counts_case("synthetic_counts_unknown", unknown);
    CHECK(refused(run_counts("synthetic_counts_unknown")));
    CHECK(refused(run_counts("synthetic_counts", {"--suffix", "_q"}, "synthetic_counts_suffix")));
    write_damaged("synthetic_counts.vcd", "synthetic_counts_garbled.vcd", 80,
                  [](const std::string& line) { return "7" + line.substr(1); });
    write_damaged("synthetic_counts.data", "synthetic_counts_garbled.data", 1,
                  [](const std::string& line) { return line; });
    CHECK(refused(run_counts("synthetic_counts_garbled")));
}

// ---------------------------------------------------------------------------
// Agreement of the model
// ---------------------------------------------------------------------------

void write_text(const std::string& path, const std::string& text)
{
    std::ofstream file(path);
    file << text;
}

ToolRun run_compare(const std::string& label, const std::string& run_csv, const std::string& model_csv,
                    const std::string& cycles = "3", const std::string& step = "0.4e-9")
{
    return run_words(label, {"compare", "--run", run_csv, "--run-column", "phase_error_ns", "--model",
                             model_csv, "--model-column", "div_minus_ref_ns", "--step", step, "--cycles", cycles},
                     "");
}

void test_compare()
{
    const std::string run_csv = cases + "/synthetic_run.csv";
    write_text(run_csv, "cycle,time_ns,phase_error_ns,vctrl_v\n1,20.0,-0.050,0.29\n2,24.0,0.100,0.29\n"
                        "3,28.0,0.300,0.29\n4,32.0,0.350,0.29\n");

    // Gaps of +0.02, -0.06 and +0.04 ns: the largest is 15 % of 0.4 ns, at
    // cycle 2, whichever order the gaps come in
    const std::string model_csv = cases + "/synthetic_model.csv";
    write_text(model_csv, "cycle,ref_ns,div_minus_ref_ns,vctrl_v,modulus\n1,20.0,-0.030,0.29,24\n"
                          "2,24.0,0.040,0.29,22\n3,28.0,0.340,0.29,24\n");
    const ToolRun run = run_compare("compare", run_csv, model_csv);
    CHECK(run.status == 0 && run.only_figures);
    CHECK_NEAR(figure(run, "model_error_pct"), 15.0, 1e-6);
    CHECK_NEAR(figure(run, "model_gap_ns"), -0.06, 1e-9);
    CHECK_NEAR(figure(run, "model_gap_cycle"), 2.0, 0.0);

    const std::string reversed_csv = cases + "/synthetic_model_reversed.csv";
    write_text(reversed_csv, "cycle,ref_ns,div_minus_ref_ns,vctrl_v,modulus\n1,20.0,-0.110,0.29,24\n"
                             "2,24.0,0.120,0.29,22\n3,28.0,0.320,0.29,24\n");
    const ToolRun reversed = run_compare("compare_reversed", run_csv, reversed_csv);
    CHECK(reversed.status == 0);
    CHECK_NEAR(figure(reversed, "model_error_pct"), 15.0, 1e-6);
    CHECK_NEAR(figure(reversed, "model_gap_cycle"), 1.0, 0.0);

    // The step's sign does not matter, its size does
    CHECK_NEAR(figure(run_compare("compare_negative", run_csv, model_csv, "3", "-0.4e-9"), "model_error_pct"), 15.0, 1e-6);
    CHECK_NEAR(figure(run_compare("compare_double", run_csv, model_csv, "3", "0.8e-9"), "model_error_pct"), 7.5, 1e-6);

    // Two cycles leave out the gap of cycle 3
    CHECK_NEAR(figure(run_compare("compare_two", run_csv, model_csv, "2"), "model_error_pct"), 15.0, 1e-6);
    const ToolRun one = run_compare("compare_one", run_csv, model_csv, "1");
    CHECK_NEAR(figure(one, "model_error_pct"), 5.0, 1e-6);

    // Refusals: too few cycles, a missing cell value, a garbled cell, a
    // missing column, cycles that do not match, a zero step
    CHECK(refused(run_compare("compare_four", run_csv, model_csv, "4")));
    const std::string nan_csv = cases + "/synthetic_model_nan.csv";
    write_text(nan_csv, "cycle,ref_ns,div_minus_ref_ns,vctrl_v,modulus\n1,20.0,-0.030,0.29,24\n"
                        "2,24.0,nan,0.29,22\n3,28.0,0.340,0.29,24\n");
    CHECK(refused(run_compare("compare_nan", run_csv, nan_csv)));
    const std::string garbled_csv = cases + "/synthetic_model_garbled.csv";
    write_text(garbled_csv, "cycle,ref_ns,div_minus_ref_ns,vctrl_v,modulus\n1,20.0,-0.03O,0.29,24\n"
                            "2,24.0,0.040,0.29,22\n3,28.0,0.340,0.29,24\n");
    CHECK(refused(run_compare("compare_garbled", run_csv, garbled_csv)));
    CHECK(refused(run_compare("compare_column", run_csv, run_csv)));
    const std::string shifted_csv = cases + "/synthetic_model_shifted.csv";
    write_text(shifted_csv, "cycle,ref_ns,div_minus_ref_ns,vctrl_v,modulus\n2,24.0,-0.030,0.29,24\n"
                            "3,28.0,0.040,0.29,22\n4,32.0,0.340,0.29,24\n");
    CHECK(refused(run_compare("compare_shifted", run_csv, shifted_csv)));
    CHECK(refused(run_compare("compare_zero_step", run_csv, model_csv, "3", "0")));

    // Moduli that differ make a different case
    const std::string run_moduli   = cases + "/synthetic_run_moduli.csv";
    const std::string model_moduli = cases + "/synthetic_model_moduli.csv";
    write_text(run_moduli, "cycle,time_ns,phase_error_ns,vctrl_v,modulus\n1,20.0,-0.050,0.29,24\n"
                           "2,24.0,0.100,0.29,22\n3,28.0,0.300,0.29,23\n");
    write_text(model_moduli, "cycle,ref_ns,div_minus_ref_ns,vctrl_v,modulus\n1,20.0,-0.030,0.29,24\n"
                             "2,24.0,0.040,0.29,22\n3,28.0,0.340,0.29,24\n");
    auto with_moduli = [&](const std::string& label, const std::string& cycles) {
        return run_words(label, {"compare", "--run", run_moduli, "--run-column", "phase_error_ns", "--model",
                                 model_moduli, "--model-column", "div_minus_ref_ns", "--step", "0.4e-9",
                                 "--cycles", cycles, "--modulus-column", "modulus"},
                         "");
    };
    const ToolRun same = with_moduli("compare_moduli_same", "2");
    CHECK(same.status == 0);
    CHECK_NEAR(figure(same, "model_error_pct"), 15.0, 1e-6);
    CHECK(refused(with_moduli("compare_moduli_differ", "3")));
    CHECK(refused(run_compare("compare_absent", run_csv, cases + "/synthetic_absent.csv")));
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
    test_vco_events();
    test_place();
    test_counts();
    test_compare();
    return check_summary("loopmeasure_test");
}
