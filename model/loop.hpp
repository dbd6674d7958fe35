// ---------------------------------------------------------------------------
// loop.hpp       Event-driven loop around the Verilated logic
// ---------------------------------------------------------------------------
#pragma once

#include "blocks.hpp"
#include "filter.hpp"
#include "logic.hpp"
#include "phase.hpp"
#include "sensor.hpp"

#include <cstdint>
#include <functional>
#include <memory>
#include <queue>
#include <stdexcept>
#include <vector>

struct ModelSettings
{
    double   pclk_hz           = 25e6;
    uint64_t sensor_seed       = 1;
    double   start_vctrl_v     = 0.325;
    double   start_v1_v        = 0.325;
    bool     preset_circuit    = true;    // preset drives vctrl and v1 while asserted
    double   first_ref_s       = 1e-9;    // first REF rising edge
    double   first_count_phase = 20;      // ring cycles from time zero to the first count end
    double   max_step_s        = 0;       // longest step between events, none when zero
};

struct ApbResult
{
    uint32_t data   = 0;
    bool     error  = false;   // PSLVERR
    int      cycles = 0;       // PCLK cycles from setup to completion
};

struct DividerCycle
{
    double edge_s  = 0;   // E, the rising edge of win
    int    modulus = 0;   // VCO periods counted up to this edge, 0 after a restart
};

// Edge times kept while recording is on
struct EdgeRecord
{
    std::vector<double>       ref;
    std::vector<double>       div;
    std::vector<DividerCycle> divider;
    std::vector<double>       ring;
    std::vector<double>       trace_time;
    std::vector<double>       trace_vctrl;
};

struct ModelError : std::runtime_error
{
    using std::runtime_error::runtime_error;
};

// Keep one LoopModel alive at a time. The Verilated logic registers its
// scopes with the shared Verilator context, and destroying a second model
// while the first lives hangs on that context's lock.
class LoopModel
{
public:
    explicit LoopModel(const LoopParams& params, const ModelSettings& settings = {});
    ~LoopModel();

    // Pins of the logic
    void set_rst_n(bool level);
    void set_presetn(bool level);

    // APB3 transfers, each run in loop time from the next PCLK edge
    ApbResult apb_write(uint8_t address, uint32_t data);
    ApbResult apb_read(uint8_t address);

    // Running
    void run_until_time(double t);
    void run_for(double seconds) { run_until_time(time_ + seconds); }
    void run_ref_cycles(long cycles);
    // Runs one REF edge at a time until done() holds or max_cycles edges
    // have passed, and returns whether it held.
    bool run_until(const std::function<bool()>& done, long max_cycles);

    // Observers, called after the logic has seen the edge
    std::function<void()> on_reference_edge;
    std::function<void()> on_divider_edge;
    std::function<void()> on_sample;

    struct Sample
    {
        double v1    = 0;
        double vctrl = 0;
        bool   chop  = false;
        bool   hold  = false;
        bool   bit   = false;   // reaches bit_in at the fall of smp
    };
    const Sample& last_sample() const { return sample_; }

    // State
    double              time() const { return time_; }
    const LogicOutputs& logic() const { return logic_->outputs(); }
    FilterState         filter_state() const { return state_; }
    double              charge_voltage() const { return filter_.charge_voltage(state_); }
    double              ring_phase() const { return phase_; }
    double              ring_hz() const { return ring_hz_at(ring_input_); }
    long                reference_edges() const { return reference_edges_; }
    long                divider_edges() const { return divider_edges_; }
    double              reference_period() const { return reference_period_; }
    const AnalogBlocks& blocks() const { return blocks_; }
    const LoopFilter&   filter() const { return filter_; }

    // Recording
    void              record_edges(bool on) { recording_ = on; }
    void              record_ring_edges(bool on) { recording_ring_ = on; }
    const EdgeRecord& record() const { return record_; }
    void              clear_record() { record_ = EdgeRecord(); }

