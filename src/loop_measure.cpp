// ---------------------------------------------------------------------------
// loop_measure.cpp     Frequency and phase error of a loop run
// ---------------------------------------------------------------------------
#include "loop_measure.hpp"

#include "edges.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

std::vector<ReferenceCycle> reference_cycles(const std::vector<double>& ref_edges,
                                             const std::vector<double>& div_edges,
                                             const std::vector<double>& time,
                                             const std::vector<double>& vctrl)
{
    std::vector<ReferenceCycle> cycles;
    for (size_t j = 1; j < ref_edges.size(); ++j) {
        const double start  = ref_edges[j - 1];
        const double stop   = ref_edges[j];
        const double middle = 0.5 * (start + stop);

        ReferenceCycle cycle;
        cycle.end_time   = stop;
        cycle.mean_vctrl = interval_mean(time, vctrl, start, stop);

        const auto div = std::upper_bound(div_edges.begin(), div_edges.end(), middle);
        cycle.phase_error =
            div == div_edges.end() ? std::numeric_limits<double>::quiet_NaN() : *div - stop;
        cycles.push_back(cycle);
    }
    return cycles;
}

LoopFigures measure_loop(const LoopTraces& traces, const LoopSettings& settings)
{
    if (settings.window_cycles < 1)
        throw std::runtime_error("window must hold at least one reference cycle");
    if (!(settings.target_hz > 0.0))
        throw std::runtime_error("target frequency must be positive");

    // Edges
    const auto clkout_edges =
        rising_edges(traces.time, traces.clkout, settings.threshold, settings.hysteresis);
    const auto ref_edges =
        rising_edges(traces.time, traces.ref, settings.threshold, settings.hysteresis);
    const auto div_edges =
        rising_edges(traces.time, traces.div, settings.threshold, settings.hysteresis);

    const size_t window = static_cast<size_t>(settings.window_cycles);
    if (ref_edges.size() < window + 1)
        throw std::runtime_error("too few REF rising edges (" + std::to_string(ref_edges.size()) +
                                 ", the window needs " + std::to_string(window + 1) + ")");

    // Mean frequency over the last window of REF cycles
    LoopFigures  figures;
    const double window_start = ref_edges[ref_edges.size() - 1 - window];
    const double window_stop  = ref_edges.back();
    const auto   clock        = edge_frequency(clkout_edges, window_start, window_stop);
    if (clock.edges < 2)
        throw std::runtime_error("too few CLKOUT rising edges in the window (" +
                                 std::to_string(clock.edges) + ", two are needed)");
    figures.frequency           = clock.frequency;
    figures.frequency_error_ppm = (clock.frequency / settings.target_hz - 1.0) * 1e6;

    // Phase error and vctrl of every REF cycle
    figures.cycles = reference_cycles(ref_edges, div_edges, traces.time, traces.vctrl);
    const auto paired =
        std::find_if(figures.cycles.rbegin(), figures.cycles.rend(),
                     [](const ReferenceCycle& cycle) { return !std::isnan(cycle.phase_error); });
    if (paired == figures.cycles.rend())
        throw std::runtime_error("no DIV rising edge pairs with a REF edge");
    figures.first_phase_error = figures.cycles.front().phase_error;
    figures.last_phase_error  = paired->phase_error;
    return figures;
}
