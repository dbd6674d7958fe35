// ---------------------------------------------------------------------------
// jitter.cpp     Random-jitter budget of the locked loop
// ---------------------------------------------------------------------------
#include "jitter.hpp"

#include <fftw3.h>

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <memory>
#include <sstream>

namespace {

constexpr double pi        = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;
constexpr double kelvin    = 273.15;

// The noise decks run at the band and vctrl of the operating point, so the
// ring they measured must run close to N.F x fref.
constexpr double ring_freq_tolerance = 0.10;

// ---------------------------------------------------------------------------
// Text input
// ---------------------------------------------------------------------------

std::string trimmed(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

bool to_number(const std::string& word, double& value)
{
    char* end = nullptr;
    errno     = 0;
    value     = std::strtod(word.c_str(), &end);
    return !word.empty() && *end == '\0' && errno == 0 && std::isfinite(value);
}

std::string text_of(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw JitterError(path + ": cannot read file");
    std::ostringstream text;
    text << file.rdbuf();
    if (file.bad())
        throw JitterError(path + ": read error");
    return text.str();
}

std::string label_of(const std::string& path)
{
    const auto  slash = path.find_last_of('/');
    std::string name  = slash == std::string::npos ? path : path.substr(slash + 1);
    const auto  dot   = name.find_last_of('.');
    if (dot != std::string::npos && dot > 0)
        name.erase(dot);
    return name;
}

struct KeyValue
{
    int         line = 0;
    std::string value;
    bool        used = false;
};

class KeyFile
{
public:
    KeyFile(const std::string& text, const std::string& source) : source_(source)
    {
        std::istringstream stream(text);
        std::string        line;
        for (int number = 1; std::getline(stream, line); ++number) {
            const auto hash = line.find('#');
            if (hash != std::string::npos)
                line.erase(hash);
            if (trimmed(line).empty())
                continue;
            const auto equals = line.find('=');
            if (equals == std::string::npos)
                fail(number, "no '=' in '" + trimmed(line) + "'");
            const std::string key   = trimmed(line.substr(0, equals));
            const std::string value = trimmed(line.substr(equals + 1));
            if (key.empty() || key.find_first_of(" \t") != std::string::npos)
                fail(number, "garbled key '" + key + "'");
            if (value.empty() || value.find_first_of(" \t") != std::string::npos)
                fail(number, "key '" + key + "' needs one value");
            const auto known = entries_.find(key);
            if (known != entries_.end())
                fail(number, "key '" + key + "' repeated (first on line " +
                                 std::to_string(known->second.line) + ")");
            entries_[key] = {number, value, false};
        }
    }

    std::string name(const std::string& key) { return take(key).value; }

    double number(const std::string& key, double minimum, bool above)
    {
        KeyValue& entry = take(key);
        double    value = 0;
        if (!to_number(entry.value, value))
            fail(entry.line, "key '" + key + "': '" + entry.value + "' is not a number");
        if (above ? !(value > minimum) : !(value >= minimum))
            fail(entry.line, "key '" + key + "' must be " + (above ? "positive" : "at least zero"));
        return value;
    }

    void finish() const
    {
        for (const auto& [key, entry] : entries_)
            if (!entry.used)
                fail(entry.line, "unknown key '" + key + "'");
    }

private:
    KeyValue& take(const std::string& key)
    {
        const auto found = entries_.find(key);
        if (found == entries_.end())
            throw JitterError(source_ + ": missing key '" + key + "'");
        found->second.used = true;
        return found->second;
    }

    [[noreturn]] void fail(int line, const std::string& message) const
    {
        throw JitterError(source_ + ":" + std::to_string(line) + ": " + message);
    }

    std::string                     source_;
    std::map<std::string, KeyValue> entries_;
};

struct FftwFree
{
    void operator()(void* memory) const { fftw_free(memory); }
};

}  // namespace

// ---------------------------------------------------------------------------
// Noise and quantisation files
// ---------------------------------------------------------------------------

NoiseParams parse_noise(const std::string& text, const std::string& source)
{
    KeyFile     file(text, source);
    NoiseParams noise;
    noise.source               = source;
    noise.corner               = file.name("corner");
    noise.ring_freq_hz         = file.number("ring_freq_hz", 0, true);
    noise.ring_white_rad2hz    = file.number("ring_white_rad2hz", 0, true);
    noise.ring_flicker_rad2hz2 = file.number("ring_flicker_rad2hz2", 0, false);
    noise.pump_white_a2hz      = file.number("pump_white_a2hz", 0, true);
    noise.pump_flicker_a2      = file.number("pump_flicker_a2", 0, false);
    noise.divider_jitter_s     = file.number("divider_jitter_s", 0, false);
    noise.detector_jitter_s    = file.number("detector_jitter_s", 0, false);
    noise.buffer_jitter_s      = file.number("buffer_jitter_s", 0, false);
    noise.cpu_s                = file.number("cpu_s", 0, false);
    file.finish();
    return noise;
}

NoiseParams read_noise(const std::string& path)
{
    return parse_noise(text_of(path), path);
}

QuantRecord parse_quant(const std::string& text, const std::string& source)
{
    QuantRecord record;
    record.label = label_of(source);

    std::istringstream stream(text);
    std::string        line;
    int                edges_line = 0;
    for (int number = 1; std::getline(stream, line); ++number) {
        const auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        const auto equals = line.find('=');
        if (equals != std::string::npos) {
            const std::string key   = trimmed(line.substr(0, equals));
            const std::string value = trimmed(line.substr(equals + 1));
            const std::string where = source + ":" + std::to_string(number) + ": ";
            if (key != "edges_rms_s")
                throw JitterError(where + "unknown key '" + key + "'");
            if (edges_line != 0)
                throw JitterError(where + "key 'edges_rms_s' repeated (first on line " +
                                  std::to_string(edges_line) + ")");
            if (!to_number(value, record.edges_rms_s) || !(record.edges_rms_s >= 0))
                throw JitterError(where + "edges_rms_s needs a number of at least zero, not '" + value + "'");
            edges_line = number;
            continue;
        }
        std::istringstream  words(line);
        std::vector<double> values;
        for (std::string word; words >> word;) {
            double value = 0;
            if (!to_number(word, value))
                throw JitterError(source + ":" + std::to_string(number) + ": '" + word +
                                  "' is not a number");
            values.push_back(value);
        }
        if (values.empty())
            continue;
        if (values.size() != 2)
            throw JitterError(source + ":" + std::to_string(number) + ": needs p and a charge, found " +
                              std::to_string(values.size()) + " values");
        if (!(std::fabs(values[0]) <= 1.5))
            throw JitterError(source + ":" + std::to_string(number) + ": p of " +
                              std::to_string(values[0]) + " lies outside the MASH's range");
        record.p.push_back(values[0]);
        record.charge_c.push_back(values[1]);
    }
    if (edges_line == 0)
        throw JitterError(source + ": missing key 'edges_rms_s'");
    if (record.p.size() < minimum_quant_cycles)
        throw JitterError(source + ": " + std::to_string(record.p.size()) + " cycles, at least " +
                          std::to_string(minimum_quant_cycles) + " are needed");
    return record;
}

QuantRecord read_quant(const std::string& path)
{
    return parse_quant(text_of(path), path);
}

double ReferenceProfile::ssb_dbc(double f) const
{
    return 10 * std::log10(std::pow(10, floor_dbc / 10) +
                           std::pow(10, close_dbc / 10) * (close_hz / f) * (close_hz / f));
}

double ReferenceProfile::s_phi(double f) const
{
    return 2 * std::pow(10, ssb_dbc(f) / 10);
}

// ---------------------------------------------------------------------------
// Operating point and transfers
// ---------------------------------------------------------------------------

OperatingPoint operating_point(const AnalogBlocks& blocks, double nf, int band_given, double window_low_v,
                               double window_high_v)
{
    if (band_given >= ring_bands)
        throw JitterError("band " + std::to_string(band_given) + " does not exist");
    const LoopParams& params = blocks.params();
    const double      target = nf * params.fref_hz;
    const double      middle = 0.5 * (window_low_v + window_high_v);

    OperatingPoint point;
    point.nf      = nf;
    point.fout_hz = target;
    double nearest = -1;
    for (int band = 0; band < ring_bands; ++band) {
        if (band_given >= 0 && band != band_given)
            continue;
        double vctrl = 0;
        if (!blocks.band(band).vctrl_for(target, window_low_v, window_high_v, vctrl))
            continue;
        const double distance = std::fabs(blocks.band(band).hz(middle) - target);
        if (nearest < 0 || distance < nearest) {
            nearest       = distance;
            point.band    = band;
            point.vctrl_v = vctrl;
        }
    }
    if (nearest < 0)
        throw JitterError((band_given >= 0 ? "band " + std::to_string(band_given) : std::string("no band")) +
                          (band_given >= 0 ? " does not reach " : " reaches ") +
                          std::to_string(target * 1e-9) + " GHz from " +
                          std::to_string(window_low_v) + " to " + std::to_string(window_high_v) + " V");

    point.kvco_hz_per_v = blocks.band(point.band).gain_hz_per_v(point.vctrl_v);
    point.icp_a         = blocks.up_a(point.vctrl_v);
    if (!(point.kvco_hz_per_v > 0 && point.icp_a > 0))
        throw JitterError("band " + std::to_string(point.band) + " has no positive gain or pump current at " +
                          std::to_string(point.vctrl_v) + " V");
    return point;
}

LoopTransfer::LoopTransfer(const LoopParams& params, const OperatingPoint& point)
    : params_(params), point_(point)
{
}

std::complex<double> LoopTransfer::impedance(std::complex<double> s) const
{
    const double r = params_.r_ohm, c1 = params_.c1_f, c2 = params_.c2_f;
    return (1.0 + s * r * c1) / (s * (c1 + c2) * (1.0 + s * r * c1 * c2 / (c1 + c2)));
}

std::complex<double> LoopTransfer::vco(std::complex<double> s) const
{
    return 2 * pi * point_.kvco_hz_per_v / (s * (1.0 + s * params_.vco_pole_s));
}

std::complex<double> LoopTransfer::open_loop(double f) const
{
    const std::complex<double> s(0.0, 2 * pi * f);
    const std::complex<double> delay = std::exp(-s * 0.5 / params_.fref_hz);
    return point_.icp_a * impedance(s) * vco(s) / (2 * pi * point_.nf) * delay;
}

double LoopTransfer::ring(double f) const
{
    return std::norm(1.0 / (1.0 + open_loop(f)));
}

double LoopTransfer::detector(double f) const
{
    const auto gain = open_loop(f);
    return std::norm(gain / (1.0 + gain));
}

double LoopTransfer::pump(double f) const
{
    const std::complex<double> s(0.0, 2 * pi * f);
    return std::norm(impedance(s) * vco(s) / (1.0 + open_loop(f)));
}

// A voltage in series with R reaches vctrl as C1 / ((C1 + C2) (1 + s tau))
// while the pump's output is a current source.
double LoopTransfer::resistor(double f) const
{
    const std::complex<double> s(0.0, 2 * pi * f);
    const double c1 = params_.c1_f, c2 = params_.c2_f;
    const double tau = params_.r_ohm * c1 * c2 / (c1 + c2);
    const auto   divider = c1 / ((c1 + c2) * (1.0 + s * tau));
    return std::norm(divider * vco(s) / (1.0 + open_loop(f)));
}

double LoopTransfer::bandwidth_hz() const
{
    for (double f = 1e4; f < params_.fref_hz; f *= 1.001)
        if (detector(f) < 0.5)
            return f;
    throw JitterError("the closed loop does not fall to -3 dB below fref");
}

// ---------------------------------------------------------------------------
// Integration
// ---------------------------------------------------------------------------

double integrate(const std::function<double(double)>& spectrum, const Band& band)
{
    if (!(band.low_hz > 0 && band.high_hz > band.low_hz && band.points_per_decade >= 10))
        throw JitterError("the band needs 0 < low < high and at least 10 points a decade");
    const double decades = std::log10(band.high_hz / band.low_hz);
    const int    steps   = std::max(1, static_cast<int>(std::ceil(decades * band.points_per_decade)));
    const double step    = std::log(band.high_hz / band.low_hz) / steps;

    // S df = S f d(ln f)
    double sum = 0;
    for (int i = 0; i <= steps; ++i) {
        const double f      = band.low_hz * std::exp(step * i);
        const double weight = (i == 0 || i == steps) ? 0.5 : 1.0;
        sum += weight * spectrum(f) * f;
    }
    return sum * step;
}

double quant_variance(const QuantRecord& record, const LoopTransfer& loop, const OperatingPoint& point,
                      double fref_hz, const Band& band)
{
    const size_t count = record.charge_c.size();
    if (count < minimum_quant_cycles)
        throw JitterError(record.label + ": too few cycles for a spectrum");

    double mean = 0;
    for (double charge : record.charge_c)
        mean += charge / static_cast<double>(count);

    std::unique_ptr<double[], FftwFree> time(static_cast<double*>(fftw_malloc(sizeof(double) * count)));
    std::unique_ptr<fftw_complex[], FftwFree> bins(
        static_cast<fftw_complex*>(fftw_malloc(sizeof(fftw_complex) * (count / 2 + 1))));
    if (!time || !bins)
        throw JitterError("no memory for the quantisation spectrum");
    const fftw_plan plan =
        fftw_plan_dft_r2c_1d(static_cast<int>(count), time.get(), bins.get(), FFTW_ESTIMATE);
    for (size_t k = 0; k < count; ++k)
        time[k] = (record.charge_c[k] - mean) / point.icp_a;
    fftw_execute(plan);
    fftw_destroy_plan(plan);

    // One-sided periodogram S_tau(f_m) = 2 |X_m|^2 / (K fref) with bin width
    // fref / K, so each bin adds 2 |X_m|^2 / K^2 of time variance.
    const double width = fref_hz / static_cast<double>(count);
    const double omega = 2 * pi * point.fout_hz;
    double       sum   = 0;
    for (size_t m = 1; 2 * m < count; ++m) {
        const double f = static_cast<double>(m) * width;
        if (f < band.low_hz || f > band.high_hz)
            continue;
        const double power = bins[m][0] * bins[m][0] + bins[m][1] * bins[m][1];
        sum += 2 * power / (static_cast<double>(count) * static_cast<double>(count)) * loop.detector(f);
    }
    return omega * omega * sum;
}

double edge_band_rms_s(const std::vector<double>& edges, const Band& band)
{
    const size_t count = edges.size();
    if (count < minimum_quant_cycles)
        throw JitterError("too few edges for a spectrum (" + std::to_string(count) + ")");
    for (size_t n = 1; n < count; ++n)
        if (!(edges[n] > edges[n - 1]))
            throw JitterError("edge " + std::to_string(n + 1) + " does not follow the one before");

    // Straight line t = t0 + n T about the middle edge
    const double middle = 0.5 * static_cast<double>(count - 1);
    double       t_mean = 0, nn = 0, nt = 0;
    for (size_t n = 0; n < count; ++n)
        t_mean += edges[n] / static_cast<double>(count);
    for (size_t n = 0; n < count; ++n) {
        const double x = static_cast<double>(n) - middle;
        nn += x * x;
        nt += x * (edges[n] - t_mean);
    }
    const double period = nt / nn;

    std::unique_ptr<double[], FftwFree> time(static_cast<double*>(fftw_malloc(sizeof(double) * count)));
    std::unique_ptr<fftw_complex[], FftwFree> bins(
        static_cast<fftw_complex*>(fftw_malloc(sizeof(fftw_complex) * (count / 2 + 1))));
    if (!time || !bins)
        throw JitterError("no memory for the edge spectrum");
    const fftw_plan plan =
        fftw_plan_dft_r2c_1d(static_cast<int>(count), time.get(), bins.get(), FFTW_ESTIMATE);
    for (size_t n = 0; n < count; ++n)
        time[n] = edges[n] - t_mean - period * (static_cast<double>(n) - middle);
    fftw_execute(plan);
    fftw_destroy_plan(plan);

    const double width = 1.0 / (period * static_cast<double>(count));
    double       sum   = 0;
    for (size_t m = 1; 2 * m < count; ++m) {
        const double f = static_cast<double>(m) * width;
        if (f >= band.low_hz && f <= band.high_hz)
            sum += 2 * (bins[m][0] * bins[m][0] + bins[m][1] * bins[m][1]) /
                   (static_cast<double>(count) * static_cast<double>(count));
    }
    return std::sqrt(sum);
}

// ---------------------------------------------------------------------------
// Budget
// ---------------------------------------------------------------------------

double JitterBudget::no_reference_s() const
{
    return std::sqrt(ring_s * ring_s + pump_s * pump_s + resistor_s * resistor_s + quant_s * quant_s +
                     divider_s * divider_s + detector_s * detector_s + buffer_s * buffer_s);
}

double JitterBudget::total_s() const
{
    const double rest = no_reference_s();
    return std::sqrt(rest * rest + reference_s * reference_s);
}

// ---------------------------------------------------------------------------
// Output noise of each source
// ---------------------------------------------------------------------------

OutputNoise::OutputNoise(const LoopParams& params, const NoiseParams& noise, const OperatingPoint& point,
                         const ReferenceProfile& reference)
    : params_(params), noise_(noise), point_(point), reference_(reference), loop_(params, point)
{
    if (std::fabs(noise.ring_freq_hz / point.fout_hz - 1) > ring_freq_tolerance)
        throw JitterError(noise.source + ": the ring ran at " + std::to_string(noise.ring_freq_hz * 1e-9) +
                          " GHz, not near the operating point's " + std::to_string(point.fout_hz * 1e-9) +
                          " GHz");
    omega_   = 2 * pi * point.fout_hz;
    scale_   = std::pow(point.fout_hz / noise.ring_freq_hz, 2);
    thermal_ = 4 * boltzmann * (params.temp_c + kelvin) * params.r_ohm;
}

// Ring, scaled to the output frequency at the same timing noise
double OutputNoise::ring(double f) const
{
    return scale_ * (noise_.ring_white_rad2hz / (f * f) + noise_.ring_flicker_rad2hz2 / (f * f * f)) *
           loop_.ring(f);
}

double OutputNoise::pump(double f) const
{
    return (noise_.pump_white_a2hz + noise_.pump_flicker_a2 / f) * loop_.pump(f);
}

double OutputNoise::resistor(double f) const
{
    return thermal_ * loop_.resistor(f);
}

// Divider and detector, white once a reference cycle
double OutputNoise::divider(double f) const
{
    return omega_ * omega_ * noise_.divider_jitter_s * noise_.divider_jitter_s * 2.0 / params_.fref_hz *
           loop_.detector(f);
}

double OutputNoise::detector(double f) const
{
    return omega_ * omega_ * noise_.detector_jitter_s * noise_.detector_jitter_s * 2.0 / params_.fref_hz *
           loop_.detector(f);
}

// Buffer, white at every VCO edge
double OutputNoise::buffer(double) const
{
    return omega_ * omega_ * noise_.buffer_jitter_s * noise_.buffer_jitter_s * 2.0 / point_.fout_hz;
}

// Reference, at N.F times its phase
double OutputNoise::reference(double f) const
{
    return point_.nf * point_.nf * reference_.s_phi(f) * loop_.detector(f);
}

double OutputNoise::total(double f) const
{
    return ring(f) + pump(f) + resistor(f) + divider(f) + detector(f) + buffer(f) + reference(f);
}

// ---------------------------------------------------------------------------
// Budget
// ---------------------------------------------------------------------------

JitterBudget jitter_budget(const LoopParams& params, const NoiseParams& noise,
                           const std::vector<QuantRecord>& quant, double nf,
                           const ReferenceProfile& reference, const Band& band, int ring_band)
{
    if (noise.corner != params.corner)
        throw JitterError(noise.source + " is of corner " + noise.corner + ", the parameters of " +
                          params.corner);
    if (quant.empty())
        throw JitterError("the budget needs at least one quantisation record");

    const AnalogBlocks blocks(params);
    JitterBudget       budget;
    budget.point = operating_point(blocks, nf, ring_band);
    const OperatingPoint& point = budget.point;
    const LoopTransfer    loop(params, point);
    budget.bandwidth_hz = loop.bandwidth_hz();
    const OutputNoise output(params, noise, point, reference);

    const double omega    = 2 * pi * point.fout_hz;
    const double to_time  = 1.0 / omega;
    const auto   rms_time = [&](double variance) { return std::sqrt(variance) * to_time; };
    const auto   rms_of   = [&](double (OutputNoise::*source)(double) const) {
        return rms_time(integrate([&](double f) { return (output.*source)(f); }, band));
    };

    budget.ring_s      = rms_of(&OutputNoise::ring);
    budget.pump_s      = rms_of(&OutputNoise::pump);
    budget.resistor_s  = rms_of(&OutputNoise::resistor);
    budget.divider_s   = rms_of(&OutputNoise::divider);
    budget.detector_s  = rms_of(&OutputNoise::detector);
    budget.reference_s = rms_of(&OutputNoise::reference);

    // The buffer's white density integrates in closed form
    budget.buffer_s = rms_time(output.buffer(band.low_hz) * (band.high_hz - band.low_hz));

    // Quantisation residual, the worst record. The model's own edges carry
    // the charge error and also the timing of UP against the DAC's window
    // within each cycle, which the charge of a cycle leaves out, so they
    // give the budget's figure and the charge route its share.
    for (const QuantRecord& record : quant) {
        JitterBudget::Quant entry;
        entry.label    = record.label;
        entry.edges_s  = record.edges_rms_s;
        entry.charge_s = rms_time(quant_variance(record, loop, point, params.fref_hz, band));
        budget.quant_records.push_back(entry);
        if (budget.quant_label.empty() || entry.edges_s > budget.quant_s) {
            budget.quant_s     = entry.edges_s;
            budget.quant_label = entry.label;
        }
        budget.quant_charge_s = std::max(budget.quant_charge_s, entry.charge_s);
    }
    return budget;
}

// ---------------------------------------------------------------------------
// Phase noise by source
// ---------------------------------------------------------------------------

std::vector<PhaseNoisePoint> phase_noise(const OutputNoise& noise, const Band& band, int points_per_decade)
{
    if (!(band.low_hz > 0 && band.high_hz > band.low_hz && points_per_decade >= 1))
        throw JitterError("the phase noise needs 0 < low < high and a point a decade at least");
    const int steps =
        std::max(1, static_cast<int>(std::ceil(std::log10(band.high_hz / band.low_hz) * points_per_decade)));
    std::vector<PhaseNoisePoint> points;
    for (int i = 0; i <= steps; ++i) {
        const double    f = band.low_hz * std::pow(band.high_hz / band.low_hz, static_cast<double>(i) / steps);
        PhaseNoisePoint point;
        point.offset_hz = f;
        point.ring      = noise.ring(f);
        point.pump      = noise.pump(f);
        point.resistor  = noise.resistor(f);
        point.divider   = noise.divider(f);
        point.detector  = noise.detector(f);
        point.buffer    = noise.buffer(f);
        point.reference = noise.reference(f);
        point.total     = noise.total(f);
        points.push_back(point);
    }
    return points;
}

void write_phase_noise(const std::string& path, const std::vector<PhaseNoisePoint>& points,
                       const std::string& heading)
{
    if (points.empty())
        throw JitterError(path + ": no points to write");
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (file == nullptr)
        throw JitterError(path + ": cannot write file");

    // L(f) = S_phi / 2
    const auto dbc = [](double s_phi) { return 10 * std::log10(s_phi / 2); };
    std::fprintf(file, "# %s\n", heading.c_str());
    std::fprintf(file, "# offset_hz ring pump resistor divider detector buffer reference total\n");
    for (const PhaseNoisePoint& point : points)
        std::fprintf(file, "%.6e %.3f %.3f %.3f %.3f %.3f %.3f %.3f %.3f\n", point.offset_hz, dbc(point.ring),
                     dbc(point.pump), dbc(point.resistor), dbc(point.divider), dbc(point.detector),
                     dbc(point.buffer), dbc(point.reference), dbc(point.total));
    const bool failed = std::ferror(file) != 0;
    if (std::fclose(file) != 0 || failed)
        throw JitterError(path + ": write error");
}
