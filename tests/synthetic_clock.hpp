// ---------------------------------------------------------------------------
// synthetic_clock.hpp     Piecewise-linear test clocks in wrdata form
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <utility>
#include <vector>

// Piecewise-linear waveform given by its corners
struct Trace
{
    std::string         name;
    std::vector<double> time;
    std::vector<double> value;
};

struct ClockShape
{
    double low  = 0.0;
    double high = 0.7;
    double edge = 20e-12;
};

// Times first, first + period, ... that end at least 50 ps before stop
std::vector<double> periodic(double first, double period, double stop);

// Each edge is a linear ramp centred on its time, so the midpoint crossing
// falls exactly there. Rises and falls must alternate, and those that would
// run past stop are left out.
Trace clock_trace(const std::string& name, const std::vector<double>& rises,
                  const std::vector<double>& falls, const ClockShape& shape, double stop);

Trace ramp_trace(const std::string& name, double start_value, double stop_value, double stop);

// Flat-topped pulses of signed height, each ramp_time + width + ramp_time
// long and centred on its time. They must sit on flat parts of the trace,
// and those that would run past either end are left out.
void add_glitches(Trace& trace, const std::vector<double>& centres, double height, double width,
                  double ramp_time);

std::vector<double> corner_grid(const std::vector<Trace>& traces);
std::vector<double> uniform_grid(double step, double stop);
std::vector<double> sample(const Trace& trace, const std::vector<double>& grid);

// Time as ngspice prints it in wrdata (%.8e)
double as_written(double t);

// Columns sampled at the written times, laid out as wrdata does with
// wr_singlescale and wr_vecnames
void write_wrdata(const std::string& path, const std::vector<Trace>& traces,
                  const std::vector<double>& grid);

// One-bit signal of an event dump: its value from time zero, then changes
struct EventSignal
{
    std::string                        name;
    char                               start = '0';
    std::vector<std::pair<double, char>> changes;
};

// Written as ngspice's eprvcd does, in femtoseconds
void write_vcd(const std::string& path, const std::vector<EventSignal>& signals);
