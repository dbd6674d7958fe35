// ---------------------------------------------------------------------------
// edges.cpp     Clock edges and interval means of sampled waveforms
// ---------------------------------------------------------------------------
#include "edges.hpp"

#include <algorithm>

std::vector<double> rising_edges(const std::vector<double>& time, const std::vector<double>& value,
                                 double threshold, double hysteresis)
{
    const double low  = threshold - hysteresis;
    const double high = threshold + hysteresis;

    std::vector<double> edges;
    bool                armed        = false;
    bool                has_crossing = false;
    double              crossing     = 0.0;
    for (size_t i = 0; i < time.size(); ++i) {
        if (value[i] <= low) {
            armed        = true;
            has_crossing = false;
            continue;
        }

        if (i > 0 && value[i - 1] < threshold && value[i] >= threshold) {
            const double fraction = (threshold - value[i - 1]) / (value[i] - value[i - 1]);
            crossing              = time[i - 1] + fraction * (time[i] - time[i - 1]);
            has_crossing          = true;
        }

        if (armed && has_crossing && value[i] >= high) {
            edges.push_back(crossing);
            armed        = false;
            has_crossing = false;
        }
    }
    return edges;
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double t)
{
    if (t <= time.front())
        return value.front();
    if (t >= time.back())
        return value.back();

    const size_t after    = std::upper_bound(time.begin(), time.end(), t) - time.begin();
    const size_t before   = after - 1;
    const double fraction = (t - time[before]) / (time[after] - time[before]);
    return value[before] + fraction * (value[after] - value[before]);
}

double interval_mean(const std::vector<double>& time, const std::vector<double>& value,
                     double start, double stop)
{
    double area       = 0.0;
    double last_time  = start;
    double last_value = value_at(time, value, start);

    size_t i = std::upper_bound(time.begin(), time.end(), start) - time.begin();
    for (; i < time.size() && time[i] < stop; ++i) {
        area += 0.5 * (last_value + value[i]) * (time[i] - last_time);
        last_time  = time[i];
        last_value = value[i];
    }
    area += 0.5 * (last_value + value_at(time, value, stop)) * (stop - last_time);
    return area / (stop - start);
}

EdgeFrequency edge_frequency(const std::vector<double>& edges, double start, double stop)
{
    const auto first = std::lower_bound(edges.begin(), edges.end(), start);
    const auto end   = std::upper_bound(edges.begin(), edges.end(), stop);

    EdgeFrequency result;
    result.edges = static_cast<int>(std::max<std::ptrdiff_t>(end - first, 0));
    if (result.edges < 2)
        return result;

    result.first     = *first;
    result.last      = *(end - 1);
    result.frequency = (result.edges - 1) / (result.last - result.first);
    return result;
}
