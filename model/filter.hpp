// ---------------------------------------------------------------------------
// filter.hpp     Exact solution of the passive loop filter
// ---------------------------------------------------------------------------
#pragma once

struct FilterState
{
    double v1    = 0;
    double vctrl = 0;
};

// R from vctrl to v1, C1 from v1 to ground, C2 from vctrl to ground, and a
// constant current I into vctrl over an interval. The total charge
// Q = C1 v1 + C2 vctrl rises as I t, and the difference d = vctrl - v1
// settles towards I R C1 / (C1 + C2) with tau = R C1 C2 / (C1 + C2), so
//
//   vctrl(t) = alpha + beta t + gamma exp(-t / tau)
//   v1(t)    = vctrl(t) - d(t)
class LoopFilter
{
public:
    LoopFilter(double r_ohm, double c1_f, double c2_f);

    struct Segment
    {
        double alpha = 0, beta = 0, gamma = 0;   // vctrl terms
        double d_end = 0, d_step = 0;            // d(t) = d_end + d_step exp(-t / tau)
        double tau   = 0;

        double vctrl(double t) const;
        double v1(double t) const;
        double difference(double t) const;
        FilterState state(double t) const { return {v1(t), vctrl(t)}; }
    };

    Segment segment(const FilterState& start, double current_a) const;
    FilterState advance(const FilterState& start, double current_a, double t) const
    {
        return segment(start, current_a).state(t);
    }

    double total_charge(const FilterState& state) const { return c1_ * state.v1 + c2_ * state.vctrl; }
    double charge_voltage(const FilterState& state) const { return total_charge(state) / (c1_ + c2_); }

    double r() const { return r_; }
    double c1() const { return c1_; }
    double c2() const { return c2_; }
    double tau() const { return r_ * c1_ * c2_ / (c1_ + c2_); }

private:
    double r_, c1_, c2_;
};
