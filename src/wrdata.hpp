// ---------------------------------------------------------------------------
// wrdata.hpp     Reader of ngspice wrdata tables
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

struct Waveforms
{
    std::vector<double>              time;
    std::vector<std::vector<double>> columns;
};

// The file must come from wrdata with wr_singlescale and wr_vecnames set, so
// one header line names every column and time is the first. Columns are
// matched without regard to case and returned in the order asked for. Any
// defect of the file throws std::runtime_error.
Waveforms read_wrdata(const std::string& path, const std::vector<std::string>& names);
