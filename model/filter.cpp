// ---------------------------------------------------------------------------
// filter.cpp     Exact solution of the passive loop filter
// ---------------------------------------------------------------------------
#include "filter.hpp"

#include <cmath>
#include <stdexcept>

LoopFilter::LoopFilter(double r_ohm, double c1_f, double c2_f) : r_(r_ohm), c1_(c1_f), c2_(c2_f)
{
    if (!(r_ > 0 && c1_ > 0 && c2_ > 0))
        throw std::invalid_argument("loop filter needs positive R, C1 and C2");
}

LoopFilter::Segment LoopFilter::segment(const FilterState& start, double current_a) const
{
    const double total  = c1_ + c2_;
    const double charge = total_charge(start);
    const double d0     = start.vctrl - start.v1;
    const double d_end  = current_a * r_ * c1_ / total;

    Segment segment;
    segment.tau    = tau();
    segment.d_end  = d_end;
    segment.d_step = d0 - d_end;
    segment.alpha  = (charge + c1_ * d_end) / total;
    segment.beta   = current_a / total;
    segment.gamma  = c1_ * (d0 - d_end) / total;
    return segment;
}

double LoopFilter::Segment::vctrl(double t) const
{
    return alpha + beta * t + gamma * std::exp(-t / tau);
}

double LoopFilter::Segment::difference(double t) const
{
    return d_end + d_step * std::exp(-t / tau);
}

double LoopFilter::Segment::v1(double t) const
{
    return vctrl(t) - difference(t);
}
