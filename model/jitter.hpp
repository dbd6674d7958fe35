// ---------------------------------------------------------------------------
// jitter.hpp     Random-jitter budget of the locked loop
// ---------------------------------------------------------------------------
#pragma once

#include "blocks.hpp"

#include <complex>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

struct JitterError : std::runtime_error
{
    using std::runtime_error::runtime_error;
};

// ---------------------------------------------------------------------------
// Inputs
// ---------------------------------------------------------------------------
// Noise file of the corner, one "key = value" a line in SI units, "#"
// starting a comment, every key exactly once. The ring's terms are the
// one-sided S_phi(f) = 2 L(f) at CLKOUT times f^2 and f^3, and the pump's
// current noise into vctrl is S_i(f) = pump_white_a2hz + pump_flicker_a2 / f.
struct NoiseParams
{
    std::string source;
    std::string corner;
    double ring_freq_hz          = 0;
    double ring_white_rad2hz     = 0;
    double ring_flicker_rad2hz2  = 0;
    double pump_white_a2hz       = 0;
    double pump_flicker_a2       = 0;
    double divider_jitter_s      = 0;   // rms a reference cycle
    double detector_jitter_s     = 0;   // rms a reference cycle
    double buffer_jitter_s       = 0;   // rms every VCO edge
    double cpu_s                 = 0;
};

NoiseParams parse_noise(const std::string& text, const std::string& source);
NoiseParams read_noise(const std::string& path);

// Fractional-N residual of a trim at its held code, as the model's trim
// writes it: one line "edges_rms_s = VALUE", the in-band rms of the model's
// own edges (edge_band_rms_s), and the charge error after the DAC, one
// reference cycle a line, p in VCO periods and the charge in coulombs.
struct QuantRecord
{
    std::string         label;   // file name without folder and extension
    double              edges_rms_s = 0;
    std::vector<double> p;
    std::vector<double> charge_c;
};

constexpr size_t minimum_quant_cycles = 1024;

QuantRecord parse_quant(const std::string& text, const std::string& source);
QuantRecord read_quant(const std::string& path);

// Reference phase noise, which the specification leaves open: a clean
// 250 MHz source of L(f) = floor + close (close_hz / f)^2 in power, taken as
// seen at the detector, with nothing folded in from above fref / 2.
struct ReferenceProfile
{
    double floor_dbc = -150;   // dBc/Hz far out
    double close_dbc = -130;   // dBc/Hz of the 1/f^2 part at close_hz
    double close_hz  = 1e4;

    double ssb_dbc(double f) const;
    double s_phi(double f) const;   // 2 L(f), rad^2/Hz
};

// ---------------------------------------------------------------------------
// Loop at its operating point
// ---------------------------------------------------------------------------

struct OperatingPoint
{
    double nf            = 0;
    int    band          = 0;
    double vctrl_v       = 0;
    double fout_hz       = 0;   // N.F x fref
    double kvco_hz_per_v = 0;
    double icp_a         = 0;
};

// The band that band search keeps, the one whose frequency at the window's
// middle lies nearest N.F x fref among those that reach it inside the
// window, and the vctrl where it does. A band of 0 or more is taken as
// given, as the model's own band search chose it.
OperatingPoint operating_point(const AnalogBlocks& blocks, double nf, int band = -1,
                               double window_low_v = 0.20, double window_high_v = 0.45);

// Closed-loop transfers to the output phase in rad, from the open-loop gain
// that the phase margin uses, with N.F in place of N:
//
//   G(s) = Icp Kvco Z(s) / (N.F s (1 + s tau_p)) exp(-s Tref / 2)
//   A(s) = 2 pi Kvco Z(s) / (s (1 + s tau_p))      filter current to phase
//
// Each function returns the squared magnitude at f.
class LoopTransfer
{
public:
    LoopTransfer(const LoopParams& params, const OperatingPoint& point);

    std::complex<double> open_loop(double f) const;

    double ring(double f) const;       // |1 / (1 + G)|^2, free-running phase
    double detector(double f) const;   // |G / (1 + G)|^2, time at the detector in output time
    double pump(double f) const;       // |A / (1 + G)|^2, rad^2 / A^2
    double resistor(double f) const;   // rad^2 / V^2 of a voltage in series with R

