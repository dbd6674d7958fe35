// ---------------------------------------------------------------------------
// scenarios.cpp  Register map and standard runs of the loop model
// ---------------------------------------------------------------------------
#include "scenarios.hpp"

#include "jitter.hpp"
#include "loop_measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <limits>

namespace {

std::string hex(uint8_t address)
{
    char text[8];
    std::snprintf(text, sizeof text, "0x%02X", address);
    return text;
}

void write(LoopModel& model, uint8_t address, uint32_t data)
{
    const ApbResult result = model.apb_write(address, data);
    if (result.error)
        throw ModelError("the register block refused the write of " + std::to_string(data) +
                         " to " + hex(address));
}

// Waits for the sequencer's LOCKED state, where sensor_hold falls and the
// trim starts.
void wait_for_locked(LoopModel& model, long cycles)
{
    if (!model.run_until([&] { return !model.logic().sensor_hold; }, cycles))
        throw ModelError("no LOCK within " + std::to_string(cycles) + " reference cycles");
}

}  // namespace

// ---------------------------------------------------------------------------
// Register settings
// ---------------------------------------------------------------------------

uint32_t frequency_word(double nf)
{
    const double steps = std::round(nf / fraction_unit);
    if (!(nf >= 16 && nf < 32))
        throw ModelError("N.F of " + std::to_string(nf) + " does not fit the frequency register");
    return static_cast<uint32_t>(steps);
}

uint32_t spread_step(double nf, double ppm, int half_cycles)
{
    if (half_cycles <= 0)
        throw ModelError("the spread needs a positive half period");
    const double depth = ppm * 1e-6 * nf * 4294967296.0;   // 2^-32 units
    return static_cast<uint32_t>(std::floor(depth / half_cycles));
}

uint32_t control_word(const Setup& setup)
{
    return (setup.enable ? 1u : 0u) | (setup.band_override ? 1u << 1 : 0u) |
           (static_cast<uint32_t>(setup.cal_mode & 3) << 2) |
           (setup.ssc_enable ? 1u << 4 : 0u) | (setup.requant ? 1u << 5 : 0u);
}

void configure(LoopModel& model, const Setup& setup, bool release)
{
    const double pause = 80e-9;
    model.set_presetn(false);
    model.set_rst_n(false);
    model.run_for(pause);
    model.set_presetn(true);
    model.run_for(pause);

    write(model, reg::timers,
          static_cast<uint32_t>(setup.preset_cycles) << 16 | static_cast<uint32_t>(setup.settle_cycles));
    write(model, reg::freq, frequency_word(setup.nf));
    if (setup.ssc_enable) {
        write(model, reg::ssc_step, spread_step(setup.nf, setup.ssc_ppm, setup.ssc_half));
        write(model, reg::ssc_half, static_cast<uint32_t>(setup.ssc_half));
    }
    write(model, reg::band, static_cast<uint32_t>(setup.band));
    write(model, reg::gain, static_cast<uint32_t>(setup.gain_code));
    write(model, reg::acc1, setup.acc1);
    write(model, reg::acc2, setup.acc2);
    write(model, reg::ctrl, control_word(setup));

    if (release)
        model.set_rst_n(true);
}

// ---------------------------------------------------------------------------
// Trim and spur
// ---------------------------------------------------------------------------

