// ---------------------------------------------------------------------------
// tie.cpp     Time-interval error and supply tone of a clock run
// ---------------------------------------------------------------------------
#include "tie.hpp"

#include "edges.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

TimeIntervalError time_interval_error(const std::vector<double>& edges)
{
    const size_t count = edges.size();
    if (count < 3)
        throw std::runtime_error("time-interval error needs three or more edges, not " +
                                 std::to_string(count));
    for (size_t k = 1; k < count; ++k)
        if (!(edges[k] > edges[k - 1]))
            throw std::runtime_error("edge " + std::to_string(k) + " does not follow edge " +
                                     std::to_string(k - 1));

    // Line through the edges, centred for precision
    const double index_mean = 0.5 * static_cast<double>(count - 1);
    double       time_mean  = 0.0;
    for (double t : edges)
        time_mean += t;
    time_mean /= static_cast<double>(count);

    double covariance = 0.0;
    double variance   = 0.0;
    for (size_t k = 0; k < count; ++k) {
        const double offset = static_cast<double>(k) - index_mean;
        covariance += offset * (edges[k] - time_mean);
        variance += offset * offset;
    }

    TimeIntervalError result;
    result.edges  = static_cast<int>(count);
    result.period = covariance / variance;

    // Residuals
    result.earliest = INFINITY;
    result.latest   = -INFINITY;
    for (size_t k = 0; k < count; ++k) {
        const double error =
            edges[k] - time_mean - result.period * (static_cast<double>(k) - index_mean);
        result.earliest = std::min(result.earliest, error);
        result.latest   = std::max(result.latest, error);
    }
    result.peak_to_peak = result.latest - result.earliest;
    return result;
}

double tone_amplitude(const std::vector<double>& time, const std::vector<double>& value,
                      double frequency, double start, double stop)
{
    if (time.size() < 2 || value.size() != time.size())
        throw std::runtime_error("tone needs a record of two or more points");
    if (!(stop > start) || start < time.front() || stop > time.back())
        throw std::runtime_error("tone span lies outside the record");

    // The mean is taken off first, so a span a step short of whole periods
    // leaks none of the supply's DC into the tone.
    const double mean       = interval_mean(time, value, start, stop);
    const double omega      = 2.0 * M_PI * frequency;
    double       cosine_sum = 0.0;
    double       sine_sum   = 0.0;
    auto         add        = [&](double t0, double v0, double t1, double v1) {
        const double width = t1 - t0;
        v0 -= mean;
        v1 -= mean;
        cosine_sum += 0.5 * width * (v0 * std::cos(omega * t0) + v1 * std::cos(omega * t1));
        sine_sum += 0.5 * width * (v0 * std::sin(omega * t0) + v1 * std::sin(omega * t1));
    };

    double last_time  = start;
    double last_value = value_at(time, value, start);
    size_t i          = std::upper_bound(time.begin(), time.end(), start) - time.begin();
    for (; i < time.size() && time[i] < stop; ++i) {
        add(last_time, last_value, time[i], value[i]);
        last_time  = time[i];
        last_value = value[i];
    }
    add(last_time, last_value, stop, value_at(time, value, stop));

    const double span = stop - start;
    return 2.0 / span * std::hypot(cosine_sum, sine_sum);
}

RippleJitter ripple_jitter(const std::vector<double>& time, const std::vector<double>& clock,
                           const std::vector<double>& supply, double vdd, double ripple_hz,
                           double start, double stop)
{
    if (time.empty() || time.back() < stop)
        throw std::runtime_error("the record ends before the measured span does");

    const auto all_edges = rising_edges(time, clock, 0.5 * vdd, 0.1 * vdd);
    std::vector<double> edges;
    for (double t : all_edges)
        if (t >= start && t <= stop)
            edges.push_back(t);

    RippleJitter result;
    result.tie = time_interval_error(edges);

    // Gaps
    const double longest = 1.5 * result.tie.period;
    if (edges.front() - start > longest || stop - edges.back() > longest)
        throw std::runtime_error("the clock does not run over the whole span");
    for (size_t k = 1; k < edges.size(); ++k)
        if (edges[k] - edges[k - 1] > longest)
            throw std::runtime_error("the clock skips an edge near " + std::to_string(edges[k]) +
                                     " s");

    result.ripple_amplitude = tone_amplitude(time, supply, ripple_hz, start, stop);
    result.supply_mean      = interval_mean(time, supply, start, stop);
    return result;
}
