// ---------------------------------------------------------------------------
// loop.cpp       Event-driven loop around the Verilated logic
// ---------------------------------------------------------------------------
#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

namespace {

// Divider taps in VCO periods after the count end. The chain reads its
// modulus bits from tick 15, and the sample tap is high from tick 8 to 12.
constexpr double modulus_sample_tvco = 15;
constexpr double sample_width_tvco   = 4;
constexpr int    chain_base          = 16;

constexpr int apb_cycle_limit = 1000;

}  // namespace

LoopModel::LoopModel(const LoopParams& params, const ModelSettings& settings)
    : params_(params),
      settings_(settings),
      blocks_(params),
      filter_(params.r_ohm, params.c1_f, params.c2_f),
      sensor_(params, settings.sensor_seed),
      logic_(std::make_unique<Logic>())
{
    if (!(settings.pclk_hz > 0))
        throw ModelError("the APB clock needs a positive frequency");
    if (!(settings.first_count_phase > 0))
        throw ModelError("the first count end must lie after time zero");
    if (params.scope == FitScope::loop && settings.preset_circuit)
        throw ModelError(params.source + ": a loop fit has no preset, so the model needs the preset "
                         "circuit off");

    reference_period_ = 1.0 / params.fref_hz;
    state_            = {settings.start_v1_v, settings.start_vctrl_v};
    ring_input_       = settings.start_vctrl_v;
    count_end_phase_  = settings.first_count_phase;

    schedule(settings.first_ref_s, Kind::ref_rise);
    schedule(0.5 / settings.pclk_hz, Kind::pclk_rise);
    schedule_phase(count_end_phase_, Kind::count_end, divider_run_);
    apply_logic();
}

LoopModel::~LoopModel() = default;

// ---------------------------------------------------------------------------
// Pins and APB
// ---------------------------------------------------------------------------

void LoopModel::set_rst_n(bool level)
{
    inputs_.rst_n = level;
    apply_logic();
}

void LoopModel::set_presetn(bool level)
{
    inputs_.presetn = level;
    apply_logic();
}

ApbResult LoopModel::apb_write(uint8_t address, uint32_t data)
{
    return apb_transfer(true, address, data);
}

ApbResult LoopModel::apb_read(uint8_t address)
{
    return apb_transfer(false, address, 0);
}

ApbResult LoopModel::apb_transfer(bool write, uint8_t address, uint32_t data)
{
    if (apb_ != Apb::idle)
        throw ModelError("an APB transfer is already running");
    apb_request_        = inputs_;
    apb_request_.pwrite = write;
    apb_request_.paddr  = address;
    apb_request_.pwdata = data;
    apb_result_         = ApbResult();
    apb_                = Apb::pending;

    const double period = 1.0 / settings_.pclk_hz;
    for (int cycle = 0; apb_ != Apb::done; ++cycle) {
        if (cycle > apb_cycle_limit) {
            char message[96];
            std::snprintf(message, sizeof message, "APB %s 0x%02x saw no PREADY in %d PCLK cycles",
                          write ? "write to" : "read of", address, apb_cycle_limit);
            throw ModelError(message);
        }
        run_for(period);
    }
    apb_ = Apb::idle;
    return apb_result_;
}

// PREADY is sampled before the edge, and the master moves after it.
void LoopModel::on_pclk_rise()
{
    if (apb_ == Apb::access && logic().pready) {
        apb_result_.data  = logic().prdata;
        apb_result_.error = logic().pslverr;
        apb_              = Apb::done;
    }

    inputs_.pclk = true;
    apply_logic();

    switch (apb_) {
    case Apb::pending:
        inputs_.psel    = true;
        inputs_.penable = false;
        inputs_.pwrite  = apb_request_.pwrite;
        inputs_.paddr   = apb_request_.paddr;
        inputs_.pwdata  = apb_request_.pwdata;
        apb_            = Apb::setup;
        apb_result_.cycles = 1;
        break;
    case Apb::setup:
        inputs_.penable = true;
        apb_            = Apb::access;
        ++apb_result_.cycles;
        break;
    case Apb::access:
        ++apb_result_.cycles;
        break;
    case Apb::done:
        inputs_.psel    = false;
        inputs_.penable = false;
        inputs_.pwrite  = false;
        break;
    case Apb::idle:
        return;
    }
    apply_logic();
}

