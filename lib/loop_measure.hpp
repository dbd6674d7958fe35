// ---------------------------------------------------------------------------
// loop_measure.hpp     Frequency and phase error of a loop run
// ---------------------------------------------------------------------------
#pragma once

#include <vector>

struct LoopTraces
{
    const std::vector<double>& time;
    const std::vector<double>& clkout;
    const std::vector<double>& ref;
    const std::vector<double>& div;
    const std::vector<double>& vctrl;
};

struct LoopSettings
{
    double target_hz     = 0.0;
    double threshold     = 0.35;
    double hysteresis    = 0.07;
    int    window_cycles = 64;
    double from_time     = 0.0;   // cycles end at REF edges from here on
};

// Cycle j runs from REF edge j - 1 to REF edge j and carries the phase error
// of REF edge j. The phase error is NaN when no DIV edge follows in the run.
// modulus is the number of VCO edges from the DIV edge before the paired one
// to the paired one, 0 where either is missing; measure_loop fills it in.
struct ReferenceCycle
{
    double end_time    = 0.0;
    double phase_error = 0.0;
    double mean_vctrl  = 0.0;
    int    modulus     = 0;
};

struct LoopFigures
{
    double                      frequency           = 0.0;
    double                      frequency_error_ppm = 0.0;
    double                      first_phase_error   = 0.0;
    double                      last_phase_error    = 0.0;
    std::vector<ReferenceCycle> cycles;
};

// REF edge j is paired with the first DIV edge after the middle of the
// reference cycle that ends at it, so a DIV edge up to half a cycle early
// gives a negative error and one that is late a positive error.
std::vector<ReferenceCycle> reference_cycles(const std::vector<double>& ref_edges,
                                             const std::vector<double>& div_edges,
                                             const std::vector<double>& time,
                                             const std::vector<double>& vctrl);

// Throws std::runtime_error when the run holds too few edges to measure.
LoopFigures measure_loop(const LoopTraces& traces, const LoopSettings& settings);

// The same with the VCO edges given as times, as from the d_osc that
// stands in for the ring. traces.clkout is not read.
LoopFigures measure_loop(const LoopTraces& traces, const std::vector<double>& vco_edges,
                         const LoopSettings& settings);
