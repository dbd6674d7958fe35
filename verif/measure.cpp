// ---------------------------------------------------------------------------
// measure.cpp    Reference figures of the logic bench
// ---------------------------------------------------------------------------
#include "measure.hpp"

#include <cmath>
#include <string>

// ---------------------------------------------------------------------------
// Gain law
// ---------------------------------------------------------------------------

GainLaw::GainLaw(const std::vector<double>& factor_by_code) : factor_(factor_by_code)
{
    if (factor_.size() != 256)
        throw MeasureError("the gain law needs a factor for each of the 256 codes, not " +
                           std::to_string(factor_.size()));
    for (size_t code = 0; code < factor_.size(); ++code) {
        if (!std::isfinite(factor_[code]) || factor_[code] <= 0)
            throw MeasureError("the gain factor of code " + std::to_string(code) + " is not positive");
        if (code > 0 && !(factor_[code] > factor_[code - 1]))
            throw MeasureError("the gain factor does not rise at code " + std::to_string(code));
    }
}

double GainLaw::factor(double code) const
{
    if (!(code >= 0 && code <= 255))
        throw MeasureError("code " + std::to_string(code) + " lies outside 0 to 255");
    const size_t low  = static_cast<size_t>(std::floor(code));
    const size_t high = low < 255 ? low + 1 : 255;
    return factor_[low] + (code - static_cast<double>(low)) * (factor_[high] - factor_[low]);
}

double GainLaw::code_for(double factor) const
{
    if (!(factor >= factor_.front() && factor <= factor_.back()))
        throw MeasureError("gain factor " + std::to_string(factor) + " lies outside the DAC's range");
    size_t high = 1;
    while (high < 255 && factor_[high] < factor)
        ++high;
    const size_t low = high - 1;
    return static_cast<double>(low) + (factor - factor_[low]) / (factor_[high] - factor_[low]);
}

// ---------------------------------------------------------------------------
// Zero crossing and steps
// ---------------------------------------------------------------------------

double zero_crossing(double factor_a, double signal_a, double factor_b, double signal_b)
{
    if (!std::isfinite(factor_a) || !std::isfinite(signal_a) || !std::isfinite(factor_b) ||
        !std::isfinite(signal_b))
        throw MeasureError("a point of the zero crossing is not a number");
    if (factor_a == factor_b || signal_a == signal_b)
        throw MeasureError("two equal points give no zero crossing");
    return factor_a - signal_a * (factor_b - factor_a) / (signal_b - signal_a);
}

void StepTally::step(int from, int to)
{
    ++steps_;
    const double before = std::fabs(from - target_);
    const double after  = std::fabs(to - target_);
    if (before > margin_ && after > before) {
        if (wrong_ == 0) {
            first_wrong_from_ = from;
            first_wrong_to_   = to;
        }
        ++wrong_;
    }
}

// ---------------------------------------------------------------------------
// Windows
// ---------------------------------------------------------------------------

Extremes extremes(const std::vector<double>& values)
{
    if (values.empty())
        throw MeasureError("no values to take extremes of");
    Extremes found;
    found.low = found.high = values.front();
    for (size_t i = 0; i < values.size(); ++i) {
        if (!std::isfinite(values[i]))
            throw MeasureError("entry " + std::to_string(i) + " is not a number");
        if (values[i] < found.low) {
            found.low       = values[i];
            found.low_index = i;
        }
        if (values[i] > found.high) {
            found.high       = values[i];
            found.high_index = i;
        }
    }
    return found;
}

std::vector<size_t> triangle_minima(const std::vector<double>& values)
{
    const Extremes range  = extremes(values);
    const double   middle = 0.5 * (range.low + range.high);

    std::vector<size_t> minima;
    bool   inside = false;
    size_t lowest = 0;
    for (size_t i = 0; i < values.size(); ++i) {
        if (values[i] < middle) {
            if (!inside || values[i] < values[lowest])
                lowest = i;
            inside = true;
        } else if (inside) {
            minima.push_back(lowest);
            inside = false;
        }
    }
    // A run still open at the end has no known lowest point.
    return minima;
}

double low_band_power(const std::vector<double>& values, size_t taps)
{
    if (taps == 0)
        throw MeasureError("a running mean needs one tap or more");
    if (values.size() < 4 * taps)
        throw MeasureError("a low-band power over " + std::to_string(taps) + " taps needs " +
                           std::to_string(4 * taps) + " values, not " + std::to_string(values.size()));
    for (size_t i = 0; i < values.size(); ++i)
        if (!std::isfinite(values[i]))
            throw MeasureError("entry " + std::to_string(i) + " is not a number");

    // Each window is summed afresh, since a running sum would carry its
    // rounding into outputs some 1e-4 of the values.
    std::vector<double> stage = values;
    for (int pass = 0; pass < 3; ++pass) {
        std::vector<double> means;
        for (size_t end = taps; end <= stage.size(); ++end) {
            double sum = 0;
            for (size_t i = end - taps; i < end; ++i)
                sum += stage[i];
            means.push_back(sum / static_cast<double>(taps));
        }
        stage = std::move(means);
    }

    double power = 0;
    for (double value : stage)
        power += value * value;
    return power / static_cast<double>(stage.size());
}

double mean_spacing(const std::vector<double>& positions)
{
    if (positions.size() < 2)
        throw MeasureError("a spacing needs two positions or more");
    for (size_t i = 1; i < positions.size(); ++i)
        if (!(positions[i] > positions[i - 1]))
            throw MeasureError("positions must ascend");
    return (positions.back() - positions.front()) / static_cast<double>(positions.size() - 1);
}
