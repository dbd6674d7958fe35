// ---------------------------------------------------------------------------
// blocks.cpp     Ring, pump, DAC and gain law from the fits
// ---------------------------------------------------------------------------
#include "blocks.hpp"

#include <Eigen/Dense>

#include <algorithm>
#include <bitset>
#include <cmath>
#include <numeric>

namespace {

constexpr int ring_fit_degree = 2;

// The floor keeps the phase moving forward if a fit is driven far outside
// its points, so a runaway vctrl is seen as a frequency error and not as a
// stalled ring.
constexpr double ring_floor_share = 0.05;

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    if (at <= x.front())
        return y.front();
    if (at >= x.back())
        return y.back();
    const size_t upper = std::upper_bound(x.begin(), x.end(), at) - x.begin();
    const size_t lower = upper - 1;
    const double share = (at - x[lower]) / (x[upper] - x[lower]);
    return y[lower] + share * (y[upper] - y[lower]);
}

}  // namespace

// ---------------------------------------------------------------------------
// Ring bands
// ---------------------------------------------------------------------------

BandCurve::BandCurve(const std::vector<double>& vctrl_v, const std::vector<double>& hz)
    : low_(vctrl_v.front()), high_(vctrl_v.back())
{
    const int points = static_cast<int>(vctrl_v.size());
    const int degree = std::min(ring_fit_degree, points - 1);

    Eigen::MatrixXd powers(points, degree + 1);
    Eigen::VectorXd target(points);
    for (int i = 0; i < points; ++i) {
        for (int j = 0; j <= degree; ++j)
            powers(i, j) = std::pow(vctrl_v[i], j);
        target(i) = hz[i];
    }
    const Eigen::VectorXd fit = powers.colPivHouseholderQr().solve(target);
    coefficients_.assign(fit.data(), fit.data() + fit.size());
    floor_hz_ = ring_floor_share * *std::min_element(hz.begin(), hz.end());
}

double BandCurve::polynomial(double vctrl) const
{
    double value = 0;
    for (size_t j = coefficients_.size(); j-- > 0;)
        value = value * vctrl + coefficients_[j];
    return value;
}

double BandCurve::slope(double vctrl) const
{
    double value = 0;
    for (size_t j = coefficients_.size(); j-- > 1;)
        value = value * vctrl + static_cast<double>(j) * coefficients_[j];
    return value;
}

double BandCurve::hz(double vctrl) const
{
    double value;
    if (vctrl < low_)
        value = polynomial(low_) + slope(low_) * (vctrl - low_);
    else if (vctrl > high_)
        value = polynomial(high_) + slope(high_) * (vctrl - high_);
    else
        value = polynomial(vctrl);
    return std::max(value, floor_hz_);
}

double BandCurve::gain_hz_per_v(double vctrl) const
{
    return slope(std::clamp(vctrl, low_, high_));
}

bool BandCurve::vctrl_for(double target_hz, double low, double high, double& vctrl) const
{
    // Bisection, the curve rises with vctrl inside the fitted window
    double below = low, above = high;
    if (hz(below) > target_hz || hz(above) < target_hz)
        return false;
    for (int i = 0; i < 200 && above - below > 1e-12; ++i) {
        const double middle = 0.5 * (below + above);
        (hz(middle) < target_hz ? below : above) = middle;
    }
    vctrl = 0.5 * (below + above);
    return true;
}

// ---------------------------------------------------------------------------
// Current tables
// ---------------------------------------------------------------------------

QuadraticFit::QuadraticFit(const std::vector<double>& vctrl_v) : vctrl_(vctrl_v)
{
    const int points = static_cast<int>(vctrl_v.size());
    if (points < 3)
        throw ParamsError("a quadratic in vctrl needs three points or more");
    centre_ = std::accumulate(vctrl_v.begin(), vctrl_v.end(), 0.0) / points;

    Eigen::MatrixXd powers(points, 3);
    for (int i = 0; i < points; ++i) {
        const double x = vctrl_v[i] - centre_;
        powers(i, 0)   = 1;
        powers(i, 1)   = x;
        powers(i, 2)   = x * x;
    }
    const Eigen::MatrixXd solve =
        powers.colPivHouseholderQr().solve(Eigen::MatrixXd::Identity(points, points));
    weights_.resize(points);
    for (int i = 0; i < points; ++i)
        for (int j = 0; j < 3; ++j)
            weights_[i][j] = solve(j, i);
}

