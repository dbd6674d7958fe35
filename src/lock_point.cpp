// ---------------------------------------------------------------------------
// lock_point.cpp     Operating point of the lock deck
// ---------------------------------------------------------------------------
#include "lock_point.hpp"

#include "blocks.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <numeric>
#include <string>

namespace {

// ---------------------------------------------------------------------------
// Deck timing and cycles
// ---------------------------------------------------------------------------
// The first cycle settles the bias and is not measured.

constexpr double div_tvco     = 2.0;
constexpr double window_tvco  = 4.0;
constexpr int    middle_cells = 16;   // word 128

constexpr std::array<int, 6>    deck_words = {128, 192, 0, 255, 64, 128};
constexpr std::array<double, 6> deck_p     = {0, 0.5, -1, 0.9921875, -0.5, 0};

// DAC slope against p of the deck's measured cycles, thermometer cells only,
// for a rotation that starts at cell `start`
double rotation_slope(const std::array<double, thermometer_cells>& cell_a, int start)
{
    double p_mean = 0;
    for (std::size_t k = 1; k < deck_p.size(); ++k)
        p_mean += deck_p[k] / (deck_p.size() - 1);

    double slope   = 0;
    int    pointer = start;
    for (std::size_t k = 0; k < deck_words.size(); ++k) {
        const int cells = deck_words[k] / 8;
        double    sum   = 0;
        for (int j = 0; j < cells; ++j)
            sum += cell_a[(pointer + j) % thermometer_cells];
        pointer = (pointer + cells) % thermometer_cells;
        if (k > 0)
            slope += (deck_p[k] - p_mean) * sum;
    }
    return slope;
}

}   // namespace

LockPoint lock_point(const LoopParams& params, double nf, int band, int code)
{
    if (!(nf > 0) || band < 0 || band >= ring_bands || code < 0 || code > 255)
        throw LockPointError("lock point needs N.F > 0, a band of 0 to " +
                             std::to_string(ring_bands - 1) + " and a code of 0 to 255");

    const AnalogBlocks blocks(params);
    const double       target_hz = nf * params.fref_hz;
    const double       tvco      = 1.0 / target_hz;
    const auto [low, high] = std::minmax_element(params.cp_vctrl_v.begin(), params.cp_vctrl_v.end());

    LockPoint point;
    if (!blocks.band(band).vctrl_for(target_hz, *low, *high, point.vctrl_v))
        throw LockPointError("band " + std::to_string(band) + " does not reach " +
                             std::to_string(target_hz * 1e-9) + " GHz inside the fitted window");
    const double v = point.vctrl_v;

    // Lead
    // The rotation spreads word 128 over every cell, so each carries 16/31
    // of its current over the cycles.
    DacSelect all;
    all.thermometer = (1u << thermometer_cells) - 1;
    all.gain_code   = code;
    const double share = static_cast<double>(middle_cells) / thermometer_cells;
    const double dac_a = share * blocks.dac_table(all).at(v);
    const double dac_c = share * blocks.dac_window_charge_c(all, v);

    const double charge = blocks.up_a(v) * div_tvco * tvco + blocks.reset_charge_c(v) -
                          (blocks.offset_a(v) + dac_a) * window_tvco * tvco - dac_c;
    point.lead_s = -charge / blocks.up_a(v);

    // Pointer start
    std::array<double, thermometer_cells> cell_a{};
    for (int i = 0; i < thermometer_cells; ++i) {
        DacSelect one;
        one.thermometer = 1u << i;
        one.gain_code   = code;
        cell_a[i]       = blocks.dac_table(one).at(v);
    }
    std::array<double, thermometer_cells> mean_a{};
    mean_a.fill(std::accumulate(cell_a.begin(), cell_a.end(), 0.0) / thermometer_cells);
    const double mean_slope = rotation_slope(mean_a, 0);

    for (int start = 0; start < thermometer_cells; ++start) {
        const double bias = rotation_slope(cell_a, start) / mean_slope - 1.0;
        if (start == 0 || std::fabs(bias) < std::fabs(point.cell_bias)) {
            point.pointer   = start;
            point.cell_bias = bias;
        }
    }
    return point;
}
