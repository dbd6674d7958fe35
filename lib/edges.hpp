// ---------------------------------------------------------------------------
// edges.hpp     Clock edges and interval means of sampled waveforms
// ---------------------------------------------------------------------------
#pragma once

#include <vector>

// Rising crossings of threshold, linearly interpolated between samples. An
// edge counts only once the waveform has been below threshold - hysteresis and
// then reaches threshold + hysteresis, so ripple inside that band adds none.
// When ripple crosses the threshold more than once on the way up, the last
// upward crossing is the edge.
std::vector<double> rising_edges(const std::vector<double>& time, const std::vector<double>& value,
                                 double threshold, double hysteresis);

// Linear interpolation, held at the end values outside the record
double value_at(const std::vector<double>& time, const std::vector<double>& value, double t);

// Trapezoidal mean over [start, stop]
double interval_mean(const std::vector<double>& time, const std::vector<double>& value,
                     double start, double stop);

struct EdgeFrequency
{
    int    edges     = 0;
    double first     = 0.0;
    double last      = 0.0;
    double frequency = 0.0;
};

// f = (n - 1) / (t_last - t_first) over the n edges inside [start, stop].
// Fewer than two edges leave frequency at zero.
EdgeFrequency edge_frequency(const std::vector<double>& edges, double start, double stop);