void LoopModel::set_mash_state(uint32_t acc1, uint32_t acc2, int n)
{
    logic_->set_mash_state(acc1, acc2, n - chain_base);
    apply_logic();
}

void LoopModel::restart_divider(double count_end_phase)
{
    if (!(count_end_phase > phase_) || count_end_phase < last_count_end_ + modulus_sample_tvco) {
        char message[200];
        std::snprintf(message, sizeof message,
                      "the divider cannot restart at ring phase %.3f, which lies behind the ring (%.3f) "
                      "or inside the taps of the cycle that ended at %.3f",
                      count_end_phase, phase_, last_count_end_);
        throw ModelError(message);
    }
    ++divider_run_;
    count_end_phase_ = count_end_phase;
    count_modulus_   = 0;
    schedule_phase(count_end_phase_, Kind::count_end, divider_run_);
}

// ---------------------------------------------------------------------------
// Running
// ---------------------------------------------------------------------------

void LoopModel::run_until_time(double t)
{
    if (t < time_)
        throw ModelError("the model cannot run backwards in time");
    advance(t);
}

void LoopModel::run_ref_cycles(long cycles)
{
    const long last = reference_edges_ + cycles;
    run_until_time(settings_.first_ref_s + static_cast<double>(last - 1) * reference_period_);
}

bool LoopModel::run_until(const std::function<bool()>& done, long max_cycles)
{
    for (long cycle = 0; cycle < max_cycles; ++cycle) {
        run_ref_cycles(1);
        if (done())
            return true;
    }
    return false;
}

// ---------------------------------------------------------------------------
// Analog step between events
// ---------------------------------------------------------------------------

double LoopModel::source_current(double vctrl) const
{
    double current = 0;
    if (up_)
        current += blocks_.up_a(vctrl);
    if (dn_)
        current -= blocks_.dn_a(vctrl);
    if (resetting_)
        current += blocks_.reset_charge_c(vctrl) / params_.pfd_reset_s;
    if (window_open_)
        current -= blocks_.offset_a(vctrl) + dac_scale_ * dac_current_.at(vctrl);
    return current;
}

// With the filter held the ring sets no more than the divider's phase, so
// a loop fit may run a band it lacks there, at its mid-window frequency. The
// step run passes through band 0 at power-up and band 8 in reset so before
// its band override takes hold, and its cycles moved by 1e-6 ns at most
// against the full fit at tt, ss and ff.
double LoopModel::ring_hz_at(double vctrl) const
{
    const BandCurve& curve = held() ? blocks_.held_band(band_) : blocks_.band(band_);
    return ring_scale_ * curve.hz(vctrl);
}

// The sources are held over the step at their value for the midpoint
// voltage of a first solution, which keeps the error second order in the
// step while vctrl moves by up to 50 mV within a window.
LoopFilter::Segment LoopModel::segment_for(double h) const
{
    if (filter_held_) {
        LoopFilter::Segment still;
        still.alpha = state_.vctrl;
        still.d_end = state_.vctrl - state_.v1;
        still.tau   = filter_.tau();
        return still;
    }

    // The preset pulls both nodes towards its level with one time constant,
    // so their difference decays with it too.
    if (presetting()) {
        LoopFilter::Segment settle;
        settle.alpha  = params_.preset_level_v;
        settle.gamma  = state_.vctrl - params_.preset_level_v;
        settle.d_step = state_.vctrl - state_.v1;
        settle.tau    = params_.preset_tau_s;
        return settle;
    }

    const double start   = source_current(state_.vctrl);
    auto         segment = filter_.segment(state_, start);
    if (start != 0.0 && h > 0.0) {
        const double middle = source_current(segment.vctrl(0.5 * h));
        if (middle != start)
            segment = filter_.segment(state_, middle);
    }
    return segment;
}

void LoopModel::record_ring(const RingInput& input, double h, double gained)
{
    const auto hz = [&](double s) { return ring_hz_at(input.at(s)); };
    for (double cycle = std::floor(phase_) + 1; cycle <= phase_ + gained; cycle += 1.0)
        record_.ring.push_back(time_ + phase_crossing(hz, h, cycle - phase_));
}

