// ---------------------------------------------------------------------------
// loop_checks.cpp     Placement, divider counts and agreement of loop runs
// ---------------------------------------------------------------------------
#include "loop_checks.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

// ---------------------------------------------------------------------------
// Placement of REF
// ---------------------------------------------------------------------------

Placement place_reference(const std::vector<double>& div_edges, const std::vector<double>& win_edges,
                          const PlacementSettings& settings)
{
    if (!(settings.period > 0.0) || settings.enabled_edge < 2)
        throw std::runtime_error("placement needs a positive period and an enabled edge of 2 or more");
    if (!(settings.clearance >= 0.0) || !(settings.margin >= 0.0) ||
        2.0 * settings.clearance >= settings.period || !(settings.enable_delay >= 0.0) ||
        settings.enable_delay >= settings.period)
        throw std::runtime_error("placement clearance, margin and enable delay must be positive and fit a period");

    for (double edge : win_edges)
        if (std::fabs(edge - settings.release) < settings.clearance)
            throw std::runtime_error("a win edge lies within the clearance of the release of rst_n");

    const double edges_before = static_cast<double>(settings.enabled_edge - 1);
    for (size_t x = 1; x < div_edges.size(); ++x) {
        Placement placement;
        placement.compared_div = div_edges[x];
        placement.previous_div = div_edges[x - 1];
        placement.enabled_ref  = div_edges[x] - settings.lead;
        placement.first_ref    = placement.enabled_ref - edges_before * settings.period;

        if (placement.first_ref < settings.release + settings.clearance)
            continue;
        if (placement.first_ref > settings.release + settings.period - settings.clearance)
            break;
        const double enable = placement.enabled_ref - settings.period + settings.enable_delay;
        if (placement.previous_div > enable - settings.margin || placement.compared_div < enable + settings.margin)
            continue;
        return placement;
    }
    throw std::runtime_error("no DIV edge allows REF edge 1 within a period of the release with the "
                             "DIV edge before it ahead of pfd_en");
}

// ---------------------------------------------------------------------------
// Divider counts and the sign of the correction
// ---------------------------------------------------------------------------

namespace {

int bits_at(const std::vector<EventTrace>& bits, double t)
{
    int value = 0;
    for (const EventTrace& bit : bits) {
        const char level = event_value(bit, t);
        if (level != '0' && level != '1')
            throw std::runtime_error("signal " + bit.name + " is unknown at " + std::to_string(t * 1e9) +
                                     " ns");
        value = 2 * value + (level == '1' ? 1 : 0);
    }
    return value;
}

int ones_at(const std::vector<EventTrace>& bits, double t)
{
    int ones = 0;
    for (const EventTrace& bit : bits)
        ones += bits_at({bit}, t);
    return ones;
}

}  // namespace

