// ---------------------------------------------------------------------------
// bench.hpp      Case runner and loop runs of the logic bench
// ---------------------------------------------------------------------------
#pragma once

#include "measure.hpp"
#include "scenarios.hpp"

#include <cstdint>
#include <functional>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

struct CaseFailure : std::runtime_error
{
    using std::runtime_error::runtime_error;
};

std::string text(const char* format, ...) __attribute__((format(printf, 1, 2)));

inline void require(bool condition, const std::string& reason)
{
    if (!condition)
        throw CaseFailure(reason);
}

// ---------------------------------------------------------------------------
// Cases
// ---------------------------------------------------------------------------

class Bench
{
public:
    explicit Bench(const LoopParams& params);

    const LoopParams& params() const { return params_; }
    const GainLaw&    gain_law() const { return gain_law_; }

    void add(const std::string& name, std::function<void(Bench&)> body);

    // Figures printed after the cases, and notes printed as comments
    void figure(const std::string& name, double value, int decimals);
    void note(const std::string& line);

    // Runs every case, or those named; returns the failures
    int run(const std::vector<std::string>& only);

    std::vector<std::string> names() const;

private:
    struct Entry
    {
        std::string                 name;
        std::function<void(Bench&)> body;
    };

    LoopParams         params_;
    GainLaw            gain_law_;
    std::vector<Entry> cases_;
};

// ---------------------------------------------------------------------------
// One loop run
// ---------------------------------------------------------------------------

struct Events
{
    long lock_rises     = 0;
    long lock_falls     = 0;
    long preset_rises   = 0;
    long cal_done_rises = 0;
    long cal_fail_rises = 0;
    long cal_idle_rises = 0;
    long ready_rises    = 0;
    long ready_falls    = 0;
};

// Mean of s (vq[k] - vq[k-1]) over strong samples, where s is the sign of
// the rounded word of the p of the sample's own window and vq the sensor's
// input. It is taken from the loop's voltages and p, so neither the chop
// that the logic sends nor the sensor's noise and offsets enter it. The
// rounded word, and not the requantised word sent, is the one the logic
// judges samples by.
struct SignalSum
{
    double sum    = 0;
    long   strong = 0;

    double mean() const { return strong > 0 ? sum / static_cast<double>(strong) : 0.0; }
};

// Only one Run may exist at a time: the Verilated logic of a second model
// hangs on its own destruction while the first is alive.
class Run
{
public:
    explicit Run(const LoopParams& params, const ModelSettings& settings = ModelSettings());
    Run(const Run&)            = delete;
    Run& operator=(const Run&) = delete;

    LoopModel&          model() { return *model_; }
    const LogicOutputs& out() const { return model_->logic(); }

    // Configures the registers with rst_n low and releases it
    void start(const Setup& setup);

    // APB transfers; write() fails the case on PSLVERR
    void      write(uint8_t address, uint32_t data);
    ApbResult transfer_write(uint8_t address, uint32_t data);
    ApbResult transfer_read(uint8_t address);
    uint32_t  read(uint8_t address);

    // Reference cycles
    void cycles(long count);
    bool until(const std::function<bool()>& done, long limit);
    long cycle() const { return model_->reference_edges() - start_edge_; }

    // Waits for the sequencer's LOCKED state and returns the cycles taken
    long lock(long limit);

    // Ring frequency over the next count reference cycles
    double window_hz(long count);

    const Events& events() const { return events_; }
    int           code() const { return code_; }

    // REF edges since construction at which READY differed from LOCK of the
    // edge before and cal_done of two edges before
    long ready_mismatches() const { return ready_mismatches_; }
    long first_ready_mismatch() const { return first_ready_mismatch_; }

    // Called at a divider edge where the DAC gain code has changed
    std::function<void(int before, int after)> on_code_step;

    // Called at each divider edge with the word of the window that opens
    // and the MASH error that the word register read for it at smp
    std::function<void(int32_t p, int word)> on_window;

    void             clear_signal() { signal_ = SignalSum(); }
    const SignalSum& signal() const { return signal_; }

private:
    void reference_edge();
    void divider_edge();
    void sample();

    double                     gain_v1_, gain_vctrl_;
    std::unique_ptr<LoopModel> model_;
    long                       start_edge_ = 0;
    Events                     events_;
    LogicOutputs               last_;
    int                        code_   = -1;
    int                        word_   = 128;
    int                        rounded_ = 128;
    int32_t                    p_read_ = 0;
    bool                       have_p_ = false;
    bool                       have_q_ = false;
    double                     last_q_ = 0;
    SignalSum                  signal_;
    bool                       lock_before_          = false;
    bool                       done_before_[2]       = {false, false};
    long                       ready_mismatches_     = 0;
    long                       first_ready_mismatch_ = -1;
};

// Fails the case unless READY followed LOCK and cal_done at every REF edge
void require_ready_followed(const Run& run);

// DAC word from the thermometer and binary cells
int dac_word(const LogicOutputs& out);

// Plain rounding of p to the DAC word
int rounded_word(int32_t p);

// Sample weight of a word: strong words carry the trim's signal
constexpr int strong_distance = 8;
