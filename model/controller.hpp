// Avequad loop model: the control logic's ports as the loop sees them
#pragma once

#include <cstdint>

namespace avequad {

struct CtrlInputs {
    bool rst_n = false, clk_ref = false, fb = false, late = false;
    uint8_t reg_addr = 0, reg_wdata = 0;
    bool reg_we = false;
};

struct CtrlOutputs {
    uint8_t band = 0, ld = 7, reg_rdata = 0;
    bool bias_en = false, ring_en = false, cp_en = false;
    bool preset = false, preset_top = false, preset_bottom = false, quad_en = false;
    bool lock = false, lol = false, cal_fail = false;
};

// The loop calls eval after changing any input; outputs change only there
class Controller {
public:
    virtual ~Controller() = default;
    virtual CtrlOutputs eval(const CtrlInputs& in) = 0;
};

// Fixed outputs: a part locked in one band with the pump on (phase step, linear tests)
class FixedController : public Controller {
public:
    FixedController(int band, int n_div) {
        out_.band = uint8_t(band);
        out_.ld = uint8_t(n_div - 1);
        out_.bias_en = out_.ring_en = out_.cp_en = out_.quad_en = out_.lock = true;
    }
    CtrlOutputs eval(const CtrlInputs&) override { return out_; }

private:
    CtrlOutputs out_;
};

}  // namespace avequad
