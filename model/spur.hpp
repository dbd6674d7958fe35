// ---------------------------------------------------------------------------
// spur.hpp       Spur extractor on clock edge times
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

struct SpurSettings
{
    double nominal_hz    = 0;   // reference for offset_ppm, none when zero
    double spacing_hz    = 0;   // lines at whole multiples only, any line when zero
    double min_offset_hz = 0;   // lowest offset searched, at least six bins
    double max_offset_hz = 0;   // highest offset searched, half the edge rate when zero
};

// The phase of edge n against the straight line t = t0 + n T fitted to
// all edges is phi[n] = -2 pi (t[n] - t0 - n T) / T, so an early edge has a
// positive phase. A line phi(t) = beta cos(2 pi f (t - t_mid) + theta) is
// reported as 20 log10(beta / 2) dBc, the narrow-band level of each
// sideband, with theta as its phase at the middle edge of the record.
struct SpurResult
{
    size_t edges          = 0;
    double frequency_hz   = 0;   // 1 / T
    double offset_ppm     = 0;   // frequency against nominal, positive when fast
    double resolution_hz  = 0;   // bin width
    double spur_hz        = 0;   // offset of the largest line
    double spur_dbc       = 0;
    double spur_phase_deg = 0;   // theta, -180 to 180
    double reference_s    = 0;   // t_mid
};

struct SpurError : std::runtime_error
{
    using std::runtime_error::runtime_error;
};

SpurResult extract_spur(const std::vector<double>& edges, const SpurSettings& settings);

// Every bin of the offsets that extract_spur searches, at the level a line
// in that bin reads, so the largest bin is the spur when no spacing is
// given. Between lines a bin reads the noise in its flat-top bandwidth,
// about 3.8 bins wide, and not in dBc/Hz.
struct SpectrumBin
{
    double offset_hz = 0;
    double level_dbc = 0;
};

constexpr double spectrum_floor_dbc = -200;   // level written for an empty bin

std::vector<SpectrumBin> spur_spectrum(const std::vector<double>& edges, const SpurSettings& settings);

// One bin a line, "offset_hz level_dbc", under a comment line of heading
void write_spectrum(const std::string& path, const std::vector<SpectrumBin>& spectrum,
                    const std::string& heading);

// One time in seconds a line, "#" starting a comment
std::vector<double> read_edges(const std::string& path);
