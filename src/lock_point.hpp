// ---------------------------------------------------------------------------
// lock_point.hpp     Operating point of the lock deck
// ---------------------------------------------------------------------------
#pragma once

#include "params.hpp"

#include <stdexcept>

struct LockPointError : std::runtime_error
{
    using std::runtime_error::runtime_error;
};

struct LockPoint
{
    double vctrl_v      = 0;   // where the locked band runs at N.F x fref
    double lead_s       = 0;   // REF ahead of the deck's p = 0 timing
    int    pointer      = 0;   // first cell of the deck's rotation
    double cell_bias    = 0;   // DAC slope of that rotation over the mean cell's, less 1
};

// Operating point of benches/fit_lock.sp from the fitted blocks.
//
// The deck's DIV lies 2 TVCO after E and its window lasts 4 TVCO, so REF
// must lead E by lead_s for the charge of a cycle at p = 0 and word 128 to
// vanish. The control voltage is the static one of the band, which the
// loop's mean settles at.
//
// The deck's five cycles select cells by rotation, and with mismatch the
// cells they happen to select weigh its DAC slope by up to 2 %, while the
// running loop uses every cell alike. The pointer start is the one whose
// selection, by the fitted cell currents, gives the mean cell's slope.
// Its words and p must match the deck's lists.
//
// Throws LockPointError when the band cannot reach N.F x fref inside the
// fitted control window.
LockPoint lock_point(const LoopParams& params, double nf, int band, int code);
