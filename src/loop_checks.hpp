// ---------------------------------------------------------------------------
// loop_checks.hpp     Placement, divider counts and agreement of loop runs
// ---------------------------------------------------------------------------
#pragma once

#include "vcd.hpp"

#include <vector>

// ---------------------------------------------------------------------------
// Placement of REF for the loop runs
// ---------------------------------------------------------------------------
// REF edges are numbered from 1 at the first edge after the release of
// rst_n, and the detector sees edge enabled_edge first: pfd_en rises
// enable_delay after REF edge enabled_edge - 1. REF is placed so that a DIV
// edge lies lead after edge enabled_edge (lead < 0 puts DIV ahead of it),
// that DIV edge comes after pfd_en, and the DIV edge before it comes margin or
// more ahead of pfd_en, so the detector's first edge is the REF edge.

struct PlacementSettings
{
    double release      = 0.0;
    double lead         = 0.0;
    double period       = 4e-9;
    int    enabled_edge = 5;
    double enable_delay = 2e-9;
    double clearance    = 0.3e-9;   // of REF edge 1 and of every win edge from the release
    double margin       = 0.1e-9;
};

struct Placement
{
    double first_ref    = 0.0;   // REF edge 1
    double enabled_ref  = 0.0;   // REF edge enabled_edge
    double compared_div = 0.0;
    double previous_div = 0.0;
};

// Takes the earliest DIV edge that meets every rule; throws when none does.
Placement place_reference(const std::vector<double>& div_edges, const std::vector<double>& win_edges,
                          const PlacementSettings& settings);

// ---------------------------------------------------------------------------
// Divider counts and the sign of the correction
// ---------------------------------------------------------------------------
// Cycle k runs from win edge E[k-1] to E[k]. Its count is the number of ring
// edges between the ring edges that end at E[k-1] and at E[k]. The modulus
// sent is 16 + m read sample_tick VCO periods after E[k-1], where the chain
// reads it, and the DAC word of window k is read window_tick periods after
// E[k]. The accumulated error of the divider edge is
//   p[k] = p0 + sum over cycles up to k of (count - N.F),
// with p0 the least-squares fit of (word - 128) / 128 over the unclamped
// words. A correction is judged where |p| is 2/256 or more.

struct CountSettings
{
    double ratio       = 0.0;
    double tvco        = 0.0;
    double from_time   = 0.0;   // first E of the counted cycles
    int    sample_tick = 15;
    int    window_tick = 2;
};

struct CountedCycle
{
    double start      = 0.0;
    double end        = 0.0;
    int    count      = 0;
    int    modulus    = 0;
    int    word       = 0;
    double p          = 0.0;
    bool   judged     = false;   // the sign was judged
    bool   count_fail = false;
    bool   sign_fail  = false;
};

struct CountFigures
{
    std::vector<CountedCycle> cycles;
    int                       count_errors = 0;
    int                       sign_errors  = 0;
    int                       judged       = 0;
    int                       below_n      = 0;   // cycles with a modulus below N
    int                       above_n      = 0;
    int                       p_positive   = 0;   // judged cycles by sign of p
    int                       p_negative   = 0;
};

// m holds m3..m0, th holds th30..th0 and bn holds bn2..bn0. Throws when a
// value is unknown, the ring edge that ends a cycle is not clear, or fewer
// than two cycles are counted.
CountFigures check_counts(const std::vector<double>& ring_edges, const std::vector<double>& win_edges,
                          const std::vector<EventTrace>& m, const std::vector<EventTrace>& th,
                          const std::vector<EventTrace>& bn, const CountSettings& settings);

// ---------------------------------------------------------------------------
// Agreement of two step responses
// ---------------------------------------------------------------------------

struct CycleValue
{
    int    cycle = 0;
    double value = 0.0;
};

struct Gap
{
    int    cycle = 0;
    double gap   = 0.0;   // model less run
};

// Largest |model - run| over the cycles; both must list the same cycles.
Gap largest_gap(const std::vector<CycleValue>& run, const std::vector<CycleValue>& model);
