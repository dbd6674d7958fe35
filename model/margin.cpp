// ---------------------------------------------------------------------------
// margin.cpp     Phase margin of the loop from the fitted blocks
// ---------------------------------------------------------------------------
#include "margin.hpp"

#include <cmath>
#include <complex>
#include <stdexcept>

namespace {

constexpr double pi = 3.14159265358979323846;

}  // namespace

MarginCase loop_margin(const AnalogBlocks& blocks, int n, int band, double vctrl)
{
    const LoopParams& params = blocks.params();
    const double      r      = params.r_ohm;
    const double      c1     = params.c1_f;
    const double      c2     = params.c2_f;
    const double      tref   = 1.0 / params.fref_hz;

    MarginCase result;
    result.n             = n;
    result.band          = band;
    result.vctrl_v       = vctrl;
    result.kvco_hz_per_v = blocks.band(band).gain_hz_per_v(vctrl);
    result.icp_a         = blocks.up_a(vctrl);
    if (!(result.kvco_hz_per_v > 0))
        throw std::runtime_error("band " + std::to_string(band) + " has no positive gain at " +
                                 std::to_string(vctrl) + " V");

    // Continuous part of G, the delay only turns its phase
    const auto open_loop = [&](double w) {
        const std::complex<double> s(0.0, w);
        const auto impedance = (1.0 + s * r * c1) / (s * (c1 + c2) * (1.0 + s * r * c1 * c2 / (c1 + c2)));
        return result.icp_a * result.kvco_hz_per_v * impedance /
               (static_cast<double>(n) * s * (1.0 + s * params.vco_pole_s));
    };

    // |G| falls monotonically, so the crossover is bisected on log w
    double low  = 2 * pi * 1e3;
    double high = 2 * pi * params.fref_hz;
    if (std::abs(open_loop(low)) < 1.0 || std::abs(open_loop(high)) > 1.0)
        throw std::runtime_error("the loop gain has no crossover between 1 kHz and fref");
    for (int i = 0; i < 200; ++i) {
        const double middle = std::sqrt(low * high);
        (std::abs(open_loop(middle)) > 1.0 ? low : high) = middle;
    }
    const double crossover = std::sqrt(low * high);

    // The continuous phase lies between -180 and -90 degrees at any crossover
    // that leaves a margin, so arg needs no unwrapping.
    const double phase = std::arg(open_loop(crossover)) - crossover * tref / 2.0;
    result.crossover_hz = crossover / (2 * pi);
    result.margin_deg   = 180.0 + phase * 180.0 / pi;
    return result;
}

std::vector<MarginCase> margin_cases(const AnalogBlocks& blocks, double window_low_v,
                                     double window_high_v)
{
    std::vector<MarginCase> cases;
    for (int n = 20; n <= 26; ++n) {
        const double target = n * blocks.params().fref_hz;
        for (int band = 0; band < ring_bands; ++band) {
            double vctrl;
            if (blocks.band(band).vctrl_for(target, window_low_v, window_high_v, vctrl))
                cases.push_back(loop_margin(blocks, n, band, vctrl));
        }
    }
    return cases;
}
