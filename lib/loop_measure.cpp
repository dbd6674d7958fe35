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

namespace {

LoopFigures measure_cycles(const LoopTraces& traces, const std::vector<double>& vco_edges,
                           const LoopSettings& settings)
{
    if (settings.window_cycles < 1)
        throw std::runtime_error("window must hold at least one reference cycle");
    if (!(settings.target_hz > 0.0))
        throw std::runtime_error("target frequency must be positive");

    // Edges, REF from the one before from_time on
    auto ref_edges =
        rising_edges(traces.time, traces.ref, settings.threshold, settings.hysteresis);
    const auto div_edges =
        rising_edges(traces.time, traces.div, settings.threshold, settings.hysteresis);
    const auto first = std::lower_bound(ref_edges.begin(), ref_edges.end(), settings.from_time);
    if (first != ref_edges.begin())
        ref_edges.erase(ref_edges.begin(), first - 1);

    const size_t window = static_cast<size_t>(settings.window_cycles);
    if (ref_edges.size() < window + 1)
        throw std::runtime_error("too few REF rising edges (" + std::to_string(ref_edges.size()) +
                                 ", the window needs " + std::to_string(window + 1) + ")");

    // Mean frequency over the last window of REF cycles
    LoopFigures  figures;
    const double window_start = ref_edges[ref_edges.size() - 1 - window];
    const double window_stop  = ref_edges.back();
    const auto   clock        = edge_frequency(vco_edges, window_start, window_stop);
    if (clock.edges < 2)
        throw std::runtime_error("too few VCO rising edges in the window (" +
                                 std::to_string(clock.edges) + ", two are needed)");
    figures.frequency           = clock.frequency;
    figures.frequency_error_ppm = (clock.frequency / settings.target_hz - 1.0) * 1e6;

    // Phase error, vctrl and modulus of every REF cycle. The VCO edges are
    // counted between points half a target period ahead of the DIV edges, so
    // an edge that comes with DIV is counted once.
    figures.cycles = reference_cycles(ref_edges, div_edges, traces.time, traces.vctrl);
    const double half = 0.5 / settings.target_hz;
    for (ReferenceCycle& cycle : figures.cycles) {
        if (std::isnan(cycle.phase_error))
            continue;
        const double paired = cycle.end_time + cycle.phase_error;
        const auto   at     = std::lower_bound(div_edges.begin(), div_edges.end(), paired);
        if (at == div_edges.begin())
            continue;
        const auto from = std::upper_bound(vco_edges.begin(), vco_edges.end(), *(at - 1) - half);
        const auto to   = std::upper_bound(vco_edges.begin(), vco_edges.end(), paired - half);
        if (from != vco_edges.begin())
            cycle.modulus = static_cast<int>(to - from);
    }
    const auto paired =
        std::find_if(figures.cycles.rbegin(), figures.cycles.rend(),
                     [](const ReferenceCycle& cycle) { return !std::isnan(cycle.phase_error); });
    if (paired == figures.cycles.rend())
        throw std::runtime_error("no DIV rising edge pairs with a REF edge");
    figures.first_phase_error = figures.cycles.front().phase_error;
    figures.last_phase_error  = paired->phase_error;
    return figures;
}

}  // namespace

LoopFigures measure_loop(const LoopTraces& traces, const LoopSettings& settings)
{
    const auto clkout_edges =
        rising_edges(traces.time, traces.clkout, settings.threshold, settings.hysteresis);
    return measure_cycles(traces, clkout_edges, settings);
}

LoopFigures measure_loop(const LoopTraces& traces, const std::vector<double>& vco_edges,
                         const LoopSettings& settings)
{
    if (!std::is_sorted(vco_edges.begin(), vco_edges.end()))
        throw std::runtime_error("VCO edges are not in time order");
    return measure_cycles(traces, vco_edges, settings);
}
