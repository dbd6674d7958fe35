// ---------------------------------------------------------------------------
// cases_trim.cpp  Cases of the DAC gain trim
// ---------------------------------------------------------------------------
#include "cases.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <memory>
#include <tuple>

namespace {

// ---------------------------------------------------------------------------
// Reference codes
// ---------------------------------------------------------------------------

constexpr long   hold_settle      = 2048;
constexpr long   hold_measure     = 8192;
constexpr int    direction_start  = 48;   // codes from the null at the start
constexpr double direction_codes  = 24;   // steps from farther than this must close in
constexpr long   direction_limit  = 150000;
constexpr double settle_pct       = 3;    // residual limit of the specification
constexpr double quiet_codes      = 6;    // centre of a noise-free trim from the null
constexpr long   track_cycles     = 65536;
constexpr long   gain_trim_limit  = 600000;

struct Reference
{
    double null_code    = 0;   // sensor signal zero, code held
    double balance_code = 0;   // DAC charge slope equal to the pump's
};

struct Condition
{
    double   nf         = 23 + fraction_64th;
    double   gain_error = 0;
    uint32_t acc1       = 0;
    uint32_t acc2       = 0;

    bool operator<(const Condition& other) const
    {
        return std::tie(nf, gain_error, acc1, acc2) <
               std::tie(other.nf, other.gain_error, other.acc1, other.acc2);
    }
};

// References measured once a run of the bench, for the cases that share them
using References = std::map<Condition, Reference>;

// Code at which the DAC's p-dependent charge equals the pump's, from the
// blocks at the locked control voltage
double balance_code(const Bench& bench, const Condition& condition, double vctrl)
{
    const AnalogBlocks blocks(bench.params());
    DacSelect          high, low;
    high.thermometer = (1u << 24) - 1;   // word 192
    low.thermometer  = (1u << 8) - 1;    // word 64
    const double per_word =
        (blocks.dac_table(high).at(vctrl) - blocks.dac_table(low).at(vctrl)) / 128.0;

    // Pump charge Icp TVCO per unit p against 128 words for 4 TVCO
    const double factor = blocks.up_a(vctrl) / (512.0 * per_word * (1 + condition.gain_error));
    return bench.gain_law().code_for(factor);
}

// The null is the code at which the mean signed change of the sensor's input
// vanishes, interpolated in the gain factor between two held codes.
Reference measure_reference(Bench& bench, const Condition& condition, References& known)
{
    const auto found = known.find(condition);
    if (found != known.end())
        return found->second;

    Run run(bench.params());
    run.model().set_dac_gain_error(condition.gain_error);
    Setup setup     = short_setup(condition.nf);
    setup.cal_mode  = cal_override;
    setup.acc1      = condition.acc1;
    setup.acc2      = condition.acc2;
    run.start(setup);
    run.lock(lock_limit);

    Reference reference;
    reference.balance_code = balance_code(bench, condition, run.model().filter_state().vctrl);

    const int    first  = std::clamp(static_cast<int>(std::lround(reference.balance_code)) - 40, 0, 255);
    const int    second = std::clamp(first + 64, 0, 255);
    double       signal[2];
    const int    codes[2] = {first, second};
    for (int i = 0; i < 2; ++i) {
        run.write(reg::gain, static_cast<uint32_t>(codes[i]));
        run.cycles(hold_settle);
        require(run.out().gain == codes[i], text("the held code reads %d, not %d", run.out().gain, codes[i]));
        run.clear_signal();
        run.cycles(hold_measure);
        require(run.signal().strong >= hold_measure / 8,
                text("only %ld strong samples in %ld cycles", run.signal().strong, hold_measure));
        signal[i] = run.signal().mean();
    }

    const GainLaw& law = bench.gain_law();
    const double   factor = zero_crossing(law.factor(first), signal[0], law.factor(second), signal[1]);
    require(factor > law.factor(0) && factor < law.factor(255),
            text("the null lies outside the DAC's range (gain factor %.3f)", factor));
    reference.null_code = law.code_for(factor);

    bench.note(text("N.F %.6f gain error %+.2f: null at code %.1f, charge balance at %.1f", condition.nf,
                    condition.gain_error, reference.null_code, reference.balance_code));
    known[condition] = reference;
    return reference;
}

// ---------------------------------------------------------------------------
// Trim from mid-code
// ---------------------------------------------------------------------------

struct TrimOutcome
{
    bool   done        = false;
    int    centre      = -1;   // code at the rise of cal_done
    double track_mean  = 0;
    int    track_low   = 255, track_high = 0;
};

TrimOutcome follow_trim(Run& run, long limit)
{
    TrimOutcome outcome;
    outcome.done = run.until([&] { return run.out().cal_done; }, limit);
    if (!outcome.done)
        return outcome;

    // The DAC takes the centre at the next smp edge
    run.cycles(2);
    outcome.centre = run.out().gain;

    double sum = 0;
    for (long cycle = 0; cycle < track_cycles; ++cycle) {
        run.cycles(1);
        const int code = run.out().gain;
        sum += code;
        outcome.track_low  = std::min(outcome.track_low, code);
        outcome.track_high = std::max(outcome.track_high, code);
    }
    outcome.track_mean = sum / track_cycles;
    return outcome;
}

// The trimmed code is the mean over the tracking, as in the model's trim
// run, and its gain is judged against the null's like a residual mismatch.
void require_settled(Bench& bench, const TrimOutcome& outcome, const Reference& reference, long limit)
{
    require(outcome.done, text("no cal_done within %ld cycles of LOCK", limit));
    const GainLaw& law      = bench.gain_law();
    const double   mismatch = (law.factor(outcome.track_mean) / law.factor(reference.null_code) - 1) * 100;
    bench.note(text("trimmed code %.1f (%d to %d) against the null at %.1f: %+.2f %%", outcome.track_mean,
                    outcome.track_low, outcome.track_high, reference.null_code, mismatch));
    require(std::fabs(mismatch) <= settle_pct,
            text("trimmed code %.1f lies %.2f %% from the null at %.1f", outcome.track_mean, mismatch,
                 reference.null_code));
}

// Noise off, so that every decision follows from the logic and the loop.
// Near the null an offset's unbalanced share and the delta-sigma stage's
// own quantisation outvote the signal, so only steps from farther than
// direction_codes are judged.
void direction_case(Bench& bench, const Condition& condition, double ahead_v, double after_v,
                    References& known)
{
    const Reference reference = measure_reference(bench, condition, known);
    const double    side      = reference.null_code < 128 ? 1 : -1;
    const int       start     = static_cast<int>(std::lround(reference.null_code + side * direction_start));
    require(start >= 0 && start <= 255, text("no start code %d codes from the null at %.1f",
                                             direction_start, reference.null_code));

    Run run(bench.params());
    run.model().set_dac_gain_error(condition.gain_error);
    run.model().set_sensor_noise_scale(0);
    run.model().set_sensor_offsets(ahead_v, after_v);
    Setup setup     = short_setup(condition.nf);
    setup.gain_code = start;
    setup.acc1      = condition.acc1;
    setup.acc2      = condition.acc2;
    run.start(setup);
    run.lock(lock_limit);

    StepTally tally(reference.null_code, direction_codes);
    bool      arrived = false, jumped = false;
    run.on_code_step = [&](int before, int after) {
        if (std::abs(after - before) != 1)
            jumped = true;
        tally.step(before, after);
        arrived = std::fabs(after - reference.null_code) <= direction_codes;
    };
    run.until([&] { return arrived || jumped; }, direction_limit);
    run.on_code_step = nullptr;

    require(tally.wrong() == 0,
            text("%ld of %ld steps moved away from the null at %.1f (first %d to %d)", tally.wrong(),
                 tally.steps(), reference.null_code, tally.first_wrong_from(), tally.first_wrong_to()));
    require(!jumped, text("the check opened at code %d, %.1f codes from the null", run.code(),
                          run.code() - reference.null_code));
    require(arrived, text("the trim stayed at code %d, %.1f codes from the null at %.1f, for %ld cycles",
                          run.code(), run.code() - reference.null_code, reference.null_code,
                          direction_limit));
    require(run.events().cal_fail_rises == 0, "cal_fail was reported");
    require_ready_followed(run);
}

// Noise on, from mid-code: the search, the average and the check
void settle_case(Bench& bench, const Condition& condition, double ahead_v, double after_v,
                 References& known)
{
    const Reference reference = measure_reference(bench, condition, known);

    Run run(bench.params());
    run.model().set_dac_gain_error(condition.gain_error);
    run.model().set_sensor_offsets(ahead_v, after_v);
    Setup setup = short_setup(condition.nf);
    setup.acc1  = condition.acc1;
    setup.acc2  = condition.acc2;
    run.start(setup);
    run.lock(lock_limit);

    const TrimOutcome outcome = follow_trim(run, gain_trim_limit);
    require_settled(bench, outcome, reference, gain_trim_limit);
    require(run.events().cal_fail_rises == 0, "cal_fail was reported");
    require(run.events().lock_falls == 0, "LOCK fell during the trim");
    require(run.out().ready, "READY is low after cal_done");
    require_ready_followed(run);
}

// Noise off, from mid-code. Without noise nothing dithers the delta-sigma
// stage, so an offset's leftover share or a dead band of the stage shows
// as a centre away from the null.
void quiet_case(Bench& bench, const Condition& condition, double ahead_v, double after_v,
                References& known)
{
    const Reference reference = measure_reference(bench, condition, known);

    Run run(bench.params());
    run.model().set_dac_gain_error(condition.gain_error);
    run.model().set_sensor_noise_scale(0);
    run.model().set_sensor_offsets(ahead_v, after_v);
    Setup setup = short_setup(condition.nf);
    setup.acc1  = condition.acc1;
    setup.acc2  = condition.acc2;
    run.start(setup);
    run.lock(lock_limit);

    const TrimOutcome outcome = follow_trim(run, gain_trim_limit);
    require(outcome.done, text("no cal_done within %ld cycles of LOCK, code %d against the null at %.1f",
                               gain_trim_limit, run.code(), reference.null_code));
    const double centre_off = outcome.centre - reference.null_code;
    const double track_off  = outcome.track_mean - reference.null_code;
    bench.note(text("centre %d, tracked %.1f (%d to %d), null %.1f", outcome.centre, outcome.track_mean,
                    outcome.track_low, outcome.track_high, reference.null_code));
    require(std::fabs(centre_off) <= quiet_codes,
            text("centre %d lies %+.1f codes from the null at %.1f", outcome.centre, centre_off,
                 reference.null_code));
    require(std::fabs(track_off) <= quiet_codes,
            text("tracked code %.1f lies %+.1f codes from the null at %.1f", outcome.track_mean, track_off,
                 reference.null_code));
    require(run.events().lock_falls == 0, "LOCK fell during the trim");
    require(run.out().ready, "READY is low after cal_done");
    require_ready_followed(run);
}

// ---------------------------------------------------------------------------
// Sensor and DAC faults
// ---------------------------------------------------------------------------

void dead_sensor_case(Bench& bench, SensorBit mode)
{
    Run run(bench.params());
    run.model().set_sensor_bit(mode);
    run.start(short_setup(23 + fraction_64th));
    run.lock(lock_limit);

    // Three checks, each after a search and an average of 16 blocks
    run.cycles(200000);
    require(run.events().cal_done_rises == 0, "cal_done was reported");
    require(run.out().cal_fail, text("cal_fail is low after 200000 cycles (%ld reports)",
                                     run.events().cal_fail_rises));
    require(run.events().lock_falls == 0, "LOCK fell");
    require(run.events().ready_rises == 0, "READY rose");
    require_ready_followed(run);
}

// A DAC scaled beyond the trim's range pushes the code against one end.
void unreachable_case(Bench& bench, double gain_error, int start_code, int end_code)
{
    Run run(bench.params());
    run.model().set_dac_gain_error(gain_error);
    Setup setup     = short_setup(23 + fraction_64th);
    setup.gain_code = start_code;
    run.start(setup);
    run.lock(lock_limit);

    require(run.until([&] { return run.out().cal_fail; }, trim_limit),
            text("no cal_fail within %ld cycles of LOCK, code %d", trim_limit, run.out().gain));
    require(run.out().gain == end_code, text("cal_fail at code %d, not at the end %d", run.out().gain,
                                             end_code));
    require(run.events().cal_done_rises == 0, "cal_done was reported");
    require(run.events().ready_rises == 0, "READY rose");
    require_ready_followed(run);
}

// ---------------------------------------------------------------------------
// Freeze and override during the check
// ---------------------------------------------------------------------------

constexpr int check_offset = 48;

struct CheckStart
{
    int centre = -1;
};

// Runs until the check opens: the code jumps from the centre to centre + 48
CheckStart wait_for_check(Run& run)
{
    CheckStart start;
    run.on_code_step = [&](int before, int after) {
        if (start.centre < 0 && after - before > 1)
            start.centre = std::max(0, after - check_offset);
    };
    require(run.until([&] { return start.centre >= 0; }, trim_limit),
            text("the check did not open within %ld cycles of LOCK", trim_limit));
    run.on_code_step = nullptr;
    return start;
}

uint32_t control_with(const Setup& setup, int cal_mode)
{
    Setup changed    = setup;
    changed.cal_mode = cal_mode;
    return control_word(changed);
}

void hold_during_check(Bench& bench, bool through_override)
{
    Run   run(bench.params());
    Setup setup = short_setup(23 + fraction_64th);
    run.start(setup);
    run.lock(lock_limit);
    const CheckStart check = wait_for_check(run);
    require(run.out().lock && !run.out().ready, "READY is high while the check holds the code off balance");

    // Into the check by four blocks, then hold
    run.cycles(4096);
    if (through_override) {
        run.write(reg::gain, 200);
        run.write(reg::ctrl, control_with(setup, cal_override));
        run.cycles(64);
        require(run.out().gain == 200, text("override shows code %d, not 200", run.out().gain));
        run.cycles(8192);
    }
    run.write(reg::ctrl, control_with(setup, cal_freeze));
    run.cycles(64);
    require(run.out().gain == check.centre,
            text("frozen at code %d, not at the centre %d", run.out().gain, check.centre));
    int moved = 0;
    for (long cycle = 0; cycle < 8192; ++cycle) {
        run.cycles(1);
        moved += run.out().gain != check.centre;
    }
    require(moved == 0, text("the frozen code left the centre in %d cycles", moved));
    require(!run.out().cal_done, "cal_done rose during the freeze");

    // Release: the check starts again and completes
    int first_after = -1;
    run.on_code_step = [&](int, int after) {
        if (first_after < 0)
            first_after = after;
    };
    run.write(reg::ctrl, control_with(setup, cal_run));
    require(run.until([&] { return run.out().cal_done; }, trim_limit),
            text("no cal_done within %ld cycles of the release", trim_limit));
    require(first_after == std::min(255, check.centre + check_offset),
            text("the release went to code %d, not to the first check code %d", first_after,
                 check.centre + check_offset));
    require(run.events().cal_fail_rises == 0, "cal_fail was reported");
    run.cycles(4);
    require(run.out().ready, "READY is low after cal_done");
    require_ready_followed(run);
}

// ---------------------------------------------------------------------------
// READY against a loss of LOCK and a fall of cal_done
// ---------------------------------------------------------------------------

constexpr long ready_latency = 3;   // REF edges from cal_done to READY

void ready_until_done(Run& run)
{
    run.start(short_setup(23 + fraction_64th));
    run.lock(lock_limit);
    require(run.until([&] { return run.out().cal_done; }, trim_limit),
            text("no cal_done within %ld cycles of LOCK", trim_limit));
    require(!run.out().ready, "READY rose with cal_done, ahead of its synchroniser");
    run.cycles(ready_latency);
    require(run.out().ready, text("READY is low %ld REF edges after cal_done", ready_latency));

    const uint32_t status = run.read(reg::status);
    const uint32_t wanted = reg::status_lock | reg::status_cal_done | reg::status_ready;
    require((status & wanted) == wanted, text("status 0x%08x with READY high", status));
}

// A jump of N.F that no band reaches ends LOCK. The trim holds cal_done
// through the loss, so READY follows LOCK down and up again.
void ready_with_lock(Bench& bench)
{
    Run run(bench.params());
    ready_until_done(run);

    run.write(reg::freq, frequency_word(20 + fraction_64th));
    require(run.until([&] { return !run.out().lock; }, 4096), "no loss within 4096 cycles of the change");
    require(run.out().cal_done, "cal_done fell with LOCK");
    run.cycles(1);
    require(!run.out().ready, "READY is high one REF edge after the loss");
    const uint32_t status = run.read(reg::status);
    require((status & reg::status_ready) == 0 && (status & reg::status_cal_done) != 0,
            text("status 0x%08x after the loss", status));
    require(run.until([&] { return run.out().lock; }, cold_lock_limit),
            text("no LOCK within %ld cycles of the loss", cold_lock_limit));
    run.cycles(1);
    require(run.out().cal_done && run.out().ready, "READY is low one REF edge after the relock");
    require(run.events().ready_rises == 2 && run.events().ready_falls == 1,
            text("READY rose %ld times and fell %ld times", run.events().ready_rises, run.events().ready_falls));
    require_ready_followed(run);
}

// A stuck sensor bit fails the first block of the tracking and clears
// cal_done while LOCK holds.
void ready_with_cal_done(Bench& bench)
{
    Run run(bench.params());
    ready_until_done(run);

    run.model().set_sensor_bit(SensorBit::stuck_high);
    require(run.until([&] { return !run.out().cal_done; }, 8192),
            "cal_done held for 8192 cycles with the sensor bit stuck");
    require(run.out().lock, "LOCK fell with cal_done");
    run.cycles(ready_latency);
    require(!run.out().ready, text("READY is high %ld REF edges after cal_done fell", ready_latency));
    const uint32_t status = run.read(reg::status);
    require((status & reg::status_ready) == 0 && (status & reg::status_lock) != 0,
            text("status 0x%08x after cal_done fell", status));
    require(run.events().ready_falls == 1 && run.events().lock_falls == 0,
            text("READY fell %ld times and LOCK %ld times", run.events().ready_falls, run.events().lock_falls));
    require_ready_followed(run);
}

// ---------------------------------------------------------------------------
// Noise
// ---------------------------------------------------------------------------

constexpr int noise_seeds = 10;

double cal_done_share(Bench& bench, double scale)
{
    int reached = 0;
    for (int seed = 1; seed <= noise_seeds; ++seed) {
        ModelSettings settings;
        settings.sensor_seed = static_cast<uint64_t>(seed);
        Run run(bench.params(), settings);
        run.model().set_sensor_noise_scale(scale);
        run.start(short_setup(23 + fraction_64th));
        run.lock(lock_limit);
        reached += run.until([&] { return run.out().cal_done; }, trim_limit);
        require_ready_followed(run);
    }
    return static_cast<double>(reached) / noise_seeds;
}

// ---------------------------------------------------------------------------
// Case list
// ---------------------------------------------------------------------------

struct Fraction
{
    const char* label;
    double      f;
    uint32_t    acc1;   // MASH start, for the near-integer fractions
};

// The near-integer fractions start where the first accumulator is 1/8 from
// the integer, as about 0.5 ms after a reset, so every sample is strong but
// one sign of p dominates each block.
const Fraction fractions[] = {
    {"1/64",    fraction_64th,        0},
    {"2^-20",   fraction_unit,        1u << 17},
    {"0.3",     0.3,                  0},
    {"0.5",     0.5,                  0},
    {"1-2^-20", 1.0 - fraction_unit,  (1u << 20) - (1u << 17)},
};

struct GainError
{
    const char* label;
    double      error;
};

const GainError gain_errors[] = {
    {"plus5", 0.05}, {"minus5", -0.05}, {"plus20", 0.20}, {"minus20", -0.20},
};

constexpr double test_offset_v = 3e-3;

}  // namespace