namespace {

// DAC word of p as dac_word rounds it, for the check that each window's cells
// belong to the p that was read for it. The requantiser moves the word sent
// by 4 LSB at most, and a window paired with the wrong p misses by far more.
int dac_word_of(int32_t p)
{
    const int level = 128 + ((p + 4096) >> 13);
    return std::clamp(level, 0, 255);
}

constexpr int requant_reach = 4;

int word_of(const LogicOutputs& out)
{
    return 8 * __builtin_popcount(out.th) + static_cast<int>(out.bn);
}

SpurRun spur_at_code(LoopModel& model, const TrimOptions& options, int code,
                     std::vector<QuantCycle>* quant = nullptr)
{
    const LoopParams& params = model.blocks().params();

    write(model, reg::gain, static_cast<uint32_t>(code));
    Setup held;
    held.cal_mode = cal_override;
    held.requant  = options.requant;
    write(model, reg::ctrl, control_word(held));
    model.run_ref_cycles(options.settle_cycles);
    if (model.logic().gain != code)
        throw ModelError("the DAC gain code did not follow the override to " + std::to_string(code));

    // Charge error of each window. The word register loads p at smp, and
    // the MASH moves on at the window's own edge, so p is taken at smp.
    const AnalogBlocks& blocks = model.blocks();
    bool                loaded = false;
    int32_t             p_raw  = 0;
    if (quant != nullptr) {
        quant->clear();
        model.on_sample = [&] {
            p_raw  = model.logic().p;
            loaded = true;
        };
        model.on_divider_edge = [&] {
            const LogicOutputs& out = model.logic();
            if (!loaded)
                return;
            const int miss = std::abs(word_of(out) - dac_word_of(p_raw));
            if (miss > (options.requant ? requant_reach : 0))
                throw ModelError("the DAC cells of a window do not match the word of its p");
            const DacSelect select{out.th, out.bn, out.gain};
            const double    vctrl = model.filter_state().vctrl;
            const double    tvco  = 1.0 / model.ring_hz();
            const double    p     = p_raw * fraction_unit;
            const double    dac_c = blocks.dac_table(select).at(vctrl) * params.div_win_tvco * tvco +
                                 blocks.dac_window_charge_c(select, vctrl);
            quant->push_back({p, blocks.up_a(vctrl) * p * tvco - dac_c});
        };
    }

    model.clear_record();
    model.record_ring_edges(true);
    model.run_ref_cycles(options.spur_cycles);
    model.record_ring_edges(false);
    model.on_sample       = nullptr;
    model.on_divider_edge = nullptr;
    if (!model.logic().lock)
        throw ModelError("LOCK fell during the spur record at code " + std::to_string(code));

    SpurSettings settings;
    settings.nominal_hz    = options.nf * params.fref_hz;
    settings.min_offset_hz = options.spur_min_hz;
    settings.max_offset_hz = params.fref_hz / 2;

    SpurRun run;
    run.code = code;
    run.spur       = extract_spur(model.record().ring, settings);
    run.band_rms_s = edge_band_rms_s(model.record().ring);
    model.clear_record();
    return run;
}

}  // namespace

TrimResult run_trim(const LoopParams& params, const TrimOptions& options)
{
    ModelSettings settings;
    settings.sensor_seed = options.seed;
    LoopModel model(params, settings);
    model.set_sensor_noise_scale(options.noise_scale);

    Setup setup;
    setup.nf            = options.nf;
    setup.gain_code     = options.from_code;
    setup.settle_cycles = 16;
    setup.preset_cycles = 16;
    setup.requant       = options.requant;
    configure(model, setup);
    const double release = model.time();

    TrimResult result;
    model.on_reference_edge = [&, fail = false]() mutable {
        if (model.logic().cal_fail && !fail)
            ++result.cal_fail_rises;
        fail = model.logic().cal_fail;
    };

    // Lock, then the trim from its start code
    wait_for_locked(model, options.lock_cycles);
    const double start = model.time();
    result.lock_us     = (start - release) * 1e6;
    result.band        = model.logic().band;
    if (model.logic().gain != options.from_code)
        throw ModelError("the trim started at code " + std::to_string(model.logic().gain) +
                         ", not " + std::to_string(options.from_code));

    if (!model.run_until([&] { return model.logic().cal_done; }, options.cal_cycles))
        throw ModelError("no cal_done within " + std::to_string(options.cal_cycles) +
                         " reference cycles of LOCK (" + std::to_string(result.cal_fail_rises) +
                         " cal_fail reports)");
    result.cal_done = true;
    result.lms_us   = (model.time() - start) * 1e6;

    // Tracking
    double code_sum = 0, vctrl_sum = 0;
    result.code_low  = 255;
    result.code_high = 0;
    for (long cycle = 0; cycle < options.track_cycles; ++cycle) {
        model.run_ref_cycles(1);
        const int code = model.logic().gain;
        code_sum += code;
        vctrl_sum += model.filter_state().vctrl;
        result.code_low  = std::min(result.code_low, code);
        result.code_high = std::max(result.code_high, code);
    }
    result.trimmed_code = code_sum / static_cast<double>(options.track_cycles);
    result.vctrl_v      = vctrl_sum / static_cast<double>(options.track_cycles);
    if (!model.logic().lock)
        throw ModelError("LOCK fell during the tracking");
    model.on_reference_edge = nullptr;

    // Spur at the trimmed code and at mid-code
    result.trimmed = spur_at_code(model, options, static_cast<int>(std::lround(result.trimmed_code)),
                                  &result.quant);
    result.quant_edges_s = result.trimmed.band_rms_s;
    result.middle  = spur_at_code(model, options, 128);
    return result;
}

