// ---------------------------------------------------------------------------
// scenarios.hpp  Register map and standard runs of the loop model
// ---------------------------------------------------------------------------
#pragma once

#include "loop.hpp"
#include "spur.hpp"

#include <cstdint>
#include <string>
#include <vector>

// ---------------------------------------------------------------------------
// Register map of bausyn_logic
// ---------------------------------------------------------------------------

namespace reg {

constexpr uint8_t ctrl     = 0x00;   // enable, band override, cal mode, ssc enable, requantiser
constexpr uint8_t freq     = 0x04;   // N[24:20], F[19:0]
constexpr uint8_t ssc_step = 0x08;
constexpr uint8_t ssc_half = 0x0C;
constexpr uint8_t band     = 0x10;
constexpr uint8_t gain     = 0x14;
constexpr uint8_t timers   = 0x18;   // preset[31:16], settle[15:0]
constexpr uint8_t acc1     = 0x1C;
constexpr uint8_t acc2     = 0x20;
constexpr uint8_t status   = 0x24;

constexpr uint32_t status_lock        = 1u << 0;
constexpr uint32_t status_pfd_en      = 1u << 1;
constexpr uint32_t status_preset      = 1u << 2;
constexpr uint32_t status_sensor_hold = 1u << 3;
constexpr uint32_t status_cal_done    = 1u << 4;
constexpr uint32_t status_cal_fail    = 1u << 5;
constexpr uint32_t status_cal_idle    = 1u << 6;
constexpr uint32_t status_error       = 1u << 7;
constexpr uint32_t status_ready       = 1u << 12;

}  // namespace reg

enum CalMode { cal_run = 0, cal_freeze = 1, cal_override = 2 };

constexpr int    fraction_bits = 20;
constexpr double fraction_unit = 1.0 / (1 << fraction_bits);

// N.F rounded to the register's 2^-20 step
uint32_t frequency_word(double nf);

// SSC step in 2^-32 of N.F per divider cycle for a down-spread of ppm
uint32_t spread_step(double nf, double ppm, int half_cycles);

struct Setup
{
    bool     enable         = true;
    double   nf             = 23 + 1.0 / 64;
    bool     band_override  = false;
    int      band           = 8;
    int      cal_mode       = cal_run;
    int      gain_code      = 128;
    int      settle_cycles  = 6400;     // RESET_SETTLE
    int      preset_cycles  = 250;
    uint32_t acc1           = 0;
    uint32_t acc2           = 0;
    bool     ssc_enable     = false;
    double   ssc_ppm        = 0;
    int      ssc_half       = 4000;
    bool     requant        = true;     // RESET_REQUANT
};

uint32_t control_word(const Setup& setup);

// Asserts both resets, writes every register with rst_n held low, and
// releases rst_n unless told not to. Throws ModelError if a write is refused.
void configure(LoopModel& model, const Setup& setup, bool release = true);

// ---------------------------------------------------------------------------
// Runs of the command-line tool
// ---------------------------------------------------------------------------

struct TrimOptions
{
    double   nf             = 23 + 1.0 / 64;
    int      from_code      = 128;
    double   noise_scale    = 1;
    uint64_t seed           = 1;
    long     lock_cycles    = 250000;   // limit from release to LOCK
    long     cal_cycles     = 1250000;  // limit from LOCK to cal_done, 5 ms
    long     track_cycles   = 131072;   // tracking averaged for the trimmed code
    long     settle_cycles  = 2048;     // after a code is forced
    long     spur_cycles    = 8192;     // record of each spur
    double   spur_min_hz    = 1e6;
    bool     requant        = true;
};

struct SpurRun
{
    int        code = 0;
    SpurResult spur;
    double     band_rms_s = 0;   // edge_band_rms_s of the record
};

// Charge left in one reference cycle after the DAC's cancellation: the
// pump's share of p, up_a p TVCO, less the charge the selected cells sink in
// the window at the held gain code, both at vctrl as the window opens. A
// constant part remains, which the loop absorbs.
struct QuantCycle
{
    double p        = 0;   // VCO periods
    double charge_c = 0;
};

struct TrimResult
{
    int        band          = 0;
    double     lock_us       = 0;   // release of rst_n to LOCK
    bool       cal_done      = false;
    double     lms_us        = 0;   // calibration start to cal_done
    long       cal_fail_rises = 0;
    double     trimmed_code  = 0;   // mean over the tracking
    int        code_low      = 0;
    int        code_high     = 0;
    double     vctrl_v       = 0;   // mean over the tracking
    SpurRun    trimmed;
    SpurRun    middle;
    std::vector<QuantCycle> quant;   // over the spur record at the trimmed code
    double     quant_edges_s = 0;       // edge_band_rms_s of that record
};

TrimResult run_trim(const LoopParams& params, const TrimOptions& options);

struct StepOptions
{
    double   nf           = 23 + 1.0 / 64;
    int      band         = 8;
    int      gain_code    = 128;
    double   vctrl_v      = 0.325;
    double   v1_v         = 0.325;
    double   phase_step_s = 0.4e-9;
    uint32_t acc1         = 0;
    uint32_t acc2         = 0;
    long     cycles       = 16;
    double   release_lead_s = 2e-9;   // release of rst_n ahead of the next REF edge
    int      enable_edge  = 5;       // first REF edge the detector sees, from 1 after the release
    long     divider_edges_before = 0;   // win edges from the release to that REF edge, 0 as they fall
};

struct StepCycle
{
    int    cycle          = 0;
    double ref_s          = 0;   // from the release of rst_n
    double div_minus_ref_s = 0;
    double vctrl_v        = 0;   // mean over the reference cycle
    int    modulus        = 0;   // of the divider cycle that the DIV edge closes
};

struct StepResult
{
    long                   divider_edges_before = 0;   // win edges from release to the first enabled REF edge
    long                   mash_steps           = 0;   // MASH updates from the start state by then
    std::vector<StepCycle> cycles;
};

StepResult run_step(const LoopParams& params, const StepOptions& options);

struct ColdStartOptions
{
    double   nf          = 23 + 1.0 / 64;
    uint64_t seed        = 1;
    long     max_cycles  = 1500000;   // 6 ms
};

struct ColdStartResult
{
    bool   locked       = false;
    double lock_us      = 0;
    bool   cal_done     = false;
    double cal_done_us  = 0;
    int    band         = 0;
    long   searches     = 0;   // entries into preset, the first included
    long   cal_fail_rises = 0;
};

ColdStartResult run_cold_start(const LoopParams& params, const ColdStartOptions& options);

struct SpreadOptions
{
    double   nf          = 23 + 1.0 / 64;
    double   ppm         = 5000;
    int      half_cycles = 4000;
    uint64_t seed        = 1;
    long     lock_cycles = 250000;
    long     cal_cycles  = 1250000;
    long     spread_cycles = 250000;   // 1 ms, about 31 spread periods
};

struct SpreadResult
{
    double trimmed_code = 0;   // mean before the spread
    double spread_code  = 0;   // mean with the spread on
    int    code_low     = 0;
    int    code_high    = 0;
    long   lock_falls   = 0;
    long   cal_done_falls = 0;
    long   cal_fail_rises = 0;
    bool   cal_done_end = false;
    double min_hz       = 0;   // extremes of the ring frequency over 128-cycle windows
    double max_hz       = 0;
};

SpreadResult run_spread(const LoopParams& params, const SpreadOptions& options);
