// ---------------------------------------------------------------------------
// vcd.hpp     Reader of ngspice event dumps (eprvcd)
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

struct Change
{
    double time  = 0.0;
    char   value = 'x';
};

// Changes of one single-bit signal in time order. The first change is the
// value dumped at the start.
struct EventTrace
{
    std::string         name;
    std::vector<Change> changes;
};

// Reads the single-bit signals named, in the order asked for. A missing
// file, signal, time scale or start value, an unparsed line or a time that
// runs backwards throws std::runtime_error.
std::vector<EventTrace> read_vcd(const std::string& path, const std::vector<std::string>& names);

// Times at which the signal changes from 0 to 1
std::vector<double> event_rises(const EventTrace& trace);

// Value held at time t, the last change at or before t
char event_value(const EventTrace& trace, double t);