void LoopModel::advance(double t_stop)
{
    while (true) {
        const bool pending = !timed_.empty() && timed_.top().at <= t_stop;
        if (!pending && time_ >= t_stop)
            break;
        double t_next = pending ? timed_.top().at : t_stop;
        bool   timed  = pending;
        if (settings_.max_step_s > 0 && t_next - time_ > settings_.max_step_s) {
            t_next = time_ + settings_.max_step_s;
            timed  = false;
        }

        // A phase event can end the step early. The sources are then held at
        // their value for the midpoint of the shorter step and the crossing
        // is found again, since a midpoint far beyond the event could lie in
        // a pump's compliance region.
        const double span    = t_next - time_;
        double       h       = span;
        auto         segment = segment_for(h);
        auto         input   = RingInput(segment, params_.vco_pole_s, ring_input_);
        const auto   hz      = [&](double s) { return ring_hz_at(input.at(s)); };
        double       gained  = phase_gain(hz, h);
        bool         phased  = false;
        if (!phased_.empty() && phase_ + gained >= phased_.top().at) {
            const double needed = phased_.top().at - phase_;
            phased              = true;
            gained              = std::max(needed, 0.0);
            h                   = needed > 0.0 ? phase_crossing(hz, span, needed) : 0.0;
            for (int pass = 0; pass < 2 && h > 0.0 && segment.beta != 0.0; ++pass) {
                const auto      shorter = segment_for(h);
                const RingInput refined(shorter, params_.vco_pole_s, ring_input_);
                const auto      rate = [&](double s) { return ring_hz_at(refined.at(s)); };
                if (phase_gain(rate, span) < needed)
                    break;
                segment = shorter;
                input   = refined;
                h       = phase_crossing(rate, span, needed);
            }
        }

        if (recording_ring_)
            record_ring(input, h, gained);
        state_      = segment.state(h);
        ring_input_ = input.at(h);
        phase_ += gained;
        time_ = phased ? time_ + h : t_next;
        if (recording_) {
            record_.trace_time.push_back(time_);
            record_.trace_vctrl.push_back(state_.vctrl);
        }

        if (phased) {
            const Event event = phased_.top();
            phased_.pop();
            handle(event);
        } else if (timed) {
            const Event event = timed_.top();
            timed_.pop();
            handle(event);
        }
    }
}

// ---------------------------------------------------------------------------
// Events
// ---------------------------------------------------------------------------

void LoopModel::schedule(double t, Kind kind, long token)
{
    timed_.push({t, order_++, kind, token});
}

void LoopModel::schedule_phase(double phase, Kind kind, long token)
{
    phased_.push({phase, order_++, kind, token});
}

void LoopModel::apply_logic()
{
    logic_->apply(inputs_);
    const LogicOutputs& out = logic_->outputs();

    if (presetting() && !out.preset && !filter_held_) {
        state_.vctrl += params_.preset_release_vctrl_v;
        state_.v1    += params_.preset_release_v1_v;
    }
    preset_ = out.preset;

    if (pfd_enabled_ && !out.pfd_en)
        up_ = dn_ = resetting_ = false;
    pfd_enabled_ = out.pfd_en;
    if (held_until_enable_ && out.pfd_en)
        filter_held_ = held_until_enable_ = false;

    band_ = out.band;
    // The DAC table is built only while a window is open, so a selection
    // that changes between windows, such as gain code 0 at power-up, is
    // never looked up.
    const DacSelect select{out.th, out.bn, out.gain};
    if (select.thermometer != dac_.thermometer || select.binary != dac_.binary ||
        select.gain_code != dac_.gain_code) {
        dac_       = select;
        dac_ready_ = false;
    }
    if (window_open_ && !dac_ready_) {
        dac_current_ = blocks_.dac_table(dac_);
        dac_ready_   = true;
    }
}

void LoopModel::pfd_reference_edge()
{
    if (!pfd_enabled_ || resetting_)
        return;
    if (dn_) {
        dn_        = false;
        resetting_ = true;
        schedule(time_ + params_.pfd_reset_s, Kind::pfd_reset_end, ++reset_token_);
    } else {
        up_ = true;
    }
}

