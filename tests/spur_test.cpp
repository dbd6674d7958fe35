// ---------------------------------------------------------------------------
// spur_test.cpp     Tests of the spur extractor on synthetic clocks
// ---------------------------------------------------------------------------
#include "check.hpp"

#include "spur.hpp"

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

constexpr double pi      = 3.14159265358979323846;
constexpr double carrier = 23.015625 * 250e6;
constexpr double spacing = 250e6 / 64;

std::string tool;
std::string cases;
std::string output;

struct Tone
{
    double beta;    // rad
    double hz;
    double phase;   // of the sine at t = 0
};

// Rising edges of a clock at hz whose phase carries the tones:
// 2 pi hz t + sum beta sin(2 pi f t + phase) = 2 pi n
std::vector<double> modulated_clock(double hz, const std::vector<Tone>& tones, size_t count)
{
    std::vector<double> edges;
    const double start = 0.37e-9;
    for (size_t n = 0; n < count; ++n) {
        double t = start + static_cast<double>(n) / hz;
        for (int i = 0; i < 8; ++i) {
            double phi = 0;
            for (const Tone& tone : tones)
                phi += tone.beta * std::sin(2 * pi * tone.hz * t + tone.phase);
            t = start + (static_cast<double>(n) - phi / (2 * pi)) / hz;
        }
        edges.push_back(t);
    }
    return edges;
}

double wrapped_degrees(double radians)
{
    double degrees = std::fmod(radians * 180 / pi, 360.0);
    if (degrees > 180)
        degrees -= 360;
    if (degrees <= -180)
        degrees += 360;
    return degrees;
}

// Phase as a cosine of positive amplitude at t_mid
double expected_phase(const Tone& tone, double t_mid)
{
    const double sign = tone.beta < 0 ? pi : 0.0;
    return wrapped_degrees(2 * pi * tone.hz * t_mid + tone.phase - pi / 2 + sign);
}

double level(double beta)
{
    return 20 * std::log10(beta / 2);
}

std::map<std::string, double> figures_of(const std::string& path)
{
    std::map<std::string, double> figures;
    std::ifstream                 file(path);
    std::string                   name, equals;
    double                        value;
    while (file >> name >> equals >> value)
        figures[name] = value;
    return figures;
}