std::array<double, 3> QuadraticFit::coefficients(const std::vector<double>& values) const
{
    std::array<double, 3> result{};
    for (size_t i = 0; i < weights_.size(); ++i)
        for (int j = 0; j < 3; ++j)
            result[j] += weights_[i][j] * values.at(i);
    return result;
}

CurrentTable::CurrentTable(const QuadraticFit& fit, const std::vector<double>& values, Rail rail, double vdd)
    : coefficients_(fit.coefficients(values)),
      centre_(fit.centre()),
      low_(fit.points().front()),
      high_(fit.points().back()),
      rail_(rail),
      vdd_(vdd)
{
    low_value_  = polynomial(low_);
    high_value_ = polynomial(high_);
}

double CurrentTable::polynomial(double vctrl) const
{
    const double x = vctrl - centre_;
    return coefficients_[0] + x * (coefficients_[1] + x * coefficients_[2]);
}

double CurrentTable::at(double vctrl) const
{
    if (vctrl > high_) {
        if (rail_ == Rail::supply)
            return high_value_ * std::max(0.0, (vdd_ - vctrl) / (vdd_ - high_));
        return high_value_;
    }
    if (vctrl < low_) {
        if (rail_ == Rail::ground)
            return low_value_ * std::max(0.0, vctrl / low_);
        return low_value_;
    }
    return polynomial(vctrl);
}

// ---------------------------------------------------------------------------
// Blocks
// ---------------------------------------------------------------------------

AnalogBlocks::AnalogBlocks(const LoopParams& params) : params_(params)
{
    using Rail = CurrentTable::Rail;
    const double vdd = params.vdd_v;

    const std::vector<double> middle{params.vco_vctrl_v[params.vco_vctrl_v.size() / 2]};
    for (int band = 0; band < ring_bands; ++band) {
        if (!params.vco_hz[band].empty())
            bands_[band] = BandCurve(params.vco_vctrl_v, params.vco_hz[band]);
        else
            bands_[band] = BandCurve(middle, {params.vco_mid_hz.at(band)});
    }

    vctrl_fit_ = QuadraticFit(params.cp_vctrl_v);
    up_        = CurrentTable(vctrl_fit_, params.cp_up_a, Rail::supply, vdd);
    up_fixed_  = CurrentTable(vctrl_fit_, params.cp_up_fixed_c, Rail::none, vdd);
    dn_        = CurrentTable(vctrl_fit_, params.cp_dn_a, Rail::ground, vdd);
    offset_    = CurrentTable(vctrl_fit_, params.cp_offset_a, Rail::ground, vdd);
    reset_     = CurrentTable(vctrl_fit_, params.cp_reset_c, Rail::none, vdd);
    window_    = CurrentTable(vctrl_fit_, params.dac_window_c, Rail::none, vdd);
}

double AnalogBlocks::gain_factor(int code) const
{
    require_gain_code(params_, code);
    if (params_.scope == FitScope::loop)
        return 1;
    return interpolate(params_.dac_gain_codes, params_.dac_gain_factor, std::clamp(code, 0, 255));
}

CurrentTable AnalogBlocks::dac_table(const DacSelect& select) const
{
    std::vector<double> sum(params_.cp_vctrl_v.size(), 0.0);
    for (int i = 0; i < thermometer_cells; ++i)
        if ((select.thermometer >> i) & 1u)
            for (size_t j = 0; j < sum.size(); ++j)
                sum[j] += params_.dac_th_a[i][j];
    for (int k = 0; k < binary_cells; ++k)
        if ((select.binary >> k) & 1u)
            for (size_t j = 0; j < sum.size(); ++j)
                sum[j] += params_.dac_bn_a[k][j];
    for (double& value : sum)
        value *= gain_factor(select.gain_code);
    return CurrentTable(vctrl_fit_, sum, CurrentTable::Rail::ground, params_.vdd_v);
}

double AnalogBlocks::dac_window_charge_c(const DacSelect& select, double vctrl) const
{
    const int cells = std::bitset<thermometer_cells>(select.thermometer).count();
    return cells * window_.at(vctrl);
}
