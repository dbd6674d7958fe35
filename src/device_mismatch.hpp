// ---------------------------------------------------------------------------
// device_mismatch.hpp     Threshold mismatch on every device of a netlist
// ---------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <stdexcept>
#include <string>

struct MismatchError : std::runtime_error
{
    using std::runtime_error::runtime_error;
};

struct MismatchResult
{
    std::string netlist;        // the input with delvtrand on every device
    int         devices = 0;
    double      mean_v  = 0;
    double      rms_v   = 0;
};

// Unit normal draw of one device. It depends only on the seed and on the
// names of the device and of the subcircuit that holds it (case folded), so
// a device keeps its value when others are added, and every machine gives
// the same value.
double device_draw(std::uint32_t seed, const std::string& subcircuit, const std::string& device);

// Appends delvtrand = sigma * draw to every BSIM-CMG instance (an N line) of
// a SPICE netlist. Throws MismatchError, naming the line, for an instance it
// cannot read, an M line, a delvtrand already present or an unbalanced
// .subckt, and when the netlist holds no instance at all.
MismatchResult apply_mismatch(const std::string& netlist, std::uint32_t seed, double sigma_v);
