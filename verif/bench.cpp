// ---------------------------------------------------------------------------
// bench.cpp      Case runner and loop runs of the logic bench
// ---------------------------------------------------------------------------
#include "bench.hpp"

#include <algorithm>
#include <bitset>
#include <cmath>
#include <cstdarg>
#include <cstdio>

std::string text(const char* format, ...)
{
    char    buffer[512];
    va_list arguments;
    va_start(arguments, format);
    std::vsnprintf(buffer, sizeof buffer, format, arguments);
    va_end(arguments);
    return buffer;
}

namespace {

std::vector<double> factors_by_code(const LoopParams& params)
{
    const AnalogBlocks  blocks(params);
    std::vector<double> factors;
    for (int code = 0; code < 256; ++code)
        factors.push_back(blocks.gain_factor(code));
    return factors;
}

}  // namespace

// ---------------------------------------------------------------------------
// Cases
// ---------------------------------------------------------------------------

Bench::Bench(const LoopParams& params) : params_(params), gain_law_(factors_by_code(params)) {}

void Bench::add(const std::string& name, std::function<void(Bench&)> body)
{
    for (const Entry& entry : cases_)
        if (entry.name == name)
            throw std::logic_error("case " + name + " is listed twice");
    cases_.push_back({name, std::move(body)});
}

void Bench::figure(const std::string& name, double value, int decimals)
{
    std::printf("%s = %.*f\n", name.c_str(), decimals, value);
    std::fflush(stdout);
}

void Bench::note(const std::string& line)
{
    std::printf("# %s\n", line.c_str());
    std::fflush(stdout);
}

std::vector<std::string> Bench::names() const
{
    std::vector<std::string> list;
    for (const Entry& entry : cases_)
        list.push_back(entry.name);
    return list;
}

// A reason never carries " = ", so that no case line reads as a figure.
int Bench::run(const std::vector<std::string>& only)
{
    for (const std::string& name : only) {
        const auto names_now = names();
        if (std::find(names_now.begin(), names_now.end(), name) == names_now.end())
            throw std::invalid_argument("no case is named " + name);
    }

    int cases = 0, failures = 0;
    for (const Entry& entry : cases_) {
        if (!only.empty() && std::find(only.begin(), only.end(), entry.name) == only.end())
            continue;
        ++cases;
        std::string reason;
        try {
            entry.body(*this);
        } catch (const CaseFailure& failure) {
            reason = failure.what();
        } catch (const ModelError& error) {
            reason = std::string("model stopped: ") + error.what();
        } catch (const std::exception& error) {
            reason = std::string("error: ") + error.what();
        }
        std::replace(reason.begin(), reason.end(), '=', ':');
        std::replace(reason.begin(), reason.end(), '\n', ' ');
        if (reason.empty()) {
            std::printf("case %s: pass\n", entry.name.c_str());
        } else {
            ++failures;
            std::printf("case %s: FAIL %s\n", entry.name.c_str(), reason.c_str());
        }
        std::fflush(stdout);
    }
    std::printf("cases = %d\n", cases);
    std::printf("failures = %d\n", failures);
    return failures;
}

// ---------------------------------------------------------------------------
// One loop run
// ---------------------------------------------------------------------------

int dac_word(const LogicOutputs& out)
{
    return static_cast<int>(std::bitset<31>(out.th).count()) * 8 + static_cast<int>(out.bn & 7);
}

int rounded_word(int32_t p)
{
    return std::clamp(128 + static_cast<int>(std::floor(p / 8192.0 + 0.5)), 0, 255);
}

Run::Run(const LoopParams& params, const ModelSettings& settings)
    : gain_v1_(params.sensor_gain_v1),
      gain_vctrl_(params.sensor_gain_vctrl),
      model_(std::make_unique<LoopModel>(params, settings))
{
    model_->on_reference_edge = [this] { reference_edge(); };
    model_->on_divider_edge   = [this] { divider_edge(); };
    model_->on_sample         = [this] { sample(); };
    last_ = out();
}

void Run::start(const Setup& setup)
{
    configure(*model_, setup);
    start_edge_ = model_->reference_edges();
    events_     = Events();
    last_       = out();
    code_       = out().gain;
}

ApbResult Run::transfer_write(uint8_t address, uint32_t data)
{
    return model_->apb_write(address, data);
}

ApbResult Run::transfer_read(uint8_t address)
{
    return model_->apb_read(address);
}

void Run::write(uint8_t address, uint32_t data)
{
    const ApbResult result = transfer_write(address, data);
    require(!result.error, text("PSLVERR on the write of 0x%08x to 0x%02x", data, address));
}

uint32_t Run::read(uint8_t address)
{
    const ApbResult result = transfer_read(address);
    require(!result.error, text("PSLVERR on the read of 0x%02x", address));
    return result.data;
}

void Run::cycles(long count)
{
    model_->run_ref_cycles(count);
}

bool Run::until(const std::function<bool()>& done, long limit)
{
    return model_->run_until(done, limit);
}

long Run::lock(long limit)
{
    const long from = cycle();
    require(until([this] { return !out().sensor_hold; }, limit),
            text("no LOCK within %ld reference cycles", limit));
    return cycle() - from;
}

double Run::window_hz(long count)
{
    const double phase = model_->ring_phase();
    const double time  = model_->time();
    cycles(count);
    return (model_->ring_phase() - phase) / (model_->time() - time);
}

void Run::reference_edge()
{
    const LogicOutputs& now = out();
    events_.lock_rises += now.lock && !last_.lock;
    events_.lock_falls += !now.lock && last_.lock;
    events_.preset_rises += now.preset && !last_.preset;
    events_.cal_done_rises += now.cal_done && !last_.cal_done;
    events_.cal_fail_rises += now.cal_fail && !last_.cal_fail;
    events_.cal_idle_rises += now.cal_idle && !last_.cal_idle;
    events_.ready_rises += now.ready && !last_.ready;
    events_.ready_falls += !now.ready && last_.ready;

    // READY is registered at this edge from LOCK of the edge before and from
    // cal_done after two synchroniser flops. cal_done moves only at divider
    // edges, so its value here is the one the first flop takes.
    if (now.ready != (lock_before_ && done_before_[1]) && ready_mismatches_++ == 0)
        first_ready_mismatch_ = cycle();
    done_before_[1] = done_before_[0];
    done_before_[0] = now.cal_done;
    lock_before_    = now.lock;
    last_ = now;
}

void require_ready_followed(const Run& run)
{
    require(run.ready_mismatches() == 0,
            text("READY differed from LOCK and cal_done at %ld REF edges, the first at cycle %ld",
                 run.ready_mismatches(), run.first_ready_mismatch()));
}

// The word and gain code seen at E[k] are those of window k.
void Run::divider_edge()
{
    word_    = dac_word(out());
    rounded_ = have_p_ ? rounded_word(p_read_) : word_;
    if (have_p_ && on_window)
        on_window(p_read_, word_);
    const int gain = out().gain;
    if (code_ >= 0 && gain != code_ && on_code_step)
        on_code_step(code_, gain);
    code_ = gain;
}

void Run::sample()
{
    p_read_ = out().p;
    have_p_ = true;

    const LoopModel::Sample& taken = model_->last_sample();
    const double q = gain_v1_ * taken.v1 + gain_vctrl_ * taken.vctrl;
    if (have_q_) {
        const int distance = rounded_ - 128;
        if (distance >= strong_distance || distance <= -strong_distance) {
            signal_.sum += (distance > 0 ? 1.0 : -1.0) * (q - last_q_);
            ++signal_.strong;
        }
    }
    last_q_ = q;
    have_q_ = true;
}
