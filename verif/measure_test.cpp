// ---------------------------------------------------------------------------
// measure_test.cpp  Tests of the logic bench's references and runner
// ---------------------------------------------------------------------------
#include "check.hpp"

#include "measure.hpp"

#include <cstdio>
#include <cstdlib>
#include <string>
#include <sys/wait.h>
#include <vector>

namespace {

template <typename Body>
bool throws(Body body)
{
    try {
        body();
    } catch (const MeasureError&) {
        return true;
    }
    return false;
}

// 0.6 at code 0 to 1.4 at code 256, 1/320 a code
std::vector<double> linear_law()
{
    std::vector<double> factors;
    for (int code = 0; code < 256; ++code)
        factors.push_back(0.6 + code / 320.0);
    return factors;
}

// ---------------------------------------------------------------------------
// Gain law and zero crossing
// ---------------------------------------------------------------------------

void test_gain_law()
{
    const GainLaw law(linear_law());
    CHECK_NEAR(law.factor(128), 1.0, 1e-12);
    CHECK_NEAR(law.factor(64.5), 0.6 + 64.5 / 320, 1e-12);
    CHECK_NEAR(law.code_for(1.0), 128, 1e-9);
    CHECK_NEAR(law.code_for(0.8), 64, 1e-9);
    CHECK_NEAR(law.code_for(0.6 + 200.25 / 320), 200.25, 1e-9);
    CHECK(throws([&] { law.code_for(0.59); }));
    CHECK(throws([&] { law.code_for(1.5); }));
    CHECK(throws([&] { law.factor(-1); }));

    auto short_law = linear_law();
    short_law.pop_back();
    CHECK(throws([&] { GainLaw bad(short_law); }));
    auto flat = linear_law();
    flat[100] = flat[99];
    CHECK(throws([&] { GainLaw bad(flat); }));
}

void test_zero_crossing()
{
    // Signal 2 (0.95 - factor): zero at 0.95 from either order of points
    CHECK_NEAR(zero_crossing(0.8, 0.3, 1.2, -0.5), 0.95, 1e-12);
    CHECK_NEAR(zero_crossing(1.2, -0.5, 0.8, 0.3), 0.95, 1e-12);
    // Both points on one side: the crossing is extrapolated
    CHECK_NEAR(zero_crossing(0.8, 0.3, 0.9, 0.1), 0.95, 1e-12);
    // A factor of two in the signal leaves the zero, signals swapped between
    // the points move it
    CHECK_NEAR(zero_crossing(0.8, 0.6, 1.2, -1.0), 0.95, 1e-12);
    CHECK_NEAR(zero_crossing(0.8, -0.5, 1.2, 0.3), 1.05, 1e-12);
    CHECK(throws([] { zero_crossing(0.8, 0.3, 0.8, -0.5); }));
    CHECK(throws([] { zero_crossing(0.8, 0.3, 1.2, 0.3); }));
    CHECK(throws([] { zero_crossing(0.8, NAN, 1.2, 0.3); }));
}

// ---------------------------------------------------------------------------
// Steps and windows
// ---------------------------------------------------------------------------

void test_steps()
{
    StepTally tally(100, 12);
    tally.step(128, 127);   // towards, far
    tally.step(80, 81);     // towards from below
    tally.step(105, 106);   // away, but within the margin
    CHECK(tally.steps() == 3 && tally.wrong() == 0);
    tally.step(120, 121);   // away from farther than the margin
    tally.step(70, 69);
    CHECK(tally.wrong() == 2);
    CHECK(tally.first_wrong_from() == 120 && tally.first_wrong_to() == 121);
}

void test_extremes()
{
    const std::vector<double> values = {3, 1, 4, 1.5, 9, 2};
    const Extremes            found  = extremes(values);
    CHECK(found.low == 1 && found.low_index == 1);
    CHECK(found.high == 9 && found.high_index == 4);
    const Extremes reversed = extremes({2, 9, 1.5, 4, 1, 3});
    CHECK(reversed.low == 1 && reversed.low_index == 4);
    CHECK(reversed.high == 9 && reversed.high_index == 1);
    CHECK(throws([] { extremes({}); }));
    CHECK(throws([] { extremes({1, NAN, 2}); }));
}

std::vector<double> triangle(int period, int count, int shift)
{
    std::vector<double> values;
    for (int i = 0; i < count; ++i) {
        const int phase = (i + shift) % period;
        values.push_back(std::abs(phase - period / 2));   // lowest at period / 2 - shift
    }
    return values;
}

void test_triangle()
{
    const auto minima = triangle_minima(triangle(20, 100, 3));
    CHECK(minima.size() == 5);
    if (minima.size() == 5) {
        CHECK(minima[0] == 7 && minima[4] == 87);
        std::vector<double> positions(minima.begin(), minima.end());
        CHECK_NEAR(mean_spacing(positions), 20, 1e-12);
    }
    // A run still open at the end is left out
    CHECK(triangle_minima(triangle(20, 90, 3)).size() == 4);
    CHECK(throws([] { mean_spacing({5}); }));
    CHECK(throws([] { mean_spacing({5, 3}); }));
}

// ---------------------------------------------------------------------------
// Low-band power
// ---------------------------------------------------------------------------

std::vector<double> sine(double amplitude, double period, size_t count)
{
    std::vector<double> values;
    for (size_t i = 0; i < count; ++i)
        values.push_back(amplitude * std::sin(2 * M_PI * static_cast<double>(i) / period + 0.3));
    return values;
}

void test_low_band()
{
    // A constant passes whole, either sign
    CHECK_NEAR(low_band_power(std::vector<double>(4096, -0.3), 32), 0.09, 1e-12);

    // A slow sine over whole periods of output keeps A^2 / 2 times the
    // filter's power gain, (sin(pi f L) / (L sin(pi f)))^6
    const double gain = std::pow(std::sin(M_PI * 32 / 4096) / (32 * std::sin(M_PI / 4096)), 6);
    CHECK_NEAR(low_band_power(sine(0.8, 4096, 4 * 4096 + 3 * 31), 32), 0.32 * gain, 1e-9);

    // Nothing at the first null or at half the sample rate
    CHECK_NEAR(low_band_power(sine(1.0, 32, 4096), 32), 0, 1e-20);
    std::vector<double> alternate;
    for (int i = 0; i < 4096; ++i)
        alternate.push_back(i % 2 ? 1.0 : -1.0);
    CHECK_NEAR(low_band_power(alternate, 32), 0, 1e-20);

    // A third difference of an error within 1/2 leaves at most
    // (8 x 1/2 / 32^3)^2, against some 1/12 x 0.55 / 32 for the error itself
    std::vector<double> error, shaped;
    unsigned            state = 12345;
    for (int i = 0; i < 8192; ++i) {
        state = state * 1103515245u + 12345u;
        error.push_back(static_cast<double>(state >> 8) / 16777216.0 - 0.5);
    }
    for (size_t i = 3; i < error.size(); ++i)
        shaped.push_back(error[i] - 3 * error[i - 1] + 3 * error[i - 2] - error[i - 3]);
    CHECK(low_band_power(shaped, 32) <= std::pow(4.0 / 32768, 2));
    const double plain = low_band_power(error, 32);
    CHECK(plain > 0.5 / 12 * 0.55 / 32 && plain < 2.0 / 12 * 0.55 / 32);

    // Too short, no taps, or not a number
    CHECK(throws([] { low_band_power(std::vector<double>(127, 1.0), 32); }));
    CHECK(throws([] { low_band_power(std::vector<double>(128, 1.0), 0); }));
    CHECK(throws([] {
        std::vector<double> garbled(4096, 0.1);
        garbled[2000] = NAN;
        low_band_power(garbled, 32);
    }));
}

// ---------------------------------------------------------------------------
// Runner
// ---------------------------------------------------------------------------

int exit_code(const std::string& command)
{
    const int status = std::system((command + " > /dev/null 2>&1").c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

void test_runner(const std::string& bench, const std::string& cases)
{
    CHECK(exit_code(bench + " " + cases + "/logic_missing_file.params") != 0);
    CHECK(exit_code(bench + " " + cases + "/logic_garbled.params") != 0);
    CHECK(exit_code(bench + " " + cases + "/typical.params no_such_case") != 0);
    CHECK(exit_code(bench) != 0);

    const std::string command = bench + " " + cases + "/typical.params register_read_back";
    std::FILE*        pipe    = popen(command.c_str(), "r");
    CHECK(pipe != nullptr);
    if (pipe == nullptr)
        return;
    std::string output;
    char        line[256];
    while (std::fgets(line, sizeof line, pipe))
        output += line;
    CHECK(pclose(pipe) == 0);
    CHECK(output == "case register_read_back: pass\ncases = 1\nfailures = 0\n");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::fprintf(stderr, "usage: verif_test LOGICBENCH CASES_DIR\n");
        return 2;
    }
    test_gain_law();
    test_zero_crossing();
    test_steps();
    test_extremes();
    test_triangle();
    test_low_band();
    test_runner(argv[1], argv[2]);
    return check_summary("verif_test");
}
