// ---------------------------------------------------------------------------
// cases_start.cpp  Cases of start-up, lock, modes and spread
// ---------------------------------------------------------------------------
#include "cases.hpp"

#include "band_margin.hpp"

#include <cmath>

namespace {

constexpr double window_low_v  = 0.20;
constexpr double window_high_v = 0.45;

double target_hz(const Bench& bench, double nf)
{
    return nf * bench.params().fref_hz;
}

bool band_reaches(const Bench& bench, int band, double hz)
{
    const AnalogBlocks blocks(bench.params());
    double             vctrl = 0;
    return blocks.band(band).vctrl_for(hz, window_low_v, window_high_v, vctrl);
}

// Band whose control voltage for hz lies nearest the window's middle
int middle_band(const Bench& bench, double hz, double& vctrl)
{
    const AnalogBlocks blocks(bench.params());
    const double       middle = 0.5 * (window_low_v + window_high_v);
    int                best   = -1;
    for (int band = 0; band < ring_bands; ++band) {
        double v = 0;
        if (blocks.band(band).vctrl_for(hz, window_low_v, window_high_v, v) &&
            (best < 0 || std::fabs(v - middle) < std::fabs(vctrl - middle))) {
            best  = band;
            vctrl = v;
        }
    }
    require(best >= 0, text("no band reaches %.4f GHz", hz * 1e-9));
    return best;
}

// Counts the cycles in which a condition fails
long count_violations(Run& run, long cycles, const std::function<bool()>& holds)
{
    long violations = 0;
    for (long cycle = 0; cycle < cycles; ++cycle) {
        run.cycles(1);
        violations += !holds();
    }
    return violations;
}

// ---------------------------------------------------------------------------
// Cold start
// ---------------------------------------------------------------------------

// Ring cycles from time zero to the first count end, three points across
// one divider cycle
const double start_phases[] = {3.3, 11.7, 19.1};

void cold_start(Bench& bench, double nf)
{
    const double hz = target_hz(bench, nf);
    for (double phase : start_phases) {
        ModelSettings settings;
        settings.first_count_phase = phase;
        Run   run(bench.params(), settings);
        Setup setup;
        setup.nf = nf;
        run.start(setup);

        const bool locked = run.until([&] { return run.out().lock; }, cold_lock_limit);
        require(locked, text("no LOCK within %ld cycles from start phase %.1f (band %d, %ld restarts)",
                             cold_lock_limit, phase, run.out().band, run.events().preset_rises));
        require(run.events().preset_rises == 0,
                text("band search restarted %ld times from start phase %.1f", run.events().preset_rises,
                     phase));
        const int band = run.out().band;
        require(band_reaches(bench, band, hz),
                text("band %d cannot reach %.4f GHz inside the window (start phase %.1f)", band, hz * 1e-9,
                     phase));
        run.cycles(2048);
        require(run.events().lock_falls == 0, text("LOCK fell after the start (phase %.1f)", phase));
    }
}

// ---------------------------------------------------------------------------
// Integer mode
// ---------------------------------------------------------------------------

constexpr long idle_cycles = 3 * 4096 + 512;   // three block windows

void integer_idle(Bench& bench)
{
    Run run(bench.params());
    run.start(short_setup(21.0));
    run.lock(lock_limit);

    long steps = 0;
    run.on_code_step = [&](int, int) { ++steps; };
    run.cycles(idle_cycles);
    require(run.out().cal_idle, text("cal_idle is low %ld cycles after LOCK", idle_cycles));
    run.cycles(16384);
    require(steps == 0 && run.out().gain == 128, text("the code moved %ld times, to %d", steps, run.out().gain));
    require(run.out().cal_idle, "cal_idle fell in integer mode");
    require(run.events().cal_done_rises == 0 && run.events().cal_fail_rises == 0,
            "cal_done or cal_fail was reported in integer mode");
}

void integer_to_fractional(Bench& bench)
{
    Run run(bench.params());
    run.start(short_setup(21.0));
    run.lock(lock_limit);
    run.cycles(idle_cycles);

    run.write(reg::freq, frequency_word(21 + fraction_64th));
    require(run.until([&] { return run.out().cal_done; }, trim_limit),
            text("no cal_done within %ld cycles of the change (cal_idle %d)", trim_limit, run.out().cal_idle));
    require(!run.out().cal_idle, "cal_idle still high in fractional mode");
    require(run.events().lock_falls == 0 && run.events().preset_rises == 0,
            "LOCK fell or band search restarted at the change");
    const double hz = run.window_hz(4096);
    const double ppm = (hz / target_hz(bench, 21 + fraction_64th) - 1) * 1e6;
    require(std::fabs(ppm) < 20, text("the loop runs %.1f ppm off the new N.F", ppm));
}

// Spread requested at an integer N.F starts without waiting for the trim.
void integer_spread(Bench& bench)
{
    const double nf    = 21.0;
    Setup        setup = short_setup(nf);
    setup.ssc_enable   = true;
    setup.ssc_ppm      = 5000;
    setup.ssc_half     = 4000;
    Run run(bench.params());
    run.start(setup);
    run.lock(lock_limit);

    double lowest = 1e12;
    for (int window = 0; window < 70; ++window)
        lowest = std::min(lowest, run.window_hz(128));
    const double depth_ppm = (1 - lowest / target_hz(bench, nf)) * 1e6;
    require(depth_ppm > 4000 && depth_ppm < 5300,
            text("the spread reached %.0f ppm below N.F in one period", depth_ppm));
    require(run.events().lock_falls == 0, "LOCK fell under the spread");
}

// ---------------------------------------------------------------------------
// Loss, relock and a loop that cannot hold
// ---------------------------------------------------------------------------

void loss_restarts_search(Bench& bench)
{
    const double low_nf = 20.0, high_nf = 26.0;
    Run run(bench.params());
    run.start(short_setup(low_nf));
    run.lock(lock_limit);
    const int first_band = run.out().band;
    require(!band_reaches(bench, first_band, target_hz(bench, high_nf)),
            text("band %d reaches the new target, so the case tests nothing", first_band));

    run.write(reg::freq, frequency_word(high_nf));
    require(run.until([&] { return !run.out().lock; }, 4096), "no loss within 4096 cycles of the change");
    require(run.until([&] { return run.events().preset_rises > 0; }, 64),
            "band search did not restart after the loss");
    require(run.until([&] { return run.out().lock; }, cold_lock_limit),
            text("no LOCK within %ld cycles of the restart", cold_lock_limit));
    const int band = run.out().band;
    require(band_reaches(bench, band, target_hz(bench, high_nf)),
            text("relocked in band %d, which cannot reach %.2f GHz", band, target_hz(bench, high_nf) * 1e-9));
    require(run.events().preset_rises == 1,
            text("band search ran %ld times after the loss", run.events().preset_rises));
}

// With the filter held the ring runs open at a set offset from N.F x fref.
std::unique_ptr<Run> held_loop(Bench& bench, double nf, double ppm)
{
    double        vctrl = 0;
    const int     band  = middle_band(bench, target_hz(bench, nf), vctrl);
    ModelSettings settings;
    settings.start_vctrl_v = vctrl;
    settings.start_v1_v    = vctrl;
    auto run = std::make_unique<Run>(bench.params(), settings);
    run->model().set_filter_held(true);
    run->model().set_ring_offset_ppm(ppm);

    Setup setup         = short_setup(nf);
    setup.band_override = true;
    setup.band          = band;
    run->start(setup);
    return run;
}

void held_off_frequency(Bench& bench)
{
    const double nf = 23 + fraction_64th;

    // On frequency the held loop locks, and parked 0.32 % off it declares loss
    {
        auto on = held_loop(bench, nf, 0);
        require(on->until([&] { return on->out().lock; }, 16384), "the held loop on frequency did not lock");
        on->model().set_ring_offset_ppm(3200);
        require(on->until([&] { return !on->out().lock; }, 2048), "no loss within 2048 cycles at 3200 ppm");
    }

    for (double ppm : {700.0, -700.0}) {
        auto off = held_loop(bench, nf, ppm);
        off->cycles(32768);
        require(off->events().lock_rises == 0, text("LOCK rose with the loop %+.0f ppm off", ppm));
    }
}

// ---------------------------------------------------------------------------
// Frozen and overridden calibration and band
// ---------------------------------------------------------------------------

void cal_frozen(Bench& bench)
{
    Setup setup     = short_setup(23 + fraction_64th);
    setup.cal_mode  = cal_freeze;
    setup.gain_code = 150;
    Run run(bench.params());
    run.start(setup);
    run.lock(lock_limit);

    const long moved = count_violations(run, 32768, [&] { return run.out().gain == 150; });
    require(moved == 0, text("the frozen code left 150 in %ld cycles", moved));
    const Events& events = run.events();
    require(events.cal_done_rises == 0 && events.cal_fail_rises == 0 && events.cal_idle_rises == 0,
            "a calibration flag rose while frozen");
}

void cal_overridden(Bench& bench)
{
    Setup setup     = short_setup(23 + fraction_64th);
    setup.cal_mode  = cal_override;
    setup.gain_code = 90;
    Run run(bench.params());
    run.start(setup);
    run.lock(lock_limit);

    long moved = count_violations(run, 8192, [&] { return run.out().gain == 90; });
    require(moved == 0, text("the overridden code left 90 in %ld cycles", moved));
    run.write(reg::gain, 170);
    run.cycles(64);
    moved = count_violations(run, 8192, [&] { return run.out().gain == 170; });
    require(moved == 0, text("the overridden code did not follow the register to 170 (%d)", run.out().gain));
    require(run.events().cal_done_rises == 0 && run.events().cal_fail_rises == 0,
            "a calibration flag rose under override");
}

void band_overridden(Bench& bench)
{
    const double nf    = 23 + fraction_64th;
    double       vctrl = 0;
    const int    band  = middle_band(bench, target_hz(bench, nf), vctrl);

    Setup setup         = short_setup(nf);
    setup.band_override = true;
    setup.band          = band;
    {
        Run run(bench.params());
        run.start(setup);
        require(run.until([&] { return run.out().pfd_en; }, lock_limit), "the loop did not close");
        long away = 0;
        require(run.until([&] { away += run.out().band != band; return run.out().lock; }, lock_limit),
                text("no LOCK in overridden band %d", band));
        away += count_violations(run, 8192, [&] { return run.out().band == band; });
        require(away == 0, text("the band left %d in %ld cycles", band, away));
        require(run.events().preset_rises == 0, "band search ran under override");
    }

    // A band that cannot reach: no LOCK, and no search either
    const int wrong = band >= 3 ? band - 3 : band + 3;
    setup.band      = wrong;
    Run stuck(bench.params());
    stuck.start(setup);
    stuck.cycles(lock_limit);
    require(stuck.events().lock_rises == 0, text("LOCK rose in band %d", wrong));
    require(stuck.events().preset_rises == 0 && stuck.out().band == wrong,
            "band search ran under override in a band that cannot lock");
}

// ---------------------------------------------------------------------------
// Spread on and off
// ---------------------------------------------------------------------------

constexpr long spread_window = 128;

// The half period in divider cycles sets the spread's frequency: 4166 gives
// 30.005 kHz and 3788 gives 32.999 kHz at 250 MHz, the register's limits.
void spread_on_off(Bench& bench, int half)
{
    const double nf  = 23 + fraction_64th;
    const double ppm = 5000;

    Setup setup = short_setup(nf);
    Run   run(bench.params());
    run.start(setup);
    run.lock(lock_limit);
    const double centre_hz = run.window_hz(4096);

    const uint32_t step = spread_step(nf, ppm, half);
    run.write(reg::ssc_step, step);
    run.write(reg::ssc_half, static_cast<uint32_t>(half));
    setup.ssc_enable = true;
    run.write(reg::ctrl, control_word(setup));

    // Five half periods of windows
    std::vector<double> windows;
    const long count = 5 * half / spread_window;
    for (long window = 0; window < count; ++window)
        windows.push_back(run.window_hz(spread_window));

    const double   depth    = static_cast<double>(step) * half / 4294967296.0 / nf;
    const Extremes range    = extremes(windows);
    const double   low_ppm  = (1 - range.low / centre_hz) * 1e6;
    const double   high_ppm = (1 - range.high / centre_hz) * 1e6;
    require(std::fabs(low_ppm - depth * 1e6) < 0.1 * depth * 1e6,
            text("the spread reaches %.0f ppm, not %.0f", low_ppm, depth * 1e6));
    require(std::fabs(high_ppm) < 0.1 * depth * 1e6,
            text("the spread tops out %.0f ppm below N.F", high_ppm));

    const auto minima = triangle_minima(windows);
    require(minima.size() >= 2, text("%zu minima in five half periods", minima.size()));
    std::vector<double> positions;
    for (size_t index : minima)
        positions.push_back(static_cast<double>(index) * spread_window);
    const double period = mean_spacing(positions);
    require(std::fabs(period / (2.0 * half) - 1) < 0.03,
            text("the spread period is %.0f cycles, not %d", period, 2 * half));

    setup.ssc_enable = false;
    run.write(reg::ctrl, control_word(setup));
    run.cycles(4096);
    const double after_ppm = (run.window_hz(4096) / centre_hz - 1) * 1e6;
    require(std::fabs(after_ppm) < 20, text("%.1f ppm off N.F after the spread", after_ppm));
    require(run.events().lock_falls == 0 && run.events().preset_rises == 0,
            "LOCK fell or band search restarted under the spread");
}

// ---------------------------------------------------------------------------
// Band search under the spread
// ---------------------------------------------------------------------------

constexpr double search_spread_ppm = 5000;

// Bands that a search at the preset level can end in for hz. Each trial's
// count is widened by 0.3 of an edge either way, for the MASH's phase error
// at the count's ends.
std::set<int> searchable_bands(const Bench& bench, double hz)
{
    const AnalogBlocks blocks(bench.params());
    SearchSettings     settings;
    settings.ref_hz   = bench.params().fref_hz;
    settings.search_v = bench.params().preset_level_v;

    TuningTable table;
    table.source = "model bands";
    table.bands.resize(ring_bands);
    for (int band = 0; band < ring_bands; ++band)
        table.bands[band].push_back({settings.search_v, blocks.band(band).hz(settings.search_v)});

    std::set<int> bands;
    for (double widen : {-0.3, 0.0, 0.3}) {
        const std::set<int> some = searched_bands(table, hz * (1 + widen / settings.count), settings);
        bands.insert(some.begin(), some.end());
    }
    return bands;
}

// Spread of a depth at 31.25 kHz. A depth of zero gives the register
// transfers and wait states of a spread with N.F held at its top, which is
// where band search counted before it moved to the middle.
Setup spread_setup(double nf, double ppm)
{
    Setup setup      = short_setup(nf);
    setup.ssc_enable = true;
    setup.ssc_ppm    = ppm;
    setup.ssc_half   = 4000;
    return setup;
}

int top_searched_band(Bench& bench, double nf, double phase)
{
    ModelSettings settings;
    settings.first_count_phase = phase;
    Run run(bench.params(), settings);
    run.start(spread_setup(nf, 0));
    require(run.until([&] { return run.out().pfd_en; }, lock_limit),
            text("the loop did not close from start phase %.1f", phase));
    return run.out().band;
}

// The setting is the first N.F from 20.25 up, in steps of 2^-10, where
// every search at the spread's middle ends in one band, and where a search
// at its top, as band search made before it counted at the middle, ends in
// another band from at least one start phase. The spread must then move
// the search to the middle's band from every phase.
void spread_search_middle(Bench& bench)
{
    double nf       = 0;
    int    expected = -1;
    for (int step = 0; step < 5 * 1024 && expected < 0; ++step) {
        nf                         = 20.25 + step / 1024.0;
        const double        top_hz = target_hz(bench, nf);
        const std::set<int> middle = searchable_bands(bench, top_hz * (1 - 0.5e-6 * search_spread_ppm));
        const std::set<int> top    = searchable_bands(bench, top_hz);
        if (middle.size() != 1 || top == middle)
            continue;
        for (double phase : start_phases) {
            const int band = top_searched_band(bench, nf, phase);
            if (band != *middle.begin()) {
                bench.note(text("spread search at N.F %.6f: band %d at the middle, %d at the top from start "
                                "phase %.1f", nf, *middle.begin(), band, phase));
                expected = *middle.begin();
                break;
            }
        }
    }
    require(expected >= 0, "no N.F separates the searches at the spread's top and middle");

    const double top_hz = target_hz(bench, nf);
    const double low_hz = top_hz * (1 - 1e-6 * search_spread_ppm);
    for (double phase : start_phases) {
        ModelSettings settings;
        settings.first_count_phase = phase;
        Run         run(bench.params(), settings);
        const Setup setup = spread_setup(nf, search_spread_ppm);
        run.start(setup);

        require(run.until([&] { return run.out().pfd_en; }, lock_limit),
                text("the loop did not close from start phase %.1f", phase));
        const int band = run.out().band;
        require(band == expected, text("band search chose %d, not %d of the spread's middle (start phase %.1f)",
                                       band, expected, phase));
        run.lock(lock_limit);
        require(band_reaches(bench, band, top_hz) && band_reaches(bench, band, low_hz),
                text("band %d misses an end of the spread inside the window", band));

        // One spread period under LOCK
        run.cycles(2 * setup.ssc_half);
        require(run.events().lock_falls == 0 && run.events().preset_rises == 0,
                text("LOCK fell or band search restarted under the spread (start phase %.1f)", phase));
    }
}

}  // namespace

void add_start_cases(Bench& bench)
{
    for (int mhz = 5000; mhz <= 6500; mhz += 100) {
        const double nf = mhz * 1e6 / bench.params().fref_hz;
        bench.add(text("cold_start_%d_mhz", mhz), [nf](Bench& b) { cold_start(b, nf); });
    }
    bench.add("integer_cal_idle", integer_idle);
    bench.add("integer_to_fractional", integer_to_fractional);
    bench.add("integer_spread", integer_spread);
    bench.add("loss_restarts_search", loss_restarts_search);
    bench.add("held_loop_off_frequency", held_off_frequency);
    bench.add("cal_frozen", cal_frozen);
    bench.add("cal_overridden", cal_overridden);
    bench.add("band_overridden", band_overridden);
    bench.add("spread_30_khz", [](Bench& b) { spread_on_off(b, 4166); });
    bench.add("spread_33_khz", [](Bench& b) { spread_on_off(b, 3788); });
    bench.add("spread_search_middle", spread_search_middle);
}
