// Avequad loop model: the Verilated avequad_ctrl as the loop's controller
#pragma once

#include <memory>

#include "controller.hpp"

class VerilatedContext;
class Vavequad_ctrl;

namespace avequad {

class RtlController : public Controller {
public:
    RtlController();
    ~RtlController() override;

    CtrlOutputs eval(const CtrlInputs& in) override;

    // A bench that drives rst_n and reg_* on the top itself clears this
    bool drive_host_ports = true;
    Vavequad_ctrl* top() { return top_.get(); }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vavequad_ctrl> top_;
};

}  // namespace avequad