// ---------------------------------------------------------------------------
// Phase step of the transistor run
// ---------------------------------------------------------------------------
// The transistor run straps its registers, so its detector sees REF edge
// enable_edge first and its MASH leaves the strapped state at the third
// divider edge after the release. Here the registers are written over APB
// with the sequencer idle, the enable follows once the crossings have
// settled, and the run's own timeline is laid back from the first enabled
// REF edge. vctrl and v1 are held at their start until pfd_en rises, as the
// preset block holds them in the transistor run, and the MASH is set to the
// strapped state after the second divider edge that follows the release.

namespace {

struct StepCase
{
    double        tref = 0;
    double        lead = 0;   // first DIV edge after the first enabled REF edge
    int           n    = 0;
    Setup         setup;
    Setup         idle;
    ModelSettings settings;
};

StepCase step_case(const LoopParams& params, const StepOptions& options)
{
    StepCase run;
    run.tref = 1.0 / params.fref_hz;
    run.lead = 2.0 / (options.nf * params.fref_hz) + options.phase_step_s;
    run.n    = static_cast<int>(std::floor(options.nf));

    run.settings.preset_circuit    = false;
    run.settings.start_vctrl_v     = options.vctrl_v;
    run.settings.start_v1_v        = options.v1_v;
    run.settings.first_count_phase = 20;

    run.setup.nf            = options.nf;
    run.setup.band_override = true;
    run.setup.band          = options.band;
    run.setup.cal_mode      = cal_override;
    run.setup.gain_code     = options.gain_code;
    run.setup.settle_cycles = 0;
    run.setup.preset_cycles = 0;
    run.idle                = run.setup;
    run.idle.enable         = false;
    return run;
}

// Registers written with the sequencer idle, then the enable
void start_step_model(LoopModel& model, const StepCase& run)
{
    model.set_filter_held(true);
    configure(model, run.idle);
    model.run_ref_cycles(64);
    write(model, reg::ctrl, control_word(run.setup));
}

// Time of the REF edge that the enabled detector sees first. pfd_en is read
// a quarter period ahead of each REF edge, since it may rise at the falling
// edge of refclk, and a check at a REF edge would then take the next edge.
double first_enabled_reference(const LoopParams& params, const StepCase& run)
{
    LoopModel model(params, run.settings);
    start_step_model(model, run);
    model.run_ref_cycles(1);
    for (long cycle = 0; cycle < 64; ++cycle) {
        model.run_for(0.75 * run.tref);
        const bool enabled = model.logic().pfd_en;
        model.run_ref_cycles(1);
        if (enabled)
            return model.time();
    }
    throw ModelError("pfd_en did not rise within 64 REF cycles of the enable");
}

// The compared cycles of a placed run, from the first enabled REF edge
StepResult step_cycles(LoopModel& model, const StepOptions& options, double ref_enable, double release,
                       long divider_before)
{
    const double tref = model.reference_period();
    model.run_ref_cycles(options.cycles);
    const auto& done = model.record();
    const auto  enable_at = std::lower_bound(done.ref.begin(), done.ref.end(), ref_enable - 0.25 * tref);
    if (enable_at == done.ref.begin() || enable_at == done.ref.end())
        throw ModelError("the first enabled REF edge is missing from the record");
    const std::vector<double> references(enable_at - 1, done.ref.end());
    const auto cycles = reference_cycles(references, done.div, done.trace_time, done.trace_vctrl);

    StepResult result;
    result.divider_edges_before = divider_before;
    result.mash_steps           = std::max(0L, divider_before - 2);
    for (size_t j = 0; j < cycles.size() && static_cast<long>(j) < options.cycles; ++j) {
        StepCycle cycle;
        cycle.cycle           = static_cast<int>(j + 1);
        cycle.ref_s           = cycles[j].end_time - release;
        cycle.div_minus_ref_s = cycles[j].phase_error;
        cycle.vctrl_v         = cycles[j].mean_vctrl;
        if (std::isnan(cycle.div_minus_ref_s))
            throw ModelError("no DIV edge paired with REF edge " + std::to_string(j + 1));

        const double div_time = cycles[j].end_time + cycle.div_minus_ref_s;
        for (const DividerCycle& divider : done.divider)
            if (divider.edge_s <= div_time)
                cycle.modulus = divider.modulus;
        result.cycles.push_back(cycle);
    }
    if (static_cast<long>(result.cycles.size()) < options.cycles)
        throw ModelError("the run holds fewer reference cycles than asked for");
    return result;
}

// Divider edges as they fall from the running divider
StepResult run_step_free(const LoopParams& params, const StepOptions& options, StepCase run,
                         double ref_enable)
{
    for (int pass = 0; pass < 12; ++pass) {
        LoopModel model(params, run.settings);
        start_step_model(model, run);

        // Equivalent release, MASH strapped after two divider edges
        const double release = ref_enable - (options.enable_edge - 1) * run.tref - options.release_lead_s;
        if (release <= model.time())
            throw ModelError("the enable came too late to lay back the release");
        model.run_until_time(release);
        model.hold_filter_until_enable();
        model.record_edges(true);

        long divider_edges = 0;
        model.on_divider_edge = [&] {
            if (++divider_edges == 2)
                model.set_mash_state(options.acc1, options.acc2, run.n);
        };
        model.run_until_time(ref_enable - 0.5 * run.tref);
        const long divider_before = divider_edges;
        if (!model.logic().pfd_en)
            throw ModelError("pfd_en was low ahead of the first enabled REF edge");
        model.run_ref_cycles(2);
        model.on_divider_edge = nullptr;

        // DIV placement against the first enabled REF edge
        const auto& record    = model.record();
        const auto  first_div = std::upper_bound(record.div.begin(), record.div.end(), ref_enable);
        if (first_div == record.div.end())
            throw ModelError("no DIV edge followed the first enabled REF edge");
        const double error = *first_div - ref_enable - run.lead;
        if (std::fabs(error) > 1e-15) {
            run.settings.first_count_phase -= error * model.ring_hz();
            if (run.settings.first_count_phase <= 1)
                run.settings.first_count_phase += 1e3;
            continue;
        }
        return step_cycles(model, options, ref_enable, release, divider_before);
    }
    throw ModelError("the divider could not be placed against the first enabled REF edge");
}

// A given count of divider edges before the first enabled REF edge. The
// divider restarts one reference period ahead of the release, so no edge of
// the running divider falls inside the count, and the first count end after
// the restart is placed so that the DIV edge of the cycle after the count
// lies at the lead. The MASH is set at the first and at the second edge, so
// both cycles ahead of its first step count N, as in the strapped run.
StepResult run_step_counted(const LoopParams& params, const StepOptions& options, const StepCase& run,
                            double ref_enable)
{
    const long   count   = options.divider_edges_before;
    const double release = ref_enable - (options.enable_edge - 1) * run.tref - options.release_lead_s;
    const double restart = release - run.tref;
    const auto   unplaced = [&](const std::string& reason) {
        return ModelError(std::to_string(count) + " divider edges cannot be placed between the release "
                          "and the first enabled REF edge: " + reason);
    };

    bool   guessed = false;
    double offset  = 0;   // periods from the restart to the first count end
    for (int pass = 0; pass < 12; ++pass) {
        LoopModel model(params, run.settings);
        start_step_model(model, run);
        if (restart <= model.time())
            throw ModelError("the enable came too late to lay back the release");
        model.run_until_time(restart);
        const double ring_hz = model.ring_hz();
        if (!guessed) {
            offset  = (ref_enable + run.lead - restart) * ring_hz - params.div_div_tvco -
                      static_cast<double>(count) * options.nf;
            guessed = true;
        }

        // The first edge can lie no nearer the restart than the taps of the
        // last cycle allow, which is well ahead of the release.
        if (offset < 16)
            throw unplaced("the first would fall " +
                           std::to_string((release - restart - offset / ring_hz) * 1e9) +
                           " ns ahead of the release");
        model.restart_divider(model.ring_phase() + offset);

        std::vector<double> edges;
        model.on_divider_edge = [&] {
            edges.push_back(model.time());
            if (edges.size() <= 2)
                model.set_mash_state(options.acc1, options.acc2, run.n);
        };
        model.run_until_time(release);
        model.hold_filter_until_enable();
        model.record_edges(true);
        model.run_until_time(ref_enable - 0.5 * run.tref);
        if (!model.logic().pfd_en)
            throw ModelError("pfd_en was low ahead of the first enabled REF edge");
        model.run_ref_cycles(2);
        model.on_divider_edge = nullptr;

        // DIV of the cycle that ends the count against the first enabled REF edge
        if (static_cast<long>(edges.size()) <= count)
            throw ModelError("fewer than " + std::to_string(count + 1) +
                             " divider edges followed the restart");
        const auto& record = model.record();
        const auto  placed = std::upper_bound(record.div.begin(), record.div.end(), edges[count]);
        if (placed == record.div.end())
            throw ModelError("no DIV edge followed divider edge " + std::to_string(count + 1));
        const double error = *placed - ref_enable - run.lead;
        if (std::fabs(error) > 1e-15) {
            offset -= error * ring_hz;
            continue;
        }

        // The count and the first DIV edge the detector sees, as placed
        if (edges.front() <= release)
            throw unplaced("the first falls " + std::to_string((release - edges.front()) * 1e9) +
                           " ns ahead of the release");
        const long before = std::count_if(edges.begin(), edges.end(),
                                          [&](double t) { return t > release && t < ref_enable; });
        if (before != count)
            throw unplaced(std::to_string(before) + " fall there with the DIV edge at its lead");
        if (std::upper_bound(record.div.begin(), record.div.end(), ref_enable) != placed)
            throw unplaced("another DIV edge comes first after the REF edge");
        return step_cycles(model, options, ref_enable, release, before);
    }
    throw unplaced("the placement did not converge");
}

}  // namespace

