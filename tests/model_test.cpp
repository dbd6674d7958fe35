// ---------------------------------------------------------------------------
// model_test.cpp     Tests of the loop model's parts
// ---------------------------------------------------------------------------
#include "check.hpp"

#include "blocks.hpp"
#include "filter.hpp"
#include "loop.hpp"
#include "margin.hpp"
#include "params.hpp"
#include "phase.hpp"
#include "scenarios.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <sys/stat.h>
#include <sys/wait.h>
#include <vector>

namespace {

constexpr double pi = 3.14159265358979323846;

std::string tool;
std::string cases;
std::string output;

std::string text_of(const std::string& path)
{
    std::ifstream      file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

// A case file with one line replaced, or dropped when replacement is empty
std::string edited(const std::string& key, const std::string& replacement,
                   const std::string& file = "typical.params")
{
    std::istringstream lines(text_of(cases + "/" + file));
    std::string        result, line;
    while (std::getline(lines, line)) {
        const bool match = line.rfind(key + " ", 0) == 0 || line.rfind(key + "=", 0) == 0;
        if (!match)
            result += line + "\n";
        else if (!replacement.empty())
            result += replacement + "\n";
    }
    return result;
}

// Message of the error that parsing text gives, empty when it parses
std::string parse_error(const std::string& text, FitScope needed = FitScope::full)
{
    try {
        parse_params(text, "case.params", needed);
    } catch (const ParamsError& error) {
        return error.what();
    }
    return "";
}

int run(const std::string& command)
{
    const int status = std::system((command + " > " + output + "/run.log 2>&1").c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

// ---------------------------------------------------------------------------
// Parameter file
// ---------------------------------------------------------------------------

void test_params()
{
    const LoopParams params = read_params(cases + "/typical.params");
    CHECK(params.corner == "tt");
    CHECK_NEAR(params.c1_f, 16.5e-12, 1e-18);
    CHECK_NEAR(params.vco_hz[9][1], 5.7338e9, 1);
    CHECK_NEAR(params.dac_th_a[30][2], 3.145e-6, 1e-12);
    CHECK_NEAR(params.dac_gain_factor[4], 1.397, 1e-9);
    CHECK(parse_error(text_of(cases + "/typical.params")).empty());

    // Each defect names the key and the file
    const std::string missing  = parse_error(edited("cp_dn_a", ""));
    const std::string repeated = parse_error(edited("r_ohm", "r_ohm = 3850\nr_ohm = 3900"));
    const std::string garbled  = parse_error(edited("c2_f", "c2_f = 1.1p"));
    const std::string short_   = parse_error(edited("vco_b3_hz", "vco_b3_hz = 4.06e9 4.33e9"));
    const std::string unknown  = parse_error(edited("temp_c", "temp_c = 25\ntemperature = 25"));
    const std::string no_equal = parse_error(edited("temp_c", "temp_c 25"));
    const std::string sign     = parse_error(edited("cp_dn_a", "cp_dn_a = -197e-6 -200e-6 -201e-6"));
    CHECK(missing.find("missing key 'cp_dn_a'") != std::string::npos);
    CHECK(repeated.find("'r_ohm' repeated") != std::string::npos);
    CHECK(garbled.find("'c2_f': '1.1p' is not a number") != std::string::npos);
    CHECK(short_.find("'vco_b3_hz' needs 3 numbers, found 2") != std::string::npos);
    CHECK(unknown.find("unknown key 'temperature'") != std::string::npos);
    CHECK(no_equal.find("no '='") != std::string::npos);
    CHECK(sign.find("'cp_dn_a'") != std::string::npos);
    for (const std::string& message : {missing, repeated, garbled, short_, unknown, no_equal, sign})
        CHECK(message.rfind("case.params", 0) == 0);

    // DAC cells as selected, scaled by the gain law
    const AnalogBlocks blocks(params);
    const DacSelect    select{0x7, 0x5, 192};
    CHECK_NEAR(blocks.dac_table(select).at(0.325), (3 * 3.125e-6 + 0.390625e-6 + 1.5625e-6) * 1.2, 1e-12);
    CHECK_NEAR(blocks.dac_table({0, 0, 128}).at(0.3), 0.0, 1e-15);
    CHECK_NEAR(blocks.gain_factor(160), 1.1, 1e-9);

    // The tool exits non-zero on a bad file and on none
    std::ofstream(output + "/missing.params") << edited("sensor_noise_v", "");
    CHECK(run(tool + " margin --params " + output + "/missing.params") != 0);
    CHECK(text_of(output + "/run.log").find("sensor_noise_v") != std::string::npos);
    CHECK(run(tool + " margin --params " + output + "/absent.params") != 0);
    CHECK(run(tool + " margin --params " + cases + "/typical.params") == 0);
}

// ---------------------------------------------------------------------------
// Currents on the quadratic in vctrl
// ---------------------------------------------------------------------------

void test_quadratic()
{
    const auto known = [](double v) { return 192e-6 - 40e-6 * (v - 0.3) - 300e-6 * (v - 0.3) * (v - 0.3); };

    // Three points: the parabola through them, where a line between the
    // points would miss by 300e-6 (v - v0)(v - v1), about 0.5 uA at 0.3471 V
    const std::vector<double> three{0.20, 0.325, 0.45};
    const QuadraticFit        fit3(three);
    const CurrentTable        up(fit3, {known(0.20), known(0.325), known(0.45)}, CurrentTable::Rail::supply, 0.7);
    for (const double v : {0.20, 0.2701, 0.325, 0.3471, 0.4, 0.45})
        CHECK_NEAR(up.at(v), known(v), 1e-15);
    CHECK(std::fabs(known(0.3471) - (known(0.325) + (known(0.45) - known(0.325)) * 0.0221 / 0.125)) > 4e-7);

    // Outside the points: UP falls to zero at vdd, a sink at 0 V, no rail holds
    CHECK_NEAR(up.at(0.575), 0.5 * known(0.45), 1e-15);
    CHECK_NEAR(up.at(0.75), 0.0, 1e-18);
    CHECK_NEAR(up.at(0.1), known(0.20), 1e-15);
    const CurrentTable sink(fit3, {known(0.20), known(0.325), known(0.45)}, CurrentTable::Rail::ground, 0.7);
    CHECK_NEAR(sink.at(0.1), 0.5 * known(0.20), 1e-15);
    CHECK_NEAR(sink.at(0.6), known(0.45), 1e-15);

    // Five points carrying a fourth-order ripple, orthogonal to every
    // quadratic over equal steps: the least-squares fit is the parabola
    const std::vector<double> five{0.20, 0.2625, 0.325, 0.3875, 0.45};
    const double              ripple[5] = {1, -4, 6, -4, 1};
    std::vector<double>       values;
    for (int i = 0; i < 5; ++i)
        values.push_back(known(five[i]) + 0.5e-6 * ripple[i]);
    const CurrentTable fitted(QuadraticFit(five), values, CurrentTable::Rail::none, 0.7);
    for (const double v : {0.20, 0.31, 0.325, 0.45})
        CHECK_NEAR(fitted.at(v), known(v), 1e-14);
    CHECK(std::fabs(fitted.at(0.325) - values[2]) > 2e-6);

    // Every vctrl key of the blocks goes through its three points on the parabola
    LoopParams params     = read_params(cases + "/typical.params");
    params.cp_up_a        = {known(0.20), known(0.325), known(0.45)};
    params.cp_offset_a    = {40e-6, 50e-6, 56e-6};
    params.dac_th_a[4]    = {2.8e-6, 3.0e-6, 3.1e-6};
    const AnalogBlocks blocks(params);
    CHECK_NEAR(blocks.up_a(0.3471), known(0.3471), 1e-15);
    const double v = 0.26, a = (v - 0.325) * (v - 0.45) / (0.125 * 0.25), b = (v - 0.2) * (v - 0.45) / (-0.125 * 0.125),
                 c = (v - 0.2) * (v - 0.325) / (0.25 * 0.125);
    CHECK_NEAR(blocks.offset_a(v), 40e-6 * a + 50e-6 * b + 56e-6 * c, 1e-16);
    CHECK_NEAR(blocks.dac_table({1u << 4, 0, 128}).at(v), 2.8e-6 * a + 3.0e-6 * b + 3.1e-6 * c, 1e-17);
}

// ---------------------------------------------------------------------------
// Fixed charge of a thermometer cell at the window's start
// ---------------------------------------------------------------------------

void test_window_charge()
{
    // A missing, short or garbled key fails by name
    const std::string missing = parse_error(edited("dac_window_c", ""));
    const std::string short_  = parse_error(edited("dac_window_c", "dac_window_c = 0.07e-15 0.07e-15"));
    const std::string garbled = parse_error(edited("dac_window_c", "dac_window_c = 0.07f 0.07e-15 0.07e-15"));
    CHECK(missing.find("missing key 'dac_window_c'") != std::string::npos);
    CHECK(short_.find("'dac_window_c' needs 3 numbers, found 2") != std::string::npos);
    CHECK(garbled.find("'dac_window_c': '0.07f' is not a number") != std::string::npos);
    std::ofstream(output + "/no_window.params") << edited("dac_window_c", "");
    CHECK(run(tool + " margin --params " + output + "/no_window.params") != 0);
    CHECK(text_of(output + "/run.log").find("dac_window_c") != std::string::npos);

    // Thermometer cells only, on the parabola through the three points
    const std::string line   = "dac_window_c = 0.05e-15 0.08e-15 0.10e-15";
    const LoopParams  params = parse_params(edited("dac_window_c", line), "window.params");
    const auto        charge = [](double v) {
        return 0.05e-15 * (v - 0.325) * (v - 0.45) / (0.125 * 0.25) -
               0.08e-15 * (v - 0.2) * (v - 0.45) / (0.125 * 0.125) +
               0.10e-15 * (v - 0.2) * (v - 0.325) / (0.25 * 0.125);
    };
    const AnalogBlocks blocks(params);
    CHECK_NEAR(blocks.dac_window_charge_c({0x13, 0x7, 200}, 0.26), 3 * charge(0.26), 1e-24);
    CHECK_NEAR(blocks.dac_window_charge_c({0, 0x7, 128}, 0.26), 0.0, 1e-30);

    // In the loop the window sinks that much more at its start. Both runs
    // are held alike until just ahead of one window.
    double total[2] = {0, 0}, vctrl = 0;
    int    cells    = 0;
    for (int run_index = 0; run_index < 2; ++run_index) {
        ModelSettings settings;
        settings.preset_circuit = false;
        LoopModel model(run_index == 0 ? read_params(cases + "/typical.params") : params, settings);
        model.set_filter_held(true);
        Setup setup;
        setup.enable        = false;
        setup.band_override = true;
        setup.band          = 9;
        setup.cal_mode      = cal_override;
        setup.gain_code     = 200;
        configure(model, setup);
        model.run_ref_cycles(200);
        model.set_filter_held(false);
        bool seen = false;
        model.on_divider_edge = [&] {
            if (seen)
                return;
            seen             = true;
            total[run_index] = model.filter().total_charge(model.filter_state());
            cells            = __builtin_popcount(model.logic().th);
            if (run_index == 0)
                vctrl = model.filter_state().vctrl;
        };
        model.run_for(4.5e-9);
        model.on_divider_edge = nullptr;
        CHECK(seen);
    }
    CHECK(cells > 0 && vctrl > 0.2 && vctrl < 0.45);
    CHECK_NEAR(total[0] - total[1], cells * charge(vctrl), 1e-6 * cells * charge(vctrl));
}

// ---------------------------------------------------------------------------
// Filter against a fine numerical integration
// ---------------------------------------------------------------------------

void test_filter()
{
    const double     r = 3850, c1 = 16.5e-12, c2 = 1.1e-12;
    const LoopFilter filter(r, c1, c2);

    for (const double current : {200e-6, -75e-6, 0.0}) {
        const FilterState start{0.31, 0.35};
        const double      span = 6e-9;

        // Fourth-order Runge-Kutta with a 0.1 ps step
        const int steps = 60000;
        const double dt = span / steps;
        double v1 = start.v1, vc = start.vctrl;
        const auto dv1 = [&](double a, double b) { return (b - a) / (r * c1); };
        const auto dvc = [&](double a, double b) { return (current - (b - a) / r) / c2; };
        for (int i = 0; i < steps; ++i) {
            const double k1a = dv1(v1, vc), k1b = dvc(v1, vc);
            const double k2a = dv1(v1 + 0.5 * dt * k1a, vc + 0.5 * dt * k1b);
            const double k2b = dvc(v1 + 0.5 * dt * k1a, vc + 0.5 * dt * k1b);
            const double k3a = dv1(v1 + 0.5 * dt * k2a, vc + 0.5 * dt * k2b);
            const double k3b = dvc(v1 + 0.5 * dt * k2a, vc + 0.5 * dt * k2b);
            const double k4a = dv1(v1 + dt * k3a, vc + dt * k3b);
            const double k4b = dvc(v1 + dt * k3a, vc + dt * k3b);
            v1 += dt / 6 * (k1a + 2 * k2a + 2 * k3a + k4a);
            vc += dt / 6 * (k1b + 2 * k2b + 2 * k3b + k4b);
        }

        const FilterState end = filter.advance(start, current, span);
        CHECK_NEAR(end.v1, v1, 1e-9);
        CHECK_NEAR(end.vctrl, vc, 1e-9);
        CHECK_NEAR(filter.total_charge(end) - filter.total_charge(start), current * span, 1e-21);
    }

    // 200 uA for 2 ns lands first on C2: about 0.36 V, not half or twice that
    const FilterState kick = filter.advance({0.3, 0.3}, 200e-6, 2e-9);
    CHECK(kick.vctrl - 0.3 > 0.25 && kick.vctrl - 0.3 < 0.40);
    CHECK(kick.v1 > 0.3 && kick.v1 < kick.vctrl);
}

// ---------------------------------------------------------------------------
// Ring phase against a known f(v)
// ---------------------------------------------------------------------------

void test_phase()
{
    // Quadratic f(v) through three points, fitted back exactly
    const auto      known = [](double v) { return 5.0e9 + 2.1e9 * (v - 0.3) - 0.9e9 * (v - 0.3) * (v - 0.3); };
    const BandCurve curve({0.20, 0.325, 0.45}, {known(0.20), known(0.325), known(0.45)});
    for (const double v : {0.21, 0.3, 0.44})
        CHECK_NEAR(curve.hz(v), known(v), 1e-3);
    CHECK_NEAR(curve.gain_hz_per_v(0.3), 2.1e9, 1e-3);

    // Phase over a step in closed form: v = alpha + beta t + gamma exp(-t / tau)
    const LoopFilter filter(3850, 16.5e-12, 1.1e-12);
    const auto       segment = filter.segment({0.30, 0.34}, 150e-6);
    const double     h       = 1.7e-9;
    const double     a = segment.alpha, b = segment.beta, g = segment.gamma, tau = segment.tau;
    const double     e = std::exp(-h / tau);
    const double     integral_v  = a * h + b * h * h / 2 + g * tau * (1 - e);
    const double     integral_v2 = a * a * h + a * b * h * h + b * b * h * h * h / 3 +
                               2 * a * g * tau * (1 - e) + 2 * b * g * tau * tau * (1 - e * (1 + h / tau)) +
                               g * g * tau / 2 * (1 - e * e);
    // known(v) = c0 + c1 v + c2 v^2 after expansion
    const double c2 = -0.9e9, c1 = 2.1e9 + 2 * 0.9e9 * 0.3, c0 = 5.0e9 - 2.1e9 * 0.3 - 0.9e9 * 0.09;
    const double exact = c0 * h + c1 * integral_v + c2 * integral_v2;
    const auto rate = [&](double t) { return known(segment.vctrl(t)); };
    CHECK_NEAR(phase_gain(rate, h), exact, 1e-9);

    // The crossing solver returns the time of a given phase
    const double half = phase_gain(rate, 0.8e-9);
    CHECK_NEAR(phase_crossing(rate, h, half), 0.8e-9, 1e-16);

    // The ring's pole against a fine integration of tau_p dy/dt = vctrl - y
    const double     pole = 0.45e-9;
    const RingInput  input(segment, pole, 0.31);
    double           y    = 0.31;
    const int        steps = 100000;
    for (int i = 0; i < steps; ++i) {
        const double t  = h * i / steps, dt = h / steps;
        const double k1 = (segment.vctrl(t) - y) / pole;
        const double k2 = (segment.vctrl(t + dt / 2) - (y + dt / 2 * k1)) / pole;
        const double k3 = (segment.vctrl(t + dt / 2) - (y + dt / 2 * k2)) / pole;
        const double k4 = (segment.vctrl(t + dt) - (y + dt * k3)) / pole;
        y += dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4);
    }
    CHECK_NEAR(input.at(0), 0.31, 1e-12);
    CHECK_NEAR(input.at(h), y, 1e-9);

    // A held filter leaves the ring at its band frequency
    LoopParams params = read_params(cases + "/typical.params");
    ModelSettings settings;
    settings.start_vctrl_v = 0.30;
    settings.start_v1_v    = 0.30;
    settings.preset_circuit = false;
    LoopModel model(params, settings);
    model.set_rst_n(false);
    model.set_filter_held(true);
    model.run_for(20e-9);
    const double start = model.ring_phase();
    model.run_for(100e-9);
    CHECK(model.logic().band == 8);
    const double expected = model.blocks().band(8).hz(0.30) * 100e-9;
    CHECK_NEAR(model.ring_phase() - start, expected, 1e-6);
}

// ---------------------------------------------------------------------------
// Preset level, settling and release
// ---------------------------------------------------------------------------
// The two nodes start apart and on opposite sides of their release values,
// so a swapped node, a sign or a factor of 2 in the time constant shows.

void test_preset()
{
    const std::string missing = parse_error(edited("preset_tau_s", ""));
    const std::string garbled = parse_error(edited("preset_level_v", "preset_level_v = 0.32V"));
    const std::string outside = parse_error(edited("preset_level_v", "preset_level_v = 0.9"));
    CHECK(missing.find("missing key 'preset_tau_s'") != std::string::npos);
    CHECK(garbled.find("'preset_level_v': '0.32V' is not a number") != std::string::npos);
    CHECK(outside.find("'preset_level_v' must lie between 0 and vdd_v") != std::string::npos);
    std::ofstream(output + "/no_preset.params") << edited("preset_release_v1_v", "");
    CHECK(run(tool + " margin --params " + output + "/no_preset.params") != 0);
    CHECK(text_of(output + "/run.log").find("preset_release_v1_v") != std::string::npos);

    LoopParams params             = read_params(cases + "/typical.params");
    params.preset_level_v         = 0.31;
    params.preset_tau_s           = 80e-9;
    params.preset_release_vctrl_v = 2e-3;
    params.preset_release_v1_v    = -1e-3;
    ModelSettings settings;
    settings.start_vctrl_v = 0.20;
    settings.start_v1_v    = 0.40;

    // Settling from the first REF edge of reset, where preset rises
    LoopModel model(params, settings);
    model.set_rst_n(false);
    for (int step = 0; step < 100 && !model.logic().preset; ++step)
        model.run_for(0.1e-9);
    CHECK(model.logic().preset);
    const FilterState start = model.filter_state();
    CHECK(start.v1 - start.vctrl > 0.05);
    model.run_for(80e-9);
    CHECK(model.logic().preset);
    CHECK_NEAR(model.filter_state().vctrl, 0.31 + (start.vctrl - 0.31) * std::exp(-1.0), 1e-9);
    CHECK_NEAR(model.filter_state().v1, 0.31 + (start.v1 - 0.31) * std::exp(-1.0), 1e-9);

    // Release steps at the falling REF edge where preset falls. They are read
    // at that edge, since the detector's enable rises with it and the pump
    // moves vctrl before the next rising edge.
    FilterState before, after;
    bool        released = false;
    Setup       setup;
    setup.band_override = true;
    setup.band          = 9;
    setup.cal_mode      = cal_override;
    setup.settle_cycles = 250;
    setup.preset_cycles = 16;
    configure(model, setup);
    for (int cycle = 0; cycle < 400 && !released; ++cycle) {
        model.run_ref_cycles(1);
        if (!model.logic().preset)
            continue;
        before = model.filter_state();
        model.run_until_time(model.time() + 0.5 * model.reference_period());
        if (!model.logic().preset) {
            after    = model.filter_state();
            released = true;
        }
    }
    CHECK(released);
    CHECK_NEAR(before.vctrl, 0.31, 1e-6);
    CHECK_NEAR(before.v1, 0.31, 1e-6);
    CHECK_NEAR(after.vctrl, 0.312, 1e-6);
    CHECK_NEAR(after.v1, 0.309, 1e-6);
}

// ---------------------------------------------------------------------------
// Locked loop independent of the step between events
// ---------------------------------------------------------------------------
// Steps end at events only, so a loop cut into 0.2 ns steps must follow the
// same path. A step cut short by a divider tap once held the pump at the
// current of a point far beyond the tap, which moved the locked phase by
// 0.1 rad.

void test_step_independence()
{
    const LoopParams params = read_params(cases + "/typical.params");
    double phase[2], vctrl[2];
    for (int run = 0; run < 2; ++run) {
        ModelSettings settings;
        settings.max_step_s = run == 0 ? 0.0 : 0.2e-9;
        LoopModel model(params, settings);
        Setup     setup;
        setup.band_override = true;
        setup.band          = 9;
        setup.cal_mode      = cal_override;
        setup.settle_cycles = 16;
        setup.preset_cycles = 16;
        configure(model, setup);
        model.run_ref_cycles(3000);
        CHECK(model.logic().pfd_en);
        phase[run] = model.ring_phase();
        vctrl[run] = model.filter_state().vctrl;
    }
    CHECK_NEAR(phase[1], phase[0], 1e-3);
    CHECK_NEAR(vctrl[1], vctrl[0], 1e-5);
}

// ---------------------------------------------------------------------------
// Phase margin from its formula
// ---------------------------------------------------------------------------

void test_margin()
{
    const AnalogBlocks blocks(read_params(cases + "/typical.params"));
    const MarginCase   result = loop_margin(blocks, 23, 9, 0.3365);
    const LoopParams&  p      = blocks.params();

    const double w = 2 * pi * result.crossover_hz;
    const std::complex<double> s(0, w);
    const auto z    = (1.0 + s * p.r_ohm * p.c1_f) /
                   (s * (p.c1_f + p.c2_f) * (1.0 + s * p.r_ohm * p.c1_f * p.c2_f / (p.c1_f + p.c2_f)));
    const auto gain = result.icp_a * result.kvco_hz_per_v * z / (23.0 * s * (1.0 + s * p.vco_pole_s));
    CHECK_NEAR(std::abs(gain), 1.0, 1e-6);

    const double continuous = std::atan(w * p.r_ohm * p.c1_f) -
                              std::atan(w * p.r_ohm * p.c1_f * p.c2_f / (p.c1_f + p.c2_f)) -
                              std::atan(w * p.vco_pole_s);
    const double delay      = w * 2e-9;
    CHECK_NEAR(result.margin_deg, (continuous - delay) * 180 / pi, 1e-6);
    CHECK(result.margin_deg > 40 && result.margin_deg < 70);
    CHECK(result.crossover_hz > 5e6 && result.crossover_hz < 20e6);
}

// ---------------------------------------------------------------------------
// MASH strap against a reference modulator
// ---------------------------------------------------------------------------

void test_mash_strap()
{
    const uint32_t acc1 = 0x3A5C1, acc2 = 0x81F07, f = 16384, n = 23, mask = 0xFFFFF;
    LoopParams     params = read_params(cases + "/typical.params");
    LoopModel      model(params);
    model.set_filter_held(true);

    Setup setup;
    setup.band_override = true;
    setup.band          = 9;
    setup.cal_mode      = cal_override;
    setup.settle_cycles = 0;
    setup.preset_cycles = 0;
    configure(model, setup);

    // Set after the second divider edge, as a strap leaves it at reset
    std::vector<int> moduli;
    model.on_divider_edge = [&] {
        if (moduli.size() == 1)
            model.set_mash_state(acc1, acc2, n);
        moduli.push_back(16 + model.logic().m);
    };
    model.run_ref_cycles(80);
    model.on_divider_edge = nullptr;

    // The strapped modulator steps first at the third divider edge
    uint32_t a1 = acc1, a2 = acc2, carry = 0;
    int      mismatches = 0;
    CHECK(moduli.size() > 70);
    for (size_t edge = 2; edge < moduli.size(); ++edge) {
        const uint32_t sum1 = a1 + f, c1 = sum1 >> 20;
        const uint32_t sum2 = a2 + (sum1 & mask), c2 = sum2 >> 20;
        const int      expected = static_cast<int>(n + c1 + c2) - static_cast<int>(carry);
        a1 = sum1 & mask, a2 = sum2 & mask, carry = c2;
        mismatches += moduli[edge] != expected;
    }
    CHECK(mismatches == 0);
}

// ---------------------------------------------------------------------------
// Requantiser under a strap
// ---------------------------------------------------------------------------
// A strap set while the requantiser holds the state of F = 0.4 must leave it
// at rest, as a reset does, so the words that follow are those of a
// requantiser from rest fed with the p that each smp reads.

int requantised(int32_t p, int64_t (&fed_back)[3])
{
    const int64_t value = p - (3 * fed_back[0] - 3 * fed_back[1] + fed_back[2]);
    const int64_t level = static_cast<int64_t>(std::floor(static_cast<double>(value) / 8192.0 + 0.5));
    fed_back[2] = fed_back[1];
    fed_back[1] = fed_back[0];
    fed_back[0] = level * 8192 - value;
    return static_cast<int>(std::clamp<int64_t>(128 + level, 0, 255));
}

void test_requant_strap()
{
    LoopParams params = read_params(cases + "/typical.params");
    LoopModel  model(params);
    model.set_filter_held(true);

    Setup setup;
    setup.nf            = 23.4;
    setup.band_override = true;
    setup.band          = 9;
    setup.cal_mode      = cal_override;
    setup.settle_cycles = 0;
    setup.preset_cycles = 0;
    configure(model, setup);
    model.run_ref_cycles(64);

    bool                 strapped = false;
    std::vector<int32_t> read;
    std::vector<int>     words;
    model.on_divider_edge = [&] {
        if (strapped) {
            words.push_back(8 * __builtin_popcount(model.logic().th) + static_cast<int>(model.logic().bn));
            return;
        }
        model.set_mash_state(0x3A5C1, 0x81F07, 23);
        strapped = true;
    };
    model.on_sample = [&] {
        if (strapped)
            read.push_back(model.logic().p);
    };
    model.run_ref_cycles(200);
    model.on_divider_edge = nullptr;
    model.on_sample       = nullptr;

    int64_t fed_back[3] = {0, 0, 0};
    int     mismatches = 0, moved = 0;
    CHECK(words.size() > 150 && read.size() >= words.size());
    for (size_t j = 0; j < words.size() && j < read.size(); ++j) {
        mismatches += words[j] != requantised(read[j], fed_back);
        moved += words[j] != std::clamp(128 + ((read[j] + 4096) >> 13), 0, 255);
    }
    CHECK(mismatches == 0);
    CHECK(moved > 50);

    // The tool takes 0 or 1 alone
    CHECK(run(tool + " trim --params " + cases + "/typical.params --nf 23.4 --requant 2") == 2);
    CHECK(text_of(output + "/run.log").find("--requant needs a whole number from 0 to 1") != std::string::npos);
}

// ---------------------------------------------------------------------------
// Step case with a given count of divider edges
// ---------------------------------------------------------------------------
// The MASH steps at the third to the K-th divider edge, so cycle j of the
// comparison has the modulus of step K - 3 + j of a reference modulator
// from the strapped state (step 0 standing for the N of the held cycles).

std::vector<int> strapped_moduli(uint32_t acc1, uint32_t acc2, uint32_t f, int n, int steps)
{
    const uint32_t   mask = 0xFFFFF;
    uint32_t         a1 = acc1, a2 = acc2, carry = 0;
    std::vector<int> moduli{n};
    for (int step = 1; step <= steps; ++step) {
        const uint32_t sum1 = a1 + f, c1 = sum1 >> 20;
        const uint32_t sum2 = a2 + (sum1 & mask), c2 = sum2 >> 20;
        moduli.push_back(static_cast<int>(n + c1 + c2) - static_cast<int>(carry));
        a1 = sum1 & mask, a2 = sum2 & mask, carry = c2;
    }
    return moduli;
}

void test_step_count()
{
    const LoopParams   params = read_params(cases + "/typical.params");
    const AnalogBlocks blocks(params);
    StepOptions        options;
    options.nf             = 23 + 1.0 / 64;
    options.band           = 9;
    options.acc1           = 524288;
    options.acc2           = 262144;
    options.phase_step_s   = 0.4e-9;
    options.release_lead_s = 1.2e-9;
    options.cycles         = 8;
    CHECK(blocks.band(9).vctrl_for(options.nf * params.fref_hz, 0.2, 0.45, options.vctrl_v));
    options.v1_v = options.vctrl_v;

    const double lead     = 2 / (options.nf * params.fref_hz) + options.phase_step_s;
    const auto   expected = strapped_moduli(options.acc1, options.acc2, 16384, 23, 16);
    for (const long count : {3L, 4L}) {
        options.divider_edges_before = count;
        const StepResult result      = run_step(params, options);
        CHECK(result.divider_edges_before == count);
        CHECK(result.mash_steps == count - 2);
        CHECK(result.cycles.size() == 8);
        if (result.cycles.size() != 8)
            continue;
        CHECK_NEAR(result.cycles[0].div_minus_ref_s, lead, 1e-14);
        CHECK_NEAR(result.cycles[0].ref_s, 4 * 4e-9 + options.release_lead_s, 1e-12);

        // Held until pfd_en, and nothing reaches the filter ahead of the
        // first enabled REF edge
        CHECK_NEAR(result.cycles[0].vctrl_v, options.vctrl_v, 1e-9);
        CHECK(result.cycles[1].vctrl_v > options.vctrl_v + 0.01);

        int mismatches = 0;
        for (int j = 1; j <= 8; ++j)
            mismatches += result.cycles[j - 1].modulus != expected[count - 3 + j];
        CHECK(mismatches == 0);
    }

    // One count more or less moves the modulus sequence by one cycle
    options.divider_edges_before = 3;
    const auto three             = run_step(params, options).cycles;
    options.divider_edges_before = 4;
    const auto four              = run_step(params, options).cycles;
    CHECK(three[1].modulus == four[0].modulus && three[0].modulus != four[0].modulus);

    // A count that leaves the first edge ahead of the release fails by name
    const std::string base = tool + " step --params " + cases + "/typical.params --nf 23.015625 --band 9 "
                             "--gain 128 --vctrl " + std::to_string(options.vctrl_v) + " --v1 " +
                             std::to_string(options.vctrl_v) + " --phase-step 0.4e-9 --mash-acc1 524288 "
                             "--mash-acc2 262144 --release-lead 1.2e-9 --cycles 4 --csv " + output + "/step.csv";
    CHECK(run(base + " --divider-edges-before 4") == 0);
    CHECK(text_of(output + "/run.log").find("divider_edges_before = 4") != std::string::npos);
    CHECK(run(base + " --divider-edges-before 6") != 0);
    CHECK(text_of(output + "/run.log").find("6 divider edges cannot be placed") != std::string::npos);
    CHECK(run(base + " --divider-edges-before 0") != 0);
    CHECK(run(base + " --divider-edges-before four") != 0);

    // A restart inside the last cycle's taps is refused
    LoopModel model(params);
    model.run_for(30e-9);
    bool refused = false;
    try {
        model.restart_divider(model.ring_phase() - 1);
    } catch (const ModelError&) {
        refused = true;
    }
    CHECK(refused);
}

// ---------------------------------------------------------------------------
// Loop fit
// ---------------------------------------------------------------------------
// Band 9 and the DAC at code 128 of the typical set, which the step run
// uses, and nothing else

void test_loop_fit()
{
    const std::string file   = cases + "/loop_fit.params";
    const LoopParams  params = read_params(file, FitScope::loop);
    CHECK(params.scope == FitScope::loop && params.vco_band == 9);
    CHECK(params.vco_hz[8].empty() && params.dac_gain_factor.empty());
    CHECK_NEAR(params.vco_mid_hz[3], 4.3278e9, 1);
    CHECK(read_params(cases + "/typical.params", FitScope::loop).scope == FitScope::full);

    // A reader of the full fit refuses it, and a scope must be given and known
    const auto loop_error = [](const std::string& text) { return parse_error(text, FitScope::loop); };
    const std::string text = text_of(file);
    CHECK(loop_error(text).empty());
    CHECK(parse_error(text).find("case.params:5: a loop fit serves the step command alone") == 0);
    CHECK(parse_error(edited("fit_scope", "")).find("missing key 'fit_scope'") != std::string::npos);
    for (const char* base : {"typical.params", "loop_fit.params"})
        CHECK(loop_error(edited("fit_scope", "fit_scope = partial", base))
                  .find("'fit_scope' must be full or loop") != std::string::npos);

    // Each key of the scope is needed, and one beyond it is unknown
    for (const std::string key : {"vco_band", "vco_b9_hz", "vco_mid_hz", "dac_window_c", "dac_th30_a",
                                  "pfd_reset_s"})
        CHECK(loop_error(edited(key, "", "loop_fit.params")).find("missing key '" + key + "'") !=
              std::string::npos);
    const std::vector<std::pair<std::string, std::string>> beyond = {
        {"vco_b8_hz", "vco_b8_hz = 5.2046e9 5.4711e9 5.7126e9"},
        {"dac_gain_codes", "dac_gain_codes = 0 64 128 192 255"},
        {"sensor_noise_v", "sensor_noise_v = 7.55e-4"},
        {"preset_tau_s", "preset_tau_s = 76.5e-9"},
    };
    for (const auto& [key, line] : beyond)
        CHECK(loop_error(text + line + "\n").find("unknown key '" + key + "'") != std::string::npos);

    // The keys it holds are checked as in a full fit
    const auto loop_edited = [&](const std::string& key, const std::string& replacement) {
        return loop_error(edited(key, replacement, "loop_fit.params"));
    };
    const std::string band   = loop_edited("vco_band", "vco_band = 16");
    const std::string count  = loop_edited("vco_mid_hz", "vco_mid_hz = 3.76e9 3.94e9");
    const std::string middle = loop_edited("vco_b9_hz", "vco_b9_hz = 5.4668e9 5.7300e9 5.9758e9");
    const std::string sign   = loop_edited("cp_dn_a", "cp_dn_a = -197e-6 -200e-6 -201e-6");
    CHECK(band.find("'vco_band' must be a band from 0 to 15") != std::string::npos);
    CHECK(count.find("'vco_mid_hz' needs 16 numbers, found 2") != std::string::npos);
    CHECK(middle.find("'vco_mid_hz' must hold the middle point of vco_b9_hz") != std::string::npos);
    CHECK(sign.find("'cp_dn_a'") != std::string::npos);

    // Blocks refuse what was not fitted
    const AnalogBlocks blocks(params);
    CHECK_NEAR(blocks.band(9).hz(0.325), 5.7338e9, 1);
    CHECK_NEAR(blocks.held_band(3).hz(0.30), 4.3278e9, 1);
    CHECK_NEAR(blocks.gain_factor(128), 1.0, 0);
    const auto refusal = [](const std::function<void()>& use) {
        try {
            use();
        } catch (const std::exception& error) {
            return std::string(error.what());
        }
        return std::string();
    };
    CHECK(refusal([&] { blocks.band(8); }).find("band 8 was not fitted") != std::string::npos);
    CHECK(refusal([&] { blocks.gain_factor(127); }).find("gain code 127") != std::string::npos);
    CHECK(refusal([&] { LoopModel model(params); }).find("no preset") != std::string::npos);

    // The step run gives the cycles of the full fit
    StepOptions options;
    options.nf                   = 23 + 1.0 / 64;
    options.band                 = 9;
    options.vctrl_v              = 0.33491;
    options.v1_v                 = options.vctrl_v;
    options.acc1                 = 524288;
    options.acc2                 = 262144;
    options.phase_step_s         = 0.4e-9;
    options.release_lead_s       = 1.2e-9;
    options.divider_edges_before = 4;
    options.cycles               = 8;
    const auto loop_cycles = run_step(params, options).cycles;
    const auto full_cycles = run_step(read_params(cases + "/typical.params"), options).cycles;
    CHECK(loop_cycles.size() == 8 && full_cycles.size() == 8);
    for (size_t j = 0; j < loop_cycles.size() && j < full_cycles.size(); ++j) {
        CHECK(loop_cycles[j].modulus == full_cycles[j].modulus);
        CHECK_NEAR(loop_cycles[j].div_minus_ref_s, full_cycles[j].div_minus_ref_s, 1e-15);
    }

    // The tool runs step on it and refuses every other use
    const std::string step = tool + " step --params " + file + " --nf 23.015625 --vctrl 0.33491 --v1 0.33491 "
                             "--phase-step 0.4e-9 --mash-acc1 524288 --mash-acc2 262144 --release-lead 1.2e-9 "
                             "--divider-edges-before 4 --cycles 4 --csv " + output + "/loop_step.csv";
    CHECK(run(step + " --band 9 --gain 128") == 0);
    CHECK(text_of(output + "/run.log").find("divider_edges_before = 4") != std::string::npos);
    CHECK(run(step + " --band 10 --gain 128") != 0);
    CHECK(text_of(output + "/run.log").find("band 10 was not fitted") != std::string::npos);
    CHECK(run(step + " --band 9 --gain 127") != 0);
    CHECK(text_of(output + "/run.log").find("gain code 127") != std::string::npos);
    for (const char* command : {"trim --nf 23.015625", "coldstart --nf 23.015625", "margin",
                                "spread --nf 23.015625 --ppm 5000"}) {
        CHECK(run(tool + " " + command + " --params " + file) != 0);
        CHECK(text_of(output + "/run.log").find("needs fit_scope = full") != std::string::npos);
    }
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::fprintf(stderr, "usage: model_test TOOL CASES OUTPUT\n");
        return 2;
    }
    tool   = argv[1];
    cases  = argv[2];
    output = argv[3];
    mkdir(output.c_str(), 0755);

    test_params();
    test_quadratic();
    test_window_charge();
    test_filter();
    test_phase();
    test_preset();
    test_step_independence();
    test_margin();
    test_mash_strap();
    test_requant_strap();
    test_step_count();
    test_loop_fit();
    return check_summary("model_test");
}
