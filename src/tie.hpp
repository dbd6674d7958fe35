// ---------------------------------------------------------------------------
// tie.hpp     Time-interval error and supply tone of a clock run
// ---------------------------------------------------------------------------
#pragma once

#include <vector>

struct TimeIntervalError
{
    int    edges        = 0;
    double period       = 0.0;
    double earliest     = 0.0;
    double latest       = 0.0;
    double peak_to_peak = 0.0;
};

// Edge k is fitted as t0 + k T by least squares, and the error of each edge
// is its distance from that line, so a constant frequency offset adds none.
// The edges must rise strictly, and three or more are needed.
TimeIntervalError time_interval_error(const std::vector<double>& edges);

// Amplitude of the tone at frequency in value over [start, stop], from the
// trapezoidal cosine and sine sums. The span should hold whole periods of
// the tone, and the record must cover it.
double tone_amplitude(const std::vector<double>& time, const std::vector<double>& value,
                      double frequency, double start, double stop);

struct RippleJitter
{
    TimeIntervalError tie;
    double            ripple_amplitude = 0.0;
    double            supply_mean      = 0.0;
};

// Rising clock edges inside [start, stop] (threshold vdd/2, hysteresis
// vdd/10) and the supply tone over the same span. A record that ends before
// stop, or an interval longer than 1.5 periods at either end of the span or
// between edges, throws, so a clock that stops or skips is never measured.
RippleJitter ripple_jitter(const std::vector<double>& time, const std::vector<double>& clock,
                           const std::vector<double>& supply, double vdd, double ripple_hz,
                           double start, double stop);
