// ---------------------------------------------------------------------------
// cases_requant.cpp  Cases of the DAC word requantiser
// ---------------------------------------------------------------------------
#include "cases.hpp"

#include <cmath>
#include <cstdlib>

namespace {

constexpr long   record_cycles = 32768;
constexpr size_t low_band_taps = 32;     // first null at fref / 32, 7.8 MHz
constexpr double shaped_drop   = 100;    // low-band power at least 20 dB down
constexpr int    requant_reach = 4;

// Words of a locked run against the plain rounding of the p they were
// formed from, in LSB
struct WordRecord
{
    std::vector<double> error;   // word - 128 - p / 2^13
    long                moved  = 0;   // words other than the rounded p
    long                beyond = 0;   // words more than 4 LSB from it
};

WordRecord record_words(Bench& bench, double nf, bool requant)
{
    Run   run(bench.params());
    Setup setup   = short_setup(nf);
    setup.requant = requant;
    run.start(setup);
    run.lock(lock_limit);
    run.cycles(64);

    WordRecord record;
    run.on_window = [&](int32_t p, int word) {
        const int rounded = rounded_word(p);
        record.error.push_back(word - 128 - p / 8192.0);
        record.moved += word != rounded;
        record.beyond += std::abs(word - rounded) > requant_reach;
    };
    run.cycles(record_cycles);
    run.on_window = nullptr;
    require(static_cast<long>(record.error.size()) >= record_cycles - 1,
            text("only %zu windows in %ld cycles", record.error.size(), record_cycles));
    return record;
}

// At a fraction that leaves bits below the word, the requantiser must push
// the word's error out of the low band and keep within 4 LSB of rounding.
void shaping_case(Bench& bench, double nf)
{
    const WordRecord plain  = record_words(bench, nf, false);
    const WordRecord shaped = record_words(bench, nf, true);
    const double     plain_power  = low_band_power(plain.error, low_band_taps);
    const double     shaped_power = low_band_power(shaped.error, low_band_taps);
    bench.note(text("N.F %.6f: word error below fref/32 %.3g LSB^2 rounded, %.3g LSB^2 requantised (%.1f dB), "
                    "%ld of %zu words moved", nf, plain_power, shaped_power,
                    10 * std::log10(shaped_power / plain_power), shaped.moved, shaped.error.size()));

    require(plain.moved == 0, text("%ld words differ from the rounded p with the requantiser off", plain.moved));
    require(shaped.beyond == 0, text("%ld words lie more than %d LSB from the rounded p", shaped.beyond,
                                     requant_reach));
    require(shaped_power * shaped_drop <= plain_power,
            text("the low-band error fell from %.3g to %.3g LSB^2 only", plain_power, shaped_power));
}

// At F = 1/64 from a zero start every p is a multiple of 2^14, so the
// rounded word is exact and the requantiser must leave it alone.
void exact_case(Bench& bench, double nf)
{
    const WordRecord shaped = record_words(bench, nf, true);
    require(shaped.moved == 0, text("%ld of %zu exact words moved by the requantiser", shaped.moved,
                                    shaped.error.size()));
}

}  // namespace

void add_requant_cases(Bench& bench)
{
    bench.add("requant_shaping_0.4", [](Bench& b) { shaping_case(b, 23.4); });
    bench.add("requant_exact_1/64", [](Bench& b) { exact_case(b, 23 + fraction_64th); });
}