    // Test hooks on the analog side
    void set_sensor_bit(SensorBit mode) { sensor_.set_bit_mode(mode); }
    void set_sensor_noise_scale(double scale) { sensor_.set_noise_scale(scale); }
    void set_sensor_offsets(double ahead_v, double after_v) { sensor_.set_offsets(ahead_v, after_v); }
    void set_dac_gain_error(double error) { dac_scale_ = 1.0 + error; }
    void set_ring_offset_ppm(double ppm) { ring_scale_ = 1.0 + ppm * 1e-6; }
    void set_filter_held(bool held) { filter_held_ = held; }
    void hold_filter_until_enable() { filter_held_ = held_until_enable_ = true; }

    // MASH state as a strap of its reset values leaves it, set now
    void set_mash_state(uint32_t acc1, uint32_t acc2, int n);

    // Drops the divider's pending count and ends its next count at the given
    // ring phase. Throws ModelError if that count would end before the taps
    // of the last cycle have run.
    void restart_divider(double count_end_phase);

private:
    enum class Kind {
        ref_rise, ref_fall, pclk_rise, pclk_fall,
        win_rise, win_fall, smp_rise, smp_fall, div_rise, pfd_reset_end,
        count_end, tap_div, tap_win_fall, tap_smp_rise, tap_smp_fall, modulus_sample
    };

    struct Event
    {
        double at;      // time for timed events, ring phase for phase events
        long   order;
        Kind   kind;
        long   token;
        bool operator>(const Event& other) const
        {
            return at != other.at ? at > other.at : order > other.order;
        }
    };
    using EventQueue = std::priority_queue<Event, std::vector<Event>, std::greater<Event>>;

    // Time stepping
    bool presetting() const { return settings_.preset_circuit && preset_; }
    bool held() const { return filter_held_ || presetting(); }
    void                advance(double t_stop);
    LoopFilter::Segment segment_for(double h) const;
    double              source_current(double vctrl) const;
    double              ring_hz_at(double vctrl) const;
    void                record_ring(const RingInput& input, double h, double gained);

    // Events
    void schedule(double t, Kind kind, long token = 0);
    void schedule_phase(double phase, Kind kind, long token = 0);
    void handle(const Event& event);
    void apply_logic();
    void on_pclk_rise();
    ApbResult apb_transfer(bool write, uint8_t address, uint32_t data);
    void pfd_reference_edge();
    void pfd_divider_edge();

    LoopParams     params_;
    ModelSettings  settings_;
    AnalogBlocks   blocks_;
    LoopFilter     filter_;
    Sensor         sensor_;
    std::unique_ptr<Logic> logic_;
    LogicInputs    inputs_;

    double      time_  = 0;
    double      phase_ = 0;
    FilterState state_;
    double      ring_input_ = 0;   // vctrl after the ring's pole
    double      reference_period_ = 0;

    EventQueue timed_;
    EventQueue phased_;
    long       order_ = 0;

    // Divider
    double count_end_phase_ = 0;
    double last_count_end_  = 0;   // phase of the last count end
    int    count_modulus_   = 0;
    long   divider_edges_   = 0;
    long   divider_run_     = 0;   // counts and modulus reads of older runs are dropped

    // Detector, pump and window
    bool      up_ = false, dn_ = false, resetting_ = false;
    long      reset_token_   = 0;
    bool      window_open_   = false;
    bool      pfd_enabled_   = false;
    bool      preset_        = false;
    int       band_          = 0;
    DacSelect    dac_;
    CurrentTable dac_current_;
    bool         dac_ready_ = false;
    Sample    sample_;
    long      reference_edges_ = 0;

    // APB
    enum class Apb { idle, pending, setup, access, done };
    Apb       apb_ = Apb::idle;
    LogicInputs apb_request_;
    ApbResult apb_result_;

    // Hooks
    double dac_scale_   = 1;
    double ring_scale_  = 1;
    bool   filter_held_ = false;
    bool   held_until_enable_ = false;

    bool       recording_      = false;
    bool       recording_ring_ = false;
    EdgeRecord record_;
};