int run_command(const std::string& arguments)
{
    const int status = std::system((tool + " " + arguments + " > " + output + "/run.log 2>&1").c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

int run(const std::string& arguments)
{
    return run_command("spur " + arguments);
}

void write_edges(const std::string& path, const std::vector<double>& edges)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    std::fprintf(file, "# rising edges, s\n");
    for (double t : edges)
        std::fprintf(file, "%.17e\n", t);
    std::fclose(file);
}

// ---------------------------------------------------------------------------
// Known modulation
// ---------------------------------------------------------------------------

void test_known_tone()
{
    SpurSettings settings;
    settings.nominal_hz    = carrier;
    settings.min_offset_hz = 1e6;

    // 10 mrad at the fractional offset reads -46.02 dBc, twice that -40.00
    const Tone       tone{0.01, spacing, 0.3};
    const SpurResult one = extract_spur(modulated_clock(carrier, {tone}, 100000), settings);
    CHECK_NEAR(one.spur_dbc, level(0.01), 0.1);
    CHECK_NEAR(one.spur_hz, spacing, one.resolution_hz);
    CHECK_NEAR(one.spur_phase_deg, expected_phase(tone, one.reference_s), 2.0);
    CHECK_NEAR(one.frequency_hz, carrier, 10);

    const Tone       doubled{0.02, spacing, 0.3};
    const SpurResult two = extract_spur(modulated_clock(carrier, {doubled}, 100000), settings);
    CHECK_NEAR(two.spur_dbc, level(0.02), 0.1);
    CHECK(std::fabs(two.spur_dbc - one.spur_dbc - 6.02) < 0.1);
    CHECK(std::fabs(one.spur_dbc - level(0.02)) > 5);

    // A tone off the bin grid reads the same level
    const Tone       off_grid{0.01, 5.3e6, -1.1};
    const SpurResult off = extract_spur(modulated_clock(carrier, {off_grid}, 100000), settings);
    CHECK_NEAR(off.spur_dbc, level(0.01), 0.1);
    CHECK_NEAR(off.spur_hz, 5.3e6, off.resolution_hz);
    CHECK_NEAR(off.spur_phase_deg, expected_phase(off_grid, off.reference_s), 2.0);

    // The sign of the modulation turns the reported phase by 180 degrees
    const Tone       negative{-0.01, spacing, 0.3};
    const SpurResult flipped = extract_spur(modulated_clock(carrier, {negative}, 100000), settings);
    CHECK_NEAR(flipped.spur_dbc, one.spur_dbc, 0.01);
    CHECK_NEAR(flipped.spur_phase_deg, expected_phase(negative, flipped.reference_s), 2.0);
    CHECK(std::fabs(wrapped_degrees((flipped.spur_phase_deg - one.spur_phase_deg) * pi / 180)) > 170);
}

void test_frequency_offset()
{
    SpurSettings settings;
    settings.nominal_hz    = carrier;
    settings.min_offset_hz = 1e6;

    // 100 ppm fast reads +100, and slow reads -100
    const SpurResult fast = extract_spur(modulated_clock(carrier * (1 + 100e-6), {{0.01, spacing, 0}}, 50000), settings);
    const SpurResult slow = extract_spur(modulated_clock(carrier * (1 - 100e-6), {{0.01, spacing, 0}}, 50000), settings);
    CHECK_NEAR(fast.offset_ppm, 100, 0.01);
    CHECK_NEAR(slow.offset_ppm, -100, 0.01);
}

// ---------------------------------------------------------------------------
// Largest of unequal lines, in both orders
// ---------------------------------------------------------------------------

void test_largest_line()
{
    SpurSettings any;
    any.min_offset_hz = 1e6;
    SpurSettings harmonics = any;
    harmonics.spacing_hz   = spacing;

    const std::vector<Tone> low_first  = {{0.010, spacing, 0.2}, {0.004, 2 * spacing, 1.0}};
    const std::vector<Tone> high_first = {{0.004, spacing, 0.2}, {0.010, 2 * spacing, 1.0}};

    for (const SpurSettings& settings : {any, harmonics}) {
        const SpurResult a = extract_spur(modulated_clock(carrier, low_first, 100000), settings);
        const SpurResult b = extract_spur(modulated_clock(carrier, high_first, 100000), settings);
        CHECK_NEAR(a.spur_hz, spacing, a.resolution_hz);
        CHECK_NEAR(b.spur_hz, 2 * spacing, b.resolution_hz);
        CHECK_NEAR(a.spur_dbc, level(0.010), 0.1);
        CHECK_NEAR(b.spur_dbc, level(0.010), 0.1);
    }

    // A larger line between the multiples is passed over with a spacing
    const std::vector<Tone> between = {{0.004, spacing, 0.2}, {0.010, 1.5 * spacing, 1.0}};
    CHECK_NEAR(extract_spur(modulated_clock(carrier, between, 100000), harmonics).spur_dbc, level(0.004), 0.1);
    CHECK_NEAR(extract_spur(modulated_clock(carrier, between, 100000), any).spur_dbc, level(0.010), 0.1);
}

// ---------------------------------------------------------------------------
// Command line, good and bad input
// ---------------------------------------------------------------------------

void test_command_line()
{
    const std::string good = output + "/tone.edges";
    write_edges(good, modulated_clock(carrier, {{0.01, spacing, 0.3}}, 60000));
    char nominal[64];
    std::snprintf(nominal, sizeof nominal, "%.9e", carrier);
    CHECK(run("--edges " + good + " --nominal-hz " + nominal + " --min-offset-hz 1e6") == 0);
    const auto figures = figures_of(output + "/run.log");
    CHECK(figures.count("spur_dbc") == 1);
    CHECK(figures.count("offset_ppm") == 1);
    if (figures.count("spur_dbc"))
        CHECK_NEAR(figures.at("spur_dbc"), level(0.01), 0.1);

    // Missing, garbled, out of order, too short, bad option
    CHECK(run("--edges " + output + "/absent.edges") != 0);
    std::ofstream(output + "/garbled.edges") << "1.0e-9\n1.2e-9\nabc\n1.4e-9\n";
    CHECK(run("--edges " + output + "/garbled.edges") != 0);
    std::ofstream(output + "/two.edges") << "1.0e-9 1.1e-9\n";
    CHECK(run("--edges " + output + "/two.edges") != 0);
    std::vector<double> reversed = modulated_clock(carrier, {}, 2000);
    std::swap(reversed[700], reversed[701]);
    write_edges(output + "/reversed.edges", reversed);
    CHECK(run("--edges " + output + "/reversed.edges") != 0);
    write_edges(output + "/short.edges", modulated_clock(carrier, {}, 100));
    CHECK(run("--edges " + output + "/short.edges") != 0);
    CHECK(run("--edges " + good + " --nominal-hz fast") != 0);
    CHECK(run("--edges " + good + " --width 3") != 0);
    CHECK(run("") != 0);
}

// ---------------------------------------------------------------------------
// Spectrum of the edges
// ---------------------------------------------------------------------------

// Rows of a spectrum file, empty when any line is not two numbers
std::vector<SpectrumBin> spectrum_rows(const std::string& path)
{
    std::vector<SpectrumBin> rows;
    std::ifstream            file(path);
    std::string              line;
    while (std::getline(file, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream words(line);
        SpectrumBin        bin;
        std::string        extra;
        if (!(words >> bin.offset_hz >> bin.level_dbc) || (words >> extra))
            return {};
        rows.push_back(bin);
    }
    return rows;
}

const SpectrumBin* largest(const std::vector<SpectrumBin>& bins)
{
    const SpectrumBin* best = nullptr;
    for (const SpectrumBin& bin : bins)
        if (best == nullptr || bin.level_dbc > best->level_dbc)
            best = &bin;
    return best;
}

// Level of the largest bin within two bins of an offset
double level_near(const std::vector<SpectrumBin>& bins, double offset_hz, double resolution_hz)
{
    double level = spectrum_floor_dbc;
    for (const SpectrumBin& bin : bins)
        if (std::fabs(bin.offset_hz - offset_hz) <= 2 * resolution_hz)
            level = std::max(level, bin.level_dbc);
    return level;
}

void test_spectrum()
{
    SpurSettings settings;
    settings.nominal_hz    = carrier;
    settings.min_offset_hz = 1e6;
    settings.max_offset_hz = 125e6;

    // 10 mrad at the fractional offset and 4 mrad at twice it read -46.02
    // and -53.98 dBc in their bins, and the largest bin is the spur
    const std::vector<Tone>        tones = {{0.010, spacing, 0.3}, {0.004, 2 * spacing, -0.7}};
    const std::vector<double>      edges = modulated_clock(carrier, tones, 100000);
    const std::vector<SpectrumBin> bins  = spur_spectrum(edges, settings);
    const SpurResult               spur  = extract_spur(edges, settings);
    CHECK(!bins.empty());
    if (bins.empty())
        return;
    CHECK_NEAR(bins.front().offset_hz, 1e6, spur.resolution_hz);
    CHECK(bins.back().offset_hz <= 125e6);
    CHECK_NEAR(bins[1].offset_hz - bins[0].offset_hz, spur.resolution_hz, 1e-6 * spur.resolution_hz);
    CHECK_NEAR(largest(bins)->level_dbc, spur.spur_dbc, 1e-9);
    CHECK_NEAR(largest(bins)->offset_hz, spacing, spur.resolution_hz);
    CHECK_NEAR(level_near(bins, spacing, spur.resolution_hz), level(0.010), 0.1);
    CHECK_NEAR(level_near(bins, 2 * spacing, spur.resolution_hz), level(0.004), 0.1);
    CHECK(level_near(bins, 1.5 * spacing, spur.resolution_hz) < -100);

    // Twice the modulation is 6 dB up in the same bins
    const std::vector<SpectrumBin> twice =
        spur_spectrum(modulated_clock(carrier, {{0.020, spacing, 0.3}, {0.008, 2 * spacing, -0.7}}, 100000),
                      settings);
    CHECK_NEAR(level_near(twice, spacing, spur.resolution_hz) - level_near(bins, spacing, spur.resolution_hz),
               6.02, 0.05);
    CHECK_NEAR(level_near(twice, 2 * spacing, spur.resolution_hz) -
                   level_near(bins, 2 * spacing, spur.resolution_hz),
               6.02, 0.05);

    // Through the tool, the file's largest bin is the printed spur
    const std::string good = output + "/spectrum.edges";
    const std::string path = output + "/spectrum.txt";
    write_edges(good, modulated_clock(carrier, tones, 60000));
    std::remove(path.c_str());
    CHECK(run("--edges " + good + " --min-offset-hz 1e6 --spectrum " + path) == 0);
    const auto                     figures = figures_of(output + "/run.log");
    const std::vector<SpectrumBin> rows    = spectrum_rows(path);
    CHECK(rows.size() > 1000);
    CHECK(figures.count("spur_dbc") == 1 && figures.count("spur_hz") == 1);
    if (!rows.empty() && figures.count("spur_dbc") && figures.count("spur_hz")) {
        CHECK_NEAR(largest(rows)->level_dbc, figures.at("spur_dbc"), 0.01);
        CHECK_NEAR(largest(rows)->offset_hz, figures.at("spur_hz"), 1.0);
        CHECK_NEAR(largest(rows)->level_dbc, level(0.010), 0.1);
    }

    // Garbled edges or a file that cannot be written fail with no figure,
    // and the garbled edges leave no file
    std::remove(path.c_str());
    std::ofstream(output + "/spectrum_garbled.edges") << "1.0e-9\n1.2e-9\n1.3e-9 x\n";
    CHECK(run("--edges " + output + "/spectrum_garbled.edges --spectrum " + path) != 0);
    CHECK(!std::ifstream(path).good());
    CHECK(run("--edges " + good + " --spectrum " + output + "/absent/spectrum.txt") != 0);
    CHECK(figures_of(output + "/run.log").count("spur_dbc") == 0);
}

// ---------------------------------------------------------------------------
// Spur record at a held gain code
// ---------------------------------------------------------------------------

void test_held()
{
    const std::string params = " --params " + cases + "/typical.params --nf 23.015625";
    const std::string path   = output + "/held.txt";
    std::remove(path.c_str());
    CHECK(run_command("held" + params + " --code 128 --spectrum " + path) == 0);
    const auto                     figures = figures_of(output + "/run.log");
    const std::vector<SpectrumBin> rows    = spectrum_rows(path);
    CHECK(figures.count("held_code") && figures.at("held_code") == 128);
    CHECK(figures.count("spur_dbc") == 1 && figures.count("spur_hz") == 1);
    CHECK(rows.size() > 1000);
    if (!rows.empty() && figures.count("spur_dbc") && figures.count("spur_hz")) {
        CHECK_NEAR(largest(rows)->level_dbc, figures.at("spur_dbc"), 0.01);
        CHECK_NEAR(largest(rows)->offset_hz, figures.at("spur_hz"), 1.0);
        CHECK(rows.front().offset_hz >= 1e6 && rows.back().offset_hz <= 125e6);
    }
    CHECK(figures.count("dac_on") && figures.at("dac_on") == 1);

    // With the DAC off the pump's fractional error goes uncancelled, so the
    // spur rises by far more than a factor of 2, and the held code no longer
    // matters
    const double spur_on = figures.count("spur_dbc") ? figures.at("spur_dbc") : 0;
    double    spur_off[2] = {0, 0};
    const int codes[2]    = {128, 40};
    for (int i = 0; i < 2; ++i) {
        std::remove(path.c_str());
        CHECK(run_command("held" + params + " --code " + std::to_string(codes[i]) + " --spectrum " + path +
                          " --dac off") == 0);
        const auto off = figures_of(output + "/run.log");
        CHECK(off.count("dac_on") && off.at("dac_on") == 0);
        CHECK(off.count("spur_dbc") == 1);
        CHECK(std::ifstream(path).good());
        spur_off[i] = off.count("spur_dbc") ? off.at("spur_dbc") : 0;
    }
    CHECK(spur_off[0] > spur_on + 10);
    CHECK_NEAR(spur_off[0], spur_off[1], 0.01);

    // A code out of range, a missing option, a garbled parameter file or a
    // DAC setting other than on or off fails with no figure and no file
    std::remove(path.c_str());
    for (const std::string& arguments :
         {"held" + params + " --code 256 --spectrum " + path, "held" + params + " --spectrum " + path,
          "held --params " + cases + "/logic_garbled.params --nf 23.015625 --code 128 --spectrum " + path,
          "held" + params + " --code 128 --spectrum " + path + " --dac maybe",
          "held" + params + " --code 128 --spectrum " + path + " --dac"}) {
        CHECK(run_command(arguments) != 0);
        CHECK(figures_of(output + "/run.log").count("spur_dbc") == 0);
        CHECK(!std::ifstream(path).good());
    }
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::fprintf(stderr, "usage: spur_test TOOL CASES OUTPUT\n");
        return 2;
    }
    tool   = argv[1];
    cases  = argv[2];
    output = argv[3];
    mkdir(output.c_str(), 0755);

    test_known_tone();
    test_frequency_offset();
    test_largest_line();
    test_command_line();
    test_spectrum();
    test_held();
    return check_summary("spur_test");
}
