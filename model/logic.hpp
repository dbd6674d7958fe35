// ---------------------------------------------------------------------------
// logic.hpp      Verilated bausyn_logic behind plain C++ types
// ---------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <memory>

struct LogicInputs
{
    bool     rst_n   = true;
    bool     refclk  = false;
    bool     win     = false;
    bool     smp     = false;
    bool     bit_in  = false;
    bool     pclk    = false;
    bool     presetn = true;
    bool     psel    = false;
    bool     penable = false;
    bool     pwrite  = false;
    uint8_t  paddr   = 0;
    uint32_t pwdata  = 0;
};

struct LogicOutputs
{
    uint32_t prdata      = 0;
    bool     pready      = false;
    bool     pslverr     = false;
    int      m           = 0;   // modulus less 16
    int32_t  p           = 0;   // MASH accumulated error, 2^-20 VCO periods
    uint32_t th          = 0;
    uint32_t bn          = 0;
    int      gain        = 0;
    int      band        = 0;
    bool     chop        = false;
    bool     pfd_en      = false;
    bool     preset      = false;
    bool     sensor_hold = false;
    bool     lock        = false;
    bool     cal_done    = false;
    bool     cal_fail    = false;
    bool     cal_idle    = false;
    bool     ready       = false;
};

// Every change of an input is followed by an evaluation, so each clock edge
// is seen on its own, asynchronous resets included.
class Logic
{
public:
    Logic();
    ~Logic();
    Logic(const Logic&)            = delete;
    Logic& operator=(const Logic&) = delete;

    void apply(const LogicInputs& inputs);

    // Puts the MASH in the state that a strap of its reset values gives
    // (accumulators, no carry, zero error, modulus N), with the requantiser
    // at rest as a reset leaves it. A run compared with a strapped d_cosim
    // run needs it, because the start registers written through APB load
    // only after the crossings settle.
    void set_mash_state(uint32_t acc1, uint32_t acc2, int modulus_less_16);
    const LogicInputs&  inputs() const { return inputs_; }
    const LogicOutputs& outputs() const { return outputs_; }

private:
    struct Core;
    std::unique_ptr<Core> core_;
    LogicInputs           inputs_;
    LogicOutputs          outputs_;
};
