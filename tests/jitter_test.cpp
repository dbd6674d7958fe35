// ---------------------------------------------------------------------------
// jitter_test.cpp     Tests of the random-jitter budget
// ---------------------------------------------------------------------------
#include "check.hpp"

#include "jitter.hpp"
#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <sys/stat.h>
#include <sys/wait.h>
#include <vector>

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double nf = 23 + 1.0 / 64;

std::string tool;
std::string model;
std::string cases;
std::string output;

std::string text_of(const std::string& path)
{
    std::ifstream      file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

// Typical noise file with the values of some keys multiplied
std::string scaled(const std::vector<std::string>& keys, double factor)
{
    std::istringstream lines(text_of(cases + "/jitter_typical.noise"));
    std::string        result, line;
    while (std::getline(lines, line)) {
        const std::string key = line.substr(0, line.find(' '));
        if (std::find(keys.begin(), keys.end(), key) != keys.end()) {
            const double value = std::stod(line.substr(line.find('=') + 1));
            char         text[96];
            std::snprintf(text, sizeof text, "%s = %.12e", key.c_str(), value * factor);
            line = text;
        }
        result += line + "\n";
    }
    return result;
}

std::string scaled(const std::string& key, double factor)
{
    return scaled(std::vector<std::string>{key}, factor);
}

std::string noise_error(const std::string& text)
{
    try {
        parse_noise(text, "case.noise");
    } catch (const JitterError& error) {
        return error.what();
    }
    return "";
}

std::string quant_error(const std::string& text)
{
    try {
        parse_quant(text, "case.quant");
    } catch (const JitterError& error) {
        return error.what();
    }
    return "";
}

// Time error of amplitude seconds at each listed bin of a record of count
// cycles, as charge at the pump current of the operating point
QuantRecord sine_record(const std::string& label, size_t count, double icp_a,
                        const std::vector<std::pair<int, double>>& tones, double edges_s = 0.5e-12)
{
    QuantRecord record;
    record.label       = label;
    record.edges_rms_s = edges_s;
    for (size_t k = 0; k < count; ++k) {
        double seconds = 0;
        for (const auto& [bin, amplitude] : tones)
            seconds += amplitude * std::sin(2 * pi * bin * static_cast<double>(k) / static_cast<double>(count));
        record.p.push_back(0);
        record.charge_c.push_back(-36e-15 + icp_a * seconds);
    }
    return record;
}

int run(const std::string& command)
{
    const int status = std::system((command + " > " + output + "/run.log 2>&1").c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

// Figures of the last run, name to value
std::map<std::string, double> figures()
{
    std::map<std::string, double> values;
    std::istringstream            lines(text_of(output + "/run.log"));
    std::string                   line;
    while (std::getline(lines, line)) {
        const auto equals = line.find(" = ");
        if (equals != std::string::npos && line[0] != '#')
            values[line.substr(0, equals)] = std::stod(line.substr(equals + 3));
    }
    return values;
}

// ---------------------------------------------------------------------------
// Integration of known spectra
// ---------------------------------------------------------------------------

void test_integrate()
{
    const Band band;
    const double flat = 3e-12;
    CHECK_NEAR(integrate([&](double) { return flat; }, band) / (flat * (1e8 - 1e4)), 1.0, 0.01);

    const double white = 2e3;
    const double phase = integrate([&](double f) { return white / (f * f); }, band);
    CHECK_NEAR(phase / (white * (1 / 1e4 - 1 / 1e8)), 1.0, 0.01);

    const double flicker = 5e9;
    const double deep    = integrate([&](double f) { return flicker / (f * f * f); }, band);
    CHECK_NEAR(deep / (0.5 * flicker * (1 / 1e8 - 1 / 1e16)), 1.0, 0.01);

    // A band that is not one
    Band reversed;
    reversed.low_hz  = 1e8;
    reversed.high_hz = 1e4;
    bool refused = false;
    try {
        integrate([](double) { return 1.0; }, reversed);
    } catch (const JitterError&) {
        refused = true;
    }
    CHECK(refused);
}

// ---------------------------------------------------------------------------
// Transfers and their limits
// ---------------------------------------------------------------------------

void test_transfers()
{
    const LoopParams     params = read_params(cases + "/typical.params");
    const AnalogBlocks   blocks(params);
    const OperatingPoint point = operating_point(blocks, nf);
    const LoopTransfer   loop(params, point);

    // Band 9 runs 5.7338 GHz at the window's middle, nearest 5.7539 GHz.
    // Band 10 reaches it near the window's bottom, band 12 not at all.
    CHECK(point.band == 9);
    const OperatingPoint given = operating_point(blocks, nf, 10);
    CHECK(given.band == 10 && given.vctrl_v < point.vctrl_v);
    CHECK_NEAR(blocks.band(10).hz(given.vctrl_v), nf * 250e6, 1e3);
    bool unreached = false;
    try {
        operating_point(blocks, nf, 12);
    } catch (const JitterError& error) {
        unreached = std::string(error.what()).find("band 12 does not reach") != std::string::npos;
    }
    CHECK(unreached);
    CHECK_NEAR(blocks.band(point.band).hz(point.vctrl_v), nf * 250e6, 1e3);
    CHECK_NEAR(point.fout_hz, nf * 250e6, 1e-3);

    // Ring noise passes far above the bandwidth and is suppressed well below
    CHECK_NEAR(loop.ring(2e9), 1.0, 0.01);
    CHECK(loop.ring(1e5) < 1e-4);
    CHECK(loop.ring(1e4) < loop.ring(1e5));

    // The detector's path is the low-pass one
    CHECK_NEAR(loop.detector(1e4), 1.0, 0.01);
    CHECK(loop.detector(2e9) < 1e-3);
    const double bandwidth = loop.bandwidth_hz();
    CHECK(bandwidth > 5e6 && bandwidth < 40e6);
    CHECK(loop.detector(0.5 * bandwidth) > 0.5 && loop.detector(2 * bandwidth) < 0.5);

    // Pump current is N.F 2 pi / Icp rad an ampere in band
    CHECK_NEAR(loop.pump(1e4) / std::pow(2 * pi * nf / point.icp_a, 2), 1.0, 0.01);

    // The resistor's voltage in band is nulled as 2 pi N.F s C1 / Icp
    const double low = 2 * pi * nf * 2 * pi * 1e4 * params.c1_f / point.icp_a;
    CHECK_NEAR(loop.resistor(1e4) / (low * low), 1.0, 0.01);

    // and far above the bandwidth reaches the ring through C1 / (C1 + C2)
    const double f     = 2e9;
    const double w     = 2 * pi * f;
    const double tau   = params.r_ohm * params.c1_f * params.c2_f / (params.c1_f + params.c2_f);
    const double share = params.c1_f / (params.c1_f + params.c2_f);
    const double high  = std::pow(point.kvco_hz_per_v / f * share, 2) /
                        ((1 + std::pow(w * params.vco_pole_s, 2)) * (1 + std::pow(w * tau, 2)));
    CHECK_NEAR(loop.resistor(f) / high, 1.0, 0.01);
}

// ---------------------------------------------------------------------------
// Each source against its known answer
// ---------------------------------------------------------------------------
// In a band far below the bandwidth the loop passes the detector and the
// pump exactly, and in one far above it the ring.

void test_sources()
{
    const LoopParams     params = read_params(cases + "/typical.params");
    const NoiseParams    noise  = read_noise(cases + "/jitter_typical.noise");
    const AnalogBlocks   blocks(params);
    const OperatingPoint point  = operating_point(blocks, nf);
    const double         omega  = 2 * pi * point.fout_hz;
    const std::vector<QuantRecord> quant{sine_record("one", 8192, point.icp_a, {{1, 1e-12}})};

    Band low;
    low.low_hz  = 1e4;
    low.high_hz = 2e4;
    const JitterBudget in_band = jitter_budget(params, noise, quant, nf, {}, low);

    const double pump = std::pow(2 * pi * nf / point.icp_a / omega, 2) *
                        (noise.pump_white_a2hz * 1e4 + noise.pump_flicker_a2 * std::log(2.0));
    CHECK_NEAR(std::pow(in_band.pump_s, 2) / pump, 1.0, 0.01);

    const double per_edge = 2.0 / 250e6 * 1e4;
    CHECK_NEAR(std::pow(in_band.divider_s, 2) / (std::pow(noise.divider_jitter_s, 2) * per_edge), 1.0, 0.01);
    CHECK_NEAR(std::pow(in_band.detector_s, 2) / (std::pow(noise.detector_jitter_s, 2) * per_edge), 1.0, 0.01);

    const double reference = nf * nf * 2 * (1e-15 * 1e4 + 1e-13 * 1e8 * (1 / 1e4 - 1 / 2e4)) / (omega * omega);
    CHECK_NEAR(std::pow(in_band.reference_s, 2) / reference, 1.0, 0.01);

    const double buffer = std::pow(noise.buffer_jitter_s, 2) * 2 * 1e4 / point.fout_hz;
    CHECK_NEAR(std::pow(in_band.buffer_s, 2) / buffer, 1.0, 0.01);

    Band high;
    high.low_hz  = 2e9;
    high.high_hz = 4e9;
    const JitterBudget above = jitter_budget(params, noise, quant, nf, {}, high);
    const double       scale = std::pow(point.fout_hz / noise.ring_freq_hz, 2);
    const double       ring  = scale *
                        (noise.ring_white_rad2hz * (1 / 2e9 - 1 / 4e9) +
                         0.5 * noise.ring_flicker_rad2hz2 * (1 / 4e18 - 1 / 16e18)) /
                        (omega * omega);
    CHECK_NEAR(std::pow(above.ring_s, 2) / ring, 1.0, 0.01);

    // The filter resistor, 4kTR, above the bandwidth
    const double r_variance = 4 * 1.380649e-23 * (25 + 273.15) * params.r_ohm *
                              integrate([&](double f) { return LoopTransfer(params, point).resistor(f); }, high);
    CHECK_NEAR(std::pow(above.resistor_s, 2) * omega * omega / r_variance, 1.0, 0.01);

    // A 1 ps sine at 30.5 kHz passes whole, as 1 ps / sqrt 2 rms, and the
    // edges' own figure is the quantisation share
    const JitterBudget standard = jitter_budget(params, noise, quant, nf);
    CHECK_NEAR(standard.quant_charge_s / (1e-12 / std::sqrt(2.0)), 1.0, 0.01);
    CHECK_NEAR(standard.quant_s, 0.5e-12, 1e-18);

    // The sum with and without the reference
    const double parts = std::pow(standard.ring_s, 2) + std::pow(standard.pump_s, 2) +
                         std::pow(standard.resistor_s, 2) + std::pow(standard.quant_s, 2) +
                         std::pow(standard.divider_s, 2) + std::pow(standard.detector_s, 2) +
                         std::pow(standard.buffer_s, 2);
    CHECK_NEAR(standard.no_reference_s(), std::sqrt(parts), 1e-18);
    CHECK_NEAR(standard.total_s(), std::sqrt(parts + std::pow(standard.reference_s, 2)), 1e-18);
    CHECK(standard.reference_s > 0 && standard.total_s() > standard.no_reference_s());
}

// A factor of 2 in any source moves its own share alone, by 2 in power for
// a spectrum and by 4 for an rms edge jitter
void test_factor_two()
{
    const LoopParams     params = read_params(cases + "/typical.params");
    const AnalogBlocks   blocks(params);
    const OperatingPoint point = operating_point(blocks, nf);
    const std::vector<QuantRecord> quant{sine_record("one", 8192, point.icp_a, {{40, 1e-12}})};
    const JitterBudget base = jitter_budget(params, read_noise(cases + "/jitter_typical.noise"), quant, nf);

    struct Case
    {
        std::vector<std::string> keys;
        double                   power;
        double JitterBudget::*share;
    };
    const std::vector<Case> cases_of_two = {
        {{"ring_white_rad2hz", "ring_flicker_rad2hz2"}, 2, &JitterBudget::ring_s},
        {{"pump_white_a2hz", "pump_flicker_a2"}, 2, &JitterBudget::pump_s},
        {{"divider_jitter_s"}, 4, &JitterBudget::divider_s},
        {{"detector_jitter_s"}, 4, &JitterBudget::detector_s},
        {{"buffer_jitter_s"}, 4, &JitterBudget::buffer_s},
    };
    const std::vector<double JitterBudget::*> shares = {
        &JitterBudget::ring_s,     &JitterBudget::pump_s,      &JitterBudget::resistor_s,
        &JitterBudget::quant_s,    &JitterBudget::divider_s,   &JitterBudget::detector_s,
        &JitterBudget::buffer_s,   &JitterBudget::reference_s,
    };
    for (const Case& entry : cases_of_two) {
        const JitterBudget doubled =
            jitter_budget(params, parse_noise(scaled(entry.keys, 2), "case.noise"), quant, nf);
        for (const auto share : shares) {
            const double expected = share == entry.share ? entry.power : 1.0;
            CHECK_NEAR(std::pow(doubled.*share / (base.*share), 2), expected, 0.01);
        }
    }

    // The flicker terms add, and a flicker of zero leaves the white part
    const JitterBudget flicker =
        jitter_budget(params, parse_noise(scaled("ring_flicker_rad2hz2", 2), "case.noise"), quant, nf);
    const JitterBudget no_flicker =
        jitter_budget(params, parse_noise(scaled("ring_flicker_rad2hz2", 0), "case.noise"), quant, nf);
    CHECK_NEAR(std::pow(flicker.ring_s, 2) - std::pow(base.ring_s, 2),
               std::pow(base.ring_s, 2) - std::pow(no_flicker.ring_s, 2), 1e-3 * std::pow(base.ring_s, 2));
    CHECK(no_flicker.ring_s < base.ring_s);

    // A ring measured 5 % below the output frequency is scaled up to it at
    // the same timing noise
    const JitterBudget slower =
        jitter_budget(params, parse_noise(scaled("ring_freq_hz", 0.95), "case.noise"), quant, nf);
    CHECK_NEAR(std::pow(slower.ring_s / base.ring_s, 2), 1 / (0.95 * 0.95), 0.001);

    // Twice the charge error
    QuantRecord twice = quant.front();
    for (double& charge : twice.charge_c)
        charge *= 2;
    const JitterBudget stronger = jitter_budget(params, read_noise(cases + "/jitter_typical.noise"), {twice}, nf);
    CHECK_NEAR(std::pow(stronger.quant_charge_s / base.quant_charge_s, 2), 4.0, 0.01);
    CHECK_NEAR(stronger.quant_s, base.quant_s, 1e-18);

    // The filter resistor follows the corner's temperature
    LoopParams hot = params;
    hot.temp_c     = 2 * (25 + 273.15) - 273.15;
    const JitterBudget warmer = jitter_budget(hot, read_noise(cases + "/jitter_typical.noise"), quant, nf);
    CHECK_NEAR(std::pow(warmer.resistor_s / base.resistor_s, 2), 2.0, 0.01);
}

// The worst record is kept whichever comes first
void test_worst_record()
{
    const LoopParams     params = read_params(cases + "/typical.params");
    const NoiseParams    noise  = read_noise(cases + "/jitter_typical.noise");
    const OperatingPoint point  = operating_point(AnalogBlocks(params), nf);
    const QuantRecord    small  = sine_record("small", 4096, point.icp_a, {{3, 1e-12}}, 0.7e-12);
    const QuantRecord    large  = sine_record("large", 4096, point.icp_a, {{3, 2e-12}}, 0.4e-12);

    // The edges' worst and the charge's worst are each kept
    const JitterBudget first  = jitter_budget(params, noise, {small, large}, nf);
    const JitterBudget second = jitter_budget(params, noise, {large, small}, nf);
    CHECK(first.quant_label == "small");
    CHECK(second.quant_label == "small");
    CHECK_NEAR(first.quant_s, 0.7e-12, 1e-18);
    CHECK_NEAR(second.quant_s, 0.7e-12, 1e-18);
    CHECK_NEAR(first.quant_charge_s, second.quant_charge_s, 1e-18);
    CHECK_NEAR(first.quant_charge_s / (2e-12 / std::sqrt(2.0)), 1.0, 0.01);
    CHECK(first.quant_records.size() == 2 && first.quant_records[0].label == "small");
}

// ---------------------------------------------------------------------------
// Inputs that must fail
// ---------------------------------------------------------------------------

void test_inputs()
{
    const std::string typical = text_of(cases + "/jitter_typical.noise");
    CHECK(noise_error(typical).empty());

    const std::string missing  = noise_error(text_of(cases + "/jitter_missing.noise"));
    const std::string garbled  = noise_error(text_of(cases + "/jitter_garbled.noise"));
    const std::string repeated = noise_error(typical + "cpu_s = 3\n");
    const std::string unknown  = noise_error(typical + "ring_hz = 5e9\n");
    const std::string two      = noise_error(typical.substr(0, typical.find("cpu_s")) + "cpu_s = 1 2\n");
    const std::string word     = noise_error(typical.substr(0, typical.find("cpu_s")) + "cpu_s = fast\n");
    const std::string negative = noise_error(scaled("pump_white_a2hz", -1));
    CHECK(missing.find("missing key 'pump_flicker_a2'") != std::string::npos);
    CHECK(garbled.find("no '='") != std::string::npos);
    CHECK(repeated.find("'cpu_s' repeated") != std::string::npos);
    CHECK(unknown.find("unknown key 'ring_hz'") != std::string::npos);
    CHECK(two.find("'cpu_s' needs one value") != std::string::npos);
    CHECK(word.find("'fast' is not a number") != std::string::npos);
    CHECK(negative.find("'pump_white_a2hz' must be positive") != std::string::npos);

    bool absent = false;
    try {
        read_noise(cases + "/jitter_absent.noise");
    } catch (const JitterError& error) {
        absent = std::string(error.what()).find("cannot read") != std::string::npos;
    }
    CHECK(absent);

    // Quantisation records
    std::string good = "edges_rms_s = 4e-13\n";
    for (int k = 0; k < 1100; ++k)
        good += "0.5 -3.6e-14\n";
    CHECK(quant_error(good).empty());
    CHECK(quant_error(good.substr(good.find('\n') + 1)).find("missing key 'edges_rms_s'") != std::string::npos);
    CHECK(quant_error(good + "edges_rms_s = 4e-13\n").find("repeated") != std::string::npos);
    CHECK(quant_error(good + "edges_s = 4e-13\n").find("unknown key 'edges_s'") != std::string::npos);
    CHECK(quant_error("edges_rms_s = 0.4p\n" + good.substr(good.find('\n') + 1)).find("'0.4p'") !=
          std::string::npos);
    CHECK(quant_error(good + "0.5 -3.6O-14\n").find("is not a number") != std::string::npos);
    CHECK(quant_error(good + "0.5 -3.6e-14 1\n").find("found 3 values") != std::string::npos);
    CHECK(quant_error(good + "2.5 -3.6e-14\n").find("outside the MASH's range") != std::string::npos);
    CHECK(quant_error(good.substr(0, 13 * 1000)).find("at least 1024") != std::string::npos);
    CHECK(quant_error(text_of(cases + "/jitter_garbled.quant")).find(":8: '-3.6O-14'") != std::string::npos);

    // A noise file of another corner and a ring far from the operating point
    const LoopParams params = read_params(cases + "/typical.params");
    const OperatingPoint point = operating_point(AnalogBlocks(params), nf);
    const std::vector<QuantRecord> quant{sine_record("one", 2048, point.icp_a, {{3, 1e-12}})};
    const auto budget_error = [&](const std::string& text) -> std::string {
        try {
            jitter_budget(params, parse_noise(text, "case.noise"), quant, nf);
        } catch (const JitterError& error) {
            return error.what();
        }
        return "";
    };
    std::string other = typical;
    other.replace(other.find("= tt"), 4, "= ss");
    CHECK(budget_error(other).find("corner ss") != std::string::npos);
    CHECK(budget_error(scaled("ring_freq_hz", 0.8)).find("not near the operating point") != std::string::npos);
    CHECK(budget_error(typical).empty());
}

// ---------------------------------------------------------------------------
// Tool
// ---------------------------------------------------------------------------

void test_tool()
{
    const std::string params = " --params " + cases + "/typical.params";
    const std::string noise  = " --noise " + cases + "/jitter_typical.noise";
    const std::string quant  = " --quant " + cases + "/jitter_sine.quant";
    const std::string n      = " --nf 23.015625";

    CHECK(run(tool + " budget" + params + noise + n + quant) == 0);
    const auto values = figures();
    const std::vector<std::string> names = {"rj_ring_ps",     "rj_pump_ps",     "rj_resistor_ps",
                                            "rj_quant_ps",    "rj_divider_ps",  "rj_detector_ps",
                                            "rj_buffer_ps",   "rj_reference_ps"};
    double parts = 0;
    for (const std::string& name : names) {
        CHECK(values.count(name) == 1);
        if (name != "rj_reference_ps")
            parts += std::pow(values.count(name) ? values.at(name) : 0, 2);
    }
    CHECK(values.count("rj_no_ref_ps") == 1 && values.count("rj_ps") == 1);
    CHECK(values.count("rj_quant_jitter_sine_ps") && values.at("rj_quant_jitter_sine_ps") == 0.5);
    CHECK(values.count("rj_quant_charge_jitter_sine_ps") == 1 && values.count("rj_quant_charge_ps") == 1);
    if (values.count("rj_no_ref_ps") && values.count("rj_ps") && values.count("rj_reference_ps")) {
        CHECK_NEAR(values.at("rj_no_ref_ps"), std::sqrt(parts), 2e-4);
        CHECK_NEAR(values.at("rj_ps"),
                   std::hypot(values.at("rj_no_ref_ps"), values.at("rj_reference_ps")), 2e-4);
    }
    CHECK(text_of(output + "/run.log").find("# reference assumed: L(f) = -150 dBc/Hz") != std::string::npos);

    // The figures are the library's
    const LoopParams   loaded = read_params(cases + "/typical.params");
    const JitterBudget budget = jitter_budget(loaded, read_noise(cases + "/jitter_typical.noise"),
                                              {read_quant(cases + "/jitter_sine.quant")}, nf);
    if (values.count("rj_ps") && values.count("rj_quant_ps")) {
        CHECK_NEAR(values.at("rj_ps"), budget.total_s() * 1e12, 1e-4);
        CHECK_NEAR(values.at("rj_quant_ps"), budget.quant_s * 1e12, 1e-4);
    }
    if (values.count("rj_quant_charge_ps"))
        CHECK_NEAR(values.at("rj_quant_charge_ps"), budget.quant_charge_s * 1e12, 1e-4);

    CHECK(run(tool + " point" + params + n) == 0);
    const auto at = figures();
    CHECK(at.count("jitter_band") && at.at("jitter_band") == budget.point.band);
    CHECK(at.count("jitter_vctrl_v") && std::fabs(at.at("jitter_vctrl_v") - budget.point.vctrl_v) < 1e-5);

    // A band given is kept, in both commands
    CHECK(run(tool + " point" + params + n + " --band 10") == 0);
    CHECK(figures().count("jitter_band") && figures().at("jitter_band") == 10);
    CHECK(run(tool + " budget" + params + noise + n + quant + " --band 10") == 0);
    CHECK(figures().count("jitter_band") && figures().at("jitter_band") == 10);

    // Missing or garbled input fails and prints no figure
    const std::vector<std::string> bad = {
        " budget" + params + " --noise " + cases + "/jitter_absent.noise" + n + quant,
        " budget" + params + " --noise " + cases + "/jitter_missing.noise" + n + quant,
        " budget" + params + " --noise " + cases + "/jitter_garbled.noise" + n + quant,
        " budget" + params + noise + n + " --quant " + cases + "/jitter_garbled.quant",
        " budget" + params + noise + n + " --quant " + cases + "/jitter_absent.quant",
        " budget" + params + noise + n,
        " budget" + params + noise + " --nf 27" + quant,
        " budget" + noise + n + quant,
        " point --params " + cases + "/jitter_typical.noise" + n,
        " point" + params + n + " --band 12",
        " point" + params + n + " --band 16",
        " budget" + params + noise + n + quant + " --band 12",
        " budget --params " + cases + "/loop_fit.params" + noise + n + quant,
    };
    for (const std::string& arguments : bad) {
        CHECK(run(tool + arguments) != 0);
        CHECK(text_of(output + "/run.log").find("rj_ps") == std::string::npos);
    }

    // A loop fit is refused by name
    CHECK(run(tool + " point --params " + cases + "/loop_fit.params" + n) != 0);
    CHECK(text_of(output + "/run.log").find("needs fit_scope = full") != std::string::npos);
}

// ---------------------------------------------------------------------------
// Phase noise by source
// ---------------------------------------------------------------------------

// Columns of a phase-noise file, offset first, every line checked for nine
// numbers
std::vector<std::vector<double>> psd_rows(const std::string& path)
{
    std::vector<std::vector<double>> rows;
    std::istringstream               lines(text_of(path));
    std::string                      line;
    while (std::getline(lines, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream  words(line);
        std::vector<double> row;
        for (double value; words >> value;)
            row.push_back(value);
        if (row.size() != 9 || !words.eof())
            return {};
        rows.push_back(row);
    }
    return rows;
}

// rms seconds of one column of L(f) in dBc/Hz, trapezoids in log f
double psd_rms_s(const std::vector<std::vector<double>>& rows, size_t column, double fout_hz)
{
    double variance = 0;
    for (size_t i = 1; i < rows.size(); ++i) {
        const double a = 2 * std::pow(10, rows[i - 1][column] / 10) * rows[i - 1][0];
        const double b = 2 * std::pow(10, rows[i][column] / 10) * rows[i][0];
        variance += 0.5 * (a + b) * std::log(rows[i][0] / rows[i - 1][0]);
    }
    return std::sqrt(variance) / (2 * pi * fout_hz);
}

void test_phase_noise()
{
    const LoopParams     params = read_params(cases + "/typical.params");
    const NoiseParams    noise  = read_noise(cases + "/jitter_typical.noise");
    const OperatingPoint point  = operating_point(AnalogBlocks(params), nf);
    const OutputNoise    sources(params, noise, point);
    const double         omega = 2 * pi * point.fout_hz;

    // The buffer's white L(f) and the reference deep inside the loop, where
    // it passes at N.F times its phase
    const double buffer = omega * omega * std::pow(noise.buffer_jitter_s, 2) / point.fout_hz;
    CHECK_NEAR(10 * std::log10(sources.buffer(3e6) / 2), 10 * std::log10(buffer), 1e-9);
    const double reference = 10 * std::log10(1e-13 + 1e-15) + 20 * std::log10(nf);
    CHECK_NEAR(10 * std::log10(sources.reference(1e4) / 2), reference, 0.02);

    // Twice the ring's noise is 3 dB on the ring alone
    const std::vector<std::string> ring_keys = {"ring_white_rad2hz", "ring_flicker_rad2hz2"};
    const OutputNoise doubled(params, parse_noise(scaled(ring_keys, 2), "case.noise"), point);
    for (double f : {1e4, 1e6, 1e8}) {
        CHECK_NEAR(10 * std::log10(doubled.ring(f) / sources.ring(f)), 3.0103, 1e-6);
        CHECK_NEAR(doubled.pump(f), sources.pump(f), 1e-30);
    }

    // Points at 20 a decade integrate to the budget's figures
    const std::vector<PhaseNoisePoint> points = phase_noise(sources, Band{});
    CHECK(points.size() == 81);
    CHECK(points.front().offset_hz == 1e4);
    CHECK_NEAR(points.back().offset_hz, 1e8, 1e-3);
    for (const PhaseNoisePoint& at : points)
        CHECK_NEAR(at.total, at.ring + at.pump + at.resistor + at.divider + at.detector + at.buffer + at.reference,
                   1e-12 * at.total);

    // The tool's file, against the budget it printed
    const std::string path   = output + "/typical.psd";
    const std::string common = " budget --params " + cases + "/typical.params --noise " + cases +
                               "/jitter_typical.noise --nf 23.015625 --quant " + cases + "/jitter_sine.quant";
    std::remove(path.c_str());
    CHECK(run(tool + common + " --psd " + path) == 0);
    const auto values = figures();
    const auto rows   = psd_rows(path);
    CHECK(rows.size() == 81);
    CHECK(text_of(path).find("# offset_hz ring pump resistor divider detector buffer reference total") !=
          std::string::npos);
    const std::vector<std::pair<size_t, std::string>> columns = {
        {1, "rj_ring_ps"},     {2, "rj_pump_ps"},   {3, "rj_resistor_ps"}, {4, "rj_divider_ps"},
        {5, "rj_detector_ps"}, {6, "rj_buffer_ps"}, {7, "rj_reference_ps"}};
    double parts = 0;
    for (const auto& [column, name] : columns) {
        if (rows.size() != 81 || !values.count(name))
            continue;
        CHECK_NEAR(psd_rms_s(rows, column, point.fout_hz) * 1e12 / values.at(name), 1.0, 0.005);
        parts += std::pow(values.at(name), 2);
    }
    if (rows.size() == 81)
        CHECK_NEAR(psd_rms_s(rows, 8, point.fout_hz) * 1e12 / std::sqrt(parts), 1.0, 0.005);

    // A file that cannot be written, or a garbled noise file, fails with no
    // figure and no file
    CHECK(run(tool + common + " --psd " + output + "/absent/typical.psd") != 0);
    CHECK(text_of(output + "/run.log").find("rj_ps") == std::string::npos);
    std::remove(path.c_str());
    CHECK(run(tool + " budget --params " + cases + "/typical.params --noise " + cases +
              "/jitter_garbled.noise --nf 23.015625 --quant " + cases + "/jitter_sine.quant --psd " + path) != 0);
    CHECK(!std::ifstream(path).good());
}

// ---------------------------------------------------------------------------
// Band rms of clock edges
// ---------------------------------------------------------------------------

void test_edges()
{
    // A time error of 0.8 ps at 702 kHz and 0.3 ps at 150 MHz on 5.75 GHz
    // edges, both on whole bins, and a straight line of any slope
    const size_t count  = 65536;
    const double period = 1 / 5.75e9;
    const double span   = period * static_cast<double>(count);
    const auto   clock  = [&](double inside, double outside) {
        std::vector<double> edges;
        for (size_t n = 0; n < count; ++n) {
            const double t = period * static_cast<double>(n);
            edges.push_back(1e-9 + 1.0001 * t + inside * std::sin(2 * pi * 8 / span * t + 0.3) +
                            outside * std::sin(2 * pi * std::round(150e6 * span) / span * t));
        }
        return edges;
    };
    CHECK_NEAR(edge_band_rms_s(clock(0.8e-12, 0)) / (0.8e-12 / std::sqrt(2.0)), 1.0, 0.01);
    CHECK_NEAR(edge_band_rms_s(clock(0.8e-12, 0.3e-12)) / (0.8e-12 / std::sqrt(2.0)), 1.0, 0.01);
    CHECK_NEAR(edge_band_rms_s(clock(1.6e-12, 0)) / (1.6e-12 / std::sqrt(2.0)), 1.0, 0.01);
    CHECK(edge_band_rms_s(clock(0, 0)) < 1e-16);

    Band wide;
    wide.high_hz = 200e6;
    CHECK_NEAR(edge_band_rms_s(clock(0.8e-12, 0.3e-12), wide), std::hypot(0.8e-12, 0.3e-12) / std::sqrt(2.0),
               0.01 * 0.8e-12);

    // Edges out of order or too few
    std::vector<double> swapped = clock(0.8e-12, 0);
    std::swap(swapped[100], swapped[101]);
    bool refused_order = false, refused_short = false;
    try {
        edge_band_rms_s(swapped);
    } catch (const JitterError& error) {
        refused_order = std::string(error.what()).find("edge 102") != std::string::npos;
    }
    try {
        edge_band_rms_s(std::vector<double>(swapped.begin(), swapped.begin() + 500));
    } catch (const JitterError&) {
        refused_short = true;
    }
    CHECK(refused_order);
    CHECK(refused_short);
}

// ---------------------------------------------------------------------------
// Quantisation record of the model's trim
// ---------------------------------------------------------------------------
// The typical cells match, and at F = 1/64 every p is a whole DAC step, so
// after the trim only the gain residual is left: the charge lies on a line in
// p whose slope is a small part of the pump's Icp TVCO. A p taken one cycle
// off its window would leave most of that share scattered about the line.

void test_model_record()
{
    const std::string path = output + "/typical.quant";
    CHECK(run(model + " trim --params " + cases + "/typical.params --nf 23.015625 --quant " + path) == 0);
    // The first window of the spur record counts only when its smp fell
    // inside the record, which depends on the divider's phase against REF.
    const auto values = figures();
    CHECK(values.count("quant_cycles") &&
          (values.at("quant_cycles") == 8191 || values.at("quant_cycles") == 8192));

    QuantRecord record;
    try {
        record = read_quant(path);
    } catch (const JitterError& error) {
        std::fprintf(stderr, "%s\n", error.what());
    }
    CHECK(values.count("quant_cycles") && record.p.size() == values.at("quant_cycles"));
    if (record.p.size() < minimum_quant_cycles)
        return;

    const double count = static_cast<double>(record.p.size());
    double p_mean = 0, q_mean = 0;
    for (size_t k = 0; k < record.p.size(); ++k) {
        p_mean += record.p[k] / count;
        q_mean += record.charge_c[k] / count;
    }
    double pp = 0, pq = 0;
    for (size_t k = 0; k < record.p.size(); ++k) {
        pp += (record.p[k] - p_mean) * (record.p[k] - p_mean);
        pq += (record.p[k] - p_mean) * (record.charge_c[k] - q_mean);
    }
    const double slope = pq / pp;
    double       scatter = 0;
    for (size_t k = 0; k < record.p.size(); ++k)
        scatter += std::pow(record.charge_c[k] - q_mean - slope * (record.p[k] - p_mean), 2) / count;

    const LoopParams     params = read_params(cases + "/typical.params");
    const OperatingPoint point  = operating_point(AnalogBlocks(params), nf);
    const double         share  = point.icp_a / point.fout_hz;
    CHECK(std::fabs(slope) < 0.02 * share);
    CHECK(std::sqrt(scatter) < 0.01 * share * std::sqrt(pp / count));
    CHECK(std::sqrt(pp / count) > 0.2);

    // The edges' figure is written into the record as printed
    CHECK(values.count("quant_edges_ps") && values.at("quant_edges_ps") > 0);
    if (values.count("quant_edges_ps"))
        CHECK_NEAR(record.edges_rms_s * 1e12, values.at("quant_edges_ps"), 1e-4);
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 5) {
        std::fprintf(stderr, "usage: jitter_test TOOL MODEL CASES OUTPUT\n");
        return 2;
    }
    tool   = argv[1];
    model  = argv[2];
    cases  = argv[3];
    output = argv[4];
    mkdir(output.c_str(), 0755);

    test_integrate();
    test_transfers();
    test_sources();
    test_factor_two();
    test_worst_record();
    test_inputs();
    test_tool();
    test_phase_noise();
    test_edges();
    test_model_record();
    return check_summary("jitter_test");
}
