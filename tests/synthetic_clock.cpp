// ---------------------------------------------------------------------------
// synthetic_clock.cpp     Piecewise-linear test clocks in wrdata form
// ---------------------------------------------------------------------------
#include "synthetic_clock.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <stdexcept>
#include <utility>

namespace {

double trace_value(const Trace& trace, double t)
{
    if (t <= trace.time.front())
        return trace.value.front();
    if (t >= trace.time.back())
        return trace.value.back();

    const size_t after = std::upper_bound(trace.time.begin(), trace.time.end(), t) - trace.time.begin();
    const size_t before   = after - 1;
    const double fraction = (t - trace.time[before]) / (trace.time[after] - trace.time[before]);
    return trace.value[before] + fraction * (trace.value[after] - trace.value[before]);
}

}  // namespace

std::vector<double> periodic(double first, double period, double stop)
{
    std::vector<double> times;
    for (long k = 0; first + k * period < stop - 50e-12; ++k)
        times.push_back(first + k * period);
    return times;
}

Trace clock_trace(const std::string& name, const std::vector<double>& rises,
                  const std::vector<double>& falls, const ClockShape& shape, double stop)
{
    std::vector<std::pair<double, bool>> events;
    for (double t : rises)
        events.emplace_back(t, true);
    for (double t : falls)
        events.emplace_back(t, false);
    std::sort(events.begin(), events.end());

    Trace trace;
    trace.name = name;
    bool high  = !events.empty() && !events.front().second;
    trace.time.push_back(0.0);
    trace.value.push_back(high ? shape.high : shape.low);

    const double half = 0.5 * shape.edge;
    for (const auto& [t, rising] : events) {
        if (t + half >= stop)
            break;
        if (rising == high || t - half <= trace.time.back())
            throw std::logic_error(name + ": clock events overlap or do not alternate");
        trace.time.push_back(t - half);
        trace.value.push_back(high ? shape.high : shape.low);
        high = rising;
        trace.time.push_back(t + half);
        trace.value.push_back(high ? shape.high : shape.low);
    }
    trace.time.push_back(stop);
    trace.value.push_back(high ? shape.high : shape.low);
    return trace;
}

Trace ramp_trace(const std::string& name, double start_value, double stop_value, double stop)
{
    return Trace{name, {0.0, stop}, {start_value, stop_value}};
}

void add_glitches(Trace& trace, const std::vector<double>& centres, double height, double width,
                  double ramp_time)
{
    std::vector<std::pair<double, double>> corners;
    for (size_t i = 0; i < trace.time.size(); ++i)
        corners.emplace_back(trace.time[i], trace.value[i]);

    const double edge = 0.5 * width;
    for (double centre : centres) {
        if (centre - edge - ramp_time <= trace.time.front() ||
            centre + edge + ramp_time >= trace.time.back())
            continue;
        const double base = trace_value(trace, centre);
        corners.emplace_back(centre - edge - ramp_time, base);
        corners.emplace_back(centre - edge, base + height);
        corners.emplace_back(centre + edge, base + height);
        corners.emplace_back(centre + edge + ramp_time, base);
    }
    std::stable_sort(corners.begin(), corners.end(),
                     [](const auto& a, const auto& b) { return a.first < b.first; });

    trace.time.clear();
    trace.value.clear();
    for (const auto& [t, v] : corners) {
        trace.time.push_back(t);
        trace.value.push_back(v);
    }
}

std::vector<double> corner_grid(const std::vector<Trace>& traces)
{
    std::vector<double> grid;
    for (const Trace& trace : traces)
        grid.insert(grid.end(), trace.time.begin(), trace.time.end());
    std::sort(grid.begin(), grid.end());
    grid.erase(std::unique(grid.begin(), grid.end()), grid.end());
    return grid;
}

std::vector<double> uniform_grid(double step, double stop)
{
    std::vector<double> grid;
    for (long k = 0; k * step <= stop; ++k)
        grid.push_back(k * step);
    return grid;
}

std::vector<double> sample(const Trace& trace, const std::vector<double>& grid)
{
    std::vector<double> values;
    values.reserve(grid.size());
    for (double t : grid)
        values.push_back(trace_value(trace, t));
    return values;
}

double as_written(double t)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.8e", t);
    return std::strtod(text, nullptr);
}

void write_wrdata(const std::string& path, const std::vector<Trace>& traces,
                  const std::vector<double>& grid)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (file == nullptr)
        throw std::runtime_error(path + ": cannot write file");

    std::fprintf(file, " %-15s", "time");
    for (const Trace& trace : traces)
        std::fprintf(file, " %-15s", trace.name.c_str());
    std::fprintf(file, "\n");

    // Rounding can merge close corners, and wrdata never repeats a time.
    double last = -1.0;
    for (double exact : grid) {
        const double t = as_written(exact);
        if (t <= last)
            continue;
        last = t;
        std::fprintf(file, "% .8e ", t);
        for (const Trace& trace : traces)
            std::fprintf(file, "% .8e ", trace_value(trace, t));
        std::fprintf(file, "\n");
    }

    if (std::fclose(file) != 0)
        throw std::runtime_error(path + ": write error");
}

void write_vcd(const std::string& path, const std::vector<EventSignal>& signals)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (file == nullptr)
        throw std::runtime_error(path + ": cannot write file");

    // Identifiers as ngspice gives them, one printable character from '!'
    std::fprintf(file, "$date synthetic $end\n$version ngspice 45 $end\n$timescale 1 fs $end\n");
    for (size_t k = 0; k < signals.size(); ++k)
        std::fprintf(file, "$var wire 1 %c %s $end\n", static_cast<char>('!' + k), signals[k].name.c_str());
    std::fprintf(file, "$enddefinitions $end\n$dumpvars\n");
    for (size_t k = 0; k < signals.size(); ++k)
        std::fprintf(file, "%c%c\n", signals[k].start, static_cast<char>('!' + k));
    std::fprintf(file, "$end\n");

    std::vector<std::pair<long long, std::pair<char, char>>> changes;
    for (size_t k = 0; k < signals.size(); ++k)
        for (const auto& [t, value] : signals[k].changes)
            changes.push_back({std::llround(t * 1e15), {value, static_cast<char>('!' + k)}});
    std::stable_sort(changes.begin(), changes.end(),
                     [](const auto& a, const auto& b) { return a.first < b.first; });
    long long last = -1;
    for (const auto& [ticks, change] : changes) {
        if (ticks != last)
            std::fprintf(file, "#%lld\n", ticks);
        last = ticks;
        std::fprintf(file, "%c%c\n", change.first, change.second);
    }

    if (std::fclose(file) != 0)
        throw std::runtime_error(path + ": write error");
}
