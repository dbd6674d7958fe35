// ---------------------------------------------------------------------------
// usage.hpp     Command-line errors and numbers of the tools
// ---------------------------------------------------------------------------
#pragma once

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <optional>
#include <stdexcept>
#include <string>

struct UsageError : std::runtime_error
{
    using std::runtime_error::runtime_error;
};

// Numbers read from text
inline std::optional<double> parse_number(const std::string& text)
{
    char*        end   = nullptr;
    errno              = 0;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno != 0 || !std::isfinite(value))
        return std::nullopt;
    return value;
}

inline std::optional<long> parse_whole(const std::string& text, int base)
{
    char*      end   = nullptr;
    errno            = 0;
    const long value = std::strtol(text.c_str(), &end, base);
    if (text.empty() || *end != '\0' || errno != 0)
        return std::nullopt;
    return value;
}

inline double number(const std::string& option, const std::string& text)
{
    const std::optional<double> value = parse_number(text);
    if (!value)
        throw UsageError(option + " needs a number, not '" + text + "'");
    return *value;
}
