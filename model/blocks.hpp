// ---------------------------------------------------------------------------
// blocks.hpp     Ring, pump, DAC and gain law from the fits
// ---------------------------------------------------------------------------
#pragma once

#include "params.hpp"

#include <array>
#include <cstdint>
#include <vector>

// Ring frequency of one band, a least-squares polynomial in vctrl over the
// fitted points. Outside those points the line through the end value with the
// end slope takes over, since a quadratic can fold over beyond its data.
class BandCurve
{
public:
    BandCurve() = default;
    BandCurve(const std::vector<double>& vctrl_v, const std::vector<double>& hz);

    double hz(double vctrl) const;
    double gain_hz_per_v(double vctrl) const;

    // vctrl at which the band runs at hz, if that lies inside [low, high]
    bool vctrl_for(double hz, double low, double high, double& vctrl) const;

    const std::vector<double>& coefficients() const { return coefficients_; }

private:
    double polynomial(double vctrl) const;
    double slope(double vctrl) const;

    std::vector<double> coefficients_;   // c0 + c1 v + c2 v^2 ...
    double              low_     = 0;
    double              high_    = 0;
    double              floor_hz_ = 0;
};

// Least-squares quadratic in vctrl over fixed points, the parabola through
// them when there are three. The fit is linear in the values, so its weights
// are solved once and applied to any list at those points.
class QuadraticFit
{
public:
    QuadraticFit() = default;
    explicit QuadraticFit(const std::vector<double>& vctrl_v);

    // c0 + c1 (v - centre) + c2 (v - centre)^2
    std::array<double, 3> coefficients(const std::vector<double>& values) const;

    double                     centre() const { return centre_; }
    const std::vector<double>& points() const { return vctrl_; }

private:
    std::vector<double>                vctrl_;
    double                             centre_ = 0;
    std::vector<std::array<double, 3>> weights_;   // one row a point
};

// A current against vctrl on the quadratic of its fitted points. Beyond them
// a source falls linearly to zero at its rail (UP at vdd, sinks at 0 V), which
// stands in for the loss of compliance and keeps vctrl between the rails, and
// a value with no rail holds its end value.
class CurrentTable
{
public:
    enum class Rail { supply, ground, none };

    CurrentTable() = default;
    CurrentTable(const QuadraticFit& fit, const std::vector<double>& values, Rail rail, double vdd);

    double at(double vctrl) const;

private:
    double polynomial(double vctrl) const;

    std::array<double, 3> coefficients_{};
    double                centre_     = 0;
    double                low_        = 0;
    double                high_       = 0;
    double                low_value_  = 0;
    double                high_value_ = 0;
    Rail                  rail_       = Rail::none;
    double                vdd_        = 0;
};

// DAC cell selection as the logic drives it
struct DacSelect
{
    uint32_t thermometer = 0;   // th[30:0]
    uint32_t binary      = 0;   // bn[2:0]
    int      gain_code   = 128;
};

class AnalogBlocks
{
public:
    explicit AnalogBlocks(const LoopParams& params);

    const LoopParams& params() const { return params_; }

    // Throws ParamsError for a band that was not fitted
    const BandCurve& band(int index) const
    {
        if (!params_.band_fitted(index))
            require_band(params_, index);
        return bands_[index];
    }

    // Ring of a band under a held filter. A loop fit runs the bands it lacks
    // at their mid-window frequency, whatever vctrl is.
    const BandCurve& held_band(int index) const { return bands_.at(index); }

    double up_a(double vctrl) const { return up_.at(vctrl); }
    double dn_a(double vctrl) const { return dn_.at(vctrl); }
    double offset_a(double vctrl) const { return offset_.at(vctrl); }
    double reset_charge_c(double vctrl) const { return up_fixed_.at(vctrl) + reset_.at(vctrl); }

    // DAC gain law at a code, interpolated between the fitted codes. A loop
    // fit refuses any code but cell_gain_code, where the law is 1.
    double gain_factor(int code) const;

    // Sink current of the selected cells at a gain code against vctrl. The
    // loop keeps one table while the selection holds.
    CurrentTable dac_table(const DacSelect& select) const;

    // Charge the selected thermometer cells sink at the window's start
    double dac_window_charge_c(const DacSelect& select, double vctrl) const;

private:
    LoopParams                                params_;
    std::array<BandCurve, ring_bands>         bands_;
    QuadraticFit                              vctrl_fit_;   // at cp_vctrl_v
    CurrentTable                              up_, up_fixed_, dn_, offset_, reset_, window_;
};
