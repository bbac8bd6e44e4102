// Avequad loop model: the Verilated avequad_ctrl as the loop's controller
#include "ctrl_rtl.hpp"

#include "Vavequad_ctrl.h"
#include "verilated.h"

namespace avequad {

RtlController::RtlController()
    : context_(std::make_unique<VerilatedContext>()),
      top_(std::make_unique<Vavequad_ctrl>(context_.get(), "avequad_ctrl")) {}

RtlController::~RtlController() { top_->final(); }

CtrlOutputs RtlController::eval(const CtrlInputs& in) {
    Vavequad_ctrl& t = *top_;
    t.clk_ref = in.clk_ref;
    t.fb = in.fb;
    t.late = in.late;
    if (drive_host_ports) {
        t.rst_n = in.rst_n;
        t.reg_addr = in.reg_addr;
        t.reg_wdata = in.reg_wdata;
        t.reg_we = in.reg_we;
    }
    t.eval();

    CtrlOutputs out;
    out.band = t.band;
    out.ld = t.ld;
    out.reg_rdata = t.reg_rdata;
    out.bias_en = t.bias_en;
    out.ring_en = t.ring_en;
    out.cp_en = t.cp_en;
    out.preset = t.preset;
    out.preset_top = t.preset_top;
    out.preset_bottom = t.preset_bottom;
    out.quad_en = t.quad_en;
    out.lock = t.lock;
    out.lol = t.lol;
    out.cal_fail = t.cal_fail;
    return out;
}

}  // namespace avequad
