// ---------------------------------------------------------------------------
// phase.hpp      Ring phase over one step of the filter
// ---------------------------------------------------------------------------
#pragma once

#include "filter.hpp"

#include <algorithm>
#include <cmath>

// phase(h) = integral over [0, h] of f(s) ds, in ring cycles, by five-point
// Gauss-Legendre, with f(s) the ring frequency at time s into the step. A step
// never exceeds half a reference period, so the exponentials of the filter
// and the ring's pole and the quadratic ring fit leave errors far below
// 1e-9 cycle.
template <class Rate>
double phase_gain(const Rate& hz, double h)
{
    static constexpr double node[5]   = {-0.9061798459386640, -0.5384693101056831, 0.0,
                                         0.5384693101056831, 0.9061798459386640};
    static constexpr double weight[5] = {0.2369268850561891, 0.4786286704993665, 0.5688888888888889,
                                         0.4786286704993665, 0.2369268850561891};
    if (h <= 0.0)
        return 0.0;
    double sum = 0;
    for (int i = 0; i < 5; ++i)
        sum += weight[i] * hz(0.5 * h * (1.0 + node[i]));
    return 0.5 * h * sum;
}

// Time within [0, h] at which the phase has gained target cycles. Newton
// steps, kept inside the bracket by bisection.
template <class Rate>
double phase_crossing(const Rate& hz, double h, double target)
{
    double low = 0, high = h;
    double s   = h * target / phase_gain(hz, h);
    for (int i = 0; i < 60; ++i) {
        if (!(s > low && s < high))
            s = 0.5 * (low + high);
        const double error = phase_gain(hz, s) - target;
        (error < 0 ? low : high) = s;
        const double step = error / hz(s);
        s -= step;
        if (std::fabs(step) < 1e-17 || high - low < 1e-17)
            break;
    }
    return std::clamp(s, low, high);
}

// The ring's tuning input y follows vctrl through one pole, tau_p dy/dt =
// vctrl - y, which over a step of the filter is
//
//   y(t) = alpha + beta (t - tau_p) + gamma tau / (tau - tau_p) exp(-t / tau)
//          + d exp(-t / tau_p)
//
// with d set by y at the start. With no pole y is vctrl.
struct RingInput
{
    LoopFilter::Segment vctrl;
    double              pole  = 0;
    double              start = 0;   // d

    RingInput(const LoopFilter::Segment& segment, double tau_p, double y0) : vctrl(segment), pole(tau_p)
    {
        if (pole > 0)
            start = y0 - (vctrl.alpha - vctrl.beta * pole + lagged_gamma());
    }

    double at(double t) const
    {
        if (pole <= 0)
            return vctrl.vctrl(t);
        return vctrl.alpha + vctrl.beta * (t - pole) + lagged_gamma() * std::exp(-t / vctrl.tau) +
               start * std::exp(-t / pole);
    }

private:
    double lagged_gamma() const { return vctrl.gamma * vctrl.tau / (vctrl.tau - pole); }
};