CountFigures check_counts(const std::vector<double>& ring_edges, const std::vector<double>& win_edges,
                          const std::vector<EventTrace>& m, const std::vector<EventTrace>& th,
                          const std::vector<EventTrace>& bn, const CountSettings& settings)
{
    if (m.size() != 4 || th.size() != 31 || bn.size() != 3)
        throw std::runtime_error("the count check needs m3..m0, th30..th0 and bn2..bn0");
    if (!(settings.ratio > 16.0) || !(settings.tvco > 0.0))
        throw std::runtime_error("the count check needs N.F above 16 and a positive VCO period");

    // E edges of the counted cycles and the ring edge that ends each
    std::vector<double> ends;
    for (double edge : win_edges)
        if (edge >= settings.from_time)
            ends.push_back(edge);
    if (ends.size() < 3)
        throw std::runtime_error("fewer than two divider cycles to count");

    std::vector<long> ring_index;
    double            lag_min = 1.0, lag_max = -1.0;
    for (double edge : ends) {
        const auto after = std::lower_bound(ring_edges.begin(), ring_edges.end(), edge);
        if (after == ring_edges.begin())
            throw std::runtime_error("no ring edge before the win edge at " + std::to_string(edge * 1e9) +
                                     " ns");
        ring_index.push_back(after - ring_edges.begin() - 1);
        const double lag = edge - *(after - 1);
        lag_min          = std::min(lag_min, lag);
        lag_max          = std::max(lag_max, lag);
    }
    if (lag_max - lag_min > 0.5 * settings.tvco)
        throw std::runtime_error("the delay from the ring edge to E varies by more than half a VCO period");

    // Cycles
    CountFigures figures;
    const int    n = static_cast<int>(std::floor(settings.ratio));
    for (size_t k = 1; k < ends.size(); ++k) {
        CountedCycle cycle;
        cycle.start   = ends[k - 1];
        cycle.end     = ends[k];
        cycle.count   = static_cast<int>(ring_index[k] - ring_index[k - 1]);
        cycle.modulus = 16 + bits_at(m, cycle.start + settings.sample_tick * settings.tvco);
        cycle.word    = 8 * ones_at(th, cycle.end + settings.window_tick * settings.tvco) +
                     bits_at(bn, cycle.end + settings.window_tick * settings.tvco);
        cycle.count_fail = cycle.count != cycle.modulus;
        figures.count_errors += cycle.count_fail ? 1 : 0;
        figures.below_n += cycle.modulus < n ? 1 : 0;
        figures.above_n += cycle.modulus > n ? 1 : 0;
        figures.cycles.push_back(cycle);
    }

    // Accumulated error from the counts, offset fitted to the words
    double drift = 0.0, offset_sum = 0.0;
    int    unclamped = 0;
    for (CountedCycle& cycle : figures.cycles) {
        drift += cycle.count - settings.ratio;
        cycle.p = drift;
        if (cycle.word > 0 && cycle.word < 255) {
            offset_sum += (cycle.word - 128) / 128.0 - drift;
            ++unclamped;
        }
    }
    if (unclamped == 0)
        throw std::runtime_error("every DAC word is clamped, so p cannot be placed");
    const double p0 = offset_sum / unclamped;

    for (CountedCycle& cycle : figures.cycles) {
        cycle.p += p0;
        if (std::fabs(cycle.p) < 2.0 / 256.0)
            continue;
        cycle.judged    = true;
        cycle.sign_fail = (cycle.word > 128) != (cycle.p > 0.0) || cycle.word == 128;
        figures.sign_errors += cycle.sign_fail ? 1 : 0;
        ++figures.judged;
        figures.p_positive += cycle.p > 0.0 ? 1 : 0;
        figures.p_negative += cycle.p < 0.0 ? 1 : 0;
    }
    return figures;
}

// ---------------------------------------------------------------------------
// Agreement of two step responses
// ---------------------------------------------------------------------------

Gap largest_gap(const std::vector<CycleValue>& run, const std::vector<CycleValue>& model)
{
    if (run.empty())
        throw std::runtime_error("no cycles to compare");
    if (run.size() != model.size())
        throw std::runtime_error("the run lists " + std::to_string(run.size()) + " cycles and the model " +
                                 std::to_string(model.size()));

    Gap worst;
    for (size_t j = 0; j < run.size(); ++j) {
        if (run[j].cycle != model[j].cycle)
            throw std::runtime_error("cycle " + std::to_string(run[j].cycle) + " of the run meets cycle " +
                                     std::to_string(model[j].cycle) + " of the model");
        if (!std::isfinite(run[j].value) || !std::isfinite(model[j].value))
            throw std::runtime_error("cycle " + std::to_string(run[j].cycle) + " has no value");
        const double gap = model[j].value - run[j].value;
        if (j == 0 || std::fabs(gap) > std::fabs(worst.gap)) {
            worst.cycle = run[j].cycle;
            worst.gap   = gap;
        }
    }
    return worst;
}