void LoopModel::pfd_divider_edge()
{
    if (!pfd_enabled_ || resetting_)
        return;
    if (up_) {
        up_        = false;
        resetting_ = true;
        schedule(time_ + params_.pfd_reset_s, Kind::pfd_reset_end, ++reset_token_);
    } else {
        dn_ = true;
    }
}

void LoopModel::handle(const Event& event)
{
    const double half_ref  = 0.5 * reference_period_;
    const double pclk      = 1.0 / settings_.pclk_hz;
    const double e_delay   = params_.div_e_delay_s;

    switch (event.kind) {
    // Reference and APB clocks
    case Kind::ref_rise:
        ++reference_edges_;
        if (recording_)
            record_.ref.push_back(time_);
        pfd_reference_edge();
        inputs_.refclk = true;
        apply_logic();
        schedule(time_ + half_ref, Kind::ref_fall);
        schedule(settings_.first_ref_s + static_cast<double>(reference_edges_) * reference_period_,
                 Kind::ref_rise);
        if (on_reference_edge)
            on_reference_edge();
        break;
    case Kind::ref_fall:
        inputs_.refclk = false;
        apply_logic();
        break;
    case Kind::pclk_rise:
        on_pclk_rise();
        schedule(time_ + 0.5 * pclk, Kind::pclk_fall);
        schedule(time_ + pclk, Kind::pclk_rise);
        break;
    case Kind::pclk_fall:
        inputs_.pclk = false;
        apply_logic();
        break;

    // Divider count and taps
    case Kind::count_end:
        if (event.token != divider_run_)
            break;
        last_count_end_ = event.at;
        schedule(time_ + e_delay, Kind::win_rise, count_modulus_);
        schedule_phase(event.at + params_.div_div_tvco, Kind::tap_div);
        schedule_phase(event.at + params_.div_win_tvco, Kind::tap_win_fall);
        schedule_phase(event.at + params_.div_smp_tvco, Kind::tap_smp_rise);
        schedule_phase(event.at + params_.div_smp_tvco + sample_width_tvco, Kind::tap_smp_fall);
        schedule_phase(event.at + modulus_sample_tvco, Kind::modulus_sample, divider_run_);
        break;
    case Kind::modulus_sample:
        if (event.token != divider_run_)
            break;
        count_modulus_ = chain_base + logic().m;
        count_end_phase_ += count_modulus_;
        schedule_phase(count_end_phase_, Kind::count_end, divider_run_);
        break;
    case Kind::tap_div:
        schedule(time_ + e_delay, Kind::div_rise);
        break;
    case Kind::tap_win_fall:
        schedule(time_ + e_delay, Kind::win_fall);
        break;
    case Kind::tap_smp_rise:
        schedule(time_ + e_delay, Kind::smp_rise);
        break;
    case Kind::tap_smp_fall:
        schedule(time_ + e_delay, Kind::smp_fall);
        break;

    // Divider outputs
    case Kind::win_rise:
        ++divider_edges_;
        window_open_ = true;
        if (!held())
            state_.vctrl -= dac_scale_ * blocks_.dac_window_charge_c(dac_, state_.vctrl) / params_.c2_f;
        if (recording_)
            record_.divider.push_back({time_, static_cast<int>(event.token)});
        inputs_.win = true;
        apply_logic();
        if (on_divider_edge)
            on_divider_edge();
        break;
    case Kind::win_fall:
        window_open_ = false;
        inputs_.win  = false;
        apply_logic();
        break;
    case Kind::smp_rise:
        sample_.v1    = state_.v1;
        sample_.vctrl = state_.vctrl;
        sample_.chop  = logic().chop;
        sample_.hold  = logic().sensor_hold;
        sample_.bit   = sensor_.sample(sample_.v1, sample_.vctrl, sample_.chop, sample_.hold);
        inputs_.smp   = true;
        apply_logic();
        if (on_sample)
            on_sample();
        break;
    case Kind::smp_fall:
        inputs_.smp    = false;
        inputs_.bit_in = sample_.bit;
        apply_logic();
        break;
    case Kind::div_rise:
        if (recording_)
            record_.div.push_back(time_);
        pfd_divider_edge();
        break;
    case Kind::pfd_reset_end:
        if (event.token == reset_token_)
            resetting_ = false;
        break;
    }
}