    // Lowest f where detector(f) falls below one half, searched up to fref
    double bandwidth_hz() const;

private:
    std::complex<double> impedance(std::complex<double> s) const;
    std::complex<double> vco(std::complex<double> s) const;   // 2 pi Kvco / (s (1 + s tau_p))

    LoopParams     params_;
    OperatingPoint point_;
};

// One-sided phase noise S_phi(f) at the output of each continuous source in
// rad^2/Hz. The quantisation residual is left out, since at a fraction such
// as 1/64 it is a set of lines and not a density.
class OutputNoise
{
public:
    OutputNoise(const LoopParams& params, const NoiseParams& noise, const OperatingPoint& point,
                const ReferenceProfile& reference = {});

    double ring(double f) const;
    double pump(double f) const;       // pump, offset sink, DAC and bias
    double resistor(double f) const;
    double divider(double f) const;
    double detector(double f) const;
    double buffer(double f) const;     // white, outside the loop
    double reference(double f) const;
    double total(double f) const;

private:
    LoopParams       params_;
    NoiseParams      noise_;
    OperatingPoint   point_;
    ReferenceProfile reference_;
    LoopTransfer     loop_;
    double           omega_   = 0;
    double           scale_   = 0;   // ring spectrum to the output frequency
    double           thermal_ = 0;   // 4kTR of the filter resistor
};

// ---------------------------------------------------------------------------
// Budget
// ---------------------------------------------------------------------------

struct Band
{
    double low_hz            = 1e4;
    double high_hz           = 100e6;
    int    points_per_decade = 400;
};

// Integral of a one-sided spectrum over the band, trapezoids in log f
double integrate(const std::function<double(double)>& spectrum, const Band& band);

// Output phase variance in rad^2 from the charge error of a record: the
// charge of each cycle less the record's mean, over Icp, is a time error at
// the detector sampled at fref, whose one-sided periodogram passes through
// detector(f). Only bins inside the band count.
double quant_variance(const QuantRecord& record, const LoopTransfer& loop, const OperatingPoint& point,
                      double fref_hz, const Band& band);

// rms within the band of the edges' time error against the straight line
// fitted to them, from a periodogram at the mean edge rate. The loop model
// has no random source, so on its edges at a held code this is the
// fractional-N residual as the whole model carries it.
double edge_band_rms_s(const std::vector<double>& edges, const Band& band = {});

// rms jitter of each source in seconds at the output
struct JitterBudget
{
    OperatingPoint point;
    double         bandwidth_hz = 0;
    double         ring_s       = 0;
    double         pump_s       = 0;
    double         resistor_s   = 0;
    double         quant_s      = 0;   // worst record's edges_rms_s
    double         quant_charge_s = 0; // worst record's charge error through the loop
    double         divider_s    = 0;
    double         detector_s   = 0;
    double         buffer_s     = 0;
    double         reference_s  = 0;
    std::string    quant_label;

    struct Quant
    {
        std::string label;
        double      edges_s  = 0;
        double      charge_s = 0;
    };
    std::vector<Quant> quant_records;

    double no_reference_s() const;
    double total_s() const;
};

JitterBudget jitter_budget(const LoopParams& params, const NoiseParams& noise,
                           const std::vector<QuantRecord>& quant, double nf,
                           const ReferenceProfile& reference = {}, const Band& band = {},
                           int ring_band = -1);

// ---------------------------------------------------------------------------
// Phase noise by source
// ---------------------------------------------------------------------------

struct PhaseNoisePoint
{
    double offset_hz = 0;
    double ring      = 0;   // S_phi, rad^2/Hz
    double pump      = 0;
    double resistor  = 0;
    double divider   = 0;
    double detector  = 0;
    double buffer    = 0;
    double reference = 0;
    double total     = 0;
};

// Points spaced evenly in log f over the band, both ends included
std::vector<PhaseNoisePoint> phase_noise(const OutputNoise& noise, const Band& band, int points_per_decade = 20);

// One offset a line with each source's L(f) = S_phi / 2 in dBc/Hz, under
// comment lines of heading and the column names
void write_phase_noise(const std::string& path, const std::vector<PhaseNoisePoint>& points,
                       const std::string& heading);