StepResult run_step(const LoopParams& params, const StepOptions& options)
{
    require_band(params, options.band);
    require_gain_code(params, options.gain_code);

    const StepCase run        = step_case(params, options);
    const double   ref_enable = first_enabled_reference(params, run);
    if (options.divider_edges_before > 0)
        return run_step_counted(params, options, run, ref_enable);
    return run_step_free(params, options, run, ref_enable);
}

// ---------------------------------------------------------------------------
// Cold start and spread
// ---------------------------------------------------------------------------

ColdStartResult run_cold_start(const LoopParams& params, const ColdStartOptions& options)
{
    ModelSettings settings;
    settings.sensor_seed = options.seed;
    LoopModel model(params, settings);

    Setup setup;
    setup.nf = options.nf;
    configure(model, setup);
    const double release = model.time();

    ColdStartResult result;
    model.on_reference_edge = [&, preset = false, fail = false]() mutable {
        const LogicOutputs& out = model.logic();
        if (out.preset && !preset)
            ++result.searches;
        if (out.cal_fail && !fail)
            ++result.cal_fail_rises;
        preset = out.preset;
        fail   = out.cal_fail;
        if (out.lock && !result.locked) {
            result.locked  = true;
            result.lock_us = (model.time() - release) * 1e6;
        }
    };
    result.cal_done = model.run_until([&] { return model.logic().cal_done; }, options.max_cycles);
    if (result.cal_done)
        result.cal_done_us = (model.time() - release) * 1e6;
    result.band = model.logic().band;
    model.on_reference_edge = nullptr;
    return result;
}

