// ---------------------------------------------------------------------------
// charge_residual.hpp     DAC-to-pump slope mismatch of lock cycles
// ---------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

struct ResidualError : std::runtime_error
{
    using std::runtime_error::runtime_error;
};

// One lock cycle: p, the pump's charge into vctrl and the DAC's charge out of
// it, in coulombs. Both charges rise with p in a working loop.
struct LockCycle
{
    double p          = 0;
    double pump_c     = 0;
    double dac_c      = 0;
};

struct SlopeRatio
{
    double pump_slope_c = 0;   // least-squares slope of the pump charge against p
    double dac_slope_c  = 0;   // the same for the DAC
    double residual     = 0;   // dac_slope / pump_slope - 1, with its sign
};

// Table of lock cycles, one "p pump dac" a line, "#" starting a comment.
// Throws ResidualError naming the file and line for anything else, and for
// fewer than three cycles.
std::vector<LockCycle> read_lock_cycles(const std::string& path);
std::vector<LockCycle> parse_lock_cycles(const std::string& text, const std::string& source);

// Throws ResidualError when p spans less than 1 (the slopes must be fitted
// over the whole range) or the pump charge does not rise with p.
SlopeRatio slope_ratio(const std::vector<LockCycle>& cycles, const std::string& source);

// Index of the ratio whose residual has the largest magnitude; the first of
// equal ones. Throws ResidualError for an empty list.
std::size_t worst_residual(const std::vector<SlopeRatio>& ratios);

// Gain code at which the residual is zero, on the line through two codes
// and their residuals. Throws ResidualError for equal codes or residuals.
double balanced_code(double code_a, double residual_a, double code_b, double residual_b);
