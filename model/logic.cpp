// ---------------------------------------------------------------------------
// logic.cpp      Verilated bausyn_logic behind plain C++ types
// ---------------------------------------------------------------------------
#include "logic.hpp"

#include "Vbausyn_logic.h"
#include "Vbausyn_logic___024root.h"
#include "verilated.h"

struct Logic::Core
{
    VerilatedContext context;
    Vbausyn_logic    top{&context};
};

namespace {

// p is the MASH's error register, which is the DAC word's input while the
// logic is built with LATENCY 0, as it is here.
int32_t mash_error(const Vbausyn_logic& top)
{
    const uint32_t raw = top.rootp->bausyn_logic__DOT__u_mash__DOT__error & 0x3FFFFFu;
    return (raw & 0x200000u) ? static_cast<int32_t>(raw) - 0x400000 : static_cast<int32_t>(raw);
}

}  // namespace

Logic::Logic() : core_(std::make_unique<Core>())
{
    // Start with the resets high, so that the first assertion is a falling
    // edge that the asynchronous reset branches see. The reset synchronisers
    // start at zero, so two edges of each clock fill them first, or the
    // registers on a synchronised reset would keep their zeros until their
    // own clock came.
    auto& top   = core_->top;
    top.rst_n   = 1;
    top.presetn = 1;
    top.eval();
    for (int edge = 0; edge < 2; ++edge) {
        top.refclk = top.win = top.pclk = 1;
        top.eval();
        top.refclk = top.win = top.pclk = 0;
        top.eval();
    }
    apply(inputs_);
}

Logic::~Logic()
{
    core_->top.final();
}

void Logic::apply(const LogicInputs& inputs)
{
    auto& top   = core_->top;
    top.rst_n   = inputs.rst_n;
    top.refclk  = inputs.refclk;
    top.win     = inputs.win;
    top.smp     = inputs.smp;
    top.bit_in  = inputs.bit_in;
    top.pclk    = inputs.pclk;
    top.presetn = inputs.presetn;
    top.psel    = inputs.psel;
    top.penable = inputs.penable;
    top.pwrite  = inputs.pwrite;
    top.paddr   = inputs.paddr;
    top.pwdata  = inputs.pwdata;
    top.eval();
    inputs_ = inputs;

    outputs_.prdata      = top.prdata;
    outputs_.pready      = top.pready;
    outputs_.pslverr     = top.pslverr;
    outputs_.m           = top.m;
    outputs_.p           = mash_error(top);
    outputs_.th          = top.th;
    outputs_.bn          = top.bn;
    outputs_.gain        = top.gain;
    outputs_.band        = top.band;
    outputs_.chop        = top.chop;
    outputs_.pfd_en      = top.pfd_en;
    outputs_.preset      = top.preset;
    outputs_.sensor_hold = top.sensor_hold;
    outputs_.lock        = top.lock;
    outputs_.cal_done    = top.cal_done;
    outputs_.cal_fail    = top.cal_fail;
    outputs_.cal_idle    = top.cal_idle;
    outputs_.ready       = top.ready;
}

// The names below are made public by model/logic.vlt.
void Logic::set_mash_state(uint32_t acc1, uint32_t acc2, int modulus_less_16)
{
    auto* root                                    = core_->top.rootp;
    root->bausyn_logic__DOT__u_mash__DOT__acc1   = acc1 & 0xFFFFFu;
    root->bausyn_logic__DOT__u_mash__DOT__acc2   = acc2 & 0xFFFFFu;
    root->bausyn_logic__DOT__u_mash__DOT__carry2 = 0;
    root->bausyn_logic__DOT__u_mash__DOT__error  = 0;
    root->bausyn_logic__DOT__u_mash__DOT__m      = static_cast<uint8_t>(modulus_less_16 & 0xF);

    root->bausyn_logic__DOT__u_dac_word__DOT__u_requant__DOT__offset  = 4096;
    root->bausyn_logic__DOT__u_dac_word__DOT__u_requant__DOT__error_1 = 0;
    root->bausyn_logic__DOT__u_dac_word__DOT__u_requant__DOT__error_2 = 0;
    root->bausyn_logic__DOT__u_dac_word__DOT__rounded                 = 128;
    root->bausyn_logic__DOT__u_dac_word__DOT__word                    = 128;
    core_->top.eval();
    outputs_.m = core_->top.m;
    outputs_.p = mash_error(core_->top);
}