void add_trim_cases(Bench& bench)
{
    auto known = std::make_shared<References>();

    // Gain errors with offsets ahead of and after the flip
    for (const Fraction& fraction : fractions) {
        for (const GainError& gain : gain_errors) {
            Condition condition;
            condition.nf         = 23 + fraction.f;
            condition.gain_error = gain.error;
            condition.acc1       = fraction.acc1;
            const std::string tail = std::string(gain.label) + "_" + fraction.label;
            bench.add("direction_" + tail + "_ahead", [condition, known](Bench& b) {
                direction_case(b, condition, test_offset_v, 0, *known);
            });
            bench.add("direction_" + tail + "_after", [condition, known](Bench& b) {
                direction_case(b, condition, 0, -test_offset_v, *known);
            });
            bench.add("settle_" + tail, [condition, known](Bench& b) {
                settle_case(b, condition, b.params().sensor_offset_ahead_v, -test_offset_v, *known);
            });
            bench.add("settle_quiet_" + tail + "_ahead", [condition, known](Bench& b) {
                quiet_case(b, condition, test_offset_v, b.params().sensor_offset_after_v, *known);
            });
            bench.add("settle_quiet_" + tail + "_after", [condition, known](Bench& b) {
                quiet_case(b, condition, b.params().sensor_offset_ahead_v, -test_offset_v, *known);
            });
        }
    }

    // Round fraction with an offset ahead of the flip, noise on
    bench.add("round_fraction_0.4_ahead", [known](Bench& b) {
        Condition condition;
        condition.nf = 23.4;
        settle_case(b, condition, test_offset_v, b.params().sensor_offset_after_v, *known);
    });

    // Dead sensors and a DAC out of range
    bench.add("sensor_stuck_low", [](Bench& b) { dead_sensor_case(b, SensorBit::stuck_low); });
    bench.add("sensor_stuck_high", [](Bench& b) { dead_sensor_case(b, SensorBit::stuck_high); });
    bench.add("sensor_random", [](Bench& b) { dead_sensor_case(b, SensorBit::random); });
    bench.add("dac_too_strong", [](Bench& b) { unreachable_case(b, 0.75, 24, 0); });
    bench.add("dac_too_weak", [](Bench& b) { unreachable_case(b, -0.40, 232, 255); });

    // Freeze and override in the check
    bench.add("freeze_during_check", [](Bench& b) { hold_during_check(b, false); });
    bench.add("override_during_check", [](Bench& b) { hold_during_check(b, true); });

    // READY against LOCK and cal_done
    bench.add("ready_with_lock", ready_with_lock);
    bench.add("ready_with_cal_done", ready_with_cal_done);

    // Noise at one and two times the estimate
    bench.add("noise_1x", [](Bench& b) {
        const double share = cal_done_share(b, 1);
        b.figure("cal_done_share_noise1", share, 2);
        require(share == 1.0, text("%.0f of %d seeds reached cal_done within 1 ms", share * noise_seeds,
                                   noise_seeds));
    });
    bench.add("noise_2x", [](Bench& b) {
        const double share = cal_done_share(b, 2);
        b.figure("cal_done_share_noise2", share, 2);
        require(share >= 0.9, text("%.0f of %d seeds reached cal_done within 1 ms", share * noise_seeds,
                                   noise_seeds));
    });
}
