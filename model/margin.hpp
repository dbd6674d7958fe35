// ---------------------------------------------------------------------------
// margin.hpp     Phase margin of the loop from the fitted blocks
// ---------------------------------------------------------------------------
#pragma once

#include "blocks.hpp"

#include <vector>

// Open-loop gain of the charge-pump loop with the detector's sampling delay
// taken as half a reference period:
//
//   G(jw) = Icp Kvco Z(jw) / (N jw (1 + jw tau_p)) exp(-jw Tref / 2)
//   Z(s)  = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
//
// Icp is the UP current, Kvco the band's slope at the vctrl where the band
// runs at N fref, and tau_p the ring's tuning pole. The phase margin is 180 degrees plus the phase of G where
// |G| = 1.
struct MarginCase
{
    int    n             = 0;
    int    band          = 0;
    double vctrl_v       = 0;
    double kvco_hz_per_v = 0;
    double icp_a         = 0;
    double crossover_hz  = 0;
    double margin_deg    = 0;
};

MarginCase loop_margin(const AnalogBlocks& blocks, int n, int band, double vctrl);

// Every N from 20 to 26 and every band that reaches N fref inside the
// control window
std::vector<MarginCase> margin_cases(const AnalogBlocks& blocks, double window_low_v = 0.20,
                                     double window_high_v = 0.45);
