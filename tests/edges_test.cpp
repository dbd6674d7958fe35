// ---------------------------------------------------------------------------
// edges_test.cpp     Unit tests of edge, mean and pairing code
// ---------------------------------------------------------------------------
#include "check.hpp"
#include "synthetic_clock.hpp"

#include "edges.hpp"
#include "loop_measure.hpp"

#include <cmath>
#include <stdexcept>
#include <vector>

namespace {

const double vdd        = 0.7;
const double threshold  = 0.5 * vdd;
const double hysteresis = 0.1 * vdd;

std::vector<double> shifted(const std::vector<double>& times, double offset)
{
    std::vector<double> result;
    for (double t : times)
        result.push_back(t + offset);
    return result;
}

// ---------------------------------------------------------------------------
// Rising edges
// ---------------------------------------------------------------------------

void test_rising_not_falling()
{
    // 30 % duty, so falling edges taken as rising would land 0.3 ns late
    const double stop  = 20e-9;
    const auto   rises = periodic(0.5e-9, 1e-9, stop);
    const auto   falls = shifted(rises, 0.3e-9);
    const Trace  clock = clock_trace("v(clk)", rises, falls, ClockShape{}, stop);

    for (const auto& grid : {corner_grid({clock}), uniform_grid(3e-12, stop)}) {
        const auto edges = rising_edges(grid, sample(clock, grid), threshold, hysteresis);
        CHECK(edges.size() == rises.size());
        for (size_t k = 0; k < edges.size() && k < rises.size(); ++k)
            CHECK_NEAR(edges[k], rises[k], 1e-16);
    }

    Trace inverted = clock;
    for (double& v : inverted.value)
        v = vdd - v;
    const auto grid  = corner_grid({inverted});
    const auto edges = rising_edges(grid, sample(inverted, grid), threshold, hysteresis);
    CHECK(edges.size() == falls.size());
    for (size_t k = 0; k < edges.size() && k < falls.size(); ++k)
        CHECK_NEAR(edges[k], falls[k], 1e-16);
}

void test_ripple_adds_no_edge()
{
    const double stop  = 20e-9;
    const auto   rises = periodic(0.5e-9, 1e-9, stop);
    const auto   falls = shifted(rises, 0.5e-9);
    Trace        clock = clock_trace("v(clk)", rises, falls, ClockShape{}, stop);

    // Crossing the threshold by 40 mV stays inside the 70 mV band
    add_glitches(clock, shifted(rises, 0.25e-9), -(vdd - threshold + 0.04), 8e-12, 5e-12);
    add_glitches(clock, shifted(falls, 0.25e-9), threshold + 0.04, 8e-12, 5e-12);
    const auto grid   = uniform_grid(3e-12, stop);
    const auto values = sample(clock, grid);

    const auto edges = rising_edges(grid, values, threshold, hysteresis);
    CHECK(edges.size() == rises.size());
    for (size_t k = 0; k < edges.size() && k < rises.size(); ++k)
        CHECK_NEAR(edges[k], rises[k], 1e-16);

    CHECK(rising_edges(grid, values, threshold, 0.0).size() >= 2 * rises.size() - 1);
}

void test_ragged_edge_and_start()
{
    // The edge stalls and dips back across the threshold before it completes.
    const std::vector<double> time  = {0.0, 10e-12, 12e-12, 20e-12, 40e-12, 60e-12};
    const std::vector<double> value = {0.0, 0.36, 0.34, 0.70, 0.70, 0.70};
    const auto                edges = rising_edges(time, value, threshold, hysteresis);
    CHECK(edges.size() == 1);
    if (edges.size() == 1)
        CHECK_NEAR(edges[0], 12e-12 + 8e-12 * (0.01 / 0.36), 1e-18);

    // A record that begins high or halfway up does not count its first rise.
    const std::vector<double> high_first  = {0.70, 0.70, 0.0, 0.0, 0.70};
    const std::vector<double> half_first  = {0.36, 0.70, 0.0, 0.0, 0.70};
    const std::vector<double> steps       = {0.0, 10e-12, 30e-12, 40e-12, 60e-12};
    const auto                from_high   = rising_edges(steps, high_first, threshold, hysteresis);
    const auto                from_middle = rising_edges(steps, half_first, threshold, hysteresis);
    CHECK(from_high.size() == 1);
    CHECK(from_middle.size() == 1);
    if (from_high.size() == 1 && from_middle.size() == 1) {
        CHECK_NEAR(from_high[0], 50e-12, 1e-18);
        CHECK_NEAR(from_middle[0], 50e-12, 1e-18);
    }
}

// ---------------------------------------------------------------------------
// Means and frequency
// ---------------------------------------------------------------------------

void test_interval_mean()
{
    const std::vector<double> time  = {0.0, 1.0, 2.0, 4.0};
    const std::vector<double> value = {0.0, 1.0, 1.0, 3.0};

    CHECK_NEAR(value_at(time, value, 0.25), 0.25, 1e-15);
    CHECK_NEAR(value_at(time, value, 3.0), 2.0, 1e-15);
    CHECK_NEAR(value_at(time, value, 9.0), 3.0, 1e-15);
    CHECK_NEAR(interval_mean(time, value, 0.0, 1.0), 0.5, 1e-15);
    CHECK_NEAR(interval_mean(time, value, 0.5, 1.5), (0.375 + 0.5) / 1.0, 1e-15);
    CHECK_NEAR(interval_mean(time, value, 1.0, 4.0), (1.0 + 4.0) / 3.0, 1e-15);
    CHECK_NEAR(interval_mean(time, value, 2.5, 3.5), 2.0, 1e-15);
}

void test_edge_frequency()
{
    const double period = 1.0 / 5.765625e9;
    const auto   edges  = periodic(0.0, period, 100e-9);

    const auto all = edge_frequency(edges, 0.0, 100e-9);
    CHECK(all.edges == static_cast<int>(edges.size()));
    CHECK_NEAR(all.frequency / 5.765625e9, 1.0, 1e-12);

    // Both window ends are inclusive
    const auto exact = edge_frequency(edges, edges[10], edges[20]);
    CHECK(exact.edges == 11);
    CHECK_NEAR(exact.frequency / 5.765625e9, 1.0, 1e-12);

    CHECK(edge_frequency(edges, edges[10] + 1e-15, edges[11] - 1e-15).edges == 0);
    CHECK(edge_frequency(edges, edges[10], edges[10] + 1e-12).edges == 1);
    CHECK(edge_frequency(edges, edges[10], edges[10] + 1e-12).frequency == 0.0);
}

// ---------------------------------------------------------------------------
// Phase pairing
// ---------------------------------------------------------------------------

void test_pairing_sign()
{
    const auto                ref   = periodic(1e-9, 4e-9, 41e-9);
    const std::vector<double> time  = {0.0, 41e-9};
    const std::vector<double> vctrl = {0.3, 0.4};

    for (double offset : {0.1e-9, -0.1e-9, 1.9e-9, -1.9e-9}) {
        const auto div    = shifted(ref, offset);
        const auto cycles = reference_cycles(ref, div, time, vctrl);
        CHECK(cycles.size() == ref.size() - 1);
        for (const auto& cycle : cycles)
            CHECK_NEAR(cycle.phase_error, offset, 1e-18);

        // Swapping REF and DIV turns the sign
        const auto swapped = reference_cycles(div, ref, time, vctrl);
        for (size_t j = 0; j + 1 < swapped.size(); ++j)
            CHECK_NEAR(swapped[j].phase_error, -offset, 1e-18);
    }

    const auto cycles = reference_cycles(ref, ref, time, vctrl);
    for (size_t j = 0; j < cycles.size(); ++j) {
        CHECK_NEAR(cycles[j].end_time, ref[j + 1], 0.0);
        CHECK_NEAR(cycles[j].mean_vctrl, 0.3 + 0.1 * (0.5 * (ref[j] + ref[j + 1])) / 41e-9, 1e-12);
    }
}

void test_pairing_run_end()
{
    // A late DIV edge of the last REF edge falls after the end of the run.
    const auto ref    = periodic(1e-9, 4e-9, 41e-9);
    auto       div    = shifted(ref, 0.2e-9);
    div.pop_back();
    const auto cycles = reference_cycles(ref, div, {0.0, 41e-9}, {0.3, 0.3});
    CHECK(cycles.size() == ref.size() - 1);
    CHECK(std::isnan(cycles.back().phase_error));
    for (size_t j = 0; j + 1 < cycles.size(); ++j)
        CHECK_NEAR(cycles[j].phase_error, 0.2e-9, 1e-18);
}

// ---------------------------------------------------------------------------
// Loop figures
// ---------------------------------------------------------------------------

struct Run
{
    std::vector<double> time, clkout, ref, div, vctrl;
};

Run sampled_run(double clkout_hz, double div_offset, double stop)
{
    const ClockShape shape;
    const auto       ref_rises = periodic(1e-9, 4e-9, stop);
    const auto       div_rises = shifted(ref_rises, div_offset);
    const auto       out_rises = periodic(0.3e-9, 1.0 / clkout_hz, stop);
    const Trace      clkout =
        clock_trace("clkout", out_rises, shifted(out_rises, 0.5 / clkout_hz), shape, stop);
    const Trace ref   = clock_trace("ref", ref_rises, shifted(ref_rises, 2e-9), shape, stop);
    const Trace div   = clock_trace("div", div_rises, shifted(div_rises, 1e-9), shape, stop);
    const Trace vctrl = ramp_trace("vctrl", 0.3, 0.4, stop);

    Run run;
    run.time   = corner_grid({clkout, ref, div, vctrl});
    run.clkout = sample(clkout, run.time);
    run.ref    = sample(ref, run.time);
    run.div    = sample(div, run.time);
    run.vctrl  = sample(vctrl, run.time);
    return run;
}

void test_measure_loop()
{
    LoopSettings settings;
    settings.target_hz     = 23.015625 * 250e6;
    settings.window_cycles = 8;

    const Run        run = sampled_run(settings.target_hz * 1.001, 0.05e-9, 41e-9);
    const LoopTraces traces{run.time, run.clkout, run.ref, run.div, run.vctrl};
    const auto       figures = measure_loop(traces, settings);
    CHECK_NEAR(figures.frequency_error_ppm, 1000.0, 0.01);
    CHECK(figures.cycles.size() == 9);
    CHECK_NEAR(figures.first_phase_error, 0.05e-9, 1e-18);
    CHECK_NEAR(figures.last_phase_error, 0.05e-9, 1e-18);

    // Ten REF edges hold nine cycles, one short of a ten-cycle window.
    settings.window_cycles = 10;
    bool thrown            = false;
    try {
        measure_loop(traces, settings);
    } catch (const std::runtime_error&) {
        thrown = true;
    }
    CHECK(thrown);

    // A stuck CLKOUT or DIV
    settings.window_cycles = 8;
    const std::vector<double> stuck(run.time.size(), 0.0);
    for (int which = 0; which < 2; ++which) {
        const LoopTraces broken{run.time, which == 0 ? stuck : run.clkout, run.ref,
                                which == 1 ? stuck : run.div, run.vctrl};
        thrown = false;
        try {
            measure_loop(broken, settings);
        } catch (const std::runtime_error&) {
            thrown = true;
        }
        CHECK(thrown);
    }
}

}  // namespace

int main()
{
    test_rising_not_falling();
    test_ripple_adds_no_edge();
    test_ragged_edge_and_start();
    test_interval_mean();
    test_edge_frequency();
    test_pairing_sign();
    test_pairing_run_end();
    test_measure_loop();
    return check_summary("edges_test");
}