SpreadResult run_spread(const LoopParams& params, const SpreadOptions& options)
{
    ModelSettings settings;
    settings.sensor_seed = options.seed;
    LoopModel model(params, settings);

    Setup setup;
    setup.nf            = options.nf;
    setup.settle_cycles = 16;
    setup.preset_cycles = 16;
    configure(model, setup);

    wait_for_locked(model, options.lock_cycles);
    if (!model.run_until([&] { return model.logic().cal_done; }, options.cal_cycles))
        throw ModelError("no cal_done within " + std::to_string(options.cal_cycles) +
                         " reference cycles of LOCK");

    SpreadResult result;
    double code_sum = 0;
    const long before = 32768;
    for (long cycle = 0; cycle < before; ++cycle) {
        model.run_ref_cycles(1);
        code_sum += model.logic().gain;
    }
    result.trimmed_code = code_sum / before;

    // Spread on, with the step and half period written first
    write(model, reg::ssc_step, spread_step(options.nf, options.ppm, options.half_cycles));
    write(model, reg::ssc_half, static_cast<uint32_t>(options.half_cycles));
    setup.ssc_enable = true;
    write(model, reg::ctrl, control_word(setup));

    code_sum         = 0;
    result.code_low  = 255;
    result.code_high = 0;
    result.min_hz    = std::numeric_limits<double>::infinity();
    result.max_hz    = 0;
    // Frequency over windows of 128 reference cycles, which span whole
    // periods of the modulator at F = 1/64 and leave the spread's triangle.
    const long window = 128;
    bool   lock = true, done = true, fail = model.logic().cal_fail;
    double phase = model.ring_phase(), time = model.time();
    for (long cycle = 1; cycle <= options.spread_cycles; ++cycle) {
        model.run_ref_cycles(1);
        const LogicOutputs& out = model.logic();
        code_sum += out.gain;
        result.code_low  = std::min(result.code_low, out.gain);
        result.code_high = std::max(result.code_high, out.gain);
        result.lock_falls += lock && !out.lock;
        result.cal_done_falls += done && !out.cal_done;
        result.cal_fail_rises += !fail && out.cal_fail;
        lock = out.lock;
        done = out.cal_done;
        fail = out.cal_fail;

        if (cycle % window == 0) {
            const double hz = (model.ring_phase() - phase) / (model.time() - time);
            result.min_hz   = std::min(result.min_hz, hz);
            result.max_hz   = std::max(result.max_hz, hz);
            phase           = model.ring_phase();
            time            = model.time();
        }
    }
    result.spread_code  = code_sum / static_cast<double>(options.spread_cycles);
    result.cal_done_end = model.logic().cal_done;
    return result;
}
