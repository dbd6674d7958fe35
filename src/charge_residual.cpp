// ---------------------------------------------------------------------------
// charge_residual.cpp     DAC-to-pump slope mismatch of lock cycles
// ---------------------------------------------------------------------------
#include "charge_residual.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace {

bool read_number(const std::string& word, double& value)
{
    char* end = nullptr;
    errno     = 0;
    value     = std::strtod(word.c_str(), &end);
    return !word.empty() && *end == '\0' && errno == 0 && std::isfinite(value);
}

double slope(const std::vector<LockCycle>& cycles, double LockCycle::*charge)
{
    double p_mean = 0, q_mean = 0;
    for (const LockCycle& cycle : cycles) {
        p_mean += cycle.p;
        q_mean += cycle.*charge;
    }
    p_mean /= cycles.size();
    q_mean /= cycles.size();

    double covariance = 0, variance = 0;
    for (const LockCycle& cycle : cycles) {
        covariance += (cycle.p - p_mean) * (cycle.*charge - q_mean);
        variance += (cycle.p - p_mean) * (cycle.p - p_mean);
    }
    return covariance / variance;
}

}   // namespace

// ---------------------------------------------------------------------------
// Table
// ---------------------------------------------------------------------------

std::vector<LockCycle> parse_lock_cycles(const std::string& text, const std::string& source)
{
    std::vector<LockCycle> cycles;
    std::istringstream     stream(text);
    std::string            line;
    int                    number = 0;
    while (std::getline(stream, line)) {
        ++number;
        const std::size_t hash = line.find('#');
        std::istringstream words(line.substr(0, hash));
        std::vector<std::string> fields;
        std::string              word;
        while (words >> word)
            fields.push_back(word);
        if (fields.empty())
            continue;

        LockCycle cycle;
        if (fields.size() != 3 || !read_number(fields[0], cycle.p) ||
            !read_number(fields[1], cycle.pump_c) || !read_number(fields[2], cycle.dac_c))
            throw ResidualError(source + ":" + std::to_string(number) +
                                ": expected 'p pump_charge dac_charge', got '" + line + "'");
        cycles.push_back(cycle);
    }
    if (cycles.size() < 3)
        throw ResidualError(source + ": " + std::to_string(cycles.size()) +
                            " lock cycles, at least 3 are needed");
    return cycles;
}

std::vector<LockCycle> read_lock_cycles(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ResidualError(path + ": cannot read file");
    std::ostringstream text;
    text << file.rdbuf();
    return parse_lock_cycles(text.str(), path);
}

// ---------------------------------------------------------------------------
// Slopes
// ---------------------------------------------------------------------------

SlopeRatio slope_ratio(const std::vector<LockCycle>& cycles, const std::string& source)
{
    if (cycles.size() < 3)
        throw ResidualError(source + ": at least 3 lock cycles are needed");
    const auto [low, high] = std::minmax_element(
        cycles.begin(), cycles.end(),
        [](const LockCycle& a, const LockCycle& b) { return a.p < b.p; });
    if (high->p - low->p < 1.0)
        throw ResidualError(source + ": p spans only " + std::to_string(high->p - low->p) +
                            ", the slopes need the whole range");

    SlopeRatio ratio;
    ratio.pump_slope_c = slope(cycles, &LockCycle::pump_c);
    ratio.dac_slope_c  = slope(cycles, &LockCycle::dac_c);
    if (!(ratio.pump_slope_c > 0.0))
        throw ResidualError(source + ": the pump charge does not rise with p");
    ratio.residual = ratio.dac_slope_c / ratio.pump_slope_c - 1.0;
    return ratio;
}

std::size_t worst_residual(const std::vector<SlopeRatio>& ratios)
{
    if (ratios.empty())
        throw ResidualError("no residual to compare");
    std::size_t worst = 0;
    for (std::size_t i = 1; i < ratios.size(); ++i)
        if (std::fabs(ratios[i].residual) > std::fabs(ratios[worst].residual))
            worst = i;
    return worst;
}

double balanced_code(double code_a, double residual_a, double code_b, double residual_b)
{
    if (code_a == code_b || residual_a == residual_b)
        throw ResidualError("two different codes with different residuals are needed");
    return code_a - residual_a * (code_b - code_a) / (residual_b - residual_a);
}
