// ---------------------------------------------------------------------------
// measure.hpp    Reference figures of the logic bench
// ---------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <vector>

struct MeasureError : std::runtime_error
{
    using std::runtime_error::runtime_error;
};

// DAC gain factor at every code 0 to 255, rising with the code
class GainLaw
{
public:
    explicit GainLaw(const std::vector<double>& factor_by_code);

    double factor(double code) const;

    // Fractional code at which the factor is reached; throws beyond the codes
    double code_for(double factor) const;

private:
    std::vector<double> factor_;
};

// Factor at which a signal that is linear in the factor crosses zero, from
// two measured points
double zero_crossing(double factor_a, double signal_a, double factor_b, double signal_b);

// Step of the trim as seen against the code it should move towards. A step
// from farther than margin codes that ends farther away is wrong.
class StepTally
{
public:
    StepTally(double target, double margin) : target_(target), margin_(margin) {}

    void step(int from, int to);

    long   steps() const { return steps_; }
    long   wrong() const { return wrong_; }
    int    first_wrong_from() const { return first_wrong_from_; }
    int    first_wrong_to() const { return first_wrong_to_; }

private:
    double target_, margin_;
    long   steps_ = 0, wrong_ = 0;
    int    first_wrong_from_ = -1, first_wrong_to_ = -1;
};

// Lowest and highest entry and where they lie
struct Extremes
{
    double low = 0, high = 0;
    size_t low_index = 0, high_index = 0;
};

Extremes extremes(const std::vector<double>& values);

// Indices of the minima of a triangle sampled in windows: each minimum is
// the lowest entry of a run that lies below the middle of the range.
std::vector<size_t> triangle_minima(const std::vector<double>& values);

// Mean spacing of ascending positions
double mean_spacing(const std::vector<double>& positions);

// Mean square of a sequence through three running means of taps samples
// in cascade, a sinc^3 low-pass with its first null at 1/taps of the sample
// rate, over the outputs whose windows lie wholly inside the sequence
double low_band_power(const std::vector<double>& values, size_t taps);
