// ---------------------------------------------------------------------------
// cases.hpp      Case lists of the logic bench
// ---------------------------------------------------------------------------
#pragma once

#include "bench.hpp"

void add_start_cases(Bench& bench);
void add_register_cases(Bench& bench);
void add_trim_cases(Bench& bench);
void add_requant_cases(Bench& bench);

// ---------------------------------------------------------------------------
// Limits shared by the cases, in reference cycles
// ---------------------------------------------------------------------------

constexpr long lock_limit      = 40000;    // release to LOCK, timers at their minimum
constexpr long cold_lock_limit = 60000;    // release to LOCK, timers at their reset values
constexpr long trim_limit      = 250000;   // 1 ms, LOCK to cal_done from mid-code

constexpr double fraction_64th = 1.0 / 64;

// Setup of a short run: fast timers, band search on, trim running
inline Setup short_setup(double nf)
{
    Setup setup;
    setup.nf            = nf;
    setup.settle_cycles = 16;
    setup.preset_cycles = 16;
    return setup;
}
