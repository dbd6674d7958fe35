// ---------------------------------------------------------------------------
// params.hpp     Fitted block parameters of the loop model
// ---------------------------------------------------------------------------
#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

// The fields below are the keys of a parameter file, one "key = value" a
// line in SI units, "#" starting a comment. Every key of the file's scope
// must be present exactly once, and a list must hold the count that its
// *_points key gives. The sensor keys are referred to the total-charge
// voltage vq = (C1 v1 + C2 vctrl) / (C1 + C2).

constexpr int ring_bands          = 16;
constexpr int cell_gain_code      = 128;   // code of the DAC cell fits, where the law is 1
constexpr int thermometer_cells   = 31;
constexpr int binary_cells        = 3;
constexpr int minimum_points      = 3;
constexpr int minimum_gain_codes  = 5;

// A full fit holds every key. A loop fit holds only what the model's step
// run uses: the ring in the band of the run, every band at the middle of the
// window, and the DAC cells at cell_gain_code. It has no gain law, sensor or
// preset, and serves the step command alone.
enum class FitScope { full, loop };

struct LoopParams
{
    std::string source;   // file the values came from, for messages
    FitScope    scope = FitScope::full;   // fit_scope

    // Corner and filter
    std::string corner;   // corner
    double vdd_v   = 0;   // vdd_v
    double temp_c  = 0;   // temp_c
    double fref_hz = 0;   // fref_hz
    double r_ohm   = 0;   // r_ohm, with rscale
    double c1_f    = 0;   // c1_f, with cscale
    double c2_f    = 0;   // c2_f, with cscale

    // Ring, K points shared by every band fitted
    std::vector<double>                             vco_vctrl_v;   // vco_points, vco_vctrl_v
    std::array<std::vector<double>, ring_bands>     vco_hz;        // vco_b<b>_hz, empty where not fitted
    int                                             vco_band = -1; // vco_band, band of a loop fit's run
    std::vector<double>                             vco_mid_hz;    // vco_mid_hz, loop fit, every band at mid-window
    double                                          vco_pole_s = 0; // vco_pole_s, tuning input lag, 0 for none

    // Pump, offset sink and DAC, J points, lock timing, gain code 128
    std::vector<double>                                    cp_vctrl_v;      // cp_points, cp_vctrl_v
    std::vector<double>                                    cp_up_a;         // cp_up_a
    std::vector<double>                                    cp_up_fixed_c;   // cp_up_fixed_c
    std::vector<double>                                    cp_dn_a;         // cp_dn_a
    std::vector<double>                                    cp_offset_a;     // cp_offset_a
    std::vector<double>                                    cp_reset_c;      // cp_reset_c
    std::array<std::vector<double>, thermometer_cells>     dac_th_a;        // dac_th<i>_a
    std::array<std::vector<double>, binary_cells>          dac_bn_a;        // dac_bn<k>_a
    std::vector<double>                                    dac_window_c;    // dac_window_c
    std::vector<double>                                    dac_gain_codes;  // dac_gain_codes, full fit
    std::vector<double>                                    dac_gain_factor; // dac_gain_factor, full fit

    // Divider taps, in VCO periods after E
    double div_e_delay_s = 0;   // div_e_delay_s
    double div_div_tvco  = 0;   // div_div_tvco
    double div_win_tvco  = 0;   // div_win_tvco
    double div_smp_tvco  = 0;   // div_smp_tvco

    // Detector
    double pfd_reset_s = 0;     // pfd_reset_s

    // Sensor, full fit. A loop fit leaves these at zero, which makes the
    // sensor inert: the step run holds the gain by override, and a
    // calibration that moved it off cell_gain_code would be refused.
    double sensor_gain_v1        = 0;   // sensor_gain_v1
    double sensor_gain_vctrl     = 0;   // sensor_gain_vctrl
    double sensor_feedback_v     = 0;   // sensor_feedback_v
    double sensor_offset_ahead_v = 0;   // sensor_offset_ahead_v
    double sensor_offset_after_v = 0;   // sensor_offset_after_v
    double sensor_noise_v        = 0;   // sensor_noise_v

    // Preset, full fit. vctrl and v1 relax towards the level while preset is
    // high and step by the release values when it falls.
    double preset_level_v         = 0;   // preset_level_v
    double preset_tau_s           = 0;   // preset_tau_s
    double preset_release_vctrl_v = 0;   // preset_release_vctrl_v
    double preset_release_v1_v    = 0;   // preset_release_v1_v

    bool band_fitted(int band) const { return band >= 0 && band < ring_bands && !vco_hz[band].empty(); }
};

// Charge a selected thermometer cell sinks in a window of length W at gain
// code g: factor(g) dac_th<i>_a W + dac_window_c, the second part being the
// charge of the cell's own nodes at the window's start, which the gain code
// does not scale. A binary cell sinks factor(g) dac_bn<k>_a W.

// Charge of one detector cycle. With REF ahead of DIV the UP line carries
// cp_up_a for the time from REF to DIV, with DIV ahead the DN line carries
// cp_dn_a from DIV to REF, and the reset pulse that follows the later edge
// adds cp_up_fixed_c + cp_reset_c whichever edge came first.

struct ParamsError : std::runtime_error
{
    using std::runtime_error::runtime_error;
};

// Throws ParamsError naming the key and the file for a missing, repeated,
// unknown or unparsable key, a list of the wrong length, or a value out of
// its physical range. A caller that can run on a loop fit says so with
// FitScope::loop, and any other refuses one.
LoopParams read_params(const std::string& path, FitScope needed = FitScope::full);
LoopParams parse_params(const std::string& text, const std::string& source,
                        FitScope needed = FitScope::full);

// Throw ParamsError naming the file for a band that was not fitted, and in a
// loop fit for a gain code other than cell_gain_code
void require_band(const LoopParams& params, int band);
void require_gain_code(const LoopParams& params, int code);
